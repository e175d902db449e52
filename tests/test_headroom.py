"""Known-answer tests of the headroom bench, run on the ideal stand-ins of the S-parameter bench."""

import re
import shutil
import tempfile
import unittest
from pathlib import Path

from tests import benchrun

CASES = Path(__file__).resolve().parent / "cases"
RANGES = {"hi": "high", "lo": "low"}

# STACK DEVICES
# instance under xcore: group, side, branch of gm_out, as benches/headroom.spice lists them
DEVICES = {
    "xin.xm1p": ("gm1", "p", None), "xin.xm1n": ("gm1", "n", None),
    "xfb.xm2p": ("gm2_pair", "p", None), "xfb.xm2n": ("gm2_pair", "n", None),
    "xfb.xmtp": ("gm2_tail", "p", None), "xfb.xmtn": ("gm2_tail", "n", None),
    "xfb.xmcp": ("gm2_load", "p", None), "xfb.xmcn": ("gm2_load", "n", None),
    "xout.xmap": ("gm3_pair", "p", "A"), "xout.xman": ("gm3_pair", "n", "A"),
    "xout.xmbp": ("gm3_pair", "p", "B"), "xout.xmbn": ("gm3_pair", "n", "B"),
    "xout.xmtap": ("gm3_tail", "p", "A"), "xout.xmtan": ("gm3_tail", "n", "A"),
    "xout.xmtbp": ("gm3_tail", "p", "B"), "xout.xmtbn": ("gm3_tail", "n", "B"),
    "xout.xmlap": ("gm3_load", "p", "A"), "xout.xmlan": ("gm3_load", "n", "A"),
    "xout.xmlbp": ("gm3_load", "p", "B"), "xout.xmlbn": ("gm3_load", "n", "B"),
    "xout.xmcap": ("gm3_cmfb_load", "p", "A"), "xout.xmcan": ("gm3_cmfb_load", "n", "A"),
    "xout.xmcbp": ("gm3_cmfb_load", "p", "B"), "xout.xmcbn": ("gm3_cmfb_load", "n", "B"),
    "xcmfb.xmet": ("cmfb_tail", None, None),
    "xfb.xmst": ("servo_tail", None, None),
    "xcmfb.xmea": ("cmfb_pair", "a", None), "xcmfb.xmeb": ("cmfb_pair", "b", None),
    "xcmfb.xmso": ("cmfb_out", None, None),
}
GROUPS = {group for group, _, _ in DEVICES.values()}


def drains(text):
    """{(instance, range): drain voltage from source in mV} from a stand-in's .param lines."""
    found = {}
    for leaf, range_key, volts in re.findall(r"\bdrain_(\w+?)_(hi|lo)=(\S+)", text):
        instance = next(name for name in DEVICES if name.endswith(f".x{leaf}"))
        found[instance, range_key] = 1e3 * float(volts)
    if len(found) != 2 * len(DEVICES):
        raise ValueError(f"the stand-in sets {len(found)} drains, not {2 * len(DEVICES)}")
    return found


def judged(instance, range_key):
    return not (range_key == "lo" and DEVICES[instance][2] == "B")


def note(instance, range_key):
    """The note line that names a device as the least headroom."""
    group, side, branch = DEVICES[instance]
    where = [group, instance] + ([f"{side} side"] if side else []) + ([f"branch {branch}"] if branch else [])
    return f"least headroom in {', '.join(where)}, {RANGES[range_key]} range"


def least_drains(drain):
    """{group: least drain in mV over its sides, branches and ranges, where judged}."""
    least = {}
    for (instance, range_key), millivolts in drain.items():
        if judged(instance, range_key):
            group = DEVICES[instance][0]
            least[group] = min(least.get(group, millivolts), millivolts)
    return least


def run(text):
    """(figures {name: value}, note) of the bench on a stand-in given as text."""
    folder = Path(tempfile.mkdtemp(prefix="stand_in_"))
    try:
        stand_in = folder / "stand_in.spice"
        stand_in.write_text(text)
        found, log = benchrun.run("headroom.spice", str(stand_in))
    finally:
        shutil.rmtree(folder, ignore_errors=True)
    notes = re.findall(r"(?m)^note: (.*)$", log)
    if len(notes) != 1:
        raise RuntimeError(f"the bench printed {len(notes)} notes")
    return {key: values[0] for key, values in found.items()}, notes[0]


def swap(text, first, second):
    """The stand-in with two drain settings exchanged."""
    pattern = rf"\b({first}|{second})=(\S+)"
    values = dict(re.findall(pattern, text))
    return re.sub(pattern, lambda match: f"{match[1]}={values[second if match[1] == first else first]}", text)


