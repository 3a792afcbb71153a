#!/usr/bin/env python3
"""The least Cin, Cout and vdd decoupling MIM of lna_core that keep every sp and stab row.

Sweeps each MIM downward with the others as the record has them and refines
where the margin rule first breaks, tries Cin with a few off-chip LB values, and
runs the three least values together, backing them off by a common share where
the three together break the rule. Every run is of a copy of the record in a
temporary folder. Run after `cargo build --release --locked`:

    python3 studies/mim_sizing.py                  (every corner of the spec)
    python3 studies/mim_sizing.py --quick          (typ, fast and slow, coarse steps only)

LNA_TOML names another record. The run folders are kept when a run fails.
"""
import argparse
import concurrent.futures as cf
import math
import shlex
import shutil
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

import sura_run as sr

DENSITY_FF_UM2 = 1.503  # cap_cmim at typ, as src/net/devices.rs sizes it
MIM_AREA_MAX_UM2 = 5625.0  # MIM.g
L_SUPPLY_NH = 1.5  # src/net/derive.rs, the supply wire and its return
GRID_PF = 0.05  # refinement step

NAMES = ["nf", "s11", "s21", "k", "mu"]
CAPS = {
    "cin_pf": [8, 6, 5, 4, 3, 2.5, 2, 1.5, 1],
    "cout_pf": [10, 8, 6, 5, 4, 3, 2.5, 2, 1.5, 1],
    "cdec_vdd_pf": [8, 6, 5, 4, 3, 2.5, 2, 1.5, 1],
}
CIN_WITH_LB = [9, 8, 7, 6, 5, 4, 3]
QUICK_CORNERS = ["typ", "fast", "slow"]

# MARGIN RULE
# Every row keeps nearly all of today's margin at every corner, because the spec
# binds on the extracted netlist and the core is not laid out yet. S11 is held to
# the design's own aim of -12 dB, which today it meets at fast and slow by 0.8 and
# 0.5 dB. The looser S11 bounds are run too, for the trade against area.
S11_BOUNDS_DB = [-12.0, -11.5, -11.0, -10.5]  # the first is the rule
S21_FALL_DB = 0.1  # under today's figure at the same corner
NF_RISE_DB = 0.05  # over today's figure at the same corner
STABILITY_LOSS = 0.002  # K and mu, under today's figure at the same corner
LB_NH = [5.1, 5.6, 6.2]  # off-chip LB tried with a smaller Cin, E24 values

# S11 probes, shunt feedback on and off
FEEDBACK_OFF = {"rfb_ohm": 0, "cfb_pf": 0}
PROBES = [{}, {"cin_pf": 6}, {"cout_pf": 5}, {"cdec_vdd_pf": 4}]


# RUNS

def damping_ohm(c_pf):
    """sqrt(L / C) rounded to 0.1 ohm half away from zero, as `sura net` derives it."""
    return math.floor(math.sqrt(L_SUPPLY_NH * 1e-9 / (c_pf * 1e-12)) * 10 + 0.5) / 10


def edits_for(values):
    """[net] edits of a variant: MIM values in pF, LB in nH; the vdd damping follows its MIM."""
    items = dict(values)
    if "cdec_vdd_pf" in items:
        items["rdec_vdd_ohm"] = damping_ohm(items["cdec_vdd_pf"])
    return ",".join(f"{key}={value:g}" for key, value in items.items())


class Runner:
    def __init__(self, corners, workers, folder):
        self.corners = corners
        self.workers = workers
        self.folder = folder
        self.rows = [row for row in sr.rows({"sp", "stab"}) if row["name"] in NAMES]
        if sorted(row["name"] for row in self.rows) != sorted(NAMES):
            raise sr.SuraError(f"the spec has no single sp or stab row for each of {NAMES}")
        self.results = {}
        self.variants = {}

    def measure(self, values):
        edits = edits_for(values)
        if edits in self.results:
            return self.results[edits]
        folder = self.folder / f"v{len(self.results)}"
        record = sr.variant(edits, folder)
        jobs = [(corner, bench) for corner in self.corners for bench in ("sp", "stab")]
        with cf.ThreadPoolExecutor(max_workers=self.workers) as pool:
            printed = list(pool.map(lambda job: sr.figures(job[1], job[0], folder / f"{job[1]}_{job[0]}", record),
                                    jobs))

        figures = {corner: {} for corner in self.corners}
        for (corner, _), values_printed in zip(jobs, printed):
            figures[corner] |= values_printed
        out = {}
        for corner in self.corners:
            missing = [row["key"] for row in self.rows if row["key"] not in figures[corner]]
            if missing:
                raise sr.SuraError(f"{edits or 'the record'} at {corner} printed no {', '.join(missing)}")
            out[corner] = {row["name"]: figures[corner][row["key"]] for row in self.rows}
        self.results[edits] = out
        self.variants[edits] = dict(values)
        return out


