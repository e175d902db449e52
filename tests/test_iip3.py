import math
import os
import subprocess
import tempfile
import unittest
from pathlib import Path

from tests.benchrun import ROOT, figures

F1, F2 = 2.0e9, 2.5e9
TONE_DBM = -25.0
A1 = 0.03  # S
A3 = 0.1  # A/V^3
AMPLITUDE = 0.02  # V at the pads, one tone


def hand_iip3(tone_dbm, amplitude):
    """Textbook intercept of y = a1 x - a3 x^3, referred to the tones' available power."""
    return tone_dbm + 10 * math.log10(4 * A1 / (3 * A3 * amplitude ** 2))


def exact_sides(tone_dbm, amplitude, weight_low=1.0, weight_high=1.0):
    """Both sides' intercepts with the fundamentals' compression included."""
    cube = A3 * amplitude ** 3
    fund_low = A1 * amplitude - cube * (0.75 + 1.5 * weight_high)
    fund_high = A1 * amplitude - cube * (0.75 + 1.5 * weight_low)
    low = tone_dbm + 10 * math.log10(fund_low / (0.75 * weight_low * cube))
    high = tone_dbm + 10 * math.log10(fund_high / (0.75 * weight_high * cube))
    return low, high


def write_case(folder, tone_dbm=TONE_DBM, amplitude=AMPLITUDE, weight_low=1.0, weight_high=1.0,
               periods=4, step=5e-12, start=16e-9, spur=0.0):
    """Write iip3_wave.txt and iip3_tones.txt as benches/iip3_lo.spice does."""
    # Weights on the cross terms x1^2 x2 and x1 x2^2 set the IM3 below and above the tones apart,
    # as a frequency-dependent load would. The spur at 40 MHz stands in for an oscillation.
    count = round(periods * 2e-9 / step)
    rows = [" time              iout_diff         vpad_diff        "]
    for n in range(count + 1):
        time = start + n * step
        x1 = amplitude * math.cos(2 * math.pi * F1 * time)
        x2 = amplitude * math.cos(2 * math.pi * F2 * time)
        cubic = x1 ** 3 + 3 * weight_low * x1 ** 2 * x2 + 3 * weight_high * x1 * x2 ** 2 + x2 ** 3
        current = A1 * (x1 + x2) - A3 * cubic + spur * math.sin(2 * math.pi * 40e6 * time)
        rows.append(f" {time:.10e} {current: .10e} {x1 + x2: .10e} ")
    (Path(folder) / "iip3_wave.txt").write_text("\n".join(rows) + "\n")
    (Path(folder) / "iip3_tones.txt").write_text(f"tone_dbm = {tone_dbm:g}\nf1 = {F1:G}\nf2 = {F2:G}\n")


def run_post(folder):
    return subprocess.run(["python3", str(ROOT / "benches" / "iip3.py")], cwd=ROOT, capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(folder)})


class Iip3(unittest.TestCase):

    def setUp(self):
        holder = tempfile.TemporaryDirectory(prefix="iip3_")
        self.addCleanup(holder.cleanup)
        self.folder = Path(holder.name)

    def measure(self):
        done = run_post(self.folder)
        self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
        return {name: values[-1] for name, values in figures(done.stdout).items()}

    def assert_fails(self, words):
        done = run_post(self.folder)
        self.assertNotEqual(done.returncode, 0, done.stdout)
        self.assertIn(words, done.stderr)
        self.assertNotIn("iip3_dbm", done.stdout)

    # CUBIC
    def test_cubic_matches_hand_value(self):
        write_case(self.folder)
        found = self.measure()
        self.assertAlmostEqual(found["iip3_dbm"], hand_iip3(TONE_DBM, AMPLITUDE), delta=0.2)
        self.assertAlmostEqual(found["iip3_low_side_dbm"], exact_sides(TONE_DBM, AMPLITUDE)[0], delta=0.01)
        self.assertAlmostEqual(found["gm_2g_ms"], A1 * 1e3, delta=0.5)

    def test_low_side_worse(self):
        write_case(self.folder, weight_low=2.0)
        low, high = exact_sides(TONE_DBM, AMPLITUDE, weight_low=2.0)
        found = self.measure()
        self.assertLess(low, high - 2)
        self.assertAlmostEqual(found["iip3_low_side_dbm"], low, delta=0.2)
        self.assertAlmostEqual(found["iip3_high_side_dbm"], high, delta=0.2)
        self.assertAlmostEqual(found["iip3_dbm"], low, delta=0.2)

    def test_high_side_worse(self):
        write_case(self.folder, weight_high=2.0)
        low, high = exact_sides(TONE_DBM, AMPLITUDE, weight_high=2.0)
        found = self.measure()
        self.assertLess(high, low - 2)
        self.assertAlmostEqual(found["iip3_dbm"], high, delta=0.2)

    def test_twice_the_amplitude_gives_the_same_intercept(self):
        write_case(self.folder, tone_dbm=TONE_DBM + 20 * math.log10(2), amplitude=2 * AMPLITUDE)
        found = self.measure()
        self.assertAlmostEqual(found["iip3_dbm"], hand_iip3(TONE_DBM, AMPLITUDE), delta=0.2)

    def test_tone_power_is_read_from_the_deck(self):
        write_case(self.folder, tone_dbm=-30.0)
        self.assertAlmostEqual(self.measure()["iip3_dbm"], hand_iip3(-30.0, AMPLITUDE), delta=0.2)

    # BROKEN INPUTS
    def test_missing_wave(self):
        write_case(self.folder)
        (self.folder / "iip3_wave.txt").unlink()
        self.assert_fails("missing")

    def test_missing_tones(self):
        write_case(self.folder)
        (self.folder / "iip3_tones.txt").unlink()
        self.assert_fails("missing")

    def test_truncated_wave(self):
        write_case(self.folder)
        path = self.folder / "iip3_wave.txt"
        lines = path.read_text().split("\n")
        path.write_text("\n".join(lines[:800] + [" ".join(lines[800].split()[:2])]))
        self.assert_fails("fields")

    def test_garbled_number(self):
        write_case(self.folder)
        path = self.folder / "iip3_wave.txt"
        lines = path.read_text().split("\n")
        lines[100] = lines[100].replace("e-", "q-", 1)
        path.write_text("\n".join(lines))
        self.assert_fails("not a number")

    def test_nan(self):
        write_case(self.folder)
        path = self.folder / "iip3_wave.txt"
        lines = path.read_text().split("\n")
        words = lines[200].split()
        lines[200] = f" {words[0]} nan {words[2]} "
        path.write_text("\n".join(lines))
        self.assert_fails("finite")

    def test_garbled_tone_power(self):
        write_case(self.folder)
        (self.folder / "iip3_tones.txt").write_text(f"tone_dbm = -2x5\nf1 = {F1:G}\nf2 = {F2:G}\n")
        self.assert_fails("not a number")

    def test_partial_period(self):
        write_case(self.folder, periods=3.5)
        self.assert_fails("whole number")

    def test_too_few_samples(self):
        write_case(self.folder, step=50e-12)
        self.assert_fails("too few samples")

    def test_oscillation(self):
        write_case(self.folder, spur=0.1 * A1 * AMPLITUDE)
        self.assert_fails("oscillating")


if __name__ == "__main__":
    unittest.main()
