# ------------------------------------------------------------------------------------------------
# column_png.py  picture of a layout, the column's by default
# ------------------------------------------------------------------------------------------------

import os

import klayout.db as db
import klayout.lay as lay

# klayout -rd width=... -rd height=... sets another size
WIDTH  = int(globals().get("width", 640))
HEIGHT = int(globals().get("height", 800))

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()

# Implants and markers hide the devices, so only the well, diffusion, poly, cuts and metals are shown.
shown = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44),
         (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (89, 44), (69, 5), (70, 5)}
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in shown

view.zoom_fit()
view.save_image(png, WIDTH, HEIGHT)
