# Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#      klayout -zz -rd nx=10 -rd out=build/gds/npn_unit.gds -r kit/ihp-sg13g2/npn_unit.py
import os
import sys

import pya

try:
    nx = int(nx)  # noqa: F821  (set by -rd)
    out = str(out)  # noqa: F821
except NameError:
    sys.stderr.write("npn_unit.py: needs -rd nx=N -rd out=PATH\n")
    sys.exit(2)
if not 1 <= nx <= 10:
    sys.stderr.write(f"npn_unit.py: nx = {nx} is outside 1 to 10 (npn13G2 PCell range)\n")
    sys.exit(2)

# PCell
lib = pya.Library.library_by_name("SG13_dev")
if lib is None:
    sys.stderr.write("npn_unit.py: PCell library SG13_dev not found; set KLAYOUT_PATH to the kit's libs.tech/klayout\n")
    sys.exit(2)

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
# Lengths go in as strings ('0.9u') because the PCell takes SKILL-style values.
pcell = ly.create_cell("npn13G2", "SG13_dev", {"Nx": nx, "le": "0.9u", "we": "0.07u"})
if pcell is None:
    sys.stderr.write("npn_unit.py: PCell npn13G2 not found in SG13_dev\n")
    sys.exit(2)

# Flattened into npn_unit, so that the tiler reads plain shapes
unit = ly.create_cell("npn_unit")
unit.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))
unit.flatten(True)
for ci in [c.cell_index() for c in ly.each_cell() if c.name != "npn_unit"]:
    ly.delete_cell(ci)

# GDS
os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
tmp = out + ".part"
opts = pya.SaveLayoutOptions()
opts.format = "GDS2"
ly.write(tmp, opts)
os.replace(tmp, out)
