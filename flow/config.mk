# ------------------------------------------------------------------------------------------------
# config.mk  ORFS design configuration of antler_ctrl
# ------------------------------------------------------------------------------------------------

FLOW_DIR    := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = antler_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT_DIR)/rtl/antler_ctrl.sv
export SDC_FILE           = $(FLOW_DIR)/antler_ctrl.sdc
export ANTLER_SDC         = $(FLOW_DIR)/antler_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# The transistor benches simulate this flow's final netlist (6_final.v, turned into the kit's
# cell SPICE by synth/routed_netlist.tcl and scripts/spice_netlist.py), so the cells, sizes,
# buffers and clock tree that are timed here are the ones simulated. Routing a netlist
# synthesised apart, with repair and port buffering off, would have left the benches without the
# clock tree and the output drive without the repair's sizing for the macro's loads.

# Corners
# Slow is the macro's slowest corner (ss, 1.4 V, -40 C). The kit has no ff Liberty at 125 C, and
# ff_100C_1v95 is the nearest to the macro's fast corner (ff, 1.95 V, 125 C): the same process and
# supply, 25 C cooler. ff_n40C_1v95 matches the supply too but is 165 C away.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v40.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# Floorplan and placement
# Pins are placed four tracks apart. At the default two, met3 spacing errors beside the pins on
# the die's edge took the detailed router 30 iterations and 250 CPU-seconds to clear.
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.60
export PLACE_PINS_ARGS  = -min_distance 4 -min_distance_in_tracks

# Only the inputs get port buffers. The outputs leave from their own gates and flops, which the
# repair sizes for the macro's load, because a buffer behind the WLE gate cost 0.44 ns of a
# half-phase path.
export BUFFER_PORTS_ARGS = -inputs

# Timing repair
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.05

# Repair after the tree comes from POST_CTS_TCL, with the port budgets measured on the tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