def swept(runner, key, fixed):
    """Values of key run so far with the other edits exactly as in fixed."""
    return {values[key] for values in runner.variants.values()
            if key in values and {k: v for k, v in values.items() if k != key} == fixed}


# RULE

class Rule:
    def __init__(self, runner, today, s11_bound_db):
        self.runner = runner
        self.today = today
        self.s11_bound_db = s11_bound_db

    def failures(self, figures):
        out = [f"{row['name']} at {corner} (spec)" for corner in self.runner.corners for row in self.runner.rows
               if sr.margin(row, figures[corner][row["name"]]) < 0]
        for corner, row in figures.items():
            base = self.today[corner]
            if row["s11"] > self.s11_bound_db:
                out.append(f"s11 {row['s11']:.2f} at {corner}")
            if row["s21"] < base["s21"] - S21_FALL_DB:
                out.append(f"s21 {row['s21'] - base['s21']:+.2f} at {corner}")
            if row["nf"] > base["nf"] + NF_RISE_DB:
                out.append(f"nf {row['nf'] - base['nf']:+.3f} at {corner}")
            for name in ("k", "mu"):
                if row[name] < base[name] - STABILITY_LOSS:
                    out.append(f"{name} {row[name] - base[name]:+.4f} at {corner}")
        return out

    def holds(self, figures):
        return not self.failures(figures)

    def verdict(self, figures):
        failures = self.failures(figures)
        return "fails: " + ", ".join(failures) if failures else "holds"


# SWEEPS

def on_grid(value):
    return round(round(value / GRID_PF) * GRID_PF, 4)


def sweep(runner, rule, key, coarse, fixed, refine):
    """Least value of one MIM, the others as in fixed. The coarse values are run from
    the top down; the least is the bottom of the first run of holding values, refined
    by bisection on GRID_PF towards the failing value below it. None if none holds."""
    def holds(value):
        return rule.holds(runner.measure(fixed | {key: value}))

    coarse = sorted(coarse, reverse=True)
    verdicts = [holds(value) for value in coarse]
    if True not in verdicts:
        return None
    top = verdicts.index(True)
    bottom = verdicts.index(False, top) if False in verdicts[top:] else None
    if bottom is None:
        return coarse[-1]
    least, failing = coarse[bottom - 1], coarse[bottom]
    if not refine:
        return least

    low, high = on_grid(failing), on_grid(least)
    while high - low > GRID_PF * 1.5:
        middle = on_grid((low + high) / 2)
        if holds(middle):
            high = middle
        else:
            low = middle
    return high


def backoff(runner, rule, least, base, fixed):
    """The least values as far back towards the record's as the three together need.
    Every MIM gives back the same share of its own saving; the share is found by
    bisection in steps of 1/64. None if the record's values with fixed do not hold."""
    def values(share):
        return fixed | {key: on_grid(value + share * (base[key] - value)) for key, value in least.items()}

    if rule.holds(runner.measure(values(0))):
        return 0.0, values(0)
    if not rule.holds(runner.measure(values(1))):
        return None
    low, high = 0.0, 1.0
    for _ in range(6):
        middle = (low + high) / 2
        if rule.holds(runner.measure(values(middle))):
            high = middle
        else:
            low = middle
    return high, values(high)


# REPORT

def record_net():
    return tomllib.loads(sr.RECORD.read_text())["net"]


def commit():
    def git(*words):
        return subprocess.run(["git", "-C", str(sr.ROOT), *words], capture_output=True, text=True, check=True).stdout
    head = git("rev-parse", "--short", "HEAD").strip()
    return head + (" (with uncommitted changes)" if git("status", "--porcelain", "--untracked-files=no").strip() else "")


def area_um2(c_pf):
    return c_pf * 1e3 / DENSITY_FF_UM2


def parts(c_pf):
    return max(1, math.ceil(area_um2(c_pf) / MIM_AREA_MAX_UM2))


