"""Picture of the drawn core for the documentation, from the GDS that biops_core.py writes."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/biops_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/biops_core_layout.png"
width = int(sys.argv[3]) if len(sys.argv) > 3 else 480

# kit annotation layers that only clutter the picture: device text, heat markers
HIDDEN = {(63, 0), (51, 0), (52, 0)}

view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("text-lazy-rendering", "false")
view.set_config("default-text-size", "2")
view.set_config("text-color", "#000000")
for layer in view.each_layer():
    info = view.cellview(0).layout().get_info(layer.layer_index()) if layer.layer_index() >= 0 else None
    if info is not None and (info.layer, info.datatype) in HIDDEN:
        layer.visible = False

box = view.cellview(0).cell.dbbox().enlarged(6.0, 1.0)
height = int(width * box.height() / box.width())
view.zoom_box(box)
view.save_image(png, width, height)
print(f"{png}: {width} x {height} pixels, {os.path.getsize(png)} bytes")
