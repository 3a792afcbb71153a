# Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#      klayout -zz -rd cell=rsil_leaf -rd out=build/gds/rsil_leaf.gds -rd w=10 -rd l=16.175 \
#      -r kit/ihp-sg13g2/rsil.py
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import leaf  # noqa: E402

SCRIPT = "rsil.py"

args, name, out, kit = leaf.start(SCRIPT, globals(), "cell, out, w and l in um")
w = args.size("w", leaf.kit_nm(kit["rsil_minW"]))
l = args.size("l", leaf.kit_nm(kit["rsil_minL"]))

# PCell
ly, cell = leaf.draw(SCRIPT, name, "rsil", {"w": leaf.um(w), "l": leaf.um(l)})

# Terminal labels
# Head 1 is the one below the PCell's origin, head 2 the one above the body.
leaf.merge(ly, cell, leaf.METAL1)
heads = sorted(leaf.boxes(ly, cell, leaf.METAL1), key=lambda h: h.center().y)
if len(heads) != 2:
    leaf.fail(SCRIPT, f"expected two Metal1 heads, found {len(heads)}", code=1)
for text, head in zip(("1", "2"), heads):
    leaf.label(SCRIPT, ly, cell, text, leaf.METAL1, head.center())

# GDS
leaf.write(ly, out)
