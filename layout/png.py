# Render a GDS to PNG with the kit's layer colours: png.py LAYOUT.gds OUT.png [WIDTH]
import os
import sys

import klayout.lay as lay

source, target = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1600
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                      "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(source)
view.load_layer_props(layers)
view.max_hier()

box = view.active_cellview().layout().top_cell().dbbox().enlarged(2.0, 2.0)
height = max(1, round(width * box.height() / box.width()))
view.save_image_with_options(target, width, height, 0, 0, 0, box, False)
