CONTROL_IVERILOG ?= iverilog
CONTROL_VVP ?= vvp
CONTROL_PYTHON ?= python3

CONTROL_RTL := rtl/nentap_control.sv
CONTROL_TB := tb/nentap_control_tb.sv
CONTROL_LOGIC_DIR := build/logic
CONTROL_COSIM_DIR := build/cosim

.PHONY: logic cosim cosim-test

# always rebuilt, so that a patched copy never runs a stale build
logic:
	@mkdir -p $(CONTROL_LOGIC_DIR)
	$(CONTROL_IVERILOG) -g2012 -Wall -o $(CONTROL_LOGIC_DIR)/nentap_control_tb.vvp $(CONTROL_RTL) $(CONTROL_TB)
	$(CONTROL_VVP) -n $(CONTROL_LOGIC_DIR)/nentap_control_tb.vvp

# d_cosim needs the controller alone as the root module
cosim: $(CONTROL_COSIM_DIR)/nentap_control.vvp

$(CONTROL_COSIM_DIR)/nentap_control.vvp: $(CONTROL_RTL)
	@mkdir -p $(@D)
	$(CONTROL_IVERILOG) -g2012 -Wall -s nentap_control -o $@ $(CONTROL_RTL)

cosim-test: cosim
	$(CONTROL_PYTHON) tests/cosim/test_control_cosim.py
