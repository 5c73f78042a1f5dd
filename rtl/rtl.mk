# turia_seq gate netlist and its SPICE

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
YOSYS ?= yosys
SEQ_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
SEQ_PINS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd__blackbox.v

.PHONY: seq

seq: build/turia_seq.v build/turia_seq.spice

# Write to a temporary name so that a failed run leaves no netlist behind
build/turia_seq.v: rtl/turia_seq.sv rtl/synth.tcl
	@mkdir -p build
	@rm -f $@
	SEQ_NETLIST=$@.tmp PDK_ROOT=$(PDK_ROOT) TMPDIR=/tmp $(YOSYS) -q -l build/turia_seq.yosys.log -c rtl/synth.tcl
	mv $@.tmp $@

build/turia_seq.spice: build/turia_seq.v scripts/verilog_to_spice.py
	$(PYTHON) scripts/verilog_to_spice.py $< --top turia_seq --cells $(SEQ_CELLS) --pins $(SEQ_PINS) -o $@
