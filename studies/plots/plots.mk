# ------------------------------------------------------------------------------------------------
# plots.mk  datasheet plots from bench runs
# ------------------------------------------------------------------------------------------------

PLOTS_CONFIG := studies/plots.toml
PLOTS_RUNS   := build/signoff
PLOTS_VENV   := build/venv
PLOTS_SIM    := signoff sim $(PLOTS_CONFIG) -j 1 --corner tt --samples 0

.PHONY: plots plots-draw

# ------------------------------------------------------------------------------------------------
# Python with matplotlib
# ------------------------------------------------------------------------------------------------

$(PLOTS_VENV)/matplotlib.stamp:
	python3 -m venv --system-site-packages $(PLOTS_VENV)
	$(PLOTS_VENV)/bin/pip install matplotlib==3.11.2
	touch $@

# ------------------------------------------------------------------------------------------------
# Runs and drawing
# ------------------------------------------------------------------------------------------------

# The runs go one after another on one core each, because the read through the whole macro
# takes 3.3 GB. The controller netlist and the column layout come from the main Makefile.
plots: $(PLOTS_VENV)/matplotlib.stamp | build/ctrl/antler_ctrl.spice build/layout/column.gds
	$(PLOTS_SIM) plot_butterfly    --at vdd=1.95 --at temp=125 --out $(PLOTS_RUNS)/plots_butterfly
	$(PLOTS_SIM) plot_write_margin --at vdd=1.4  --at temp=-40 --out $(PLOTS_RUNS)/plots_write_margin
	$(PLOTS_SIM) plot_nbl          --at vdd=1.4  --at temp=-40 --out $(PLOTS_RUNS)/plots_nbl
	$(PLOTS_SIM) plot_read                                     --out $(PLOTS_RUNS)/plots_read
	$(PLOTS_VENV)/bin/python studies/plots/make_plots.py --runs $(PLOTS_RUNS) --out doc

# the PNGs alone, from the runs there are
plots-draw: $(PLOTS_VENV)/matplotlib.stamp
	$(PLOTS_VENV)/bin/python studies/plots/make_plots.py --runs $(PLOTS_RUNS) --out doc
