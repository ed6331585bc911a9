"""Draw docs/bd_int1_layout.png from build/layout/bd_int1.gds (layout/bd_int1.tcl writes it).

Run from the project's root with KLayout's Python:  $PYTHON_EXE layout/plot_bd_int1.py
Shown: n-well, diffusion, poly, metal1 to metal4 and the MIM plates; the kit's colours.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/layout/bd_int1.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "docs/bd_int1_layout.png"
LYP = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
# (layer, datatype) drawn: nwell, diff, poly, li1, met1, met2, met3, capm, met4, text of met3
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (89, 44),
         (71, 20), (70, 5)}

view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LYP)
view.max_hier()
it = view.begin_layers()
while not it.at_end():
    props = it.current()
    layout = view.cellview(props.cellview()).layout()
    shown = False
    if props.layer_index() >= 0:
        info = layout.get_info(props.layer_index())
        shown = (info.layer, info.datatype) in SHOWN
    props.visible = shown
    view.set_layer_properties(it, props)
    it.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(PNG, 900, 700)
print(f"wrote {PNG}")
