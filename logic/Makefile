# legpll logic: reset test and the cases around the model

PYTHON ?= python3
ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
WORK := $(ROOT)/build/logic
SOURCES := $(wildcard $(ROOT)/logic/*.sv)

.PHONY: logic-test logic-reset

# whole logic bench: reset test and every case, figures on stdout
logic-test:
	cd $(ROOT) && PYTHONPATH=$(ROOT) $(PYTHON) benches/logic.py

# reset test alone, in Icarus
logic-reset:
	@mkdir -p $(WORK)
	iverilog -g2012 -o $(WORK)/reset_tb.vvp -s reset_tb $(SOURCES) $(ROOT)/tests/logic/reset_tb.sv
	vvp -n $(WORK)/reset_tb.vvp | tee $(WORK)/reset_tb.log
	@grep -qx 'unknown_bits = 0' $(WORK)/reset_tb.log
