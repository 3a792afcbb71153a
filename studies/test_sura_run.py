#!/usr/bin/env python3
"""Checks of sura_run's parsing and failure path. Needs target/release/sura and ngspice:

    python3 studies/test_sura_run.py
"""
import tempfile
from pathlib import Path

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
low = {"name": "s21", "bench": "sp", "key": "s21_min_db", "min": 15}
high = {"name": "s11", "bench": "sp", "key": "s11_max_db", "max": -10}
both = {"name": "trim_inside", "bench": "sp", "key": "trim_code", "min": 1, "max": 14}
rows = [low, high, both]
assert schematic_rows.judge(rows, {"s21_min_db": 15.0, "s11_max_db": -10.0, "trim_code": 14}, "typ") == []
cases = [
    ({"s21_min_db": 14.999, "s11_max_db": -10.5, "trim_code": 8}, ["s21"]),
    ({"s21_min_db": 16.0, "s11_max_db": -9.999, "trim_code": 8}, ["s11"]),
    ({"s21_min_db": 16.0, "s11_max_db": -11.0, "trim_code": 15}, ["trim_inside"]),
    ({"s21_min_db": 16.0, "s11_max_db": -11.0, "trim_code": 0}, ["trim_inside"]),
    ({"s21_min_db": float("nan"), "s11_max_db": -11.0, "trim_code": 8}, ["s21"]),
]
for values, names in cases:
    got = [row["name"] for row, _, _ in schematic_rows.judge(rows, values, "typ")]
    assert got == names, (values, got)
fails(schematic_rows.judge, rows, {"s21_min_db": 16.0, "trim_code": 8}, "typ")

print("sura_run: parsing and failure checks pass")
