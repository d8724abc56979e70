# ------------------------------------------------------------------------------------------------
# flow.mk  routed slack of the controller
# ------------------------------------------------------------------------------------------------

.PHONY: flow

# Routed slack and violations of the built controller by hand, into build/flow/report
flow: ctrl
	env -u SIGNOFF_DIR bash flow/run_flow.sh
