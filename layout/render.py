# ----------------------------------------------------------------------------
# render.py   PNG of the drawn core from its GDS
# ----------------------------------------------------------------------------

import os
import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/core.png"
width = 900

layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()

# implants and markers hide the drawing, so only conductors and wells are shown
shown = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20),
         (71, 20), (72, 20), (89, 44), (66, 44), (67, 44), (68, 44), (69, 44),
         (70, 44), (71, 44), (64, 5)}
for props in view.each_layer():
    props.visible = (props.source_layer, props.source_datatype) in shown

# the cell's own extent, since the view's box takes the window's shape
box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
height = int(width * box.height() / box.width())
view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
print(f"{png}: {width} x {height} px, {box.width():.1f} x {box.height():.1f} um")
