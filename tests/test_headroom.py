"""Known-answer tests of the headroom bench, run on the ideal stand-ins of the S-parameter bench."""

import re
import shutil
import tempfile
import unittest
from pathlib import Path

from tests import benchrun

CASES = Path(__file__).resolve().parent / "cases"

# STAND-INS
# drain voltage of each probed device, mV from its source, as tests/cases/ideal_sparam*.spice set it
DRAIN_MV = {
    "ideal_sparam.spice": {"gm1": 50, "gm2_tail": 50, "gm3_load": 900},
    "ideal_sparam_low.spice": {"gm1": 600, "gm2_tail": 600, "gm3_load": 50},
}
UNCHANGED = ("gm2_pair", "gm2_load", "gm3_pair", "gm3_tail", "cmfb_tail", "servo_tail", "cmfb_pair", "cmfb_out")


def run(stand_in):
    """({device: headroom in mV}, hr_least_mv, the device named in the note, i1_ma)."""
    found, log = benchrun.run("headroom.spice", stand_in)
    headroom = {}
    for key, values in found.items():
        match = re.fullmatch(r"hr_(\w+)_mv", key)
        if match and key != "hr_least_mv":
            headroom[match[1]] = values[0]
    device = re.search(r"note: least headroom in (\w+)", log)[1]
    return headroom, found["hr_least_mv"][0], device, found["i1_ma"][0]


class HeadroomBench(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.high = run("ideal_sparam.spice")
        cls.low = run("ideal_sparam_low.spice")

    def test_every_device_printed(self):
        for headroom, *_ in (self.high, self.low):
            self.assertEqual(set(headroom), set(DRAIN_MV["ideal_sparam.spice"]) | set(UNCHANGED))

    def test_triode_devices_negative(self):
        self.assertLess(self.high[0]["gm1"], 0)
        self.assertLess(self.high[0]["gm2_tail"], 0)
        self.assertLess(self.low[0]["gm3_load"], 0)
        for name in UNCHANGED:
            self.assertGreater(self.high[0][name], 0, name)
            self.assertGreater(self.low[0][name], 0, name)

    def test_headroom_follows_the_drain(self):
        """Equal gate bias in both stand-ins, so the headroom moves with the drain voltage alone."""
        for device in ("gm1", "gm2_tail", "gm3_load"):
            step = DRAIN_MV["ideal_sparam_low.spice"][device] - DRAIN_MV["ideal_sparam.spice"][device]
            self.assertAlmostEqual(self.low[0][device] - self.high[0][device], step, delta=5, msg=device)
        for device in UNCHANGED:
            self.assertEqual(self.low[0][device], self.high[0][device], device)

    def test_least_headroom_in_the_gm2_tail(self):
        headroom, least, device, _ = self.high
        self.assertEqual(least, min(headroom.values()))
        self.assertEqual(device, "gm2_tail")

    def test_least_headroom_in_the_gm3_load(self):
        headroom, least, device, _ = self.low
        self.assertEqual(least, min(headroom.values()))
        self.assertEqual(device, "gm3_load")

    def test_gm1_current_in_ma(self):
        """gm1 in triode at 50 mV carries less than at 600 mV; both are mA, not A or uA."""
        self.assertLess(self.high[3], self.low[3])
        for current in (self.high[3], self.low[3]):
            self.assertGreater(current, 0.05)
            self.assertLess(current, 50)

    def test_missing_device_fails(self):
        folder = Path(tempfile.mkdtemp(prefix="stand_in_"))
        self.addCleanup(shutil.rmtree, folder, ignore_errors=True)
        text = (CASES / "ideal_sparam.spice").read_text()
        self.assertIn("\nxmso ", text)
        stand_in = folder / "no_xmso.spice"
        stand_in.write_text(text.replace("\nxmso ", "\nxmso_moved "))
        with self.assertRaises(RuntimeError):
            benchrun.run("headroom.spice", str(stand_in))


if __name__ == "__main__":
    unittest.main()
