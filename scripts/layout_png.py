# Picture of a GDS for the datasheet: klayout -zz -r scripts/layout_png.py -rd gds=IN -rd png=OUT
import os
import sys

import pya

layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
for name in ("gds", "png"):
    if name not in globals():
        sys.exit("layout_png: -rd %s=FILE is missing" % name)
if not os.path.isfile(gds):
    sys.exit("layout_png: no GDS at %s" % gds)

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 900)
if not os.path.getsize(png):
    sys.exit("layout_png: nothing written to %s" % png)
