PYTHON ?= python3
IVERILOG ?= iverilog
VVP ?= vvp
SIGNOFF ?= signoff

RTL := rtl/nentap_control.sv
TESTBENCH := tb/nentap_control_tb.sv
TYPICAL_BENCHES := system transfer swing loop servo offset force_leak quiescent settling startup thd

.PHONY: all gmid cosim logic test typical signoff clean

all: gmid cosim

# gm/ID tables of the hv devices, generated and not committed
gmid: build/gmid/summary.md

build/gmid/summary.md: tools/gmid.py
	$(PYTHON) tools/gmid.py --out build/gmid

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

typical: all
	@for bench in $(TYPICAL_BENCHES); do $(SIGNOFF) sim signoff/nentap.toml $$bench --corner tt || exit 1; done

signoff: all
	$(SIGNOFF) run signoff/nentap.toml

clean:
	rm -rf build
