import cmath
import math
import os
import subprocess
import tempfile
import unittest
from pathlib import Path

from tests.benchrun import ROOT, figures

TWO_PI = 2 * math.pi


def two_pole(gain, pole1, pole2):
    return lambda s: gain / ((1 + s / (TWO_PI * pole1)) * (1 + s / (TWO_PI * pole2)))


def two_pole_phase(pole1, pole2):
    return lambda f: -math.degrees(math.atan(f / pole1) + math.atan(f / pole2))


def resonance(peak, centre, quality=2.0):
    """A band-pass loop of gain PEAK and zero phase at CENTRE, written with the probe's sign.

    The common-mode boost loop is positive feedback, so its probe reading is -PEAK at the centre.
    """
    w0 = TWO_PI * centre
    return lambda s: -peak * (s / (quality * w0)) / (1 + s / (quality * w0) + (s / w0) ** 2)


def crossover(gain, low, high):
    """The frequency between LOW and HIGH where |gain(s)| passes 1, by bisection in log frequency."""
    above = abs(gain(1j * TWO_PI * low)) > 1
    if above == (abs(gain(1j * TWO_PI * high)) > 1):
        raise ValueError(f"the loop gain does not pass 1 between {low:g} and {high:g} Hz")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if (abs(gain(1j * TWO_PI * middle)) > 1) == above:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def write_loop(folder, name, gain, start=1e6, stop=20e9, per_decade=40):
    """Write loop_NAME.txt as wrdata does from benches/loop.spice."""
    count = math.ceil(round(math.log10(stop / start) * per_decade, 9))
    rows = [f" frequency         t_{name}         t_{name}       "]
    for k in range(count + 1):
        frequency = min(start * 10 ** (k / per_decade), stop)
        value = gain(1j * TWO_PI * frequency)
        rows.append(f" {frequency:.10e} {value.real: .10e} {value.imag: .10e} ")
    (Path(folder) / f"loop_{name}.txt").write_text("\n".join(rows) + "\n")


def run_post(folder):
    return subprocess.run(["python3", str(ROOT / "benches" / "loop_margin.py")], cwd=ROOT, capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(folder)})


# LOOPS
# DM boost: 20 dB with poles at 20 and 800 MHz. CMFB: 26 dB with poles at 2 and 60 MHz (high range)
# or 200 MHz (low range). Common-mode boost: peak 0.4 at 100 MHz. Servo: 34 dB with poles at
# 200 kHz and 30 MHz.
DM = two_pole(10, 20e6, 800e6)
CMFB_HI = two_pole(20, 2e6, 60e6)
CMFB_LO = two_pole(20, 2e6, 200e6)
CM_QUIET = resonance(0.4, 100e6)
SERVO = two_pole(50, 200e3, 30e6)


def gain_db(gain, frequency):
    return 20 * math.log10(abs(gain(1j * TWO_PI * frequency)))


