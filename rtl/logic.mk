# ratio_select: synthesised netlist and its d_cosim model

PYTHON ?= python3
LOGIC_DIR := build/logic
LOGIC_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
LOGIC_MODELS := $(LOGIC_CELLS)/primitives.v $(LOGIC_CELLS)/sky130_fd_sc_hd.v
LOGIC_RTL := rtl/ratio_select.sv rtl/clock_gate.sv

.PHONY: logic logic-test

logic: $(LOGIC_DIR)/ratio_select.v $(LOGIC_DIR)/ratio_logic.vvp

# Synthesise onto sky130_fd_sc_hd at ss_n40C_1v28
$(LOGIC_DIR)/ratio_select.v: $(LOGIC_RTL) rtl/synth.tcl
	@mkdir -p $(LOGIC_DIR)
	TMPDIR=/tmp yosys -q -l $(LOGIC_DIR)/synth.log -c rtl/synth.tcl -- $@ $(LOGIC_DIR)/ratio_select.stat

# Compile the netlist with the kit's functional cell models for d_cosim
# Flip-flops get a 1 ns clock-to-output delay, so that the cascaded clock gates cannot race.
$(LOGIC_DIR)/ratio_logic.vvp: rtl/ratio_logic.sv $(LOGIC_DIR)/ratio_select.v
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s ratio_logic -o $@ $^ $(LOGIC_MODELS)

# Run the testbench on the RTL and on the netlist, as the logic bench does
logic-test: logic
	$(PYTHON) -m halver.logic_bench
