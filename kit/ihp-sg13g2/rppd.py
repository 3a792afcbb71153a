# Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#      klayout -zz -rd cell=rppd_leaf -rd out=build/gds/rppd_leaf.gds -rd w=0.5 -rd l=9.575 [-rd b=0] \
#      -r kit/ihp-sg13g2/rppd.py
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import leaf  # noqa: E402

SCRIPT = "rppd.py"

args, name, out, kit = leaf.start(SCRIPT, globals(), "cell, out, w and l in um, b optional")
w = args.size("w", leaf.kit_nm(kit["rppd_minW"]))
l = args.size("l", leaf.kit_nm(kit["rppd_minL"]))
b = args.count("b", 0, 0)

# PCell
ly, cell = leaf.draw(SCRIPT, name, "rppd", {"w": leaf.um(w), "l": leaf.um(l), "b": b})

# Terminal labels
# Head 1 is the one the PCell draws first, below its origin; with an odd b both heads lie below.
leaf.merge(ly, cell, leaf.METAL1)
heads = sorted(leaf.boxes(ly, cell, leaf.METAL1), key=lambda h: h.center().distance(pya.Point(0, 0)))
if len(heads) != 2:
    leaf.fail(SCRIPT, f"expected two Metal1 heads, found {len(heads)}", code=1)
for text, head in zip(("1", "2"), heads):
    leaf.label(SCRIPT, ly, cell, text, leaf.METAL1, head.center())

# GDS
leaf.write(ly, out)
