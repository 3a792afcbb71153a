#!/usr/bin/env python3
"""Design study of the LNA's input match and stability on the schematic.

Writes lna.toml variants into run folders, runs `sura net` there to regenerate
the cells and benches, and runs the sp and stab benches in ngspice at the three
corners of signoff/lna.limits.toml, with the same model lines signoff uses.
Prints one line a variant. Run from the project root, after `make build`:

    python3 docs/studies/rf_explore.py 'cbe_pf=1.0,lb_nh=6' 'cbe_pf=1.5,lb_nh=5'
    python3 docs/studies/rf_explore.py --search 200 1      (200 random variants, seed 1; the best 10)

A variant sets [net] keys (cbe_pf, lb_nh, rl_ohm, le_length_mm, ...) and, with a
size. prefix, [size] keys. Nothing in the tree changes.
"""
import concurrent.futures as cf
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib

ROOT = os.getcwd()
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models"
CORNERS = tomllib.load(open("signoff/lna.limits.toml", "rb"))["corner"]


def header(c):
    hbt, res, cap = c.get("hbt", "typ"), c.get("res", "typ"), c.get("cap", "typ")
    p = c["process"]
    return (
        f"* {c['name']}\n.lib {MODELS}/cornerMOSlv.lib mos_{p}\n.lib {MODELS}/cornerMOShv.lib mos_{p}\n"
        f".lib {MODELS}/cornerRES.lib res_{res}\n.lib {MODELS}/cornerCAP.lib cap_{cap}\n"
        f".lib {MODELS}/cornerHBT.lib hbt_{hbt}\n.temp {c['temp']}\n.param vdd={c['vdd']}\n"
    )


def set_key(text, section, key, value):
    head = f"\n[{section}]\n"
    i = text.index(head) + 1
    j = text.find("\n[", i + 1)
    j = len(text) if j < 0 else j
    body = text[i:j]
    new, n = re.subn(rf"(?m)^{key} = .*$", f"{key} = {value}", body)
    if n != 1:
        raise SystemExit(f"no key {key} in [{section}]")
    return text[:i] + new + text[j:]


def variant(spec, folder):
    text = open(os.environ.get("LNA_TOML", "lna.toml")).read()
    for kv in filter(None, spec.split(",")):
        k, v = kv.split("=")
        section, key = ("size", k[5:]) if k.startswith("size.") else ("net", k)
        text = set_key(text, section, key, v)
    os.makedirs(folder, exist_ok=True)
    open(f"{folder}/lna.toml", "w").write(text)
    r = subprocess.run(
        [f"{ROOT}/target/release/sura", "net", f"{folder}/lna.toml", "--root", folder,
         "--limits", f"{ROOT}/signoff/lna.limits.toml", "--run-dir", f"{folder}/runs"],
        capture_output=True, text=True)
    if r.returncode != 0:
        # A variant that `sura net` refuses (a MIM too small, say) scores nothing.
        return {"net_error": r.stderr.strip()}
    cells = open(f"{folder}/cells/npn_array.spice").read() + open(f"{folder}/cells/lna_core.spice").read()
    out = {}
    for c in CORNERS:
        for bench in ("sp", "stab"):
            body = open(f"{folder}/benches/{bench}.sp").read().split("\n", 1)[1]
            run = f"{folder}/{bench}_{c['name']}"
            os.makedirs(run, exist_ok=True)
            shutil.copy(f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/.spiceinit", run)
            open(f"{run}/run.sp", "w").write(header(c) + cells + body)
            env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT, OMP_NUM_THREADS="1")
            r = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, capture_output=True, text=True, env=env)
            for m in re.finditer(r"(?m)^(\w+) = (\S+)$", r.stdout):
                out[f"{c['name']}.{m.group(1)}"] = float(m.group(2).split(",")[0])
    return out


LIMITS = {"typ": -10.0, "fast": -12.0, "slow": -12.0}


def score(r):
    """The least margin of a variant over the corners, in units of each row's scale:
    S11 under -12 dB at fast and slow and -10 dB at typ (1 dB), S21 over 15 dB (1 dB),
    NF under 1.8 dB (0.5 dB), K over 1 and mu over 1.1 (0.05)."""
    worst = float("inf")
    for c, lim in LIMITS.items():
        g = lambda k: r.get(f"{c}.{k}", float("nan"))
        for m in ((lim - g("s11_max_db")), (g("s21_min_db") - 15.0), (1.8 - g("nf_max_db")) / 0.5,
                  (g("k_min") - 1.0) / 0.05, (g("mu_min") - 1.1) / 0.05):
            worst = min(worst, m if m == m else -1e9)
    return worst


def random_specs(n, seed):
    """Variants drawn from fixed ranges with a fixed seed. RL moves vcas with it, so
    that Q1 and Q2 keep equal VCE (the rule of src/net.rs)."""
    import random
    rng = random.Random(seed)
    out = []
    for _ in range(n):
        rl = round(rng.uniform(50, 90))
        vcas = round((1.8 - 6.27e-3 * rl + 2 * 0.7482) / 2, 3)
        out.append(",".join([
            f"le_wires={rng.choice([2, 3, 4])}",
            f"le_length_mm={rng.uniform(0.5, 2.5):.2f}",
            f"cbe_pf={rng.uniform(0.0, 3.0):.2f}",
            f"lb_nh={rng.uniform(1.0, 12.0):.2f}",
            f"rl_ohm={rl}",
            f"vcas_v={vcas}",
            f"rcas_top_ohm={round((1.8 - vcas) / 100e-6)}",
            f"rcas_bot_ohm={round(vcas / 100e-6)}",
            f"cout_pf={rng.uniform(1.0, 10.0):.2f}",
        ]))
    return out


def main():
    tmp = tempfile.mkdtemp(prefix="rf_explore_")
    args = sys.argv[1:]
    if args[:1] == ["--search"]:
        specs = random_specs(int(args[1]), int(args[2]))
    else:
        specs = args or [""]
    with cf.ThreadPoolExecutor(max_workers=os.cpu_count()) as ex:
        results = list(ex.map(lambda a: variant(a[1], f"{tmp}/v{a[0]}"), enumerate(specs)))
    ranked = sorted(zip(specs, results), key=lambda x: -score(x[1]))
    if args[:1] == ["--search"]:
        ranked = ranked[:10]
    for spec, r in ranked:
        row = [f"score {score(r):.2f}"]
        for c in ("typ", "fast", "slow"):
            row.append(
                f"{c}: NF {r.get(c + '.nf_max_db', float('nan')):.2f} S11 {r.get(c + '.s11_max_db', float('nan')):6.2f} "
                f"S21 {r.get(c + '.s21_min_db', float('nan')):5.2f} K {r.get(c + '.k_min', float('nan')):.3f} "
                f"mu {r.get(c + '.mu_min', float('nan')):.3f}"
            )
        print(f"{spec or 'as is'} | " + " | ".join(row))
    shutil.rmtree(tmp)


if __name__ == "__main__":
    main()
