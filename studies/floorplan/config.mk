# ------------------------------------------------------------------------------------------------
# config.mk  antler_ctrl placed as the macro's controller block
# ------------------------------------------------------------------------------------------------

include $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../../flow/config.mk)

# The routed controller of the benches keeps the flow's 25%. This run sizes the block that sits
# below the column periphery in the floorplan.
export CORE_UTILIZATION = 60
export PLACE_DENSITY    = 0.75
