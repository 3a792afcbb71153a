#!/usr/bin/env python3
"""Q2's series base resistor XRB2 (lna.toml [net] rb2_ohm) against the sp and stab rows.

Run after `cargo build --release --locked`:

    python3 studies/q2_base_damping.py
    python3 studies/q2_base_damping.py --grid 0,120,400 --corners typ,fast

LNA_TOML names another record. The run folders are kept when a run fails.
"""
import argparse
import concurrent.futures as cf
import re
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import sura_run as sr

GRID_OHM = [0, 25, 50, 75, 100, 120, 150, 200, 300, 400]
IDEAL_CHECK_OHM = [100, 120, 150]  # drawn and ideal both, to bound the substitution
WORKERS = 3
NAMES = ["nf", "s11", "s21", "k", "mu"]

# CHOICE RULE
# Only values that `sura net` draws count. Every sp and stab row holds at every
# corner, and NF, S11 and S21 stay within SP_MOVE_DB of the shorted base at the
# same corner. Of those, the value whose lesser of worst K and worst mu is largest
# wins. Values within STABILITY_TIE of the best count as equal and the least of
# them is taken, because every ohm costs in-band figures.
SP_MOVE_DB = 0.03
STABILITY_TIE = 0.002

XRB2 = re.compile(r"(?m)^XRB2 vcas b2 vss rppd .*$")
XQ2 = re.compile(r"(?m)^XQ2 outc b2 q1c vss npn_array$")
REDUCTION = re.compile(r"(?m)^let (\w+) = vec(max|min)\((.+)\)$")


class Variant:
    """One setting of XRB2: the rppd that `sura net` draws, an ideal resistor in
    its place, or a short (ohm 0)."""

    def __init__(self, ohm, kind):
        self.ohm = ohm
        self.kind = kind
        self.record = sr.RECORD

    @property
    def label(self):
        return {"rppd": f"{self.ohm:g}", "ideal": f"{self.ohm:g} ideal", "short": "0 (shorted, D3)"}[self.kind]

    def deck(self, bench, corner):
        text = sr.deck(bench, corner, self.record)
        if self.kind == "rppd":
            return text
        if self.kind == "ideal":
            return replace_one(XRB2, f"RB2 vcas b2 {self.ohm:g}", text)
        text = replace_one(XRB2, "* XRB2 shorted", text)
        return replace_one(XQ2, "XQ2 outc vcas q1c vss npn_array", text)


def replace_one(pattern, line, text):
    text, count = pattern.subn(line, text)
    if count != 1:
        raise sr.SuraError(f"{count} lines match {pattern.pattern} in the deck, not one")
    return text


# RUNS

def drawn(ohm, folder):
    """The variant of the record with rb2_ohm set, or None where `sura net` refuses
    the rppd as too short to draw."""
    variant = Variant(ohm, "rppd")
    try:
        variant.record = sr.variant(f"rb2_ohm={ohm:g}", folder)
    except sr.SuraError as error:
        if re.search(rf"rppd of {ohm:g} ohm: length .* is below", str(error)):
            return None
        raise
    return variant


def with_worst_frequency(text, bench_rows, folder):
    """Figures of a deck, and for each row the frequency where its vector is worst."""
    sweeps = {m.group(1): (m.group(2), m.group(3)) for m in REDUCTION.finditer(text)}
    keys = [row["key"] for row in bench_rows if row["key"] in sweeps]
    lines = "".join(f"wrdata {key}.txt {sweeps[key][1]}\n" for key in keys)
    printed = sr.spice(sr.before_endc(text, lines), folder)
    for key in keys:
        points = sr.read_wrdata(Path(folder) / f"{key}.txt")
        if not points or any(len(point) != 2 for point in points):
            raise sr.SuraError(f"{sweeps[key][1]} is not a real vector in {folder}")
        pick = max if sweeps[key][0] == "max" else min
        freq, value = pick(points, key=lambda point: point[1])
        if abs(value - printed[key]) > 1e-5 * max(1.0, abs(value)):
            raise sr.SuraError(f"{key}: worst point {value} but the deck printed {printed[key]} in {folder}")
        printed[f"{key}@hz"] = freq
    return printed


