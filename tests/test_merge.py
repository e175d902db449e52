"""Known-answer tests of layout/merge.py on hand-written extracted netlists."""

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "layout" / "merge.py"


def run(case):
    with tempfile.TemporaryDirectory() as folder:
        target = Path(folder) / "merged.spice"
        result = subprocess.run([sys.executable, SCRIPT, CASES / case, target], capture_output=True, text=True)
        text = target.read_text() if target.exists() else ""
    return result, text


def devices(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if line.startswith("XM"):
            params = dict(field.split("=") for field in fields[6:])
            found[(fields[1], fields[2], fields[3], params["l"])] = params
    return found


class Merge(unittest.TestCase):
    def test_fingers_join(self):
        result, text = run("fingers.spice")
        self.assertEqual(result.returncode, 0, result.stderr)
        found = devices(text)
        self.assertEqual(len(found), 3)
        main = found[("a", "g", "s", "0.13u")]
        self.assertEqual(main["ng"], "3")
        self.assertAlmostEqual(float(main["w"]), 6e-6, delta=1e-12)

    def test_reversed_finger_swaps_its_areas(self):
        _, text = run("fingers.spice")
        main = devices(text)[("a", "g", "s", "0.13u")]
        # X1 has its drain on s, so its as and ps count on the a side
        self.assertAlmostEqual(float(main["ad"]), 1e-12 + 5e-12 + 1e-12, delta=1e-18)
        self.assertAlmostEqual(float(main["as"]), 2e-12 + 3e-12 + 2e-12, delta=1e-18)
        self.assertAlmostEqual(float(main["pd"]), 4e-6 + 10e-6 + 4e-6, delta=1e-12)
        self.assertAlmostEqual(float(main["ps"]), 6e-6 + 8e-6 + 6e-6, delta=1e-12)

    def test_other_length_and_gate_stay_apart(self):
        _, text = run("fingers.spice")
        found = devices(text)
        self.assertEqual(found[("a", "g", "s", "0.5u")]["ng"], "1")
        self.assertEqual(found[("b", "h", "s", "0.13u")]["ng"], "1")

    def test_other_elements_kept(self):
        _, text = run("fingers.spice")
        self.assertIn("X5 vdd b vss rppd l=3u w=0.5u", text)
        self.assertIn("C0 a vss 1.5f", text)
        self.assertTrue(text.splitlines()[2].startswith(".subckt pair"))

    def test_missing_width_fails(self):
        result, _ = run("fingers_garbled.spice")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("has no w", result.stderr)

    def test_missing_file_fails(self):
        result, _ = run("no_such_netlist.spice")
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
