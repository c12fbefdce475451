# lapsyn_core_png.py: the picture of the drawn core for doc/layout.md (make layout-png).
# Reads the core's GDS as Magic wrote it and draws it with the kit's KLayout layer colours,
# metal 1 to metal 4 and the device layers, whole cell in view, 700 px wide.
#   $PYTHON_EXE doc/layout/lapsyn_core_png.py build/layout/lapsyn_core.gds doc/layout/lapsyn_core.png
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
# the layers a reader needs: wells, diffusion, poly, the resistor marker, metal 1 to 4
keep = {(64, 20), (65, 20), (66, 20), (66, 13), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20)}
it = view.begin_layers()
while not it.at_end():
    p = it.current()
    p.visible = (p.source_layer, p.source_datatype) in keep
    view.set_layer_properties(it, p)
    it.next()
box = view.active_cellview().cell.dbbox()
w = 700
h = int(w * box.height() / box.width())
view.zoom_box(box.enlarged(2.0, 2.0))
view.save_image(png, w, h)
print(f"{png}: {w} x {h} px, {os.path.getsize(png)} bytes")
