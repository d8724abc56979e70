# ------------------------------------------------------------------------------------------------
# crossings.mk  block benches at the corner crossings
# ------------------------------------------------------------------------------------------------

PYTHON   ?= python3
STUDIES  := studies/antler_buffer_studies.toml
CROSSING := build/crossings

.PHONY: crossings crossings-table

# The runs read build/ctrl and the drawn column under build/layout, which the top Makefile builds
# (make ctrl layout). This file names no rule for them, so it can be run on its own.

# ------------------------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------------------------

CORNERS := ss_hot_1v40 ff_hot_1v40 ff_cold_1v95 sf_cold_mim_high fs_hot_mim_low
BENCHES := read_path snm wm wm_noassist assist saoff

# Rows with an `at` key would move the supply and temperature off the corner, so every run
# names the corner's own.
ss_hot_1v40_at      := --at vdd=1.4  --at temp=125
ff_hot_1v40_at      := --at vdd=1.4  --at temp=125
ff_cold_1v95_at     := --at vdd=1.95 --at temp=-40
sf_cold_mim_high_at := --at vdd=1.4  --at temp=-40
fs_hot_mim_low_at   := --at vdd=1.95 --at temp=125

# The write-margin rows search to 75 mV, and write_margin_mim_low to 18.75 mV with six halvings.
# Every write-margin run takes six, so that its rows meet in one run with the finer interval.
wm_extra          := --at halvings=6
wm_noassist_extra := --at halvings=6

# The macro rows carry no `at`, so the corner's own 1.51 V and -40 C apply.
MACRO_CORNERS := ss_cold_1v51 fs_cold_1v51

RUNS := $(foreach bench,$(BENCHES),$(foreach corner,$(CORNERS),$(bench):$(corner)))
RUNS += $(foreach corner,$(MACRO_CORNERS),macro:$(corner))
OUTS := $(foreach run,$(RUNS),$(CROSSING)/$(subst :,_,$(run)).out)

# One core for each run, so make -j2 holds two simulations at most. The controller netlist and
# the column layout come from the main Makefile, which includes this file. A run that misses a limit
# makes signoff sim exit non-zero; its output is kept, and the table shows the miss.
define crossing_run
$(CROSSING)/$(1)_$(2).out: | build/ctrl/antler_ctrl.spice build/layout/column.gds
	@mkdir -p $(CROSSING)
	signoff sim $(STUDIES) $(1) -j 1 --corner $(2) --samples 0 $($(2)_at) $($(1)_extra) --out $(CROSSING)/$(1)_$(2) > $$@.part 2>&1 || true
	mv $$@.part $$@
endef

$(foreach run,$(RUNS),$(eval $(call crossing_run,$(word 1,$(subst :, ,$(run))),$(word 2,$(subst :, ,$(run))))))

# ------------------------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------------------------

crossings: $(OUTS)
	$(PYTHON) studies/crossings_table.py --folder $(CROSSING) --out $(CROSSING)/table.rst $(RUNS)

# the table alone, from the runs there are
crossings-table:
	$(PYTHON) studies/crossings_table.py --folder $(CROSSING) --out $(CROSSING)/table.rst $(RUNS)
