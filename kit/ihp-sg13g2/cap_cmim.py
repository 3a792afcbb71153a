# Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#      klayout -zz -rd cell=cmim_leaf -rd out=build/gds/cmim_leaf.gds -rd w=57.675 -rd l=57.675 \
#      -r kit/ihp-sg13g2/cap_cmim.py
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import leaf  # noqa: E402

SCRIPT = "cap_cmim.py"
TOPMETAL1 = (126, 0)
METAL5 = (67, 0)
MIM = (36, 0)

args, name, out, kit = leaf.start(SCRIPT, globals(), "cell, out, w and l in um")
w = args.size("w", leaf.kit_nm(kit["cmim_minLW"]))
l = args.size("l", leaf.kit_nm(kit["cmim_minLW"]))

# PCell
ly, cell = leaf.draw(SCRIPT, name, "cmim", {"w": leaf.um(w), "l": leaf.um(l)})

# Terminal labels
# The top plate is pin 1 of the kit's cap_cmim. Label 2 goes on the Metal5 margin left of the MIM,
# where the bottom plate can be reached without passing under TopMetal1.
leaf.merge(ly, cell, TOPMETAL1)
leaf.merge(ly, cell, METAL5)
top = leaf.boxes(ly, cell, TOPMETAL1)
bottom = leaf.boxes(ly, cell, METAL5)
mim = leaf.boxes(ly, cell, MIM)
if len(top) != 1 or len(bottom) != 1 or len(mim) != 1:
    leaf.fail(SCRIPT, "expected one TopMetal1 plate, one Metal5 plate and one MIM", code=1)
leaf.label(SCRIPT, ly, cell, "1", TOPMETAL1, top[0].center())
margin = pya.Point((bottom[0].left + mim[0].left) // 2, mim[0].center().y)
leaf.label(SCRIPT, ly, cell, "2", METAL5, margin)

# GDS
leaf.write(ly, out)
