#!/usr/bin/env python3
"""Input match, gain, noise and stability of lna.toml variants on the schematic.

Prints one line a variant, best score first. Run after `cargo build --release --locked`:

    python3 studies/rf_explore.py --workers 3 '' 'cbe_pf=1.5,lb_nh=5'
    python3 studies/rf_explore.py --workers 3 --search 200 1    (200 random variants, seed 1; the best 10)

A variant sets [net] keys (cbe_pf, lb_nh, rl_ohm, le_length_mm, ...) and, with a
size. prefix, [size] keys; '' is the record as it is. LNA_TOML names another
record. Variants are written and run in a temporary folder, so the tree is not
changed; the folder is kept when a run fails.
"""
import argparse
import concurrent.futures as cf
import math
import random
import shutil
import tempfile
import tomllib
from pathlib import Path

import sura_run as sr

CORNERS = ["typ", "fast", "slow"]  # the process extremes; rf_margins.py covers every corner
SCALE = {"nf": 0.5, "s11": 1.0, "s21": 1.0, "k": 0.05, "mu": 0.05}  # one unit of score, in the row's unit

# Design margins inside the spec's limits, in the row's unit: 2 dB inside the s11
# row at fast and slow, 0.1 inside the mu row. The spec's rows hold on the extracted
# netlist, and these runs are of the schematic.
INSIDE = {("s11", "fast"): 2.0, ("s11", "slow"): 2.0, ("mu", "typ"): 0.1, ("mu", "fast"): 0.1, ("mu", "slow"): 0.1}

# trim_inside is not scored: the sp bench prints the nominal code, the same for every variant.
ROWS = [row for row in sr.rows({"sp", "stab"}) if row["name"] in SCALE]
BENCHES = sorted({row["bench"] for row in ROWS})


def measure(edits, folder):
    try:
        record = sr.variant(edits, folder)
    except sr.SuraError as e:
        # A variant that `sura net` refuses (a MIM too small, say) scores nothing.
        return None, str(e).splitlines()[-1]
    values = {corner: {} for corner in CORNERS}
    for corner in CORNERS:
        for bench in BENCHES:
            values[corner] |= sr.figures(bench, corner, folder / f"{bench}_{corner}", record)
    return values, ""


def score(values):
    """The least margin over the rows and corners, each in units of its row's SCALE."""
    if values is None:
        return -math.inf
    return min(
        sr.margin(row, values[corner][row["key"]], INSIDE.get((row["name"], corner), 0.0)) / SCALE[row["name"]]
        for corner in CORNERS
        for row in ROWS
    )


def random_variants(count, seed):
    """Variants drawn from fixed ranges. vcas follows RL so that Q1 and Q2 keep equal VCE:
    Q1 has vcas - VBE and Q2 has vdd - RL I_C - (vcas - VBE), with vdd from the typ
    corner, I_C = m I_C,unit from [size], VBE from [net] and the divider current of [net]."""
    record = tomllib.loads(sr.RECORD.read_text())
    size, net = record["size"], record["net"]
    vdd = sr.corner_supply("typ")
    collector_a = size["m"] * size["ic_unit_ma"] * 1e-3
    divider_a = vdd / (net["rcas_top_ohm"] + net["rcas_bot_ohm"])
    rng = random.Random(seed)
    out = []
    for _ in range(count):
        rl = round(rng.uniform(50, 90))
        vcas = round((vdd - rl * collector_a + 2 * net["vbe_v"]) / 2, 3)
        out.append(",".join([
            f"le_wires={rng.choice([2, 3, 4])}",
            f"le_length_mm={rng.uniform(0.5, 2.5):.2f}",
            f"cbe_pf={rng.uniform(0.0, 3.0):.2f}",
            f"lb_nh={rng.uniform(1.0, 12.0):.2f}",
            f"rl_ohm={rl}",
            f"vcas_v={vcas}",
            f"rcas_top_ohm={round((vdd - vcas) / divider_a)}",
            f"rcas_bot_ohm={round(vcas / divider_a)}",
            f"cout_pf={rng.uniform(1.0, 10.0):.2f}",
        ]))
    return out


def main():
    parser = argparse.ArgumentParser(description="lna.toml variants at typ, fast and slow")
    parser.add_argument("variants", nargs="*", default=[""])
    parser.add_argument("--search", nargs=2, type=int, metavar=("COUNT", "SEED"))
    parser.add_argument("--workers", type=int, default=1, help="variants run at once")
    args = parser.parse_args()
    if set(SCALE) != {row["name"] for row in ROWS}:
        raise SystemExit(f"the spec has no sp or stab row for some of {sorted(SCALE)}")
    variants = random_variants(*args.search) if args.search else args.variants

    tmp = Path(tempfile.mkdtemp(prefix="rf_explore_"))
    with cf.ThreadPoolExecutor(max_workers=args.workers) as pool:
        results = list(pool.map(lambda item: measure(item[1], tmp / f"v{item[0]}"), enumerate(variants)))
    ranked = sorted(zip(variants, results), key=lambda item: -score(item[1][0]))
    if args.search:
        ranked = ranked[:10]

    for edits, (values, refusal) in ranked:
        if values is None:
            print(f"{edits or 'as is'} | refused: {refusal}")
            continue
        corners = [f"{corner}: {sr.brief(values[corner], ROWS)}" for corner in CORNERS]
        print(f"{edits or 'as is'} | score {score(values):.2f} | " + " | ".join(corners))
    shutil.rmtree(tmp)


if __name__ == "__main__":
    main()
