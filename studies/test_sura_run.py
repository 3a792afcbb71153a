#!/usr/bin/env python3
"""Checks of sura_run's parsing and failure path. Needs target/release/sura and ngspice:

    python3 studies/test_sura_run.py
"""
import tempfile
from pathlib import Path

import extraction_table
import schematic_rows
import sura_run as sr


def fails(call, *args):
    try:
        call(*args)
    except sr.SuraError as e:
        return str(e)
    raise AssertionError(f"{call.__name__}{args} did not fail")


# PARSING
assert sr.parse("gain_db = 1.001783e+00\n\nratio = 1.15\n") == {"gain_db": 1.001783, "ratio": 1.15}
for garbled in ["gain_db = -1.5.2", "s_1_1 = 9.97e-01,-4.98e-02", "ratio = nan", "two words = 1", "no value"]:
    fails(sr.parse, garbled)

# RUNS
with tempfile.TemporaryDirectory() as folder:
    divider = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nlet vb = v(b)\nprint vb\n.endc\n.end\n"
    assert sr.spice(divider, Path(folder) / "good") == {"vb": 0.5}
    broken = divider.replace("r2 b 0 1k", "x2 b 0 no_such_cell")
    message = fails(sr.spice, broken, Path(folder) / "broken")
    assert "sura spice" in message and "exited 1" in message, message

# SCHEMATIC ROWS
# The sp bench's rows as the specification writes them: one with a min, one with a
# max and one with both
spec_rows = {row["name"]: row for row in sr.rows({"sp"})}
rows = [spec_rows["s21"], spec_rows["s11"], spec_rows["trim_inside"]]
low, high, both = (row["key"] for row in rows)
edge = {low: spec_rows["s21"]["min"], high: spec_rows["s11"]["max"], both: spec_rows["trim_inside"]["max"]}
assert schematic_rows.judge(rows, edge, "typ") == []
cases = [
    ({**edge, low: edge[low] - 0.001}, ["s21"]),
    ({**edge, high: edge[high] + 0.001}, ["s11"]),
    ({**edge, both: spec_rows["trim_inside"]["max"] + 1}, ["trim_inside"]),
    ({**edge, both: spec_rows["trim_inside"]["min"] - 1}, ["trim_inside"]),
    ({**edge, low: float("nan")}, ["s21"]),
]
for values, names in cases:
    got = [row["name"] for row, _, _ in schematic_rows.judge(rows, values, "typ")]
    assert got == names, (values, got)
fails(schematic_rows.judge, rows, {low: 16.0, both: 8}, "typ")

# EXTRACTION TABLE
# The note under the table holds only while every trim_inside value is the nominal code
with tempfile.TemporaryDirectory() as folder:
    record = Path(folder) / "lna.toml"
    record.write_text("[net]\ncode_nominal = 8\n")
    nominal = {"typ": 8.0, "slow": 8.0}
    tables = [("schematic", {"trim_inside": nominal}), ("own", {"trim_inside": nominal, "s11": {"slow": -7.1}})]
    key = spec_rows["trim_inside"]["key"]
    note = extraction_table.trim_note(tables, key, record)
    assert "nominal code 8 of" in note and f"prints as {key}." in note, note
    for moved in [{"typ": 8.0, "slow": 0.0}, {"typ": 9.0, "slow": 8.0}]:
        message = fails(extraction_table.trim_note, [("own", {"trim_inside": moved})], key, record)
        assert "not the nominal code 8" in message, message
    for text in ["[net]\nrl_ohm = 120.0\n", "[net\ncode_nominal = 8\n"]:
        record.write_text(text)
        fails(extraction_table.trim_note, tables, key, record)
    fails(extraction_table.trim_note, tables, key, Path(folder) / "missing.toml")

    values = Path(folder) / "values.csv"
    values.write_text("row,where,value\ntrim_inside,typ,8\ntrim_inside,sample 3,7\ns11,slow,\n")
    assert extraction_table.read_values(values) == {"trim_inside": {"typ": 8.0}}
    for text in ["row,where,value\ns11,slow,-7.1x\n", "row,value\ns11,-7.1\n", "row,where,value\n"]:
        values.write_text(text)
        fails(extraction_table.read_values, values)
    fails(extraction_table.read_values, Path(folder) / "missing.csv")

print("sura_run: parsing and failure checks pass")
