# ------------------------------------------------------------------------------------------------
# layout.mk  column layout and its picture
# ------------------------------------------------------------------------------------------------

LAYOUT_BUILD  := build/layout
LAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

.PHONY: layout layout-png

layout: $(LAYOUT_BUILD)/column.gds

$(LAYOUT_BUILD)/column.gds: layout/column.py
	@mkdir -p $(LAYOUT_BUILD)
	$(LAYOUT_PYTHON) layout/column.py $@

layout-png: doc/column_layout.png

doc/column_layout.png: $(LAYOUT_BUILD)/column.gds layout/column_png.py
	klayout -zz -r layout/column_png.py -rd gds=$< -rd png=$@
