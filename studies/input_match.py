#!/usr/bin/env python3
"""Input match by construction for one C_BE: the emitter-wire length, then LB.

Finds the emitter-wire length that puts Re(Zin) at the rf_in pin on a target at
1.4 GHz at typ, then the LB that tunes out Im(Zin) together with the rf_in wire,
and runs and scores the result as rf_explore.py does. Run after `cargo build
--release --locked`:

    python3 studies/input_match.py 0.6 50                (C_BE in pF, target in ohm)
    python3 studies/input_match.py 0.6 50 le_wires=3     (with more [net] edits)

LNA_TOML names another record. The run folders are kept when a run fails.
"""
import math
import re
import shutil
import sys
import tempfile
from pathlib import Path

import rf_explore
import sura_run as sr

FREQ_HZ = 1.4e9
SHORTED = {"lb": "1e-15", "lw_rf_in": "1e-15", "rlb": "1e-6", "rw_rf_in": "1e-6"}  # LB and the rf_in wire


def zin_at_pin(edits, folder):
    """Re and Im of Zin at the rf_in pin at typ, and the rf_in wire's inductance in nH."""
    record = sr.variant(edits, folder)
    text = sr.deck("sp", "typ", record)
    wire_nh = float(re.search(r"(?m)^lw_rf_in \S+ \S+ (\S+)n$", text).group(1))
    z0 = re.search(r"(?m)^v1 p1 .* z0 (\S+)$", text).group(1)
    for name, value in SHORTED.items():
        text, count = re.subn(rf"(?m)^({name} \S+ \S+) \S+$", rf"\g<1> {value}", text)
        if count != 1:
            raise sr.SuraError(f"the sp deck has no single line {name}")

    text = sr.before_endc(text, f"let zin = {z0} * (1 + S_1_1) / (1 - S_1_1)\nwrdata zin.txt zin\n")
    sr.spice(text, folder / "zin")
    freq, real, imag = min(sr.read_wrdata(folder / "zin/zin.txt"), key=lambda point: abs(point[0] - FREQ_HZ))
    if abs(freq - FREQ_HZ) > 1e-6 * FREQ_HZ:
        raise sr.SuraError(f"the sp sweep has no point at {FREQ_HZ} Hz")
    return real, imag, wire_nh


def design(cbe, target, extra, folder):
    """Wire length for Re(Zin) = target by bisection (10 steps), then LB."""
    low, high = 0.2, 3.0  # mm
    for step in range(10):
        middle = (low + high) / 2
        real, _, _ = zin_at_pin(f"cbe_pf={cbe},le_length_mm={middle:.4f}{extra}", folder / f"b{step}")
        low, high = (middle, high) if real < target else (low, middle)
    length = (low + high) / 2
    real, imag, wire_nh = zin_at_pin(f"cbe_pf={cbe},le_length_mm={length:.4f}{extra}", folder / "final")
    lb_nh = -imag / (2 * math.pi * FREQ_HZ) * 1e9 - wire_nh
    return length, real, imag, lb_nh


def main():
    if len(sys.argv) < 3:
        raise SystemExit(__doc__)
    cbe, target = float(sys.argv[1]), float(sys.argv[2])
    extra = "".join("," + edit for edit in sys.argv[3:])
    tmp = Path(tempfile.mkdtemp(prefix="input_match_"))

    length, real, imag, lb_nh = design(cbe, target, extra, tmp)
    print(f"C_BE {cbe} pF: emitter wires {length:.3f} mm give Zin {real:.1f} {imag:+.1f}j ohm at the pin; "
          f"LB {lb_nh:.2f} nH")

    values, refusal = rf_explore.measure(f"cbe_pf={cbe},le_length_mm={length:.4f},lb_nh={lb_nh:.2f}{extra}",
                                         tmp / "result")
    if values is None:
        raise SystemExit(f"the result is refused: {refusal}")
    print(f"score {rf_explore.score(values):.2f} (as rf_explore.py scores it)")
    for corner in rf_explore.CORNERS:
        print(f"{corner}: {sr.brief(values[corner], rf_explore.ROWS)}")
    shutil.rmtree(tmp)


if __name__ == "__main__":
    main()
