LAYOUT_BUILD ?= build/layout
LAYOUT_MAGIC ?= magic
LAYOUT_MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

# Keep the default goal of the makefile that includes this one.
layout_saved_goal := $(.DEFAULT_GOAL)

.PHONY: layout layout-png layout-clean

layout: $(LAYOUT_BUILD)/ota.gds

# The script empties its folder first and writes the GDS last, so a failed run leaves none.
$(LAYOUT_BUILD)/ota.gds $(LAYOUT_BUILD)/ota.mag &: layout/ota.tcl
	@test -f "$(LAYOUT_MAGICRC)" || { echo "layout: no magic startup file $(LAYOUT_MAGICRC)" >&2; exit 1; }
	mkdir -p $(LAYOUT_BUILD)
	$(LAYOUT_MAGIC) -dnull -noconsole -rcfile $(LAYOUT_MAGICRC) layout/ota.tcl < /dev/null > $(LAYOUT_BUILD)/magic.log 2>&1
	@test -s $(LAYOUT_BUILD)/ota.gds || { echo "layout: magic wrote no GDS, see $(LAYOUT_BUILD)/magic.log" >&2; exit 1; }

layout-png: doc/ota_layout.png

doc/ota_layout.png: $(LAYOUT_BUILD)/ota.gds layout/render.py
	$(LAYOUT_PYTHON) layout/render.py $< $@

layout-clean:
	rm -rf $(LAYOUT_BUILD)

.DEFAULT_GOAL := $(layout_saved_goal)
