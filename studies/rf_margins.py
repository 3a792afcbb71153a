#!/usr/bin/env python3
"""Margins of the committed design: where over frequency each RF row is worst.

Runs the committed benches/sp.sp and benches/stab.sp with cells/ at typ, fast
and slow (the model lines signoff uses, as docs/studies/rf_explore.py writes
them), writes every point with wrdata, and prints each row's worst value, its
frequency and its margin to the limit. Run from the project root:

    python3 docs/studies/rf_margins.py
"""
import os
import re
import shutil
import subprocess
import sys
import tempfile

sys.path.insert(0, os.path.dirname(__file__))
import rf_explore as rx  # noqa: E402

SP = """.control
op
let tk = v(tnode) + 273.15
set tkel = $&tk
sp lin 41 1.2e9 1.6e9 1
let s11_db = real(db(S_1_1))
let s21_db = real(db(S_2_1))
let f_t = 10^(real(NF) / 10)
let nf290_db = real(10 * log10(1 + (f_t - 1) * $tkel / 290))
wrdata rows.txt s11_db s21_db nf290_db
.endc
.end
"""
STAB = """.control
sp dec 200 1e8 2e10
let s11 = S_1_1
let s12 = S_1_2
let s21 = S_2_1
let s22 = S_2_2
let dd = s11 * s22 - s12 * s21
let k = real((1 - mag(s11)^2 - mag(s22)^2 + mag(dd)^2) / (2 * mag(s12 * s21)))
let s11c = real(s11) - j(imag(s11))
let mu = real((1 - mag(s11)^2) / (mag(s22 - dd * s11c) + mag(s12 * s21)))
wrdata rows.txt k mu
.endc
.end
"""
LIM = {"s11": (-10.0, "max"), "s21": (15.0, "min"), "nf": (1.8, "max"), "k": (1.0, "min"), "mu": (1.0, "min")}


def run(bench, control, corner, tmp):
    cells = open("cells/npn_array.spice").read() + open("cells/lna_core.spice").read()
    body = open(f"benches/{bench}.sp").read().split("\n", 1)[1]
    body = body[: body.index(".control")]
    d = f"{tmp}/{bench}_{corner['name']}"
    os.makedirs(d)
    shutil.copy(f"{rx.PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/.spiceinit", d)
    open(f"{d}/run.sp", "w").write(rx.header(corner) + cells + body + control)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=rx.PDK_ROOT, OMP_NUM_THREADS="1")
    r = subprocess.run(["ngspice", "-b", "run.sp"], cwd=d, capture_output=True, text=True, env=env)
    if r.returncode != 0 or not os.path.exists(f"{d}/rows.txt"):
        sys.exit(f"{bench} at {corner['name']}: ngspice failed\n{r.stdout[-2000:]}")
    rows = [[float(x) for x in line.split()] for line in open(f"{d}/rows.txt")]
    return rows


def main():
    tmp = tempfile.mkdtemp(prefix="rf_margins_")
    print("| corner | row | worst | at GHz | limit | margin |")
    print("|---|---|---|---|---|---|")
    for c in rx.CORNERS:
        sp = run("sp", SP, c, tmp)
        st = run("stab", STAB, c, tmp)
        series = {
            "s11": [(r[0], r[1]) for r in sp],
            "s21": [(r[0], r[3]) for r in sp],
            "nf": [(r[0], r[5]) for r in sp],
            "k": [(r[0], r[1]) for r in st],
            "mu": [(r[0], r[3]) for r in st],
        }
        for name, pts in series.items():
            lim, kind = LIM[name]
            f, v = (max if kind == "max" else min)(pts, key=lambda p: p[1])
            margin = (lim - v) if kind == "max" else (v - lim)
            unit = "" if name in ("k", "mu") else " dB"
            print(f"| {c['name']} | {name} | {v:.3f}{unit} | {f / 1e9:.3f} | {kind} {lim}{unit} | {margin:.3f}{unit} |")
    shutil.rmtree(tmp)


if __name__ == "__main__":
    main()
