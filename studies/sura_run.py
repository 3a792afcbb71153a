"""Shared by the studies in this folder, which import it as `import sura_run as sr`."""
import math
import os
import re
import subprocess
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SURA = ROOT / "target/release/sura"
LIMITS = ROOT / "signoff/lna.limits.toml"
RECORD = Path(os.environ.get("LNA_TOML", ROOT / "lna.toml")).resolve()


class SuraError(RuntimeError):
    pass


# SURA

def sura(*args):
    if not SURA.exists():
        raise SuraError(f"{SURA} is missing: run `cargo build --release --locked` first")
    words = [str(a) for a in args]
    r = subprocess.run([str(SURA), *words], cwd=ROOT, capture_output=True, text=True)
    if r.returncode != 0:
        raise SuraError(f"sura {' '.join(words)} exited {r.returncode}:\n{r.stderr.strip()}")
    return r.stdout


def parse(text):
    """The `name = value` lines that sura prints after a run, as floats."""
    values = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        m = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        try:
            value = float(m.group(2)) if m else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise SuraError(f"not a `name = value` line with a finite value: {line!r}")
        values[m.group(1)] = value
    return values


# SPECIFICATION

def spec():
    return tomllib.loads(LIMITS.read_text())


def corners():
    return [c["name"] for c in spec()["corner"]]


def corner_supply(name):
    return next(c["vdd"] for c in spec()["corner"] if c["name"] == name)


def rows(benches):
    """Binding rows of these benches at every corner: no stretch rows, no mismatch rows.
    Each row gains `bench` and `key`, the two halves of its figure."""
    out = []
    for row in spec()["spec"]:
        bench, key = row["figure"].split(".", 1)
        if bench in benches and not row.get("stretch") and "samples" not in row:
            out.append(dict(row, bench=bench, key=key))
    return out


def margin(row, value, inside=0.0):
    """How far value lies inside the row's limits, less `inside`; negative fails."""
    sides = []
    if "min" in row:
        sides.append(value - (row["min"] + inside))
    if "max" in row:
        sides.append((row["max"] - inside) - value)
    return min(sides)


def limit_text(row):
    unit = f" {row['unit']}" if "unit" in row else ""
    parts = [f"min {row['min']}{unit}"] if "min" in row else []
    parts += [f"max {row['max']}{unit}"] if "max" in row else []
    return ", ".join(parts)


def brief(values, rows):
    return " ".join(f"{row['name']} {values[row['key']]:.3f}" for row in rows)


# DECKS AND RUNS

def deck(bench, corner, record=RECORD):
    return sura("deck", bench, "--design", record, "--corner", corner, "--limits", LIMITS)


def figures(bench, corner, folder, record=RECORD):
    return parse(sura("deck", bench, "--design", record, "--corner", corner, "--limits", LIMITS,
                      "--run-dir", folder))


def figures_of_runs(runs, prefix):
    """Figures of each (bench, corner) of runs on the schematic, two runs at a time, each in
    a folder of its own that is removed afterwards."""
    with tempfile.TemporaryDirectory(prefix=prefix) as tmp:
        with ThreadPoolExecutor(max_workers=2) as pool:
            return list(pool.map(lambda run: figures(run[0], run[1], Path(tmp) / f"{run[0]}_{run[1]}"), runs))


def spice(text, folder):
    """Runs a deck through `sura spice` in its own folder; the deck is kept there as study.sp."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "study.sp").write_text(text)
    return parse(sura("spice", folder / "study.sp", "--run-dir", folder))


def corner_lines(corner):
    """The model lines, temperature and supply of a corner, as sura deck writes them."""
    lines = deck("dc", corner).splitlines()[1:]
    head = []
    for line in lines:
        if not line.startswith("."):
            break
        head.append(line)
    return "\n".join(head) + "\n"


def before_endc(text, lines):
    if text.count("\n.endc\n") != 1:
        raise SuraError("the deck must hold exactly one .endc")
    return text.replace("\n.endc\n", "\n" + lines + ".endc\n")


def read_wrdata(path):
    """Rows of a wrdata file: the scale, then the real (or real and imaginary) value."""
    return [[float(x) for x in line.split()] for line in Path(path).read_text().splitlines() if line.strip()]


# DESIGN VARIANTS

def set_key(text, section, key, value):
    head = f"\n[{section}]\n"
    start = text.index(head) + 1
    end = text.find("\n[", start + 1)
    end = len(text) if end < 0 else end
    body, count = re.subn(rf"(?m)^{key} = .*$", f"{key} = {value}", text[start:end])
    if count != 1:
        raise SuraError(f"no key {key} in [{section}]")
    return text[:start] + body + text[end:]


def variant(edits, folder, base=RECORD):
    """The record with edits such as 'cbe_pf=1.0,size.le_wires=3' written into folder,
    and `sura net` run on it there. Returns the record's path."""
    text = Path(base).read_text()
    for item in filter(None, edits.split(",")):
        key, value = item.split("=")
        section, key = ("size", key[5:]) if key.startswith("size.") else ("net", key)
        text = set_key(text, section, key, value)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    record = folder / "lna.toml"
    record.write_text(text)
    sura("net", record, "--root", folder, "--limits", LIMITS, "--run-dir", folder / "runs")
    return record
