#!/usr/bin/env python3
"""Where over frequency each sp and stab row of the spec is worst, and its margin.

Runs the sp and stab decks that `sura deck` prints for the record, each with one
wrdata line more per row (of the vector whose vecmax or vecmin is the row's
figure), through `sura spice`. Run after `cargo build --release --locked`:

    python3 studies/rf_margins.py                        (every corner of the spec)
    python3 studies/rf_margins.py --corners typ,fast,slow

LNA_TOML names another record. The run folders are kept when a run fails.
"""
import argparse
import math
import re
import shutil
import tempfile
from pathlib import Path

import sura_run as sr

# Rows whose figure is not a vecmax or vecmin over the sweep (trim_inside) have no
# worst point; they are named under the table.
REDUCTION = re.compile(r"(?m)^let (\w+) = vec(max|min)\((.+)\)$")


def worst_points(bench, corner, bench_rows, folder):
    text = sr.deck(bench, corner)
    sweeps = {m.group(1): (m.group(2), m.group(3)) for m in REDUCTION.finditer(text)}
    rows = [row for row in bench_rows if row["key"] in sweeps]
    lines = "".join(f"wrdata {row['key']}.txt {sweeps[row['key']][1]}\n" for row in rows)
    printed = sr.spice(sr.before_endc(text, lines), folder)

    out = []
    for row in rows:
        kind, expression = sweeps[row["key"]]
        if (kind == "max") != ("max" in row):
            raise sr.SuraError(f"row {row['name']} bounds a vec{kind} from the wrong side")
        points = sr.read_wrdata(folder / f"{row['key']}.txt")
        if any(len(point) != 2 for point in points):
            raise sr.SuraError(f"{expression} is not a real vector in {folder}")
        freq, value = (max if kind == "max" else min)(points, key=lambda point: point[1])
        if not math.isclose(value, printed[row["key"]], rel_tol=1e-5, abs_tol=1e-9):
            raise sr.SuraError(f"{row['key']}: worst point {value} but the deck printed {printed[row['key']]}")
        out.append((row, value, freq))
    return out, [row for row in bench_rows if row["key"] not in sweeps]


def main():
    parser = argparse.ArgumentParser(description="worst point and margin of each sp and stab row")
    parser.add_argument("--corners", default=",".join(sr.corners()))
    args = parser.parse_args()
    rows = sr.rows({"sp", "stab"})

    tmp = Path(tempfile.mkdtemp(prefix="rf_margins_"))
    print("| corner | row | worst | at GHz | limit | margin |")
    print("|---|---|---|---|---|---|")
    unswept = {}
    for corner in args.corners.split(","):
        for bench in sorted({row["bench"] for row in rows}):
            bench_rows = [row for row in rows if row["bench"] == bench]
            points, others = worst_points(bench, corner, bench_rows, tmp / f"{bench}_{corner}")
            for row, value, freq in points:
                unit = f" {row['unit']}" if "unit" in row else ""
                print(f"| {corner} | {row['name']} | {value:.3f}{unit} | {freq / 1e9:.3f} | {sr.limit_text(row)} "
                      f"| {sr.margin(row, value):.3f}{unit} |")
            unswept |= {row["name"]: row["figure"] for row in others}
    if unswept:
        print("\nNot swept over frequency: " + ", ".join(f"{name} ({figure})" for name, figure in unswept.items()))
    shutil.rmtree(tmp)


if __name__ == "__main__":
    main()
