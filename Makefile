# the project's python packages live in build/venv, whose bin goes first on PATH so that
# signoff's command benches get the same interpreter
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON := $(VENV)/bin/python3
IVERILOG ?= iverilog
VVP ?= vvp
SIGNOFF ?= signoff
KLAYOUT ?= klayout

RTL := rtl/nentap_control.sv
TESTBENCH := tb/nentap_control_tb.sv
TYPICAL_BENCHES := system transfer swing loop servo offset force_leak quiescent settling startup thd power_down off_pad wake

LAYOUT := build/gds/nentap_output.gds

CELL_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
FLOW_RESULTS := results/ihp-sg13g2/nentap_control/base

.PHONY: all venv gmid cosim layout picture rules crossings logic flow top-cell system-cells kit-flops test typical signoff clean

all: venv gmid cosim layout

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

# gm/ID tables of the hv devices, generated and not committed
gmid: build/gmid/summary.md

build/gmid/summary.md: tools/gmid.py $(VENV)/installed
	$(PYTHON) tools/gmid.py --out build/gmid

# drawn output core, and its picture for the datasheet
layout: $(LAYOUT)

$(LAYOUT): layout/nentap_output.py $(VENV)/installed
	$(PYTHON) layout/nentap_output.py --out $@

# the kit's latch-up and wide-metal spacing rules, measured by the project's own script
rules: $(LAYOUT)
	$(PYTHON) layout/rules.py $(LAYOUT) --cell nentap_output

picture: $(LAYOUT)
	$(KLAYOUT) -b -r layout/picture.py -rd gds=$(LAYOUT) -rd png=doc/figures/nentap_output_layout.png -rd width=1800

# d_cosim needs the controller alone as the root module
cosim: build/cosim/nentap_control.vvp

build/cosim/nentap_control.vvp: $(RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s nentap_control -o $@ $(RTL)

# always rebuilt, so that a patched copy never runs a stale build or netlist
logic:
	@mkdir -p build/logic
	$(IVERILOG) -g2012 -Wall -o build/logic/nentap_control_tb.vvp $(RTL) $(TESTBENCH)
	$(VVP) -n build/logic/nentap_control_tb.vvp > build/logic/rtl.log
	@grep -v '^failures = ' build/logic/rtl.log || true
	rm -rf build/logic/synth
	flow/run.sh build/logic/synth synth > build/logic/synth.log 2>&1 || { tail -20 build/logic/synth.log; exit 1; }
	@# the kit's cell models trip Icarus on their specify blocks, which are not used here
	$(IVERILOG) -g2012 -o build/logic/nentap_control_gate_tb.vvp $(CELL_VERILOG)/sg13g2_stdcell.v \
		$(CELL_VERILOG)/sg13g2_udp.v build/logic/synth/$(FLOW_RESULTS)/1_2_yosys.v $(TESTBENCH) \
		> build/logic/gate_compile.log 2>&1 || { cat build/logic/gate_compile.log; exit 1; }
	$(VVP) -n build/logic/nentap_control_gate_tb.vvp > build/logic/gate.log
	@grep -v '^failures = ' build/logic/gate.log || true
	@rtl=$$(sed -n 's/^failures = \([0-9][0-9]*\)$$/\1/p' build/logic/rtl.log); \
	gate=$$(sed -n 's/^failures = \([0-9][0-9]*\)$$/\1/p' build/logic/gate.log); \
	case "$$rtl:$$gate" in \
		*[!0-9:]*|:*|*:) echo "logic: a simulation gave no single failure count"; exit 1 ;; \
	esac; \
	echo "rtl_failures = $$rtl"; \
	echo "gate_failures = $$gate"; \
	echo "failures = $$((rtl + gate))"

# the controller through the stock flow, from scratch, and the top cell typed out of its routed
# netlist, which signoff compares with the committed one. the flow bench reads this run, and
# refuses it unless the hashes of its inputs, taken before it started, still match
FLOW_INPUTS := $(RTL) flow/run.sh flow/config.mk flow/constraint.sdc flow/make_tracks.tcl \
	flow/fastroute.tcl flow/post_cts.tcl

flow: $(VENV)/installed
	rm -rf build/flow/run
	@mkdir -p build/flow/run
	sha256sum $(FLOW_INPUTS) > build/flow/run/inputs.started
	flow/run.sh build/flow/run
	$(PYTHON) tools/top_cell.py build/flow/run/$(FLOW_RESULTS)/6_final.v --out build/flow/run/nentap.spice
	mv build/flow/run/inputs.started build/flow/run/inputs.sha256

