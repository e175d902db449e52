"""Known-answer tests of the S-parameter bench, run on ideal stand-ins for the macro."""

import math
import re
import tempfile
import unittest
from pathlib import Path

from tests import benchrun

CASES = Path(__file__).resolve().parent / "cases"

# FIXTURE
SOURCE_OHM = 50
BOND_OHM = 1
BOND_HENRY = 1.6e-9
PAD_FARAD = 200e-15
LOAD_OHM = 50
LOAD_FARAD = 10e-12


def stand_in(name):
    """The .param answers of a stand-in file."""
    line = re.search(r"(?m)^\.param (sp_rt=.*)$", (CASES / name).read_text())[1]
    values = {key: value for key, value in (word.split("=") for word in line.split())}
    scale = {"m": 1e-3}
    return {key: float(value[:-1]) * scale[value[-1]] if value[-1] in scale else float(value) for key, value in values.items()}


def s11_db(termination, frequency):
    omega = 2 * math.pi * frequency
    pad = 1 / (1j * omega * PAD_FARAD)
    port = 2 * (BOND_OHM + 1j * omega * BOND_HENRY + termination * pad / (termination + pad))
    return 20 * math.log10(abs((port - 100) / (port + 100)))


def worst_s11(termination, start, stop):
    """(worst S11 in dB, its frequency) over a fine grid."""
    return max((s11_db(termination, start + (stop - start) * step / 2000), start + (stop - start) * step / 2000) for step in range(2001))


def load_share(output_ohm, frequency=1e9):
    load = LOAD_OHM + 1 / (1j * 2 * math.pi * frequency * LOAD_FARAD)
    return abs(output_ohm / (output_ohm + load))


class SparamBench(unittest.TestCase):

    def check(self, name):
        answers = stand_in(name)
        found, _ = benchrun.run("sparam.spice", name)
        value = {key: values[0] for key, values in found.items()}
        share = load_share(answers["sp_rout"])
        self.assertAlmostEqual(value["s11_max_db"], worst_s11(answers["sp_rt"], 0.4e9, 2.5e9)[0], delta=0.3)
        self.assertAlmostEqual(value["s11_max_3g_db"], worst_s11(answers["sp_rt"], 0.4e9, 3e9)[0], delta=0.3)
        self.assertAlmostEqual(value["gm_1g_ms"], 1e3 * answers["sp_gm"] * share, delta=0.03 * value["gm_1g_ms"])
        self.assertAlmostEqual(value["load_over_drain_1g"], share, delta=0.03 * share)
        self.assertAlmostEqual(value["g_over_int_1g"], answers["sp_ratio"], delta=1e-3)
        self.assertAlmostEqual(value["vin_offset_mv"], 1e3 * (answers["sp_vin"] - answers["sp_vb1"]), delta=0.1)
        self.assertAlmostEqual(value["vout_offset_mv"], 1e3 * (answers["sp_vout"] - answers["sp_vb1"]), delta=0.1)

    def test_matched_high(self):
        self.check("ideal_sparam.spice")

    def test_matched_low(self):
        self.check("ideal_sparam_low.spice")

    def test_worst_at_either_end(self):
        """The two stand-ins have their worst S11 at opposite ends of the band."""
        high = worst_s11(stand_in("ideal_sparam.spice")["sp_rt"], 0.4e9, 2.5e9)[1]
        low = worst_s11(stand_in("ideal_sparam_low.spice")["sp_rt"], 0.4e9, 2.5e9)[1]
        self.assertNotEqual(high < 1.45e9, low < 1.45e9)

    def test_band_edges_exact(self):
        """The low stand-in's S11 still rises at 2.5 and at 3 GHz, which the log grid misses."""
        rt = stand_in("ideal_sparam_low.spice")["sp_rt"]
        found, _ = benchrun.run("sparam.spice", "ideal_sparam_low.spice")
        self.assertAlmostEqual(found["s11_max_db"][0], s11_db(rt, 2.5e9), delta=0.01)
        self.assertAlmostEqual(found["s11_max_3g_db"][0], s11_db(rt, 3e9), delta=0.01)
        self.assertLess(found["s11_grid_db"][0], s11_db(rt, 2.5e9) - 0.05)

    def test_low_range(self):
        """range_on=0 takes range_hi low, where this stand-in's Gm halves."""
        text = (CASES / "ideal_sparam.spice").read_text()
        for side in ("gop vss outp", "gon outn vss"):
            old = f"{side} inp inn {{sp_gm/2}}"
            self.assertIn(old, text)
            text = text.replace(old, f"b{side[1:]} i = {{sp_gm/4}}*(1 + v(range_hi)/v(vdd))*(v(inp) - v(inn))")
        with tempfile.TemporaryDirectory() as folder:
            ranged = Path(folder) / "ranged_sparam.spice"
            ranged.write_text(text)
            high = benchrun.run("sparam.spice", str(ranged))[0]["gm_1g_ms"][0]
            low = benchrun.run("sparam.spice", str(ranged), params={"range_on": 0})[0]["gm_1g_ms"][0]
        answers = stand_in("ideal_sparam.spice")
        self.assertAlmostEqual(high, 1e3 * answers["sp_gm"] * load_share(answers["sp_rout"]), delta=0.03 * high)
        self.assertAlmostEqual(low / high, 0.5, delta=0.005)

    def test_missing_node_fails(self):
        with self.assertRaises(RuntimeError):
            benchrun.run("sparam.spice", "ideal_sparam_broken.spice")


if __name__ == "__main__":
    unittest.main()