def table(title, runner, rule, labels):
    print(f"\n### {title}\n")
    print("| variant | corner | NF dB | S11 dB | S21 dB | K | mu | verdict |")
    print("|---|---|---|---|---|---|---|---|")
    for label, values in labels:
        figures = runner.measure(values)
        result = rule.verdict(figures)
        for index, corner in enumerate(runner.corners):
            row = figures[corner]
            print(f"| {label if index == 0 else ''} | {corner} | {row['nf']:.3f} | {row['s11']:.2f} | "
                  f"{row['s21']:.2f} | {row['k']:.4f} | {row['mu']:.4f} | {result if index == 0 else ''} |")


def summary(title, runner, rule, labels):
    print(f"\n### {title}\n")
    print("| variant | NF max dB | S11 max dB | S21 min dB | K min | mu min | verdict |")
    print("|---|---|---|---|---|---|---|")
    for label, values in labels:
        figures = runner.measure(values)
        cells = []
        for name, digits in [("nf", 3), ("s11", 2), ("s21", 2), ("k", 4), ("mu", 4)]:
            row = next(row for row in runner.rows if row["name"] == name)
            corner = min(runner.corners, key=lambda c: sr.margin(row, figures[c][name]))
            cells.append(f"{figures[corner][name]:.{digits}f} ({corner})")
        print(f"| {label} | {' | '.join(cells)} | {rule.verdict(figures)} |")


def worst_table(runner, figures):
    print("| row | limit | worst | corner | margin |")
    print("|---|---|---|---|---|")
    for row in runner.rows:
        corner = min(runner.corners, key=lambda c: sr.margin(row, figures[c][row["name"]]))
        value = figures[corner][row["name"]]
        unit = f" {row['unit']}" if "unit" in row else ""
        print(f"| {row['name']} | {sr.limit_text(row)} | {value:.3f}{unit} | {corner} | "
              f"{sr.margin(row, value):.3f}{unit} |")


