# ----------------------------------------------------------------------------
# picture.py    PNG of the drawn core for the design notes
# ----------------------------------------------------------------------------

# Run in KLayout's batch mode:
#   klayout -b -r layout/picture.py -rd gds=build/gds/core.gds -rd png=doc/layout_core.png

import os

import pya

gds = globals().get("gds", "build/gds/core.gds")
png = globals().get("png", "doc/layout_core.png")
width = int(globals().get("width", 700))

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                   "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()

# Device internals hide the wiring, so only wells, metals and capacitors are shown
shown = {(31, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0), (5, 0)}
for node in view.each_layer():
    node.visible = (node.source_layer, node.source_datatype) in shown

view.zoom_fit()
extent = view.active_cellview().cell.dbbox()
height = int(width * extent.height() / extent.width())
view.save_image(png, width, height)
print(f"{png}: {width} x {height} px, {os.path.getsize(png)} bytes")
