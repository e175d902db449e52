import math
import os
import subprocess
import tempfile
import unittest
from pathlib import Path

from tests.benchrun import ROOT, figures

STEP = 25e-12
TONE = 1e9
PAD_MV = 4.0
GM_MS = 60.0
TAU = 200e-9
# where 1 - e^(-t/tau)/2 and 1 + e^(-t/tau) reach 0.5 dB from 1
FROM_BELOW = TAU * -math.log(2 * (1 - 10 ** (-0.5 / 20)))
FROM_ABOVE = TAU * -math.log(10 ** (0.5 / 20) - 1)
WINDOW = 10e-9  # settle.py's ten cycles at TONE


def approach(start, first):
    """Gm against time that starts at first times its final value at start and settles with TAU."""
    return lambda time: GM_MS * (1 if time < start else 1 + (first - 1) * math.exp(-(time - start) / TAU))


def write_case(folder, gm, events, stop, drift=lambda time: 0.0):
    """Write settle_wave.txt and settle_events.txt as the wake and switch benches do."""
    rows = [" time              iout_ma           vpad_mv          "]
    for n in range(round(stop / STEP) + 1):
        time = n * STEP
        pad = PAD_MV * math.sin(2 * math.pi * TONE * time + 0.3)
        rows.append(f" {time:.10e} {gm(time) * pad * 1e-3 + drift(time): .10e} {pad: .10e} ")
    (folder / "settle_wave.txt").write_text("\n".join(rows) + "\n")
    lines = [f"f_tone = {TONE:g}"]
    for name, (start, end) in events.items():
        lines += [f"{name}_start = {start:g}", f"{name}_stop = {end:g}"]
    (folder / "settle_events.txt").write_text("\n".join(lines) + "\n")


def run_post(folder):
    return subprocess.run(["python3", str(ROOT / "benches" / "settle.py")], cwd=ROOT, capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(folder)})


class Settle(unittest.TestCase):

    def setUp(self):
        holder = tempfile.TemporaryDirectory(prefix="settle_")
        self.addCleanup(holder.cleanup)
        self.folder = Path(holder.name)

    def measure(self):
        done = run_post(self.folder)
        self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
        found = figures(done.stdout)
        return {name: values[0] for name, values in found.items()}

    def refused(self, words):
        done = run_post(self.folder)
        self.assertNotEqual(done.returncode, 0, done.stdout)
        self.assertIn(words, done.stderr)
        self.assertNotIn("settle_us", done.stdout)

    def test_rising_to_its_final_value(self):
        write_case(self.folder, approach(0.2e-6, 0.5), {"wake": (0.2e-6, 1.8e-6)}, 1.8e-6)
        found = self.measure()
        self.assertAlmostEqual(found["wake_us"] * 1e-6, FROM_BELOW, delta=WINDOW + STEP)
        self.assertAlmostEqual(found["settle_us"], found["wake_us"], places=3)
        self.assertAlmostEqual(found["wake_gm_ms"], GM_MS, delta=0.01 * GM_MS)

    def test_falling_to_its_final_value(self):
        write_case(self.folder, approach(0.2e-6, 2.0), {"wake": (0.2e-6, 1.8e-6)}, 1.8e-6)
        found = self.measure()
        self.assertAlmostEqual(found["wake_us"] * 1e-6, FROM_ABOVE, delta=WINDOW + STEP)

    def test_worst_of_two_events_in_either_order(self):
        for first, second in ((0.5, 2.0), (2.0, 0.5)):
            with self.subTest(first=first, second=second):
                early, late = approach(0.1e-6, first), approach(1.5e-6, second)
                write_case(self.folder, lambda time: early(time) if time < 1.5e-6 else late(time),
                           {"range_up": (0.1e-6, 1.5e-6), "range_down": (1.5e-6, 2.9e-6)}, 2.9e-6)
                found = self.measure()
                slow, quick = (found["range_up_us"], found["range_down_us"])[:: 1 if first == 2.0 else -1]
                self.assertAlmostEqual(slow * 1e-6, FROM_ABOVE, delta=WINDOW + STEP)
                self.assertAlmostEqual(quick * 1e-6, FROM_BELOW, delta=WINDOW + STEP)
                self.assertEqual(found["settle_us"], max(slow, quick))

    def test_settled_from_the_start(self):
        write_case(self.folder, approach(0.0, 1.0), {"wake": (0.1e-6, 1.0e-6)}, 1.0e-6)
        self.assertEqual(self.measure()["wake_us"], 0.0)

    def test_bias_drift_under_the_tone_is_not_gm(self):
        # the output's DC falls by 1 mA with TAU after the event, while Gm stays put
        drift = lambda time: 0.0 if time < 0.2e-6 else -1.0 + math.exp(-(time - 0.2e-6) / TAU)
        write_case(self.folder, approach(0.0, 1.0), {"wake": (0.2e-6, 1.2e-6)}, 1.2e-6, drift)
        self.assertLessEqual(self.measure()["wake_us"], WINDOW * 1e6)

    def test_gm_that_never_settles_fails(self):
        # 0.3 dB of slow wobble to the end: the last 400 ns never hold within 0.1 dB
        wobble = lambda time: GM_MS * (1 + 0.035 * math.sin(2 * math.pi * time / 300e-9))
        write_case(self.folder, wobble, {"wake": (0.2e-6, 1.5e-6)}, 1.5e-6)
        self.refused("has not settled")

    def test_gm_still_rising_at_the_end_fails(self):
        write_case(self.folder, approach(1.0e-6, 0.5), {"wake": (1.0e-6, 1.5e-6)}, 1.5e-6)
        self.refused("has not settled")

    def test_missing_wave_fails(self):
        write_case(self.folder, approach(0.0, 1.0), {"wake": (0.1e-6, 0.6e-6)}, 0.6e-6)
        (self.folder / "settle_wave.txt").unlink()
        self.refused("is missing")

    def test_garbled_line_fails(self):
        write_case(self.folder, approach(0.0, 1.0), {"wake": (0.1e-6, 0.6e-6)}, 0.6e-6)
        path = self.folder / "settle_wave.txt"
        lines = path.read_text().splitlines()
        lines[300] = lines[300].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
        self.refused("not a number")

    def test_event_without_its_end_fails(self):
        write_case(self.folder, approach(0.0, 1.0), {"wake": (0.1e-6, 0.6e-6)}, 0.6e-6)
        path = self.folder / "settle_events.txt"
        path.write_text(path.read_text().replace("wake_stop", "wake_end"))
        self.refused("has no wake_stop")

    def test_record_shorter_than_the_event_fails(self):
        write_case(self.folder, approach(0.0, 1.0), {"wake": (0.1e-6, 0.9e-6)}, 0.6e-6)
        self.refused("spans")


if __name__ == "__main__":
    unittest.main()
