#!/usr/bin/env python3
"""Input match by construction, on the schematic at typ, then the three corners.

For a given record (LNA_TOML, default lna.toml) and C_BE, finds the emitter-wire
length that puts Re(Zin) at the rf_in pin on a target at 1.4 GHz, then the LB
that tunes out Im(Zin) with the rf_in wire, and runs the sp and stab benches at
typ, fast and slow (docs/studies/rf_explore.py does the runs).

    LNA_TOML=lna.toml python3 docs/studies/input_match.py 0.6 50   (C_BE in pF, target ohm)
"""
import os
import re
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(__file__))
import rf_explore as rx  # noqa: E402

TYP = next(c for c in rx.CORNERS if c["name"] == "typ")
W = 2 * 3.141592653589793 * 1.4e9


def zin_pin(spec, folder):
    """Zin at the rf_in pin (LB and the rf_in wire shorted) at 1.4 GHz, typ."""
    text = open(os.environ.get("LNA_TOML", "lna.toml")).read()
    for kv in filter(None, spec.split(",")):
        k, v = kv.split("=")
        section, key = ("size", k[5:]) if k.startswith("size.") else ("net", k)
        text = rx.set_key(text, section, key, v)
    os.makedirs(folder, exist_ok=True)
    open(f"{folder}/lna.toml", "w").write(text)
    subprocess.run([f"{rx.ROOT}/target/release/sura", "net", f"{folder}/lna.toml", "--root", folder,
                    "--limits", f"{rx.ROOT}/signoff/lna.limits.toml", "--run-dir", f"{folder}/runs"],
                   check=True, capture_output=True)
    cells = open(f"{folder}/cells/npn_array.spice").read() + open(f"{folder}/cells/lna_core.spice").read()
    body = open(f"{folder}/benches/sp.sp").read().split("\n", 1)[1]
    body = body[: body.index(".control")]
    for name, a, b in (("lb", "p1", "lb_m"), ("lw_rf_in", "lb_o", "w_rf_in")):
        body = re.sub(rf"(?m)^{name} {a} {b} .*$", f"{name} {a} {b} 1e-15", body)
    for name, a, b in (("rlb", "lb_m", "lb_o"), ("rw_rf_in", "w_rf_in", "rf_in")):
        body = re.sub(rf"(?m)^{name} {a} {b} .*$", f"{name} {a} {b} 1e-6", body)
    ctl = ".control\nsp lin 1 1.4e9 1.4e9 1\nlet zr = real(50*(1+S_1_1)/(1-S_1_1))\nlet zx = imag(50*(1+S_1_1)/(1-S_1_1))\nprint zr zx\n.endc\n.end\n"
    shutil.copy(f"{rx.PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)
    open(f"{folder}/z.sp", "w").write(rx.header(TYP) + cells + body + ctl)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=rx.PDK_ROOT, OMP_NUM_THREADS="1")
    r = subprocess.run(["ngspice", "-b", "z.sp"], cwd=folder, capture_output=True, text=True, env=env)
    v = dict(re.findall(r"(?m)^(z[rx]) = (\S+)$", r.stdout))
    return float(v["zr"].split(",")[0]), float(v["zx"].split(",")[0])


def design(cbe, target, extra="", folder="/tmp/input_match"):
    """Wire length for Re(Zin) = target by bisection (10 steps), then LB."""
    lo, hi = 0.2, 3.0
    for i in range(10):
        mid = 0.5 * (lo + hi)
        zr, zx = zin_pin(f"cbe_pf={cbe},le_length_mm={mid:.4f}{extra}", f"{folder}/b{i}")
        if zr < target:
            lo = mid
        else:
            hi = mid
    length = 0.5 * (lo + hi)
    zr, zx = zin_pin(f"cbe_pf={cbe},le_length_mm={length:.4f}{extra}", f"{folder}/final")
    wire_nh = 1.0
    lb = (-zx / W) * 1e9 - wire_nh
    return length, zr, zx, lb


if __name__ == "__main__":
    cbe, target = float(sys.argv[1]), float(sys.argv[2])
    extra = ("," + sys.argv[3]) if len(sys.argv) > 3 else ""
    length, zr, zx, lb = design(cbe, target, extra, folder=f"/tmp/input_match_{os.getpid()}")
    print(f"C_BE {cbe} pF: emitter wires {length:.3f} mm give Zin {zr:.1f} {zx:+.1f}j ohm at the pin; LB {lb:.2f} nH")
