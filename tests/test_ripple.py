import math
import os
import re
import subprocess
import tempfile
import unittest
from pathlib import Path

from tests import benchrun
from tests.benchrun import ROOT, figures

CASES = Path(__file__).resolve().parent / "cases"
RAMP = 20e-6
HOLD = 2e-6
STEP = 0.5e-9
VDD = 1.2
IDEAL_IDD_MA = 2  # isup in tests/cases/ideal_lnta.spice


def clean_current(time):
    """Supply current in mA of a clean power-up, against time in s."""
    # a square law in vdd, a 5 mA step with a 50 ns edge where the bias turns on at 9 us, and a
    # slow 1 mA hump so that the trend also bends the other way
    vdd = VDD * min(time / RAMP, 1)
    edge = min(max((time - 9e-6) / 50e-9, 0), 1)
    return 10 * (vdd / VDD) ** 2 + 5 * edge + math.exp(-((time - 16e-6) / 1e-6) ** 2)


def burst(time, start, length, frequency, peak):
    """A sine of peak mA that runs from start for length seconds."""
    if start <= time < start + length:
        return peak * math.sin(2 * math.pi * frequency * (time - start))
    return 0.0


def write_case(folder, bursts=(), step=STEP, stop=RAMP + HOLD, ramp=RAMP, hold=HOLD):
    """Write ramp_wave.txt and ramp_times.txt as benches/ramp.spice does; bursts holds (start, length, frequency, peak)."""
    rows = [" time              idd_ma            vdd_v            "]
    for n in range(round(stop / step) + 1):
        time = n * step
        current = clean_current(time) + sum(burst(time, *one) for one in bursts)
        rows.append(f" {time:.10e} {current: .10e} {VDD * min(time / RAMP, 1): .10e} ")
    (Path(folder) / "ramp_wave.txt").write_text("\n".join(rows) + "\n")
    (Path(folder) / "ramp_times.txt").write_text(f"t_ramp = {ramp:G}\nt_hold = {hold:G}\n")


def run_post(folder):
    return subprocess.run(["python3", str(ROOT / "benches" / "ripple.py")], cwd=ROOT, capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(folder)})


