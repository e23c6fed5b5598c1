# DRAWN CORE
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-plot

layout: build/layout/stim_core.mag

# Magic draws every device cell and the top cell into build/layout
build/layout/stim_core.mag: layout/stim_core.tcl
	@mkdir -p build/layout
	LAYOUT_DIR=build/layout magic -dnull -noconsole -rcfile $(MAGICRC) $< >build/layout/magic.log 2>&1 \
	  || { tail -20 build/layout/magic.log; exit 1; }
	@grep -q '^<< end >>' $@ || { echo "Magic wrote no stim_core (see build/layout/magic.log)"; exit 1; }
