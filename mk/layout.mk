MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_DIR := build/layout
LAYOUT_CELLS := ota_fc stage1 trim_dac

layout: $(LAYOUT_CELLS:%=$(LAYOUT_DIR)/%.gds)

# each script draws one leaf cell and writes CELL.gds into the folder that it runs in
$(LAYOUT_DIR)/%.gds: layout/%.tcl layout/draw.tcl | $(LAYOUT_DIR)
	cd $(LAYOUT_DIR) && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl </dev/null >$*.log 2>&1 \
		|| { tail -n 20 $*.log; exit 1; }
	test -s $@

$(LAYOUT_DIR):
	mkdir -p $@

.PHONY: layout

# pictures of the drawn cells for the datasheet, committed with this generator
PYTHON_EXE ?= python3
layout-plots: layout
	for cell in $(LAYOUT_CELLS); do \
		$(PYTHON_EXE) scripts/layout_png.py $(LAYOUT_DIR)/$$cell.gds doc/$${cell}_layout.png || exit 1; \
	done

.PHONY: layout-plots
