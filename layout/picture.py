# -----------------------------------------------------------------------------
# picture.py
# Renders a drawn cell's GDS to a PNG
# -----------------------------------------------------------------------------
# Writes doc/core_layout.png and doc/pair_layout.png from build/layout:
#   python3 layout/picture.py build/layout/core.gds doc/core_layout.png

import os
import sys

import klayout.lay as lay

WIDTH = 800

# Layers shown, bottom up: Activ, GatPoly, Metal1 to Metal5, MIM, TopMetal1
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0)}

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds, True)
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.load_layer_props(properties)
view.max_hier()

iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
    iterator.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
height = max(200, int(WIDTH * box.height() / box.width()))
view.save_image(png, WIDTH, height)
