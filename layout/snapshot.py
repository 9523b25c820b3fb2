# Picture of a drawn cell with the kit's layer colours (width and height in pixels are optional):
#   klayout -zz -rd gds=build/layout/chopper.gds -rd png=doc/chopper.png -r layout/snapshot.py

import os

import pya as db

WIDTH = int(globals().get("width", 1200))
HEIGHT = int(globals().get("height", 460))

view = db.LayoutView()
view.load_layout(gds, "sg13g2")
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, WIDTH, HEIGHT)
print(f"wrote {png}")
