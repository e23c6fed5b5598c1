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

# MERGED EXTRACTION
# Every finger is its own device in Magic's netlist. The rows simulate it with each
# group of parallel fingers merged, which signoff matches against the schematic.
.PHONY: merged
merged: build/merged/stim_core.spice

build/merged/stim_core.spice: build/layout/stim_core.mag tools/merge_fingers.py
	@mkdir -p build/merged
	signoff extract signoff/stim_core.toml stim_core -D core_netlist= --to build/extracted \
	  --out build/extract_run >build/extracted.log 2>&1 || { tail -20 build/extracted.log; exit 1; }
	$(PYTHON) tools/merge_fingers.py build/extracted/stim_core.spice $@

# PICTURE
# KLayout's own viewer draws the GDS with the kit's layer colours off; the
# layers shown are the wells, diffusion, poly, li and metals 1 to 4.
PYTHON_EXE ?= python3
define LAYOUT_PLOT
import sys
import klayout.lay as lay
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(sys.argv[1], True)
view.clear_layers()
colours = {(64, 20): 0xc0c0ff, (68, 20): 0x0000c0, (69, 20): 0x00a000, (70, 20): 0xc06000,
           (71, 20): 0xa000a0, (67, 20): 0x8080ff, (66, 20): 0xff0000, (65, 20): 0x40c040,
           (89, 44): 0xff8000}
for (layer, datatype), colour in colours.items():
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 0
    props.transparent = True
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()
view.save_image(sys.argv[2], 1000, 780)
endef
export LAYOUT_PLOT

layout-plot: doc/stim_core_layout.png

build/layout/stim_core.gds: build/layout/stim_core.mag

doc/stim_core_layout.png: build/layout/stim_core.gds
	$(PYTHON_EXE) -c "$$LAYOUT_PLOT" $< $@

# both configurations simulate the merged core
signoff: layout merged
