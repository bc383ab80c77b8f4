# Picture of the routed calibration controller for the datasheet: docs/controller.png.
# KLayout draws the flow's final GDS (6_final.gds, left by flow/run.sh) with the sky130hd
# platform's layer colours, all layers, top cell expanded, and saves a PNG:
#   klayout -zz -rd gds=build/flow/orfs/results/sky130hd/ferdub_cal/base/6_final.gds \
#           -rd lyp=$FLOW_HOME/platforms/sky130hd/sky130hd.lyp -rd png=docs/controller.png \
#           -r flow/picture.py
# (`make flow` runs it after the flow.)
import os
import sys

import pya

for name in ("gds", "lyp", "png"):
    if name not in globals():
        sys.exit(f"flow/picture.py: give -rd {name}=PATH")
for path in (gds, lyp):
    if not os.path.isfile(path):
        sys.exit(f"flow/picture.py: no file {path}")

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
# 700 x 700 pixels: about 0.13 um a pixel for the 90 um die, small enough for the docs.
view.save_image_with_options(png, 700, 700, 1, 1, 0, pya.DBox(), False)
if not os.path.getsize(png):
    sys.exit(f"flow/picture.py: {png} is empty")
print(f"flow/picture.py: wrote {png}")