def measure(variants, corners, rows, folder):
    jobs = [(variant, corner, bench) for variant in variants for corner in corners for bench in ("sp", "stab")]

    def run(job):
        variant, corner, bench = job
        name = f"{variant.kind}_{variant.ohm:g}_{bench}_{corner}"
        bench_rows = [row for row in rows if row["bench"] == bench]
        return with_worst_frequency(variant.deck(bench, corner), bench_rows, folder / name)

    with cf.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        printed = list(pool.map(run, jobs))

    out = {variant.label: {corner: {} for corner in corners} for variant in variants}
    for (variant, corner, _), values in zip(jobs, printed):
        out[variant.label][corner] |= values
    for label, by_corner in out.items():
        for corner, values in by_corner.items():
            missing = [row["key"] for row in rows if row["key"] not in values]
            if missing:
                raise sr.SuraError(f"XRB2 {label} at {corner} printed no {', '.join(missing)}")
    return out, len(jobs)


# RULE

def row_of(rows, name):
    return next(row for row in rows if row["name"] == name)


def worst(rows, figures, name):
    """The value of a row at the corner of least margin, and that corner."""
    row = row_of(rows, name)
    corner = min(figures, key=lambda c: sr.margin(row, figures[c][row["key"]]))
    return figures[corner][row["key"]], corner


def spec_failures(rows, figures):
    return [f"{row['name']} at {corner}" for corner in figures for row in rows
            if sr.margin(row, figures[corner][row["key"]]) < 0]


def moves(rows, figures, shorted):
    """For NF, S11 and S21, the change from the shorted base at the corner where it is largest."""
    out = {}
    for name in ("nf", "s11", "s21"):
        key = row_of(rows, name)["key"]
        out[name] = max((figures[c][key] - shorted[c][key] for c in figures), key=abs)
    return out


def largest_move(rows, figures, shorted):
    return max(abs(move) for move in moves(rows, figures, shorted).values())


def stability(rows, figures):
    return min(worst(rows, figures, "k")[0], worst(rows, figures, "mu")[0])


def verdict(rows, figures, shorted, is_drawn):
    out = [] if is_drawn else ["not drawn"]
    out += [f"{failure} (spec)" for failure in spec_failures(rows, figures)]
    move = largest_move(rows, figures, shorted)
    if move > SP_MOVE_DB:
        out.append(f"sp moves {move:.2f} dB")
    return out


def choose(rows, results, drawn_labels, shorted):
    admitted = [label for label in drawn_labels if not verdict(rows, results[label], shorted, True)]
    if not admitted:
        return None
    best = max(stability(rows, results[label]) for label in admitted)
    return min((label for label in admitted if stability(rows, results[label]) >= best - STABILITY_TIE), key=float)


# REPORT

def commit():
    def git(*words):
        return subprocess.run(["git", "-C", str(sr.ROOT), *words], capture_output=True, text=True, check=True).stdout
    head = git("rev-parse", "--short", "HEAD").strip()
    return head + (" (with uncommitted changes)" if git("status", "--porcelain", "--untracked-files=no").strip() else "")


def summary(rows, results, labels, shorted):
    print("| XRB2 ohm | K min (corner, GHz) | mu min (corner, GHz) | NF max dB | S11 max dB | S21 min dB "
          "| NF, S11, S21 move dB | spec |")
    print("|---|---|---|---|---|---|---|---|")
    for label in labels:
        figures = results[label]
        cells = []
        for name in ("k", "mu"):
            value, corner = worst(rows, figures, name)
            freq = figures[corner][f"{row_of(rows, name)['key']}@hz"]
            cells.append(f"{value:.4f} ({corner}, {freq / 1e9:.2f})")
        for name, digits in (("nf", 3), ("s11", 2), ("s21", 2)):
            value, corner = worst(rows, figures, name)
            cells.append(f"{value:.{digits}f} ({corner})")
        failures = spec_failures(rows, figures)
        cells.append(", ".join(f"{move:+.3f}" for move in moves(rows, figures, shorted).values()))
        cells.append("fails: " + ", ".join(failures) if failures else "holds")
        print(f"| {label} | {' | '.join(cells)} |")


