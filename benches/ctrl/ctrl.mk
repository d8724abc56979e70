# ------------------------------------------------------------------------------------------------
# ctrl.mk  controller bench against the model, and reset test
# ------------------------------------------------------------------------------------------------

CTRL_BENCH_DIR := build/ctrl_bench

.PHONY: ctrl-bench

ctrl-bench:
	SIGNOFF_DIR=$(CTRL_BENCH_DIR) bash benches/ctrl/run_ctrl.sh