def main():
    parser = argparse.ArgumentParser(description="least Cin, Cout and vdd decoupling MIM of lna_core")
    parser.add_argument("--quick", action="store_true", help="typ, fast and slow, coarse steps only")
    parser.add_argument("--workers", type=int, default=3, help="ngspice runs at once, at most 3")
    args = parser.parse_args()
    if not 1 <= args.workers <= 3:
        raise SystemExit("--workers must be 1 to 3")
    corners = QUICK_CORNERS if args.quick else sr.corners()
    base = record_net()
    command = " ".join(shlex.quote(word) for word in ["python3", "studies/mim_sizing.py", *sys.argv[1:]])
    print(f"`{command}` at {commit()}, record {sr.RECORD}")

    tmp = Path(tempfile.mkdtemp(prefix="mim_sizing_"))
    runner = Runner(corners, args.workers, tmp)
    today = runner.measure({})
    rules = [Rule(runner, today, bound) for bound in S11_BOUNDS_DB]
    rule = rules[0]
    if not rule.holds(today):
        raise SystemExit(f"the record itself breaks the rule: {rule.verdict(today)}")

    # ONE MIM AT A TIME
    least = {}
    for each in rules:
        least[each.s11_bound_db] = {}
        for key, coarse in CAPS.items():
            value = sweep(runner, each, key, [base[key], *coarse], {}, not args.quick)
            if value is None:
                raise SystemExit(f"no {key} holds with S11 at {each.s11_bound_db} dB")
            least[each.s11_bound_db][key] = value

    # CIN WITH LB RETUNED
    retuned = {}
    for lb in LB_NH:
        retuned[lb] = sweep(runner, rule, "cin_pf", [base["cin_pf"], *CIN_WITH_LB], {"lb_nh": lb}, not args.quick)

    # TOGETHER
    chosen = {}
    for each in rules:
        chosen[each.s11_bound_db] = backoff(runner, each, least[each.s11_bound_db], base, {})
    with_lb = {}
    for lb, cin in retuned.items():
        if cin is not None:
            with_lb[lb] = backoff(runner, rule, least[rule.s11_bound_db] | {"cin_pf": cin}, base, {"lb_nh": lb})
    if chosen[rule.s11_bound_db] is None:
        raise SystemExit("the record's values do not hold together")
    share, values = chosen[rule.s11_bound_db]

    # PATH TO THE INPUT
    probes = [(probe, runner.measure(probe), runner.measure(probe | FEEDBACK_OFF)) for probe in PROBES]

    # REPORT
    groups = [("The record as it is", [("today", {})])]
    for key in CAPS:
        swept_values = sorted(swept(runner, key, {}), reverse=True)
        groups.append((f"{key} alone, LB {base['lb_nh']:g} nH", [(f"{key}={v:g}", {key: v}) for v in swept_values]))
    for lb in LB_NH:
        swept_values = sorted(swept(runner, "cin_pf", {"lb_nh": lb}), reverse=True)
        groups.append((f"cin_pf alone, LB {lb:g} nH",
                       [(f"cin_pf={v:g}", {"cin_pf": v, "lb_nh": lb}) for v in swept_values]))
    combined = [(edits, each) for edits, each in runner.variants.items() if set(CAPS) <= set(each)]
    groups.append(("The three together, in the order run", combined))

    print(f"\n## Worst over the corners, verdict by the rule with S11 at {rule.s11_bound_db:g} dB")
    for title, labels in groups:
        summary(title, runner, rule, labels)

    print("\n### Least values by S11 bound, LB as the record has it\n")
    print("| S11 bound dB | alone: cin_pf, cout_pf, cdec_vdd_pf | share given back | together: cin_pf | cout_pf "
          "| cdec_vdd_pf | rdec_vdd_ohm | area saved um2 |")
    print("|---|---|---|---|---|---|---|---|")
    for each in rules:
        alone = ", ".join(f"{least[each.s11_bound_db][key]:g}" for key in CAPS)
        if chosen[each.s11_bound_db] is None:
            print(f"| {each.s11_bound_db:g} | {alone} | none holds | | | | | |")
            continue
        part, together = chosen[each.s11_bound_db]
        saved = sum(area_um2(base[key]) - area_um2(together[key]) for key in CAPS)
        print(f"| {each.s11_bound_db:g} | {alone} | {part:.4g} | {together['cin_pf']:g} | {together['cout_pf']:g} "
              f"| {together['cdec_vdd_pf']:g} | {damping_ohm(together['cdec_vdd_pf']):g} | {saved:.0f} |")

    print(f"\n### Least Cin by LB, S11 bound {rule.s11_bound_db:g} dB\n")
    print("| LB nH | cin_pf alone | share given back | together: cin_pf | cout_pf | cdec_vdd_pf | area saved um2 |")
    print("|---|---|---|---|---|---|---|")
    for lb, cin in retuned.items():
        if cin is None or with_lb.get(lb) is None:
            print(f"| {lb:g} | {'none' if cin is None else f'{cin:g}'} | none holds | | | | |")
            continue
        part, together = with_lb[lb]
        saved = sum(area_um2(base[key]) - area_um2(together[key]) for key in CAPS)
        print(f"| {lb:g} | {cin:g} | {part:.4g} | {together['cin_pf']:g} | {together['cout_pf']:g} "
              f"| {together['cdec_vdd_pf']:g} | {saved:.0f} |")

    print(f"\n### The chosen values together, S11 bound {rule.s11_bound_db:g} dB, LB {base['lb_nh']:g} nH\n")
    print(f"{edits_for(values)}, {rule.verdict(runner.measure(values))}\n")
    worst_table(runner, runner.measure(values))
    print("\n| MIM | today pF | chosen pF | parts | area today um2 | area chosen um2 | saved um2 |")
    print("|---|---|---|---|---|---|---|")
    for key in CAPS:
        print(f"| {key} | {base[key]:g} | {values[key]:g} | {parts(base[key])} to {parts(values[key])} | "
              f"{area_um2(base[key]):.0f} | {area_um2(values[key]):.0f} | "
              f"{area_um2(base[key]) - area_um2(values[key]):.0f} |")
    print(f"\n### S11 with and without the shunt feedback ({edits_for(FEEDBACK_OFF)})\n")
    print("| variant | fast, with dB | fast, without dB | slow, with dB | slow, without dB |")
    print("|---|---|---|---|---|")
    for probe, with_feedback, without in probes:
        cells = [f"{figures[corner]['s11']:.2f}" for corner in ("fast", "slow") for figures in (with_feedback, without)]
        print(f"| {edits_for(probe) or 'today'} | {' | '.join(cells)} |")

    print("\n## Every run at every corner")
    for title, labels in groups:
        table(title, runner, rule, labels)

    print(f"\n{len(runner.results)} variants, {len(runner.results) * len(corners) * 2} bench runs")
    shutil.rmtree(tmp)


if __name__ == "__main__":
    main()
