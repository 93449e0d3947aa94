PYTHON ?= python3
IVERILOG ?= iverilog
VVP ?= vvp
SIGNOFF ?= signoff
KLAYOUT ?= klayout

RTL := rtl/nentap_control.sv
TESTBENCH := tb/nentap_control_tb.sv
TYPICAL_BENCHES := system transfer swing loop servo offset force_leak quiescent settling startup thd

LAYOUT := build/gds/nentap_output.gds

.PHONY: all gmid cosim layout picture rules crossings logic test typical signoff clean

all: gmid cosim layout

# gm/ID tables of the hv devices, generated and not committed
gmid: build/gmid/summary.md

build/gmid/summary.md: tools/gmid.py
	$(PYTHON) tools/gmid.py --out build/gmid

# drawn output core, and its picture for the datasheet
layout: $(LAYOUT)

$(LAYOUT): layout/nentap_output.py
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

# always rebuilt, so that a patched copy never runs a stale build
logic:
	@mkdir -p build/logic
	$(IVERILOG) -g2012 -Wall -o build/logic/nentap_control_tb.vvp $(RTL) $(TESTBENCH)
	$(VVP) -n build/logic/nentap_control_tb.vvp

test: all
	$(PYTHON) -m pytest -q tests

# every bench runs, and the misses are named at the end
typical: all
	@missed=""; \
	for bench in $(TYPICAL_BENCHES); do \
		$(SIGNOFF) sim signoff/nentap.toml $$bench --corner tt --out build/typical/$$bench || missed="$$missed $$bench"; \
	done; \
	if [ -n "$$missed" ]; then echo "benches with a miss at typical:$$missed"; exit 1; fi

# crossings of the ranges, run outside CI and recorded in doc/crossings.rst
crossings: all
	$(PYTHON) tools/crossings.py

signoff: all
	$(SIGNOFF) run signoff/nentap.toml

clean:
	rm -rf build
