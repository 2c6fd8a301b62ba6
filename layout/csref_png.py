import os

import pya

gds = os.environ.get("GDS", "build/layout/csref.gds")
png = os.environ.get("PNG", "doc/csref_layout.png")
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech",
                          "klayout", "tech", "sky130A.lyp")

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
if os.path.exists(properties):
    view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 960)
