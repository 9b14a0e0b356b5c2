IVERILOG ?= iverilog
VVP ?= vvp
PYTHON ?= python3

all: rtl

rtl: build/rtl/sar_ctrl.vvp

build/rtl/sar_ctrl.vvp: rtl/sar_ctrl.sv
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -o $@ rtl/sar_ctrl.sv

build/rtl/%_tb.vvp: rtl/sar_ctrl.sv tests/rtl/%_tb.sv
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -o $@ $^

logic-bench: build/rtl/sar_ctrl_tb.vvp
	$(VVP) -n $<

logic-reset: build/rtl/sar_ctrl_reset_tb.vvp
	$(VVP) -n $<

test: rtl
	$(PYTHON) -m pytest -q tests

.PHONY: all rtl test logic-bench logic-reset
