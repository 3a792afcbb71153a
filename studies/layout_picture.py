# Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz \
#      -rd gds=build/gds/lna_bias.gds -rd out=doc/lna_bias.png -r studies/layout_picture.py
import os
import sys

import pya

try:
    gds = str(gds)  # noqa: F821  (set by -rd)
    out = str(out)  # noqa: F821
except NameError:
    sys.stderr.write("layout_picture.py: needs -rd gds=PATH -rd out=PATH\n")
    sys.exit(2)
if not os.path.isfile(gds):
    sys.stderr.write(f"layout_picture.py: {gds} not found\n")
    sys.exit(2)

# View with the kit's layer colours
props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
if os.path.isfile(props):
    view.load_layer_props(props)
else:
    view.add_missing_layers()
view.zoom_fit()

# PNG, width follows the cell's aspect ratio
box = view.active_cellview().cell.dbbox()
width = 1400
height = max(200, int(width * box.height() / box.width()))
view.save_image(out, width, height)
