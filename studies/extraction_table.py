#!/usr/bin/env python3
import argparse
import csv
import sys
import tomllib
from pathlib import Path

import sura_run as sr


def read_values(path):
    """row -> corner -> value of a signoff values.csv, corners only."""
    values = {}
    try:
        with open(path) as handle:
            for record in csv.DictReader(handle):
                if "sample" in record["where"]:
                    continue
                if record["value"] == "":
                    continue
                values.setdefault(record["row"], {})[record["where"]] = float(record["value"])
    except (OSError, KeyError, ValueError) as error:
        raise sr.SuraError(f"{path}: {error}") from None
    if not values:
        raise sr.SuraError(f"{path}: no values")
    return values


def trim_note(tables, key, record=sr.RECORD):
    """The line under the table on trim_inside, which shows the nominal code, not a searched one."""
    try:
        code = tomllib.loads(Path(record).read_text())["net"]["code_nominal"]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise sr.SuraError(f"{record}: no [net] code_nominal ({error})") from None
    for label, table in tables:
        for corner, value in table.get("trim_inside", {}).items():
            if value != code:
                raise sr.SuraError(f"trim_inside is {value:g} at {corner} on the {label} netlist, not the nominal code {code}")
    return (f"trim_inside shows the nominal code {code} of lna.toml, which the sp bench prints as {key}. "
            "The specification's trim picks code 0 at every corner, because the least-M density lies below "
            "Q1's current at code 0, and the row fails there.")


def main():
    parser = argparse.ArgumentParser(description="rows on the schematic and both netlists")
    parser.add_argument("--own", required=True)
    parser.add_argument("--magic", required=True)
    parser.add_argument("--runs", default="", help="a line naming the runs, printed under the table")
    args = parser.parse_args()

    own, magic = read_values(args.own), read_values(args.magic)
    corners = sr.corners()
    rows = sr.rows({"dc", "dac", "sp", "stab"})
    benches = sorted({row["bench"] for row in rows})
    runs = [(bench, corner) for corner in corners for bench in benches]
    printed = sr.figures_of_runs(runs, "extraction_table_")
    schematic = {}
    for (bench, corner), values in zip(runs, printed):
        for row in rows:
            if row["bench"] == bench and row["key"] in values:
                schematic.setdefault(row["name"], {})[corner] = values[row["key"]]

    tables = (("schematic", schematic), ("Magic", magic), ("own", own))
    trim = [row for row in rows if row["name"] == "trim_inside"]
    note = trim_note(tables, trim[0]["key"]) if trim else ""

    print("| row | limit | netlist | " + " | ".join(corners) + " |")
    print("|---|---|---|" + "---|" * len(corners))
    for row in rows:
        name = row["name"]
        for label, table in tables:
            cells = []
            for corner in corners:
                value = table.get(name, {}).get(corner)
                cells.append("" if value is None else f"{value:.4g}")
            limit = sr.limit_text(row) if label == "schematic" else ""
            shown = name if label == "schematic" else ""
            print(f"| {shown} | {limit} | {label} | " + " | ".join(cells) + " |")
    if note:
        print()
        print(note)
    if args.runs:
        print()
        print(args.runs)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except sr.SuraError as error:
        print(f"extraction_table.py: {error}", file=sys.stderr)
        sys.exit(2)
