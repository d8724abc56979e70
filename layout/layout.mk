# ------------------------------------------------------------------------------------------------
# layout.mk  drawn layouts and their pictures
# ------------------------------------------------------------------------------------------------

LAYOUT_BUILD  := build/layout
LAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

.PHONY: layout layout-png

layout: $(LAYOUT_BUILD)/column.gds $(LAYOUT_BUILD)/bitcell.gds $(LAYOUT_BUILD)/array.gds

$(LAYOUT_BUILD)/column.gds: layout/column.py
	@mkdir -p $(LAYOUT_BUILD)
	$(LAYOUT_PYTHON) layout/column.py $@

# The bitcell script also writes a mirrored 4 x 4 tile, for DRC across the cell edges.
$(LAYOUT_BUILD)/bitcell.gds: layout/bitcell.py
	@mkdir -p $(LAYOUT_BUILD)
	$(LAYOUT_PYTHON) layout/bitcell.py $@ $(LAYOUT_BUILD)/bitcell_tile.gds

# The array script also writes the dummy edge cell.
$(LAYOUT_BUILD)/array.gds: layout/array.py $(LAYOUT_BUILD)/bitcell.gds
	$(LAYOUT_PYTHON) layout/array.py $(LAYOUT_BUILD)/bitcell.gds $@ $(LAYOUT_BUILD)/bitcell_edge.gds

layout-png: doc/column_layout.png doc/bitcell_layout.png doc/array_layout.png

doc/column_layout.png: $(LAYOUT_BUILD)/column.gds layout/column_png.py
	klayout -zz -r layout/column_png.py -rd gds=$< -rd png=$@

doc/bitcell_layout.png: $(LAYOUT_BUILD)/bitcell.gds layout/column_png.py
	klayout -zz -r layout/column_png.py -rd gds=$< -rd png=$@ -rd width=400 -rd height=400

doc/array_layout.png: $(LAYOUT_BUILD)/array.gds layout/column_png.py
	klayout -zz -r layout/column_png.py -rd gds=$< -rd png=$@ -rd width=600 -rd height=600
