# ------------------------------------------------------------------------------------------------
# flow.mk  controller through the kit's OpenROAD flow
# ------------------------------------------------------------------------------------------------

.PHONY: flow

# Routed slack and violations by hand, into build/flow
flow:
	env -u SIGNOFF_DIR bash flow/run_flow.sh
