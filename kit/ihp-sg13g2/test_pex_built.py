import os
import re
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pex_check  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
OWN = os.path.join(ROOT, "build/pex/lna_core.spice")
MAGIC = os.path.join(ROOT, "build/pex/magic/lna_core.spice")


def edited(text, edit):
    folder = tempfile.mkdtemp(prefix="pex_built_")
    path = os.path.join(folder, "lna_core.spice")
    with open(path, "w") as handle:
        handle.write(edit(text))
    return path


class BuiltNetlist(unittest.TestCase):
    """Copies of the built netlist, edited, against the same check that CI runs."""

    @classmethod
    def setUpClass(cls):
        for path in (OWN, MAGIC):
            if not os.path.isfile(path):
                raise FileNotFoundError(f"{path} not built: run make pex-check")
        with open(OWN) as handle:
            cls.text = handle.read()

    def test_built_netlist_passes(self):
        _, failures = pex_check.check(OWN, MAGIC)
        self.assertEqual(failures, [])

    def test_bases_on_rb_end_fail(self):
        # Q1's bases moved onto the node of Rb's b1 end, as Magic joins them
        rb = re.search(r"^Xxrb (\S+) (\S+) ", self.text, re.M)
        self.assertIsNotNone(rb, "no Xxrb line")
        end = rb.group(2)

        def move(text):
            lines = []
            for line in text.splitlines():
                words = line.split()
                if words and words[0].lower().startswith("xxq1_") and "npn13G2" in words:
                    words[2] = end
                    line = " ".join(words)
                lines.append(line)
            return "\n".join(lines) + "\n"

        _, failures = pex_check.check(edited(self.text, move), MAGIC)
        self.assertTrue(any(f.startswith("cin_to_bases") for f in failures), failures)

    def test_b1_capacitance_stripped_fails(self):
        def strip(text):
            kept = []
            for line in text.splitlines():
                words = line.split()
                if words and words[0].startswith("Cp") and any(pex_check.Netlist.net(w) == "b1" for w in words[1:3]):
                    continue
                kept.append(line)
            return "\n".join(kept) + "\n"

        _, failures = pex_check.check(edited(self.text, strip), MAGIC)
        self.assertTrue(any("capacitance of b1" in f for f in failures), failures)


if __name__ == "__main__":
    unittest.main()
