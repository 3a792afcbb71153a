# Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#      klayout -zz -rd cell=ntap1_leaf -rd out=build/gds/ntap1_leaf.gds -rd w=1.0 -rd l=1.0 \
#      -r kit/ihp-sg13g2/ntap1.py
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import leaf  # noqa: E402

SCRIPT = "ntap1.py"

args = leaf.Arguments(SCRIPT, globals(), "cell, out, w and l in um")
name = args.text("cell")
out = args.text("out")
leaf.library(SCRIPT)
kit = leaf.rules()
w = args.size("w", leaf.kit_nm(kit["ntap1_minLW"]))
l = args.size("l", leaf.kit_nm(kit["ntap1_minLW"]))

# PCell
ly, cell = leaf.draw(SCRIPT, name, "ntap1", {"w": leaf.um(w), "l": leaf.um(l)})

# Terminal label
leaf.merge(ly, cell, leaf.METAL1)
metal = leaf.boxes(ly, cell, leaf.METAL1)
if len(metal) != 1:
    leaf.fail(SCRIPT, f"expected one Metal1 plate, found {len(metal)}", code=1)
leaf.label(SCRIPT, ly, cell, "TAP", leaf.METAL1, metal[0].center())

# GDS
leaf.write(ly, out)
