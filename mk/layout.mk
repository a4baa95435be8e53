LAYOUT_BUILD ?= build/layout
LAYOUT_MAGIC ?= magic
LAYOUT_MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
LAYOUT_CELLS := $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))

# Keep the default goal of the makefile that includes this one.
layout_saved_goal := $(.DEFAULT_GOAL)

.PHONY: layout layout-png layout-clean

layout: $(LAYOUT_CELLS:%=$(LAYOUT_BUILD)/%.gds)

# Each script works in build/layout/CELL, empties it and its GDS first, and writes the GDS last,
# so a failed run leaves none.
$(LAYOUT_BUILD)/%.gds: layout/%.tcl
	@test -f "$(LAYOUT_MAGICRC)" || { echo "layout: no magic startup file $(LAYOUT_MAGICRC)" >&2; exit 1; }
	mkdir -p $(LAYOUT_BUILD)
	$(LAYOUT_MAGIC) -dnull -noconsole -rcfile $(LAYOUT_MAGICRC) $< < /dev/null > $(LAYOUT_BUILD)/$*.log 2>&1
	@test -s $@ || { echo "layout: magic wrote no $@, see $(LAYOUT_BUILD)/$*.log" >&2; exit 1; }

layout-png: $(LAYOUT_CELLS:%=doc/%_layout.png)

doc/%_layout.png: $(LAYOUT_BUILD)/%.gds layout/render.py
	$(LAYOUT_PYTHON) layout/render.py $< $@

layout-clean:
	rm -rf $(LAYOUT_BUILD)

.DEFAULT_GOAL := $(layout_saved_goal)
