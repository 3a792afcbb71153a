#!/usr/bin/env python3
"""Q2's series base resistor XRB2 (lna.toml [net] rb2_ohm) against the sp and stab rows.

Run after `cargo build --release --locked`:

    python3 studies/q2_base_damping.py
    python3 studies/q2_base_damping.py --grid 0,120,400 --corners typ,fast

LNA_TOML names another record. The run folders are kept when a run fails or no
drawn value meets the rule.
"""
import argparse
import concurrent.futures as cf
import re
import shutil
import subprocess
import sys
import tempfile
import time
import tomllib
import traceback
from pathlib import Path

import sura_run as sr

GRID_OHM = [0, 25, 50, 75, 100, 120, 150, 200, 300, 400]
IDEAL_CHECK_OHM = [100, 120, 150]  # drawn and ideal both, to bound the substitution
IDEAL_BASE_OHM = 100  # the drawn copy whose XRB2 line the ideal rows replace
D3_BAND_HZ = (9e9, 10e9)  # where the review saw K 0.84 at fast
WORKERS = 3
NAMES = ["nf", "s11", "s21", "k", "mu"]

# CHOICE RULE
# Only values that `sura net` draws count. Every sp and stab row holds at every
# corner, and NF, S11 and S21 stay within SP_MOVE_DB of the 0 ohm row at the
# same corner. Of those, the value whose lesser of worst K and worst mu is largest
# wins. Values within STABILITY_TIE of the best count as equal and the least of
# them is taken, because every ohm costs in-band figures.
SP_MOVE_DB = 0.03
STABILITY_TIE = 0.002

XRB2 = re.compile(r"(?m)^XRB2 vcas b2 vss rppd .*$")
REDUCTION = re.compile(r"(?m)^let (\w+) = vec(max|min)\((.+)\)$")


class Variant:
    """One setting of Q2's base resistor: what `sura net` draws for rb2_ohm (no XRB2
    at 0), or an ideal resistor in place of XRB2 in the deck of a drawn copy."""

    def __init__(self, ohm, kind, record):
        self.ohm = ohm
        self.kind = kind
        self.record = record

    @property
    def label(self):
        return f"{self.ohm:g}" if self.kind == "rppd" else f"{self.ohm:g} ideal"

    def deck(self, bench, corner):
        text = sr.deck(bench, corner, self.record)
        if self.kind == "ideal":
            return replace_one(XRB2, f"RB2 vcas b2 {self.ohm:g}", text)
        drawn_lines = len(XRB2.findall(text))
        if drawn_lines != (1 if self.ohm > 0 else 0):
            raise sr.SuraError(f"{drawn_lines} XRB2 lines in the {bench} deck of {self.record} at rb2_ohm = {self.ohm:g}")
        return text


def replace_one(pattern, line, text):
    text, count = pattern.subn(line, text)
    if count != 1:
        raise sr.SuraError(f"{count} lines match {pattern.pattern} in the deck, not one")
    return text


# RUNS

def drawn(ohm, folder):
    """A copy of the record with rb2_ohm set and `sura net` run on it, or None where
    `sura net` refuses the rppd as too short to draw."""
    try:
        return sr.variant(f"rb2_ohm={ohm:g}", folder)
    except sr.SuraError as error:
        if re.search(rf"rppd of {ohm:g} ohm: length .* is below", str(error)):
            return None
        raise


def without_resistor(folder):
    """The record itself where it has no XRB2, else a copy with rb2_ohm = 0."""
    if tomllib.loads(sr.RECORD.read_text())["net"].get("rb2_ohm") == 0:
        return sr.RECORD
    return sr.variant("rb2_ohm=0", folder)


def with_worst_frequency(text, bench_rows, folder):
    """Figures of a deck, for each row the frequency where its vector is worst, and
    the least K inside D3_BAND_HZ."""
    sweeps = {m.group(1): (m.group(2), m.group(3)) for m in REDUCTION.finditer(text)}
    keys = [row["key"] for row in bench_rows if row["key"] in sweeps]
    band_key = next((row["key"] for row in bench_rows if row["name"] == "k"), None)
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
        if key != band_key:
            continue
        band = [point for point in points if D3_BAND_HZ[0] <= point[0] <= D3_BAND_HZ[1]]
        if not band:
            raise sr.SuraError(f"{sweeps[key][1]} has no point between {D3_BAND_HZ[0]:g} and {D3_BAND_HZ[1]:g} Hz in {folder}")
        printed[f"{key}@band"] = pick(band, key=lambda point: point[1])[1]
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


