#!/usr/bin/env python3
"""Holds the schematic of the record to the specification's rows of some benches.

Sign-off judges the rows on the extracted netlist of lna_core. This check runs the
decks that `sura deck` prints for the schematic, at the named corners, and fails
with one line per row that is not met, so that a fault planted in the netlister
shows on the schematic whatever the extracted rows do. Run after
`cargo build --release --locked`:

    python3 studies/schematic_rows.py --corners fast --benches sp,stab
    python3 studies/schematic_rows.py --benches dc --rows idd

LNA_TOML names another record. Exit 0 when every row holds, 1 when one fails, 2
when a run cannot be made or read.
"""
import argparse
import sys

import sura_run as sr


def judge(rows, values, corner):
    """(row, value, margin) of every row that fails at this corner. A row whose
    figure was not printed is an error, and a NaN fails."""
    failed = []
    for row in rows:
        if row["key"] not in values:
            raise sr.SuraError(f"the {row['bench']} bench printed no {row['key']} at {corner}")
        value = values[row["key"]]
        margin = sr.margin(row, value)
        if not margin >= 0:
            failed.append((row, value, margin))
    return failed


def main():
    parser = argparse.ArgumentParser(description="the specification's rows on the schematic")
    parser.add_argument("--corners", default=",".join(sr.corners()))
    parser.add_argument("--benches", default="sp,stab")
    parser.add_argument("--rows", default="", help="row names, every row of the benches if empty")
    args = parser.parse_args()

    benches = args.benches.split(",")
    rows = sr.rows(set(benches))
    if args.rows:
        wanted = args.rows.split(",")
        unknown = [name for name in wanted if name not in {row["name"] for row in rows}]
        if unknown:
            raise sr.SuraError(f"no row {', '.join(unknown)} in the benches {args.benches}")
        rows = [row for row in rows if row["name"] in wanted]
    known = sr.corners()
    corners = args.corners.split(",")
    if any(c not in known for c in corners):
        raise sr.SuraError(f"corners are {', '.join(known)}, not {args.corners}")

    runs = [(bench, corner) for corner in corners for bench in benches if any(r["bench"] == bench for r in rows)]
    values = sr.figures_of_runs(runs, "schematic_rows_")
    failed = []
    for (bench, corner), printed in zip(runs, values):
        for row, value, margin in judge([r for r in rows if r["bench"] == bench], printed, corner):
            failed.append(row["name"])
            print(f"{row['name']} fails at {corner}: {value:.4g} against {sr.limit_text(row)}")
    names = ", ".join(row["name"] for row in rows)
    if failed:
        print(f"schematic: {len(failed)} of {len(rows) * len(corners)} rows fail ({names} at {args.corners})")
        return 1
    print(f"schematic: {names} hold at {args.corners}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except sr.SuraError as e:
        print(f"schematic_rows.py: {e}", file=sys.stderr)
        sys.exit(2)
