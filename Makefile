IVERILOG ?= iverilog
VVP ?= vvp
PYTHON ?= python3
MAGIC ?= magic
KLAYOUT ?= klayout
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

all: rtl
all: sar-comp-gds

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

sar-comp-gds: build/gds/sar_comp.gds

build/gds/sar_comp.gds: layout/sar_comp.tcl
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/sar_comp.tcl

sar-comp-png: build/gds/sar_comp.gds
	$(KLAYOUT) -zz -r layout/sar_comp_png.py -rd gds=$< -rd png=doc/sar_comp_layout.png

test: rtl
	$(PYTHON) -m pytest -q tests

.PHONY: all rtl test logic-bench logic-reset sar-comp-gds sar-comp-png