class LoopMargin(unittest.TestCase):

    def setUp(self):
        holder = tempfile.TemporaryDirectory(prefix="loop_")
        self.addCleanup(holder.cleanup)
        self.folder = Path(holder.name)
        for name, gain in (("boost_dm", DM), ("boost_cm", CM_QUIET), ("cmfb_hi", CMFB_HI), ("cmfb_lo", CMFB_LO),
                           ("servo", SERVO)):
            write_loop(self.folder, name, gain)

    def measure(self):
        done = run_post(self.folder)
        self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
        self.output = done.stdout
        return {name: values[-1] for name, values in figures(done.stdout).items()}

    def assert_fails(self, words):
        done = run_post(self.folder)
        self.assertNotEqual(done.returncode, 0, done.stdout)
        self.assertIn(words, done.stderr)
        self.assertNotIn("pm_boost_deg", done.stdout)

    def expected_margin(self, gain, phase, low, high):
        return 180 - abs(phase(crossover(gain, low, high)))

    # TWO-POLE LOOPS
    def test_two_pole_margins(self):
        found = self.measure()
        dm = self.expected_margin(DM, two_pole_phase(20e6, 800e6), 1e6, 20e9)
        hi = self.expected_margin(CMFB_HI, two_pole_phase(2e6, 60e6), 1e6, 20e9)
        lo = self.expected_margin(CMFB_LO, two_pole_phase(2e6, 200e6), 1e6, 20e9)
        self.assertAlmostEqual(found["pm_boost_dm_deg"], dm, delta=0.5)
        self.assertAlmostEqual(found["pm_boost_deg"], dm, delta=0.5)
        self.assertAlmostEqual(found["pm_cmfb_hi_deg"], hi, delta=0.5)
        self.assertAlmostEqual(found["pm_cmfb_lo_deg"], lo, delta=0.5)
        self.assertAlmostEqual(found["pm_cmfb_deg"], min(hi, lo), delta=0.5)
        self.assertLess(hi, lo - 10)

    def test_low_range_worse(self):
        write_loop(self.folder, "cmfb_hi", CMFB_LO)
        write_loop(self.folder, "cmfb_lo", CMFB_HI)
        found = self.measure()
        self.assertAlmostEqual(found["pm_cmfb_deg"], found["pm_cmfb_lo_deg"], delta=1e-3)
        self.assertLess(found["pm_cmfb_lo_deg"], found["pm_cmfb_hi_deg"] - 10)

    def test_no_crossing(self):
        write_loop(self.folder, "boost_dm", two_pole(0.8, 20e6, 800e6))
        found = self.measure()
        self.assertEqual(found["pm_boost_dm_deg"], 180)
        self.assertEqual(found["pm_boost_deg"], 180)
        self.assertIn("no crossing", self.output)

    # TWO CROSSINGS
    # An AC-coupled loop crosses 0 dB twice. The leading crossing is judged against -180 deg as
    # well, so its margin is 180 deg less its phase.
    def test_high_crossing_worse(self):
        zero, pole1, pole2 = 20e6, 100e6, 300e6
        gain = lambda s: 10 * (s / (TWO_PI * zero)) / (1 + s / (TWO_PI * zero)) * two_pole(1, pole1, pole2)(s)
        phase = lambda f: 90 - math.degrees(math.atan(f / zero) + math.atan(f / pole1) + math.atan(f / pole2))
        write_loop(self.folder, "boost_dm", gain)
        low = self.expected_margin(gain, phase, 1e6, 30e6)
        high = self.expected_margin(gain, phase, 30e6, 20e9)
        self.assertLess(high, low - 20)
        self.assertAlmostEqual(self.measure()["pm_boost_dm_deg"], high, delta=0.5)
        self.assertIn("boost_dm has 2 crossing", self.output)

    def test_low_crossing_worse(self):
        zero, pole = 30e6, 50e6
        gain = lambda s: 10 * (s / (TWO_PI * zero)) ** 2 / (1 + s / (TWO_PI * zero)) ** 2 / (1 + s / (TWO_PI * pole))
        phase = lambda f: 180 - math.degrees(2 * math.atan(f / zero) + math.atan(f / pole))
        write_loop(self.folder, "boost_dm", gain)
        low = self.expected_margin(gain, phase, 1e6, 40e6)
        high = self.expected_margin(gain, phase, 40e6, 20e9)
        self.assertLess(low, high - 20)
        self.assertAlmostEqual(self.measure()["pm_boost_dm_deg"], low, delta=0.5)
        self.assertIn("boost_dm has 2 crossing", self.output)

    # COMMON-MODE BOOST LOOP
    def test_common_mode_above_one(self):
        write_loop(self.folder, "boost_cm", resonance(1.7, 100e6))
        found = self.measure()
        self.assertEqual(found["pm_boost_deg"], 0)
        self.assertAlmostEqual(found["cm_loop_peak_db"], 20 * math.log10(1.7), delta=0.05)
        self.assertGreater(found["pm_boost_dm_deg"], 45)

    def test_common_mode_below_one(self):
        found = self.measure()
        self.assertAlmostEqual(found["cm_loop_peak_db"], 20 * math.log10(0.4), delta=0.05)
        self.assertEqual(found["pm_boost_deg"], found["pm_boost_dm_deg"])

    # SERVO LOOP
    def test_servo_margin(self):
        found = self.measure()
        frequency = crossover(SERVO, 1e6, 20e9)
        self.assertAlmostEqual(found["pm_servo_deg"], self.expected_margin(SERVO, two_pole_phase(200e3, 30e6), 1e6, 20e9),
                               delta=0.5)
        self.assertAlmostEqual(found["servo_crossover_mhz"], frequency / 1e6, delta=0.01 * frequency / 1e6)
        self.assertAlmostEqual(found["servo_peak_db"], gain_db(SERVO, 1e6), delta=0.01)
        self.assertIn("servo has 1 crossing", self.output)

    def test_servo_clear_of_unity(self):
        write_loop(self.folder, "servo", two_pole(10 ** (-8 / 20), 20e6, 800e6))
        found = self.measure()
        self.assertEqual(found["pm_servo_deg"], 180)
        self.assertAlmostEqual(found["servo_peak_db"], -8, delta=0.05)
        self.assertNotIn("servo_crossover_mhz", found)
        self.assertIn("no crossing", self.output)

    def test_servo_near_unity(self):
        write_loop(self.folder, "servo", two_pole(10 ** (-3 / 20), 20e6, 800e6))
        found = self.measure()
        self.assertEqual(found["pm_servo_deg"], 0)
        self.assertAlmostEqual(found["servo_peak_db"], -3, delta=0.05)
        self.assertNotIn("servo_crossover_mhz", found)
        self.assertIn("note: loop servo peaks at -3.0", self.output)

    def test_servo_above_unity(self):
        write_loop(self.folder, "servo", two_pole(2, 1e12, 1e13))
        self.assert_fails("stays above 0 dB")

    def test_servo_missing(self):
        (self.folder / "loop_servo.txt").unlink()
        self.assert_fails("loop_servo.txt is missing")

    def test_servo_garbled(self):
        path = self.folder / "loop_servo.txt"
        lines = path.read_text().split("\n")
        lines[50] = lines[50].replace("e", "x", 1)
        path.write_text("\n".join(lines))
        self.assert_fails("loop_servo.txt line 51: not a number")

    # CMFB LOOP AT 1 MHZ
    def test_cmfb_1m_high_worse(self):
        write_loop(self.folder, "cmfb_hi", two_pole(8, 2e6, 60e6))
        found = self.measure()
        self.assertAlmostEqual(found["cmfb_1m_db"], gain_db(two_pole(8, 2e6, 60e6), 1e6), delta=0.01)
        self.assertLess(found["cmfb_1m_db"], gain_db(CMFB_LO, 1e6) - 6)

    def test_cmfb_1m_low_worse(self):
        write_loop(self.folder, "cmfb_lo", two_pole(8, 2e6, 200e6))
        found = self.measure()
        self.assertAlmostEqual(found["cmfb_1m_db"], gain_db(two_pole(8, 2e6, 200e6), 1e6), delta=0.01)
        self.assertLess(found["cmfb_1m_db"], gain_db(CMFB_HI, 1e6) - 6)

    # A grid from 0.9 MHz holds no point at 1 MHz, and at -20 dB a decade its nearest point is
    # 0.07 dB off.
    def test_cmfb_1m_off_grid(self):
        steep = two_pole(1000, 10e3, 60e6)
        write_loop(self.folder, "cmfb_hi", steep, start=0.9e6)
        write_loop(self.folder, "cmfb_lo", two_pole(2000, 10e3, 200e6), start=0.93e6)
        found = self.measure()
        self.assertAlmostEqual(found["cmfb_1m_db"], gain_db(steep, 1e6), delta=0.01)

    def test_cmfb_1m_no_points(self):
        write_loop(self.folder, "cmfb_lo", CMFB_LO, start=1.5e6)
        self.assert_fails("does not cover")

    # BROKEN INPUTS
    def test_missing_file(self):
        (self.folder / "loop_cmfb_lo.txt").unlink()
        self.assert_fails("missing")

    def test_truncated_file(self):
        path = self.folder / "loop_boost_cm.txt"
        lines = path.read_text().split("\n")
        path.write_text("\n".join(lines[:60] + [" ".join(lines[60].split()[:2])]))
        self.assert_fails("fields")

    def test_garbled_number(self):
        path = self.folder / "loop_boost_dm.txt"
        lines = path.read_text().split("\n")
        lines[30] = lines[30].replace("e", "E+", 1)
        path.write_text("\n".join(lines))
        self.assert_fails("not a number")

    def test_nan(self):
        path = self.folder / "loop_cmfb_hi.txt"
        lines = path.read_text().split("\n")
        words = lines[40].split()
        lines[40] = f" {words[0]} {words[1]} nan "
        path.write_text("\n".join(lines))
        self.assert_fails("finite")

    def test_short_band(self):
        write_loop(self.folder, "cmfb_hi", CMFB_HI, stop=10e9)
        self.assert_fails("does not cover")

    def test_band_starts_late(self):
        write_loop(self.folder, "boost_cm", CM_QUIET, start=10e6)
        self.assert_fails("does not cover")


if __name__ == "__main__":
    unittest.main()
