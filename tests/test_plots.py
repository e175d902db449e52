"""Known-answer tests of the reading and the results table of doc/plots.py, without matplotlib."""

import importlib.util
import json
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "datasheet"

loader = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(loader)
loader.loader.exec_module(plots)


def results():
    """{row: Result} of the made-up run in tests/cases/datasheet."""
    found, corners, checks = plots.results_table(["kitemirror"], root=CASES, runs=CASES / "runs")
    return {result.row.name: result for result in found}, corners, checks


class Table(unittest.TestCase):

    def test_matplotlib_not_imported(self):
        self.assertNotIn("matplotlib", sys.modules)

    def test_min_row_worst_in_the_middle(self):
        gm = results()[0]["gm"]
        self.assertEqual(gm.worst, "ss_hot")
        self.assertEqual(gm.cells, {"tt": (45, None), "ss_hot": (38, None), "ff_cold": (52, None)})
        self.assertEqual(gm.status, "met")
        self.assertEqual(gm.row.limit(), "at least 30 mS")

    def test_max_row_missed_and_pending(self):
        nf = results()[0]["nf"]
        self.assertEqual(nf.worst, "ss_hot")
        self.assertEqual(nf.status, "missed, pending")
        self.assertEqual(nf.row.limit(), "at most 5 dB")

    def test_worst_sample_of_each_corner(self):
        """The worst sample is second at tt and first at ss_hot."""
        mismatch = results()[0]["gm_mismatch"]
        self.assertEqual(mismatch.cells, {"tt": (44.2, 2), "ss_hot": (37.3, 1), "ff_cold": (50.8, 2)})
        self.assertEqual(mismatch.worst, "ss_hot")

    def test_two_sided_row_by_margin(self):
        """13.5 mV is 16.5 mV inside 30, so it is worse than -7.7 mV, which is 22.3 inside -30."""
        offset = results()[0]["vout_offset"]
        self.assertEqual(offset.worst, "ss_hot")
        self.assertEqual(offset.row.limit(), "-30 to 30 mV")
        self.assertFalse(offset.row.locked)

    def test_stretch_and_unbuilt_rows(self):
        found = results()[0]
        self.assertEqual(found["s11_3g_stretch"].status, "missed, stretch")
        self.assertEqual(found["model_gm"].status, "not run, pending")
        self.assertEqual(found["model_gm"].cells, {})
        self.assertEqual(found["model_gm"].netlist, "")

    def test_either_order(self):
        """The worst corner does not depend on the order of the values, for a min and a max row."""
        corners = ["tt", "ss_hot"]
        report = {"checks": {"spec": {"items": [{"name": "low", "status": "pass"}, {"name": "high", "status": "pass"}]}},
                  "figures": {"spec.low": 31.0, "spec.high": 4.9}}
        rows = [plots.Row("low", "", "sparam", least=30), plots.Row("high", "", "noise", most=5)]
        for order in (1, -1):
            values = {"low": [("tt", None, 40.0, "configured"), ("ss_hot", None, 31.0, "configured")][::order],
                      "high": [("tt", None, 4.9, "configured"), ("ss_hot", None, 4.1, "configured")][::order]}
            low, high = plots.judge("kitemirror", corners, rows, report, values)
            self.assertEqual((low.worst, high.worst), ("ss_hot", "tt"), f"order {order}")

    def test_worst_point_of_each_corner_in_either_order(self):
        """A row run at two iref points keeps the worse point at each corner, printed beside its value."""
        corners = ["tt", "ss_hot"]
        report = {"checks": {"spec": {"items": [{"name": "window", "status": "pass"}]}}, "figures": {"spec.window": -12.0}}
        rows = [plots.Row("window", "", "sparam", least=-20, most=20)]
        points = [("tt", "iref=80u", 5.0, "configured"), ("tt", "iref=120u", -3.0, "configured"),
                  ("ss_hot", "iref=80u", 2.0, "configured"), ("ss_hot", "iref=120u", -12.0, "configured")]
        for order in (1, -1):
            (window,) = plots.judge("kitemirror", corners, rows, report, {"window": points[::order]})
            self.assertEqual(window.cells, {"tt": (5.0, "iref=80u"), "ss_hot": (-12.0, "iref=120u")}, f"order {order}")
            self.assertEqual(window.worst, "ss_hot")
            self.assertEqual(plots.cell(window, "ss_hot"), "**-12 (iref=120u)**")

    def test_bold_only_among_unequal_values(self):
        row = plots.Row("margin", "", "loop", least=45)
        equal = plots.Result(row, "kitemirror", "", "met", {"tt": (180.0, None), "ss_hot": (180.0, None)}, "tt")
        self.assertEqual([plots.cell(equal, corner) for corner in ("tt", "ss_hot", "ff_cold")], ["180", "180", ""])
        tied = plots.Result(row, "kitemirror", "", "met", {"tt": (60.0, None), "ss_hot": (70.0, None), "ff_cold": (60.0, None)}, "tt")
        self.assertEqual([plots.cell(tied, corner) for corner in ("tt", "ss_hot", "ff_cold")], ["**60**", "70", "**60**"])

    def test_corners_and_other_checks(self):
        _, corners, checks = results()
        self.assertEqual(corners, ["tt", "ss_hot", "ff_cold"])
        self.assertEqual(checks, [("kitemirror", "faults", "pass", "")])

    def test_rst(self):
        text = plots.results_rst(*plots.results_table(["kitemirror"], root=CASES, runs=CASES / "runs"))
        self.assertTrue(text.startswith(".. Generated by doc/plots.py"))
        self.assertIn(".. list-table:: Specification rows", text)
        self.assertIn(".. list-table:: Project rows", text)
        gm = text[text.index("(``gm``)"):text.index("(``nf``)")].splitlines()
        self.assertEqual([line.strip() for line in gm[1:8]],
                         ["- at least 30 mS", "- 45", "- **38**", "- 52", "- blocks extracted", "- kitemirror.toml, sparam", "- met"])
        self.assertIn("- **37.3 (sample 1)**", text)


