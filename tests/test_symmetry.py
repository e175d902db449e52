import os
import re
import subprocess
import tempfile
import unittest
from pathlib import Path

from tests.benchrun import ROOT, figures

CASES = Path(__file__).resolve().parent / "cases"
HALVES = {"inp": "inn", "int_p": "int_n", "xcore_g_p": "xcore_g_n", "outp": "outn"}
HALVES |= {negative: positive for positive, negative in HALVES.items()}
IN_FOR_INT = {"inp": "int_p", "inn": "int_n", "int_p": "inp", "int_n": "inn"}

# symmetry_uneven.spice, in fF: inp 16 against inn 13, int_p 9 against int_n 12, outp 15.5 against
# outn 15, and inp-int_n 4 against inn-int_p 1
UNEVEN = {"cap_side_pct_in": 300 / 14.5, "cap_side_pct_int": 300 / 10.5, "cap_side_pct_g": 0.0,
          "cap_side_pct_out": 50 / 15.25, "cap_side_pct": 300 / 10.5, "couple_mirror_ff": 3.0}


def run_script(*arguments, netlist=None):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_NETLIST"}
    if netlist:
        environment["SIGNOFF_NETLIST"] = str(netlist)
    return subprocess.run(["python3", str(ROOT / "benches" / "symmetry.py"), *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, env=environment)


def renamed(text, names):
    """text with each whole node name in names replaced by its entry."""
    return re.sub(r"[^\s=]+", lambda word: names.get(word[0], word[0]), text)


class Symmetry(unittest.TestCase):

    def setUp(self):
        holder = tempfile.TemporaryDirectory(prefix="symmetry_")
        self.addCleanup(holder.cleanup)
        self.folder = Path(holder.name)

    def write(self, text, name="netlist.spice"):
        path = self.folder / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        return path

    def measure(self, *arguments, netlist=None):
        """({figure: value}, stderr) of a run that must succeed."""
        done = run_script(*arguments, netlist=netlist)
        self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
        found = figures(done.stdout)
        for name in ("cap_side_pct", "couple_mirror_ff"):
            self.assertEqual(len(found.get(name, [])), 1, done.stdout)
        return {name: values[0] for name, values in found.items()}, done.stderr

    def assert_figures(self, found, expected):
        for name, value in expected.items():
            self.assertAlmostEqual(found[name], value, places=3, msg=name)

    def refused(self, path, words):
        done = run_script(path)
        self.assertNotEqual(done.returncode, 0, done.stdout)
        self.assertIn(words, done.stderr)
        self.assertNotIn("cap_side_pct", done.stdout)
        self.assertNotIn("couple_mirror_ff", done.stdout)

    # FIGURES
    def test_mirrored_wiring_reads_zero(self):
        found, errors = self.measure(CASES / "symmetry_even.spice")
        self.assert_figures(found, {name: 0.0 for name in UNEVEN})
        self.assertIn("xcore_xfb_lp/xcore_xfb_ln", errors)

    def test_uneven_wiring(self):
        found, errors = self.measure(CASES / "symmetry_uneven.spice")
        self.assert_figures(found, UNEVEN)
        self.assertIn("inp 16.000 fF, inn 13.000 fF", errors)
        self.assertIn("inp-int_n 4.000 fF against inn-int_p 1.000 fF: 3.000 fF", errors)

    def test_worst_on_either_side(self):
        text = (CASES / "symmetry_uneven.spice").read_text()
        swapped = dict(UNEVEN, cap_side_pct_in=UNEVEN["cap_side_pct_int"], cap_side_pct_int=UNEVEN["cap_side_pct_in"])
        for label, names, expected, lone in (
                ("as drawn", {}, UNEVEN, "outp-xcore_vb1 0.500 fF against outn-xcore_vb1 0.000 fF"),
                ("halves swapped", HALVES, UNEVEN, "outp-xcore_vb1 0.000 fF against outn-xcore_vb1 0.500 fF"),
                ("in and int swapped", IN_FOR_INT, swapped, "outp-xcore_vb1 0.500 fF against outn-xcore_vb1 0.000 fF")):
            with self.subTest(label):
                found, errors = self.measure(self.write(renamed(text, names)))
                self.assert_figures(found, expected)
                self.assertIn(lone, errors)

    def test_pieces_of_a_net_add_up(self):
        found, _ = self.measure(CASES / "symmetry_pieces.spice")
        self.assert_figures(found, UNEVEN)

    def test_twin_bias_rails_are_not_halves(self):
        found, errors = self.measure(CASES / "symmetry_rails.spice")
        self.assertAlmostEqual(found["couple_mirror_ff"], 1.0, places=3)
        self.assertIn("xcore_xout_lap/xcore_xout_lan", errors)
        self.assertIn("unlike devices: xcore_vbp/xcore_vbn", errors)

    def test_netlist_named_by_signoff_through_includes(self):
        self.write((CASES / "symmetry_uneven.spice").read_text(), "extracted/kitemirror.spice")
        self.write(".include kitemirror.spice\n", "extracted/cell.spice")
        top = self.write("* The cells of bench symmetry\n.include extracted/cell.spice\n", "cells.spice")
        found, _ = self.measure(netlist=top)
        self.assert_figures(found, UNEVEN)

    # REFUSALS
    def test_garbled_capacitor_fails(self):
        self.refused(CASES / "symmetry_garbled.spice", "line 5: '1O.5f' is not a number")

    def test_capacitor_with_extra_field_fails(self):
        text = (CASES / "symmetry_even.spice").read_text().replace("Cw4 inn xcore_xfb_ln 2e-15", "Cw4 inn xcore_xfb_ln 2e-15 m=2")
        self.refused(self.write(text), "has 5 fields")

    def test_missing_file_fails(self):
        self.refused(self.folder / "absent.spice", "is missing")

    def test_missing_rf_net_fails(self):
        self.refused(CASES / "symmetry_missing.spice", "has no net int_n")

    def test_netlist_without_capacitors_fails(self):
        text = "".join(line for line in (CASES / "symmetry_even.spice").read_text().splitlines(True)
                       if not line.startswith("Cw"))
        self.refused(self.write(text), "has no wiring capacitance")

    def test_netlist_without_subckt_fails(self):
        text = "".join(line for line in (CASES / "symmetry_even.spice").read_text().splitlines(True)
                       if not line.startswith("."))
        self.refused(self.write(text), "holds no .subckt kitemirror")


if __name__ == "__main__":
    unittest.main()
