# Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#      klayout -zz -rd cell=nmoshv_leaf -rd out=build/gds/nmoshv_leaf.gds -rd w=1 -rd l=0.6 [-rd ng=1] \
#      -r kit/ihp-sg13g2/sg13_hv_nmos.py
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import leaf  # noqa: E402

SCRIPT = "sg13_hv_nmos.py"

args = leaf.Arguments(SCRIPT, globals(), "cell, out, w and l in um, ng optional")
name = args.text("cell")
out = args.text("out")
leaf.library(SCRIPT)
kit = leaf.rules()
ng = args.count("ng", 1, 1)
finger = leaf.kit_nm(kit["nmosHV_minW"])
w = args.size("w", ng * finger, note=f" ({finger / 1000:g} um per gate)" if ng > 1 else "")
l = args.size("l", leaf.kit_nm(kit["nmosHV_minL"]))

# PCell
ly, cell = leaf.draw(SCRIPT, name, "nmosHV", {"w": leaf.um(w), "l": leaf.um(l), "ng": ng})

# Gate contact
strips = sorted(leaf.boxes(ly, cell, leaf.METAL1), key=lambda s: s.left)
gate = leaf.gate_contact(ly, cell, kit)
if gate is None or len(strips) != ng + 1:
    leaf.fail(SCRIPT, f"expected {ng} gates and {ng + 1} Metal1 strips from nmosHV", code=1)

# Terminal labels
# The strips alternate S, D, S from the left, so D is the strip at the larger x for ng = 1. With
# more fingers only the first S and D strips are labelled and the rest are left to the tiler.
leaf.merge(ly, cell, leaf.METAL1)
leaf.label(SCRIPT, ly, cell, "S", leaf.METAL1, strips[0].center())
leaf.label(SCRIPT, ly, cell, "D", leaf.METAL1, strips[1].center())
leaf.label(SCRIPT, ly, cell, "G", leaf.METAL1, gate.center())

# GDS
leaf.write(ly, out)
