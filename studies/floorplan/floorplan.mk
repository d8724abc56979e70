# ------------------------------------------------------------------------------------------------
# floorplan.mk  controller block size for the floorplan
# ------------------------------------------------------------------------------------------------

FLOORPLAN := build/floorplan

.PHONY: floorplan

# Routed at 60% utilization outside CI. The die, core and cell areas come from the flow's own
# final report.
floorplan:
	rm -rf $(FLOORPLAN) && mkdir -p $(FLOORPLAN)/home
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL HOME=$(abspath $(FLOORPLAN))/home \
	  make -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(abspath studies/floorplan/config.mk) \
	  WORK_HOME=$(abspath $(FLOORPLAN)) NUM_CORES=2 finish > $(FLOORPLAN)/flow.log 2>&1
	python3 -c 'import json, sys; report = json.load(open(sys.argv[1])); \
	  [print(key, report[key]) for key in ("finish__design__die__area", "finish__design__core__area", \
	  "finish__design__instance__area", "finish__design__instance__utilization")]' \
	  $(FLOORPLAN)/logs/sky130hd/antler_ctrl/base/6_report.json
	grep -h DIEAREA $(FLOORPLAN)/results/sky130hd/antler_ctrl/base/6_final.def