class BrokenRun(unittest.TestCase):

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="plots_"))
        self.addCleanup(shutil.rmtree, self.folder, ignore_errors=True)
        shutil.copytree(CASES / "runs" / "kitemirror", self.folder / "kitemirror")
        self.report = self.folder / "kitemirror" / "report.json"

    def edit_report(self, change):
        report = json.loads(self.report.read_text())
        change(report)
        self.report.write_text(json.dumps(report))

    def assertFails(self, naming):
        with self.assertRaises(plots.DataError) as caught:
            plots.results_table(["kitemirror"], root=CASES, runs=self.folder)
        self.assertIn(naming, str(caught.exception))

    def test_garbled_report(self):
        with self.assertRaises(plots.DataError) as caught:
            plots.load_run(CASES / "garbled")
        self.assertIn("garbled/report.json", str(caught.exception))

    def test_missing_report(self):
        self.report.unlink()
        self.assertFails("report.json: missing")

    def test_missing_values(self):
        (self.folder / "kitemirror" / "spec" / "values.csv").unlink()
        self.assertFails("values.csv: missing")

    def test_partial_run(self):
        self.edit_report(lambda report: report.update(verdict="PARTIAL", not_run=["faults"]))
        self.assertFails("not a whole run")

    def test_values_of_another_run(self):
        self.edit_report(lambda report: report["figures"].update({"spec.gm": 39.0}))
        self.assertFails("is not the report's 39.0")

    def test_row_missing_from_report(self):
        self.edit_report(lambda report: report["checks"]["spec"]["items"].pop(0))
        self.assertFails("has no row gm")


class Records(unittest.TestCase):

    def test_spacing(self):
        rows = plots.read_spacing(CASES / "records")
        self.assertEqual(len(rows), 6)
        self.assertEqual(rows[3], {"range": "low", "spacing_hz": 1e6, "iip3_dbm": -0.8})

    def test_compression(self):
        rows = plots.read_compression(CASES / "records")
        self.assertEqual(rows[1], {"range": "high", "offset_hz": 1e8, "blocker_dbm": -10.0, "gm_ms": 44.0})

    def test_garbled_spacing(self):
        with self.assertRaises(plots.DataError) as caught:
            plots.read_spacing(CASES / "records_garbled")
        self.assertIn("records_garbled/iip3_spacing.csv, line 6", str(caught.exception))

    def test_garbled_compression(self):
        with self.assertRaises(plots.DataError) as caught:
            plots.read_compression(CASES / "records_garbled")
        self.assertIn("records_garbled/compression.csv, line 5", str(caught.exception))

    def test_missing(self):
        with self.assertRaises(plots.DataError) as caught:
            plots.read_spacing(CASES / "no_records")
        self.assertIn("no_records/iip3_spacing.csv: missing", str(caught.exception))

    def test_one_range_only(self):
        folder = Path(tempfile.mkdtemp(prefix="plots_"))
        self.addCleanup(shutil.rmtree, folder, ignore_errors=True)
        lines = (CASES / "records" / "iip3_spacing.csv").read_text().splitlines()
        (folder / "iip3_spacing.csv").write_text("\n".join(line for line in lines if not line.startswith("low")) + "\n")
        with self.assertRaises(plots.DataError) as caught:
            plots.read_spacing(folder)
        self.assertIn("low range", str(caught.exception))


class Curves(unittest.TestCase):

    def test_known(self):
        curve = plots.read_curve(CASES / "nf_curve.txt", ["nf_db"])
        self.assertEqual(curve["frequency"], [1e8, 1e9, 3.9810717055e9])
        self.assertEqual(curve["nf_db"][1], 5.1505508372)

    def test_other_columns_fail(self):
        with self.assertRaises(plots.DataError):
            plots.read_curve(CASES / "nf_curve.txt", ["s11db", "gm_ms"])

    def test_short_sweep_fails(self):
        folder = Path(tempfile.mkdtemp(prefix="plots_"))
        self.addCleanup(shutil.rmtree, folder, ignore_errors=True)
        (folder / "nf_curve.txt").write_text("\n".join((CASES / "nf_curve.txt").read_text().splitlines()[:3]) + "\n")
        with self.assertRaises(plots.DataError) as caught:
            plots.read_curve(folder / "nf_curve.txt", ["nf_db"])
        self.assertIn("does not span", str(caught.exception))


if __name__ == "__main__":
    unittest.main()


class PointsOfARow(unittest.TestCase):

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="plots_points_"))
        self.addCleanup(shutil.rmtree, self.folder, ignore_errors=True)
        report = {"verdict": "PASS", "checks": {"spec": {"items": []}}, "figures": {}}
        (self.folder / "report.json").write_text(json.dumps(report))
        (self.folder / "spec").mkdir()

    def load(self, where):
        (self.folder / "spec" / "values.csv").write_text(f"row,where,value,unit,netlist\nwindow,{where},5.0,mV,configured\n")
        return plots.load_run(self.folder)[1]

    def test_point_is_read(self):
        self.assertEqual(self.load("ff_cold iref=80u"), {"window": [("ff_cold", "iref=80u", 5.0, "configured")]})

    def test_sample_is_still_a_number(self):
        self.assertEqual(self.load("tt sample 3"), {"window": [("tt", 3, 5.0, "configured")]})

    def test_garbled_point_fails(self):
        with self.assertRaises(plots.DataError):
            self.load("ff_cold iref80u")