class Ripple(unittest.TestCase):

    def setUp(self):
        holder = tempfile.TemporaryDirectory(prefix="ripple_")
        self.addCleanup(holder.cleanup)
        self.folder = Path(holder.name)

    def measure(self, bursts=()):
        """(ramp_ripple_ma, note line) of a clean power-up with bursts added."""
        write_case(self.folder, bursts)
        done = run_post(self.folder)
        self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
        found = figures(done.stdout)
        self.assertEqual(len(found.get("ramp_ripple_ma", [])), 1, done.stdout)
        note = re.search(r"(?m)^note: .*$", done.stdout)
        self.assertIsNotNone(note, done.stdout)
        return found["ramp_ripple_ma"][0], note[0]

    def assert_frequency(self, note, expected):
        heard = re.search(r"about ([\d.e+-]+) MHz", note)
        self.assertIsNotNone(heard, note)
        self.assertAlmostEqual(float(heard[1]) * 1e6, expected, delta=0.1 * expected)

    def assert_place(self, note, start, length):
        place = re.search(r"about ([\d.e+-]+) us", note)
        self.assertIsNotNone(place, note)
        self.assertTrue(start <= float(place[1]) * 1e-6 <= start + length, note)

    def assert_fails(self, words):
        done = run_post(self.folder)
        self.assertNotEqual(done.returncode, 0, done.stdout)
        self.assertIn(words, done.stderr)
        self.assertNotIn("ramp_ripple_ma", done.stdout)

    def replace_line(self, number, old, new):
        path = self.folder / "ramp_wave.txt"
        lines = path.read_text().split("\n")
        self.assertIn(old, lines[number])
        lines[number] = lines[number].replace(old, new, 1)
        path.write_text("\n".join(lines))

    # CLEAN POWER-UP
    def test_monotonic_step_is_not_ripple(self):
        ripple, _ = self.measure()
        self.assertLess(ripple, 0.2)

    # OSCILLATION
    def test_8_mhz_bursts(self):
        ripple, note = self.measure([(11e-6, 1.5e-6, 8e6, 1.0), (13e-6, 1e-6, 8e6, 1.0)])
        self.assertGreaterEqual(ripple, 1.5)
        self.assertLessEqual(ripple, 2.5)
        self.assert_frequency(note, 8e6)

    def test_55_mhz_bursts(self):
        ripple, note = self.measure([(11e-6, 1.5e-6, 55e6, 1.0), (13e-6, 1e-6, 55e6, 1.0)])
        self.assertGreaterEqual(ripple, 1.5)
        self.assertLessEqual(ripple, 2.5)
        self.assert_frequency(note, 55e6)

    def test_burst_reads_its_peak_to_peak(self):
        ripple, note = self.measure([(12e-6, 1e-6, 30e6, 0.8)])
        self.assertAlmostEqual(ripple, 1.6, delta=0.16)
        self.assert_frequency(note, 30e6)

    def test_300_mhz_burst_reads_its_peak_to_peak(self):
        ripple, note = self.measure([(12e-6, 1e-6, 300e6, 1.0)])
        self.assertAlmostEqual(ripple, 2.0, delta=0.2)
        self.assert_frequency(note, 300e6)

    def test_3_mhz_burst_reads_its_peak_to_peak(self):
        ripple, _ = self.measure([(12e-6, 2e-6, 3e6, 0.5)])
        self.assertAlmostEqual(ripple, 1.0, delta=0.1)

    def test_burst_on_the_step_reads_high(self):
        # the median stands at a quantile of the oscillation either side of the step
        ripple, _ = self.measure([(8.5e-6, 1e-6, 30e6, 0.8)])
        self.assertGreaterEqual(ripple, 1.6)
        self.assertLessEqual(ripple, 3.2)

    def test_burst_in_the_hold(self):
        ripple, _ = self.measure([(20.5e-6, 1e-6, 20e6, 0.5)])
        self.assertAlmostEqual(ripple, 1.0, delta=0.1)

    def test_larger_burst_later(self):
        ripple, note = self.measure([(6e-6, 1e-6, 20e6, 0.4), (14e-6, 1e-6, 40e6, 1.0)])
        self.assertAlmostEqual(ripple, 2.0, delta=0.2)
        self.assert_place(note, 14e-6, 1e-6)

    def test_larger_burst_earlier(self):
        ripple, note = self.measure([(6e-6, 1e-6, 20e6, 1.0), (14e-6, 1e-6, 40e6, 0.4)])
        self.assertAlmostEqual(ripple, 2.0, delta=0.2)
        self.assert_place(note, 6e-6, 1e-6)

    # BROKEN INPUTS
    def test_missing_wave(self):
        write_case(self.folder)
        (self.folder / "ramp_wave.txt").unlink()
        self.assert_fails("missing")

    def test_missing_times(self):
        write_case(self.folder)
        (self.folder / "ramp_times.txt").unlink()
        self.assert_fails("missing")

    def test_garbled_number(self):
        write_case(self.folder)
        self.replace_line(5000, "e", "q")
        self.assert_fails("not a number")

    def test_nan(self):
        write_case(self.folder)
        path = self.folder / "ramp_wave.txt"
        lines = path.read_text().split("\n")
        words = lines[5000].split()
        lines[5000] = f" {words[0]} nan {words[2]} "
        path.write_text("\n".join(lines))
        self.assert_fails("not a finite number")

    def test_garbled_ramp_time(self):
        write_case(self.folder)
        (self.folder / "ramp_times.txt").write_text("t_ramp = 2q-05\nt_hold = 2E-06\n")
        self.assert_fails("not a number")

    def test_truncated_line(self):
        write_case(self.folder)
        path = self.folder / "ramp_wave.txt"
        lines = path.read_text().split("\n")
        path.write_text("\n".join(lines[:3000] + [" ".join(lines[3000].split()[:2])]))
        self.assert_fails("fields")

    def test_waveform_ends_before_the_hold(self):
        write_case(self.folder, stop=RAMP + HOLD / 2)
        self.assert_fails("not the ramp and hold")

    def test_waveform_starts_late(self):
        write_case(self.folder)
        path = self.folder / "ramp_wave.txt"
        lines = path.read_text().split("\n")
        path.write_text("\n".join(lines[:1] + lines[2001:]))
        self.assert_fails("not the ramp and hold")

    def test_too_few_samples(self):
        write_case(self.folder)
        path = self.folder / "ramp_wave.txt"
        path.write_text("\n".join(path.read_text().split("\n")[:3]))
        self.assert_fails("too few samples")

    def test_uneven_grid(self):
        write_case(self.folder)
        path = self.folder / "ramp_wave.txt"
        lines = path.read_text().split("\n")
        path.write_text("\n".join(lines[:4001] + lines[4002:]))
        self.assert_fails("fixed, rising time step")

    def test_coarse_grid(self):
        write_case(self.folder, step=2e-9)
        self.assert_fails("samples a cycle")

    def test_ramp_shorter_than_two_windows(self):
        write_case(self.folder, stop=0.6e-6, ramp=0.5e-6, hold=0.1e-6)
        self.assert_fails("shorter than two")


