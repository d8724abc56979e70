# ------------------------------------------------------------------------------------------------
# ctrl.mk  controller synthesis, SPICE netlist and Icarus check
# ------------------------------------------------------------------------------------------------

CTRL_BUILD   := build/ctrl
# mapped and sized against the slowest corner of the macro, ss at 1.4 V and -40 C
CTRL_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v40.lib

.PHONY: ctrl ctrl-check

ctrl: $(CTRL_BUILD)/antler_ctrl.v $(CTRL_BUILD)/antler_ctrl.spice

# Synthesis writes the mapped Verilog and the JSON netlist in one run
$(CTRL_BUILD)/antler_ctrl.json: rtl/antler_ctrl.sv synth/antler_ctrl.tcl
	@mkdir -p $(CTRL_BUILD)
	CTRL_LIBERTY=$(CTRL_LIBERTY) CTRL_BUILD=$(CTRL_BUILD) TMPDIR=/tmp \
		yosys -q -l $(CTRL_BUILD)/yosys.log -c synth/antler_ctrl.tcl

$(CTRL_BUILD)/antler_ctrl.v: $(CTRL_BUILD)/antler_ctrl.json

$(CTRL_BUILD)/antler_ctrl.spice: $(CTRL_BUILD)/antler_ctrl.json scripts/spice_netlist.py
	python3 scripts/spice_netlist.py $< --top antler_ctrl -o $@

ctrl-check: rtl/antler_ctrl.sv tests/ctrl_tb.sv
	@mkdir -p $(CTRL_BUILD)
	iverilog -g2012 -o $(CTRL_BUILD)/ctrl_tb.vvp rtl/antler_ctrl.sv tests/ctrl_tb.sv
	vvp -n $(CTRL_BUILD)/ctrl_tb.vvp