def every_corner(rows, results, labels):
    print("| XRB2 ohm | corner | NF dB | S11 dB | S21 dB | K | K at GHz | mu | mu at GHz |")
    print("|---|---|---|---|---|---|---|---|---|")
    for label in labels:
        for index, (corner, values) in enumerate(results[label].items()):
            key = {name: row_of(rows, name)["key"] for name in NAMES}
            print(f"| {label if index == 0 else ''} | {corner} | {values[key['nf']]:.3f} | {values[key['s11']]:.2f} "
                  f"| {values[key['s21']]:.2f} | {values[key['k']]:.4f} | {values[key['k'] + '@hz'] / 1e9:.2f} "
                  f"| {values[key['mu']]:.4f} | {values[key['mu'] + '@hz'] / 1e9:.2f} |")


def main():
    parser = argparse.ArgumentParser(description="Q2's series base resistor by the sp and stab benches")
    parser.add_argument("--grid", default=",".join(f"{ohm:g}" for ohm in GRID_OHM))
    parser.add_argument("--corners", default=",".join(sr.corners()))
    args = parser.parse_args()
    start = time.monotonic()
    grid = [float(ohm) for ohm in args.grid.split(",")]
    corners = args.corners.split(",")
    unknown = set(corners) - set(sr.corners())
    if unknown:
        raise sr.SuraError(f"no corner {', '.join(sorted(unknown))} in {sr.LIMITS}")
    rows = sr.rows({"sp", "stab"})
    missing = [name for name in NAMES if sum(row["name"] == name for row in rows) != 1]
    if missing:
        raise sr.SuraError(f"the spec has no single sp or stab row for {', '.join(missing)}")

    tmp = Path(tempfile.mkdtemp(prefix="q2_base_damping_"))
    print(f"XRB2 study on {commit()}, record {sr.RECORD}, corners {', '.join(corners)}\n")

    # Variants
    shorted = Variant(0, "short")
    variants, study_points = [shorted], []
    for ohm in (ohm for ohm in grid if ohm > 0):
        variant = drawn(ohm, tmp / f"record_{ohm:g}")
        if variant is None:
            study_points.append(ohm)
            variant = Variant(ohm, "ideal")
        variants.append(variant)
    checks = [Variant(ohm, "ideal") for ohm in IDEAL_CHECK_OHM
              if any(v.kind == "rppd" and v.ohm == ohm for v in variants)]

    results, runs = measure(variants + checks, corners, rows, tmp / "runs")
    reference = results[shorted.label]
    drawn_labels = [v.label for v in variants if v.kind == "rppd"]

    # Tables
    print("## Worst corner of each row\n")
    summary(rows, results, [v.label for v in variants], reference)
    if study_points:
        print(f"\n`sura net` does not draw XRB2 at {', '.join(f'{ohm:g}' for ohm in study_points)} ohm, "
              "so those rows replace the XRB2 line of the deck by an ideal resistor.")
    print("\n## Drawn rppd against an ideal resistor of the same value\n")
    summary(rows, results, [label for v in checks for label in (f"{v.ohm:g}", v.label)], reference)

    print("\n## Choice\n")
    print(f"Drawn values only, every sp and stab row holding, NF, S11 and S21 within {SP_MOVE_DB:g} dB of the shorted "
          f"base at each corner, then the largest lesser of worst K and worst mu, ties within {STABILITY_TIE:g} "
          "to the least value.\n")
    print("| XRB2 ohm | lesser of K and mu | verdict |")
    print("|---|---|---|")
    for variant in variants:
        failures = verdict(rows, results[variant.label], reference, variant.kind == "rppd")
        print(f"| {variant.label} | {stability(rows, results[variant.label]):.4f} | "
              f"{'meets the rule' if not failures else ', '.join(failures)} |")
    chosen = choose(rows, results, drawn_labels, reference)
    print("\nNo drawn value meets the rule." if chosen is None else f"\nrb2_ohm = {chosen}")

    print("\n## Every run at every corner\n")
    every_corner(rows, results, [v.label for v in variants + checks])
    print(f"\n{len(variants) + len(checks)} variants, {runs} bench runs, {time.monotonic() - start:.0f} s")

    if chosen is None:
        print(f"run folders kept in {tmp}", file=sys.stderr)
        sys.exit(1)
    shutil.rmtree(tmp)


if __name__ == "__main__":
    main()
