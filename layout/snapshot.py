# klayout -zz -r layout/snapshot.py -rd gds=build/layout/amprel_afe.gds -rd png=doc/amprel_afe_layout.png
import os

import pya

layer_properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
width = 1600

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, 0)
view.load_layer_props(layer_properties)
view.max_hier()
view.zoom_fit()
box = view.cellview(0).layout().top_cell().dbbox()
view.save_image(png, width, int(width * box.height() / box.width()) + 40)
