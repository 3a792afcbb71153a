# Leaf script for tests/tile.rs: the kit's npn_unit, drawn by
# kit/ihp-sg13g2/npn_unit.py, with an Activ box 2 um left of its substrate-tie
# ring. The tiler sizes its guard ring from the tie rings, so the left dummy's
# stray Activ lies outside the ring and sura tile must fail its ring check.
import os

import pya

kit_script = os.path.join(os.path.dirname(__file__), "..", "..", "kit", "ihp-sg13g2", "npn_unit.py")
with open(kit_script) as f:
    exec(f.read())

ly = pya.Layout()
ly.read(out)  # noqa: F821  (set by -rd)
unit = ly.cell("npn_unit")
activ = ly.layer(1, 0)
tie = unit.bbox_per_layer(activ)
unit.shapes(activ).insert(pya.Box(tie.left - 2500, -250, tie.left - 2000, 250))
ly.write(out)  # noqa: F821
