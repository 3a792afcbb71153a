import os
import shutil
import struct
import subprocess
import tempfile
import unittest
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
METAL1 = (8, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
TEXT = (63, 0)

# script, sizes, label -> metal
CASES = [
    ("rppd", {"w": "0.5", "l": "9.575", "b": "1"}, {"1": METAL1, "2": METAL1}),
    ("rsil", {"w": "10", "l": "16.175"}, {"1": METAL1, "2": METAL1}),
    ("cap_cmim", {"w": "5", "l": "5"}, {"1": TOPMETAL1, "2": METAL5}),
    ("sg13_hv_nmos", {"w": "1", "l": "0.6"}, {"D": METAL1, "G": METAL1, "S": METAL1}),
    ("sg13_hv_pmos", {"w": "4", "l": "0.5", "ng": "2"}, {"D": METAL1, "G": METAL1, "S": METAL1}),
    ("ptap1", {"w": "0.78", "l": "0.78"}, {"TAP": METAL1}),
    ("ntap1", {"w": "1.0", "l": "1.0"}, {"TAP": METAL1}),
]


def klayout(script, values, folder):
    """Runs one leaf script with its own TMPDIR, because the kit's PCell library writes its
    preprocessed modules under a fixed name there."""
    env = dict(os.environ)
    env["TMPDIR"] = folder
    env.setdefault("KLAYOUT_PATH", os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout"))
    command = ["klayout", "-zz"]
    for key, value in values.items():
        command += ["-rd", f"{key}={value}"]
    command += ["-r", os.path.join(HERE, f"{script}.py")]
    return subprocess.run(command, env=env, capture_output=True, text=True, timeout=120)


# GDS READER


def gds_real(data):
    sign = -1 if data[0] & 0x80 else 1
    exponent = (data[0] & 0x7F) - 64
    mantissa = int.from_bytes(data[1:8], "big") / float(1 << 56)
    return sign * mantissa * 16.0**exponent


def read_gds(path):
    """Structures, elements and units as gds21 sees them, from the raw records."""
    with open(path, "rb") as f:
        data = f.read()
    library = {"structs": [], "units": None}
    element = None
    offset = 0
    while offset < len(data):
        length, kind = struct.unpack(">HB", data[offset : offset + 3])
        body = data[offset + 4 : offset + length]
        offset += length
        if length < 4:
            raise ValueError(f"bad record length {length}")
        if kind == 0x03:
            library["units"] = (gds_real(body[0:8]), gds_real(body[8:16]))
        elif kind == 0x06:
            library["structs"].append({"name": body.rstrip(b"\0").decode(), "elements": []})
        elif kind in (0x08, 0x09, 0x0A, 0x0B, 0x0C, 0x2D):
            element = {"kind": {0x08: "boundary", 0x09: "path", 0x0A: "sref", 0x0B: "aref", 0x0C: "text", 0x2D: "box"}[kind]}
            library["structs"][-1]["elements"].append(element)
        elif kind == 0x0D:
            element["layer"] = struct.unpack(">h", body)[0]
        elif kind in (0x0E, 0x16, 0x2E):
            element["type"] = struct.unpack(">h", body)[0]
        elif kind == 0x10:
            values = struct.unpack(f">{len(body) // 4}i", body)
            element["xy"] = list(zip(values[0::2], values[1::2]))
        elif kind == 0x19:
            element["string"] = body.rstrip(b"\0").decode()
        elif kind == 0x04:
            break
    return library


def rectangle(points):
    xs = sorted({x for x, _ in points})
    ys = sorted({y for _, y in points})
    return (xs[0], ys[0], xs[-1], ys[-1]) if len(points) == 5 and len(xs) == 2 and len(ys) == 2 else None


# TESTS


class Leaves(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        if shutil.which("klayout") is None:
            raise unittest.SkipTest("klayout is not on PATH")
        cls.folder = tempfile.mkdtemp(prefix="leaves.")
        jobs = {}
        for script, sizes, _ in CASES:
            jobs[script, "leaf"] = {"cell": f"{script}_leaf", "out": os.path.join(cls.folder, f"{script}.gds"), **sizes}
            base = {"cell": "x", "out": os.path.join(cls.folder, f"{script}_bad.gds"), **sizes}
            jobs[script, "missing"] = {k: v for k, v in base.items() if k != "w"}
            jobs[script, "garbled"] = {**base, "w": "abc"}

        def run(key):
            folder = tempfile.mkdtemp(dir=cls.folder)
            return key, klayout(key[0], jobs[key], folder)

        with ThreadPoolExecutor(max_workers=2) as pool:
            cls.results = dict(pool.map(run, jobs))

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder, ignore_errors=True)

    def test_leaves(self):
        for script, _, labels in CASES:
            with self.subTest(script=script):
                result = self.results[script, "leaf"]
                self.assertEqual(result.returncode, 0, result.stderr)
                library = read_gds(os.path.join(self.folder, f"{script}.gds"))
                self.assertAlmostEqual(library["units"][1], 1e-9, delta=1e-15)
                self.assertEqual([s["name"] for s in library["structs"]], [f"{script}_leaf"])
                elements = library["structs"][0]["elements"]
                self.assertFalse([e for e in elements if e["kind"] in ("sref", "aref")], "instances left")

                texts = [e for e in elements if e["kind"] == "text"]
                self.assertEqual(sorted(t["string"] for t in texts), sorted(labels))
                for text in texts:
                    self.assertEqual((text["layer"], text["type"]), TEXT)
                    (x, y), metal = text["xy"][0], labels[text["string"]]
                    holders = [
                        r
                        for e in elements
                        if e["kind"] == "boundary" and (e["layer"], e["type"]) == metal
                        for r in [rectangle(e["xy"])]
                        if r and r[0] <= x <= r[2] and r[1] <= y <= r[3]
                    ]
                    self.assertEqual(len(holders), 1, f"label {text['string']} at {x}, {y}")
                    x0, y0, x1, y1 = holders[0]
                    self.assertTrue(x0 < x < x1 and y0 < y < y1, f"label {text['string']} on an edge")

    def test_bad_parameters(self):
        for script, _, _ in CASES:
            for case in ("missing", "garbled"):
                with self.subTest(script=script, case=case):
                    result = self.results[script, case]
                    self.assertEqual(result.returncode, 2, result.stderr)
                    lines = result.stderr.strip().splitlines()
                    self.assertEqual(len(lines), 1, result.stderr)
                    line = lines[0]
                    self.assertTrue(line.startswith(f"{script}.py: ") and " w" in line, line)
                    self.assertFalse(os.path.exists(os.path.join(self.folder, f"{script}_bad.gds")))


if __name__ == "__main__":
    unittest.main()