def moves(rows, figures, reference):
    """For NF, S11 and S21, the change from the 0 ohm row at the corner where it is largest."""
    out = {}
    for name in ("nf", "s11", "s21"):
        key = row_of(rows, name)["key"]
        out[name] = max((figures[c][key] - reference[c][key] for c in figures), key=abs)
    return out


def largest_move(rows, figures, reference):
    return max(abs(move) for move in moves(rows, figures, reference).values())


def stability(rows, figures):
    return min(worst(rows, figures, "k")[0], worst(rows, figures, "mu")[0])


def verdict(rows, figures, reference, is_drawn):
    out = [] if is_drawn else ["not drawn"]
    out += [f"{failure} (spec)" for failure in spec_failures(rows, figures)]
    move = largest_move(rows, figures, reference)
    if move > SP_MOVE_DB:
        out.append(f"sp moves {move:.2f} dB")
    return out


def choose(rows, results, drawn_labels, reference):
    admitted = [label for label in drawn_labels if not verdict(rows, results[label], reference, True)]
    if not admitted:
        return None
    best = max(stability(rows, results[label]) for label in admitted)
    return min((label for label in admitted if stability(rows, results[label]) >= best - STABILITY_TIE), key=float)


# REPORT

def commit():
    def git(*words):
        return subprocess.run(["git", "-C", str(sr.ROOT), *words], capture_output=True, text=True, check=True).stdout
    branch = git("rev-parse", "--abbrev-ref", "HEAD").strip()
    head = git("rev-parse", "--short", "HEAD").strip()
    dirty = git("status", "--porcelain", "--untracked-files=no").strip()
    return f"{branch} at {head}" + (" (with uncommitted changes)" if dirty else "")


def summary(rows, results, labels, reference):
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
        cells.append(", ".join(f"{move:+.3f}" for move in moves(rows, figures, reference).values()))
        cells.append("fails: " + ", ".join(failures) if failures else "holds")
        print(f"| {label} | {' | '.join(cells)} |")


def in_band(rows, results, labels):
    key = row_of(rows, "k")["key"] + "@band"
    print(f"| XRB2 ohm | K min {D3_BAND_HZ[0] / 1e9:g} to {D3_BAND_HZ[1] / 1e9:g} GHz (corner) | K min there at fast |")
    print("|---|---|---|")
    for label in labels:
        by_corner = results[label]
        corner = min(by_corner, key=lambda c: by_corner[c][key])
        fast = f"{by_corner['fast'][key]:.4f}" if "fast" in by_corner else "not run"
        print(f"| {label} | {by_corner[corner][key]:.4f} ({corner}) | {fast} |")


def every_corner(rows, results, labels):
    print("| XRB2 ohm | corner | NF dB | S11 dB | S21 dB | K | K at GHz | mu | mu at GHz |")
    print("|---|---|---|---|---|---|---|---|---|")
    for label in labels:
        for index, (corner, values) in enumerate(results[label].items()):
            key = {name: row_of(rows, name)["key"] for name in NAMES}
            print(f"| {label if index == 0 else ''} | {corner} | {values[key['nf']]:.3f} | {values[key['s11']]:.2f} "
                  f"| {values[key['s21']]:.2f} | {values[key['k']]:.4f} | {values[key['k'] + '@hz'] / 1e9:.2f} "
                  f"| {values[key['mu']]:.4f} | {values[key['mu'] + '@hz'] / 1e9:.2f} |")


