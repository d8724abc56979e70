# ------------------------------------------------------------------------------------------------
# ctrl.mk  routed controller, its SPICE netlist and Icarus check
# ------------------------------------------------------------------------------------------------

CTRL_BUILD   := build/ctrl
CTRL_ROUTED  := build/flow/orfs/results/sky130hd/antler_ctrl/base
CTRL_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v40.lib

# Subcircuit ports in the order of the RTL and of the benches' instance lines. The routed
# Verilog lists its ports in another order.
CTRL_PORTS := CLK RST_N CEN WEN A D ASSIST A_Q D_Q PRE_N WLE WDE BOOST SAE

.PHONY: ctrl ctrl-check

ctrl: $(CTRL_BUILD)/antler_ctrl.spice

# Routing runs once here, and the benches, the unit tests and the flow bench all read its result
$(CTRL_ROUTED)/6_final.v: rtl/antler_ctrl.sv flow/config.mk flow/antler_ctrl.sdc flow/post_cts.tcl flow/route.sh
	env -u SIGNOFF_DIR bash flow/route.sh

$(CTRL_BUILD)/antler_ctrl.json: $(CTRL_ROUTED)/6_final.v synth/routed_netlist.tcl
	@mkdir -p $(CTRL_BUILD)
	CTRL_LIBERTY=$(CTRL_LIBERTY) CTRL_ROUTED=$< CTRL_BUILD=$(CTRL_BUILD) TMPDIR=/tmp \
		yosys -q -l $(CTRL_BUILD)/yosys.log -c synth/routed_netlist.tcl

$(CTRL_BUILD)/antler_ctrl.spice: $(CTRL_BUILD)/antler_ctrl.json scripts/spice_netlist.py
	python3 scripts/spice_netlist.py $< --top antler_ctrl --port-order "$(CTRL_PORTS)" -o $@

ctrl-check: rtl/antler_ctrl.sv tests/ctrl_tb.sv
	@mkdir -p $(CTRL_BUILD)
	iverilog -g2012 -o $(CTRL_BUILD)/ctrl_tb.vvp rtl/antler_ctrl.sv tests/ctrl_tb.sv
	vvp -n $(CTRL_BUILD)/ctrl_tb.vvp
