# ------------------------------------------------------------------------------------------------
# routed_netlist.tcl  routed controller netlist to Yosys JSON
# ------------------------------------------------------------------------------------------------

# The Liberty only supplies each cell's pin directions. A cell that it lacks stops the read at the
# hierarchy check instead of entering the JSON without ports.
yosys read_liberty -lib $::env(CTRL_LIBERTY)
yosys read_verilog $::env(CTRL_ROUTED)
yosys hierarchy -check -top antler_ctrl
yosys check -assert

yosys write_json $::env(CTRL_BUILD)/antler_ctrl.json