top-cell: flow
	cp build/flow/run/nentap.spice cells/nentap.spice

# a bench of benches/system_cells.toml, run once at typical, with its figures and times recorded;
# the second argument decides whether the record passes, and a third is passed on to signoff
define record_bench
	@mkdir -p build/records
	rm -rf build/records/$(1)
	command="$(SIGNOFF) sim benches/system_cells.toml $(1) --corner tt$(if $(3), $(3)) --out build/records/$(1)"; \
	/usr/bin/time -v -o build/records/$(1)_time.txt $$command > build/records/$(1).log 2>&1; \
	status=$$?; \
	figures=$$(grep -E '^[a-z_0-9]+ *= ' build/records/$(1)/spec/$(1)/tt/run.log); \
	{ echo "command: $$command"; \
	  echo "status: $$status"; \
	  echo "$$figures"; \
	  grep -E 'Elapsed|User time|System time|Maximum resident' build/records/$(1)_time.txt; \
	} > build/records/$(1).txt; \
	cat build/records/$(1).txt; \
	$(2)
endef

# the whole circuit with the controller as transistors. SYSTEM_CELLS_VIEW=--schematic simulates the
# output core from its schematic, for a layout that cannot be extracted yet
SYSTEM_CELLS_VIEW ?=

system-cells: all
	$(call record_bench,system_cells,test $$status = 0 && echo "$$figures" | grep -q '^errors = 0$$',$(SYSTEM_CELLS_VIEW))

# the kit's flip-flops alone with slow and fast clock edges; ngspice's stop in the slow-edge
# run is part of the record, so only a missing figure fails the target
kit-flops: all
	$(call record_bench,kit_flops,for run in slow_edges fast_edges chgtol; do echo "$$figures" | grep -q "^$${run}_finished_us = " || exit 1; done)

test: all
	$(PYTHON) -m pytest -q tests

# every bench runs at typical; a missed row passes only while signoff/pending lists it, and a
# bench that stops without judging its rows fails
typical: all
	@mkdir -p build/typical; \
	pending=""; other=""; \
	for bench in $(TYPICAL_BENCHES); do \
		rm -rf build/typical/$$bench; \
		$(SIGNOFF) sim signoff/nentap.toml $$bench --corner tt --out build/typical/$$bench \
			> build/typical/$$bench.log 2>&1; \
		status=$$?; \
		grep -E "^(row |$$bench )" build/typical/$$bench.log; \
		missed=$$(sed -n 's/^row \([a-z0-9_]*\), missed.*/\1/p' build/typical/$$bench.log); \
		unjudged=$$(grep '^row ' build/typical/$$bench.log | grep -v -E '^row [a-z0-9_]*, (met|missed)' || true); \
		if [ -n "$$unjudged" ] || { [ $$status -ne 0 ] && [ -z "$$missed" ]; }; then \
			tail -5 build/typical/$$bench.log; other="$$other $$bench"; \
		fi; \
		for row in $$missed; do \
			if grep -q -E "^nentap:spec:$$row[[:space:]]" signoff/pending; then pending="$$pending $$row"; \
			else other="$$other $$row"; fi; \
		done; \
	done; \
	echo "missed at typical and listed on signoff/pending:$${pending:- none}"; \
	if [ -n "$$other" ]; then echo "missed or stopped at typical, not pending:$$other"; exit 1; fi

# datasheet plots from typical runs of four benches, drawn into doc/figures
.PHONY: plots
plots: $(LAYOUT)
	$(PYTHON) tools/plots.py

# crossings of the ranges, run outside CI and recorded in doc/crossings.rst
crossings: all
	$(PYTHON) tools/crossings.py

signoff: all
	$(SIGNOFF) run signoff/nentap.toml

# long records of the Verilog-A model, with parameters from the model bench at typical
.PHONY: model-parameters linearity thd-sweep settling-load

model-parameters: $(LAYOUT) $(wildcard model/*.va)
	$(SIGNOFF) sim signoff/nentap.toml model --corner tt --out build/records/model

linearity thd-sweep settling-load: model-parameters
	$(PYTHON) tools/model_records.py $@

clean:
	rm -rf build