class RampBench(unittest.TestCase):
    """The deck and ripple.py on the ideal stand-in, which draws a constant 2 mA from vdd."""

    # The range pin's 200 ohm feeds a logic input and iref's source sits outside vdd, so the deck
    # adds nothing to the stand-in's 2 mA.
    SHORT = {"t_ramp": "2u", "t_hold": "0.5u", "t_max": "0.5n"}

    def run_deck(self, stand_in, vdd=VDD):
        found, _ = benchrun.run("ramp.spice", stand_in, vdd=vdd, post="ripple.py", params=self.SHORT)
        for name in ("ramp_ripple_ma", "ramp_idd_final_ma", "ramp_vdd_end_v"):
            self.assertEqual(len(found.get(name, [])), 1, f"{name} is not printed once")
        return {name: values[0] for name, values in found.items()}

    def test_ideal(self):
        found = self.run_deck("ideal_lnta.spice")
        self.assertLess(found["ramp_ripple_ma"], 0.01)
        self.assertAlmostEqual(found["ramp_idd_final_ma"], IDEAL_IDD_MA, delta=0.01)
        self.assertAlmostEqual(found["ramp_vdd_end_v"], VDD, delta=1e-3)

    def test_ramp_reaches_the_corner_supply(self):
        found = self.run_deck("ideal_lnta.spice", vdd=1.08)
        self.assertAlmostEqual(found["ramp_vdd_end_v"], 1.08, delta=1e-3)

    def test_oscillating_supply_current(self):
        # 1 mA peak at 30 MHz while vdd passes from 0.6 to 0.9 V
        holder = tempfile.TemporaryDirectory(prefix="ramp_stand_in_")
        self.addCleanup(holder.cleanup)
        text = (CASES / "ideal_lnta.spice").read_text()
        old = "isup vdd vss {ideal_idd}"
        self.assertIn(old, text)
        stand_in = Path(holder.name) / "oscillating.spice"
        stand_in.write_text(text.replace(old, "bsup vdd vss i = {ideal_idd} + (v(vdd) > 0.6 && v(vdd) < 0.9 ? 1m*sin(2*pi*30e6*time) : 0)"))
        found = self.run_deck(str(stand_in))
        self.assertAlmostEqual(found["ramp_ripple_ma"], 2.0, delta=0.2)
        self.assertAlmostEqual(found["ramp_idd_final_ma"], IDEAL_IDD_MA, delta=0.01)


if __name__ == "__main__":
    unittest.main()
