import csv
import subprocess
import tempfile
import unittest
from pathlib import Path

from tests.benchrun import ROOT

LOG = ROOT / "tests" / "cases" / "records_source.log"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]

# nine loop figures, seven func figures, and six with the source open, where Gm is not taken
ROW_COUNT = len(CORNERS) * (3 * 9 + 7 + 7 + 6)

# LINES OF THE LOG
OPEN_LOOP_SS_COLD = "loop ss_cold rsource=1000000000.0: "
SHORTED_FUNC_FF_COLD = "func ff_cold rsource=0.001: "


def line_of(text, start):
    [line] = [line for line in text.splitlines() if line.startswith(start)]
    return line


class RecordsSource(unittest.TestCase):

    def setUp(self):
        holder = tempfile.TemporaryDirectory(prefix="records_")
        self.addCleanup(holder.cleanup)
        self.folder = Path(holder.name)
        self.text = LOG.read_text()

    def tabulate(self, text):
        """(completed process, {(corner, source, figure): value} or None where no CSV was written)."""
        log = self.folder / "source.log"
        log.write_text(text)
        output = self.folder / "records" / "source.csv"
        done = subprocess.run(["python3", str(ROOT / "benches" / "records_source.py"), str(log), str(output)],
                              cwd=ROOT, capture_output=True, text=True)
        if not output.exists():
            return done, None
        with output.open(newline="") as file:
            lines = list(csv.reader(file))
        self.assertEqual(lines[0], ["corner", "source", "figure", "value"])
        rows = {tuple(line[:3]): line[3] for line in lines[1:]}
        self.assertEqual(len(rows), len(lines) - 1, "a figure is written twice")
        return done, rows

    def replaced(self, old, new):
        self.assertEqual(self.text.count(old), 1, old)
        return self.text.replace(old, new)

    def test_known_figures(self):
        done, rows = self.tabulate(self.text)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual(len(rows), ROW_COUNT)
        self.assertEqual(rows[("ss_cold", "open", "pm_servo_deg")], "89.105")
        self.assertEqual(rows[("ss_cold", "open", "cm_loop_peak_db")], "-12.768")
        self.assertEqual(rows[("ff_cold", "shorted", "gm_tran_ms")], "52.331")
        self.assertEqual(rows[("ff_cold", "shorted", "vin_cm_pp_mv")], "0.3634")
        self.assertEqual(rows[("tt", "matched", "power_mw")], "27.225")
        self.assertEqual({corner for corner, _, _ in rows}, set(CORNERS))

    def test_open_source_gm_not_taken(self):
        _, rows = self.tabulate(self.text)
        self.assertIn("gm_tran_ms=", line_of(self.text, "func tt rsource=1000000000.0: "))
        self.assertNotIn(("tt", "open", "gm_tran_ms"), rows)
        self.assertIn(("tt", "open", "power_mw"), rows)

    def test_missing_figure_fails(self):
        done, rows = self.tabulate(self.replaced("pm_servo_deg=89.105, ", ""))
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(rows[("ss_cold", "open", "pm_servo_deg")], "failed: loop printed no pm_servo_deg")
        self.assertEqual(rows[("ss_cold", "open", "cm_loop_peak_db")], "-12.768")
        self.assertIn("1 of", done.stderr)

    def test_not_a_number_fails(self):
        done, rows = self.tabulate(self.replaced("pm_servo_deg=89.105", "pm_servo_deg=nan"))
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(rows[("ss_cold", "open", "pm_servo_deg")], "failed: pm_servo_deg=nan")

    def test_failed_run_is_recorded(self):
        line = line_of(self.text, SHORTED_FUNC_FF_COLD)
        reason = "ngspice: Error: timestep too small; see build/records/source/spec/func/ff_cold/run.log"
        done, rows = self.tabulate(self.replaced(line, SHORTED_FUNC_FF_COLD + reason))
        self.assertNotEqual(done.returncode, 0)
        failed = {key: value for key, value in rows.items() if key[:2] == ("ff_cold", "shorted") and not key[2].startswith(("pm_", "cm_", "cmfb_", "boost_", "servo_"))}
        self.assertEqual(len(failed), 7)
        self.assertEqual(set(failed.values()), {f"failed: {reason}"})
        self.assertIn("7 of", done.stderr)

    def test_missing_run_fails(self):
        done, rows = self.tabulate(self.replaced(line_of(self.text, OPEN_LOOP_SS_COLD) + "\n", ""))
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(rows[("ss_cold", "open", "pm_servo_deg")], "failed: no run line in the log")

    def test_garbled_value_fails(self):
        done, rows = self.tabulate(self.replaced("pm_servo_deg=89.105", "pm_servo_deg=89.1o5"))
        self.assertNotEqual(done.returncode, 0)
        self.assertIsNone(rows)
        self.assertIn("not a number", done.stderr)

    def test_garbled_list_fails(self):
        done, rows = self.tabulate(self.replaced("gm_tran_ms=52.331", "gm_tran_ms 52.331"))
        self.assertNotEqual(done.returncode, 0)
        self.assertIsNone(rows)

    def test_line_without_colon_fails(self):
        done, rows = self.tabulate(self.replaced(OPEN_LOOP_SS_COLD, OPEN_LOOP_SS_COLD.rstrip(": ") + " "))
        self.assertNotEqual(done.returncode, 0)
        self.assertIsNone(rows)

    def test_unknown_source_fails(self):
        done, rows = self.tabulate(self.replaced(SHORTED_FUNC_FF_COLD, "func ff_cold rsource=75.0: "))
        self.assertNotEqual(done.returncode, 0)
        self.assertIsNone(rows)

    def test_unknown_corner_fails(self):
        done, rows = self.tabulate(self.replaced(SHORTED_FUNC_FF_COLD, "func ff_hot rsource=0.001: "))
        self.assertNotEqual(done.returncode, 0)
        self.assertIsNone(rows)

    def test_second_run_fails(self):
        line = line_of(self.text, OPEN_LOOP_SS_COLD)
        done, rows = self.tabulate(self.text + line + "\n")
        self.assertNotEqual(done.returncode, 0)
        self.assertIsNone(rows)

    def test_missing_log_fails(self):
        output = self.folder / "source.csv"
        done = subprocess.run(["python3", str(ROOT / "benches" / "records_source.py"), str(self.folder / "none.log"), str(output)],
                              cwd=ROOT, capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertFalse(output.exists())


if __name__ == "__main__":
    unittest.main()