def study(grid, corners, rows, tmp):
    start = time.perf_counter()
    print(f"XRB2 study on {commit()}, record {sr.RECORD}, corners {', '.join(corners)}\n")

    # Variants
    variants = [Variant(0, "rppd", without_resistor(tmp / "record_0"))]
    for ohm in (ohm for ohm in grid if ohm > 0):
        record = drawn(ohm, tmp / f"record_{ohm:g}")
        variants.append(Variant(ohm, "rppd" if record else "ideal", record))
    study_points = [v.ohm for v in variants if v.kind == "ideal"]
    drawn_ohms = [v.ohm for v in variants if v.kind == "rppd"]
    checks = [ohm for ohm in IDEAL_CHECK_OHM if ohm in drawn_ohms]

    # The record's own deck has no XRB2 line to replace, so every ideal row is
    # made from the deck of the copy drawn at IDEAL_BASE_OHM.
    if study_points or checks:
        base = next((v.record for v in variants if v.kind == "rppd" and v.ohm == IDEAL_BASE_OHM), None)
        base = base or drawn(IDEAL_BASE_OHM, tmp / f"record_{IDEAL_BASE_OHM:g}")
        if base is None:
            raise sr.SuraError(f"`sura net` does not draw XRB2 at {IDEAL_BASE_OHM:g} ohm for the ideal rows")
        for variant in variants:
            if variant.kind == "ideal":
                variant.record = base
        checks = [Variant(ohm, "ideal", base) for ohm in checks]

    results, runs = measure(variants + checks, corners, rows, tmp / "runs")
    reference = results[variants[0].label]
    drawn_labels = [v.label for v in variants if v.kind == "rppd"]

    # Tables
    print("## Worst corner of each row\n")
    summary(rows, results, [v.label for v in variants], reference)
    if study_points:
        print(f"\n`sura net` does not draw XRB2 at {', '.join(f'{ohm:g}' for ohm in study_points)} ohm, so those rows "
              f"replace the XRB2 line in the deck of the {IDEAL_BASE_OHM:g} ohm copy by an ideal resistor.")
    if checks:
        print("\n## Drawn rppd against an ideal resistor of the same value\n")
        summary(rows, results, [label for v in checks for label in (f"{v.ohm:g}", v.label)], reference)

    print(f"\n## K between {D3_BAND_HZ[0] / 1e9:g} and {D3_BAND_HZ[1] / 1e9:g} GHz\n")
    in_band(rows, results, [v.label for v in variants])

    print("\n## Choice\n")
    print(f"Drawn values only, every sp and stab row holding, NF, S11 and S21 within {SP_MOVE_DB:g} dB of the 0 ohm "
          f"row at each corner, then the largest lesser of worst K and worst mu, ties within {STABILITY_TIE:g} "
          "to the least value.\n")
    print("| XRB2 ohm | lesser of K and mu | verdict |")
    print("|---|---|---|")
    for variant in variants:
        failures = verdict(rows, results[variant.label], reference, variant.kind == "rppd")
        print(f"| {variant.label} | {stability(rows, results[variant.label]):.4f} | "
              f"{'meets the rule' if not failures else ', '.join(failures)} |")
    chosen = choose(rows, results, drawn_labels, reference)
    if chosen is None:
        print("\nNo drawn value meets the rule.")
    else:
        print(f"\nrb2_ohm = {chosen}" + (" (no series resistor)" if float(chosen) == 0 else ""))

    print("\n## Every run at every corner\n")
    every_corner(rows, results, [v.label for v in variants + checks])
    print(f"\n{len(variants) + len(checks)} variants, {runs} bench runs, {time.perf_counter() - start:.0f} s")
    return chosen


def main():
    parser = argparse.ArgumentParser(description="Q2's series base resistor by the sp and stab benches")
    parser.add_argument("--grid", default=",".join(f"{ohm:g}" for ohm in GRID_OHM))
    parser.add_argument("--corners", default=",".join(sr.corners()))
    args = parser.parse_args()
    grid = [float(ohm) for ohm in args.grid.split(",")]
    corners = args.corners.split(",")
    unknown = set(corners) - set(sr.corners())
    if unknown:
        raise sr.SuraError(f"no corner {', '.join(sorted(unknown))} in {sr.LIMITS}")
    rows = sr.rows({"sp", "stab"})
    missing = [name for name in NAMES if sum(row["name"] == name for row in rows) != 1]
    if missing:
        raise sr.SuraError(f"the spec has no single sp or stab row for {', '.join(missing)}")

    # Status 2 on a failed run, so it is never read as status 1 (no drawn value).
    tmp = Path(tempfile.mkdtemp(prefix="q2_base_damping_"))
    try:
        chosen = study(grid, corners, rows, tmp)
    except Exception:
        traceback.print_exc()
        print(f"run folders kept in {tmp}", file=sys.stderr)
        sys.exit(2)
    if chosen is None:
        print(f"run folders kept in {tmp}", file=sys.stderr)
        sys.exit(1)
    shutil.rmtree(tmp)


if __name__ == "__main__":
    try:
        main()
    except sr.SuraError as error:
        print(error, file=sys.stderr)
        sys.exit(2)
