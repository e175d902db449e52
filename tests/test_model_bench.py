import math
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import model  # noqa: E402
from postproc import Unusable  # noqa: E402

F_CORNER, F_MAIN = 200e6, 1e9
KNOWN = {"av": 5.0, "f_int": 4e9, "k_cc": 0.9, "f_hp": 150e6, "g2": 2.8e-3, "g3a": 7e-3, "g3b": 6.5e-3,
         "c_in": 1.0e-12, "g_in": 2.5e-3, "c_out_hi": 1.1e-12, "g_out_hi": 1.8e-3, "c_out_lo": 1.0e-12, "g_out_lo": 0.9e-3}


def block_figures(values):
    """What model_blocks.spice would print for a circuit that is exactly the model's equations."""
    omega = 2 * math.pi * F_MAIN

    def coupling(frequency):
        ratio = 1j * frequency / values["f_hp"]
        return values["k_cc"] * ratio / (1 + ratio)

    av = values["av"] / (1 + 1j * F_MAIN / values["f_int"])
    vg_over_pad = av * coupling(F_MAIN)
    complex_figures = {
        "cc_corner": coupling(F_CORNER), "av": av, "cc": coupling(F_MAIN), "vg_over_pad": vg_over_pad,
        "yin_open": values["g_in"] + 1j * omega * values["c_in"] + values["g2"] * vg_over_pad,
        "g3_hi": values["g3a"] + values["g3b"], "g2": values["g2"], "g3_lo": values["g3a"],
        "yout_hi": values["g_out_hi"] + 1j * omega * values["c_out_hi"],
        "yout_lo": values["g_out_lo"] + 1j * omega * values["c_out_lo"],
    }
    found = {"f_corner": F_CORNER, "f_main": F_MAIN}
    for name, value in complex_figures.items():
        found[name + "_re"], found[name + "_im"] = complex(value).real, complex(value).imag
    return found


class SmallSignal(unittest.TestCase):
    def test_known_circuit(self):
        found = model.small_signal(block_figures(KNOWN))
        for name, value in KNOWN.items():
            self.assertAlmostEqual(found[name] / value, 1, places=6, msg=name)
        self.assertEqual(found["c_pad"], 200e-15)

    def test_factor_of_two_moves_it(self):
        changed = dict(KNOWN, g3b=2 * KNOWN["g3b"], f_hp=2 * KNOWN["f_hp"])
        found = model.small_signal(block_figures(changed))
        self.assertAlmostEqual(found["g3b"] / KNOWN["g3b"], 2, places=6)
        self.assertAlmostEqual(found["f_hp"] / KNOWN["f_hp"], 2, places=6)

    def test_swapped_signs_fail(self):
        for name in ("av", "g2", "g3a", "k_cc"):
            with self.subTest(name=name), self.assertRaises(Unusable):
                model.small_signal(block_figures(dict(KNOWN, **{name: -KNOWN[name]})))

    def test_missing_figure_fails(self):
        found = block_figures(KNOWN)
        del found["g2_im"]
        with self.assertRaises(Unusable):
            model.need(found, model.BLOCK_FIGURES, "model_blocks")


class Cubic(unittest.TestCase):
    def sweep(self, a1, c, span=0.3, points=33):
        xs = [span * (2 * k / (points - 1) - 1) for k in range(points)]
        return xs, [0.7 + a1 * (x + c * x ** 3) + 0.2 * x * x + 0.05 * x ** 5 for x in xs]

    def test_known_cubic_both_signs(self):
        for a1, c in ((2.8e-3, -0.32), (5.4, 1.5), (-14e-3, -3.8)):
            with self.subTest(a1=a1, c=c):
                found_c, found_a1 = model.cubic(*self.sweep(a1, c), "test")
                self.assertAlmostEqual(found_c / c, 1, places=6)
                self.assertAlmostEqual(found_a1 / a1, 1, places=6)

    def test_one_sided_or_short_sweep_fails(self):
        xs, ys = self.sweep(1.0, -1.0)
        with self.assertRaises(Unusable):
            model.cubic([x for x in xs if x > 0], [y for x, y in zip(xs, ys) if x > 0], "test")
        with self.assertRaises(Unusable):
            model.cubic(xs[:5], ys[:5], "test")


class GmError(unittest.TestCase):
    def test_worse_range_in_both_orders(self):
        low_worse = model.gm_error(46.0, 23.0, 45.0, 24.0)
        self.assertAlmostEqual(low_worse, 20 * math.log10(24 / 23), places=9)
        high_worse = model.gm_error(45.0, 24.0, 46.0, 23.9)
        self.assertAlmostEqual(high_worse, 20 * math.log10(46 / 45), places=9)
        self.assertAlmostEqual(model.gm_error(50.0, 24.0, 40.0, 24.0), 20 * math.log10(50 / 40), places=9)
        self.assertAlmostEqual(model.gm_error(40.0, 24.0, 50.0, 24.0), 20 * math.log10(50 / 40), places=9)

    def test_no_gm_fails(self):
        for values in ((0.0, 23.0, 45.0, 24.0), (46.0, 23.0, -45.0, 24.0), (46.0, math.nan, 45.0, 24.0)):
            with self.subTest(values=values), self.assertRaises(Unusable):
                model.gm_error(*values)


class Figures(unittest.TestCase):
    def test_parse_and_garbled(self):
        text = "av_re = 4.5e+00\nnoise_v_nv = 1.13\ngm_ms = nan\nav_im = -1.5e+00 extra\n"
        found = model.figures(text)
        self.assertEqual(found, {"av_re": 4.5, "noise_v_nv": 1.13})
        with self.assertRaises(Unusable):
            model.need(found, ["av_im"], "deck")

    def test_wiring_drops_includes(self):
        text = model.wiring()
        self.assertNotIn(".include", text)
        self.assertIn(".subckt kitemirror_core", text)


if __name__ == "__main__":
    unittest.main()
