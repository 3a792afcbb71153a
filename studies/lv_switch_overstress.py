#!/usr/bin/env python3
"""Thin-oxide trim-DAC switches held at |VGS| = 1.8 V, and what the kit's models say of it.

Runs lv_switch_overstress.sp at a corner of the spec, with the model lines,
temperature and supply that `sura deck` prints for that corner, through `sura
spice`, and lists the devices and voltages that the PSP model flags. Run after
`cargo build --release --locked`:

    python3 studies/lv_switch_overstress.py                 (corner typ, as the kit ships)
    python3 studies/lv_switch_overstress.py --swsoa         (with .param SWSOA=1)

The kit ships SWSOA = 0, and then nothing is flagged. With SWSOA = 1 the model
warns once per evaluation that VGS exceeds its VGS_MAX, and ngspice still exits 0.
"""
import argparse
import re
import shutil
import tempfile
from pathlib import Path

import sura_run as sr

FLAG = re.compile(r"n\.(\w+)\.\w+: PSP103VA: (\w+)=\S+ has exceeded")


def main():
    parser = argparse.ArgumentParser(description="thin-oxide switches at 1.8 V gate drive")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--swsoa", action="store_true", help="turn on the model's overstress warnings")
    args = parser.parse_args()

    title, body = Path(__file__).with_suffix(".sp").read_text().split("\n", 1)
    swsoa = ".param SWSOA=1\n" if args.swsoa else ""
    folder = Path(tempfile.mkdtemp(prefix="lv_switch_overstress_"))
    values = sr.spice(f"{title}\n{sr.corner_lines(args.corner)}{swsoa}{body}", folder)
    for name, value in values.items():
        print(f"{name} = {value:g}")

    flagged = {}
    for device, voltage in FLAG.findall((folder / "ngspice.log").read_text()):
        flagged.setdefault(device, set()).add(voltage)
    print("flagged: " + ("; ".join(f"{d} {' '.join(sorted(v))}" for d, v in sorted(flagged.items())) or "none"))
    shutil.rmtree(folder)


if __name__ == "__main__":
    main()
