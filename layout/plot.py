# Generator of the layout picture doc/layout.png
import os

import pya

# take the paths from klayout's -rd options
gds = globals().get("gds", "build/layout/cluster.gds")
png = globals().get("png", "doc/layout.png")
width = int(globals().get("width", "1600"))

# load the cluster with the kit's layer colours
view = pya.LayoutView()
view.load_layout(gds, True)
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if os.path.exists(properties):
    view.load_layer_props(properties)
else:
    print(f"plot: no layer properties at {properties}, using defaults")
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

# render at a fixed width, keeping the aspect ratio
box = view.active_cellview().layout().top_cell().dbbox()
height = max(200, int(width * box.height() / box.width()))
view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
view.save_image(png, width, height)
print(f"plot: {gds} -> {png} ({width} x {height})")