class HeadroomBench(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.text = {name: (CASES / name).read_text() for name in ("ideal_sparam.spice", "ideal_sparam_low.spice")}
        cls.high, cls.high_note = run(cls.text["ideal_sparam.spice"])
        cls.low, cls.low_note = run(cls.text["ideal_sparam_low.spice"])

    def saturation_mv(self, name, figures):
        """{group: drain minus headroom, the saturation voltage in mV} of a stand-in's run."""
        least = least_drains(drains(self.text[name]))
        return {group: least[group] - figures[f"hr_{group}_mv"] for group in GROUPS}

    def test_every_figure_printed(self):
        expected = {f"hr_{group}_mv" for group in GROUPS} | {"hr_least_mv", "hr_least_hi_mv", "hr_least_lo_mv"}
        expected |= {"i1_ma", "vout_diff_hi_mv", "vout_diff_lo_mv"}
        for figures in (self.high, self.low):
            self.assertEqual(set(figures), expected)

    def test_group_takes_its_least_drain(self):
        """A group's figure follows the least drain of its sides, branches and ranges, which the
        two stand-ins place differently, by at least 100 mV; the saturation voltage left over
        depends on the gate bias only, so it must agree."""
        high_least = least_drains(drains(self.text["ideal_sparam.spice"]))
        low_least = least_drains(drains(self.text["ideal_sparam_low.spice"]))
        high = self.saturation_mv("ideal_sparam.spice", self.high)
        low = self.saturation_mv("ideal_sparam_low.spice", self.low)
        for group in GROUPS:
            self.assertGreaterEqual(abs(high_least[group] - low_least[group]), 100, group)
            self.assertAlmostEqual(high[group], low[group], delta=3, msg=group)
            self.assertGreater(high[group], 100, group)
            self.assertLess(high[group], 700, group)

    def test_least_predicted_from_the_other_stand_in(self):
        """Each range's least headroom and the device named follow from the drains and the
        saturation voltages measured on the other stand-in."""
        for name, figures, note_line, other, other_figures in (
                ("ideal_sparam.spice", self.high, self.high_note, "ideal_sparam_low.spice", self.low),
                ("ideal_sparam_low.spice", self.low, self.low_note, "ideal_sparam.spice", self.high)):
            saturation = self.saturation_mv(other, other_figures)
            predicted = {}
            for (instance, range_key), millivolts in drains(self.text[name]).items():
                if judged(instance, range_key):
                    headroom = millivolts - saturation[DEVICES[instance][0]]
                    if headroom < predicted.get(range_key, (float("inf"),))[0]:
                        predicted[range_key] = (headroom, instance)
            for range_key in RANGES:
                self.assertAlmostEqual(figures[f"hr_least_{range_key}_mv"], predicted[range_key][0], delta=3, msg=name)
            worst = min(RANGES, key=lambda range_key: predicted[range_key][0])
            self.assertEqual(figures["hr_least_mv"], figures[f"hr_least_{worst}_mv"])
            self.assertEqual(note_line, note(predicted[worst][1], worst))

    def test_least_on_the_n_side_of_branch_b_in_the_high_range(self):
        self.assertEqual(self.high_note, "least headroom in gm3_tail, xout.xmtbn, n side, branch B, high range")
        self.assertEqual(self.high["hr_least_mv"], self.high["hr_least_hi_mv"])
        self.assertEqual(self.high["hr_least_mv"], self.high["hr_gm3_tail_mv"])
        self.assertLess(self.high["hr_least_hi_mv"], self.high["hr_least_lo_mv"] - 100)

    def test_least_on_the_p_side_when_the_sides_swap(self):
        swapped, swapped_note = run(swap(self.text["ideal_sparam.spice"], "drain_mtbp_hi", "drain_mtbn_hi"))
        self.assertEqual(swapped_note, "least headroom in gm3_tail, xout.xmtbp, p side, branch B, high range")
        self.assertAlmostEqual(swapped["hr_least_mv"], self.high["hr_least_mv"], delta=0.5)

    def test_least_on_the_p_side_of_branch_a_in_the_low_range(self):
        self.assertEqual(self.low_note, "least headroom in gm3_load, xout.xmlap, p side, branch A, low range")
        self.assertEqual(self.low["hr_least_mv"], self.low["hr_least_lo_mv"])
        self.assertEqual(self.low["hr_least_mv"], self.low["hr_gm3_load_mv"])
        self.assertLess(self.low["hr_least_lo_mv"], self.low["hr_least_hi_mv"] - 100)

    def test_branch_b_not_judged_in_the_low_range(self):
        """Branch B's drains sit 20 mV from their sources in the low range, some 500 mV into
        triode, yet every device judged there is saturated."""
        drain = drains(self.text["ideal_sparam.spice"])
        for instance, (_, _, branch) in DEVICES.items():
            if branch == "B":
                self.assertEqual(drain[instance, "lo"], 20, instance)
        self.assertGreater(self.high["hr_least_lo_mv"], 50)

    def test_output_dc_difference(self):
        """outp above outn prints positive, in mV, in each range."""
        self.assertAlmostEqual(self.high["vout_diff_hi_mv"], 30, delta=0.1)
        self.assertAlmostEqual(self.high["vout_diff_lo_mv"], -20, delta=0.1)
        self.assertAlmostEqual(self.low["vout_diff_hi_mv"], -45, delta=0.1)
        self.assertAlmostEqual(self.low["vout_diff_lo_mv"], 10, delta=0.1)

    def test_gm1_current_in_ma(self):
        """gm1's p side in triode at 150 mV carries less than at 600 mV; both are mA, not A or uA."""
        self.assertLess(self.high["i1_ma"], self.low["i1_ma"])
        for current in (self.high["i1_ma"], self.low["i1_ma"]):
            self.assertGreater(current, 0.05)
            self.assertLess(current, 50)

    def test_missing_device_fails(self):
        text = self.text["ideal_sparam.spice"]
        for leaf in ("xm1n", "xmlbn", "xmea", "xmso"):
            with self.subTest(leaf):
                self.assertIn(f"\n{leaf} ", text)
                with self.assertRaises(RuntimeError):
                    run(text.replace(f"\n{leaf} ", f"\n{leaf}_moved "))


if __name__ == "__main__":
    unittest.main()
