"""Known-answer tests of the real-number model and its testbench, run on Icarus Verilog."""

import cmath
import math
import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

from tests.benchrun import ROOT, figures

MODEL = ROOT / "model"
CASES = ROOT / "tests" / "cases"
EXAMPLE = MODEL / "example.params"

# FIXTURE
SOURCE_OHM = 50  # a side
BOND_OHM = 1
BOND_HENRY = 1.6e-9
LOAD_OHM = 50
LOAD_FARAD = 10e-12
REFERENCE_OHM = 100

# TOLERANCES
RELATIVE = 0.01
PHASE_DEG = 1.0
DBM = 0.1  # the pin voltage from the source reads 0.25 % high at 2.5 GHz, 0.045 dB on an intercept
SETTLE = "+settle=20000"  # 10 ns at 0.5 ps, ten time constants of the Cc-Rg high pass

BUILD = {}


def setUpModule():
    folder = Path(tempfile.mkdtemp(prefix="model_"))
    BUILD["folder"] = folder
    BUILD["vvp"] = folder / "kitemirror.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(BUILD["vvp"]), str(MODEL / "kitemirror.sv"), str(MODEL / "kitemirror_tb.sv")],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{done.stdout}{done.stderr}")


def tearDownModule():
    shutil.rmtree(BUILD["folder"], ignore_errors=True)


def simulate(*plusargs, params=EXAMPLE):
    """(exit code, output) of one run of the testbench."""
    arguments = [f"+params={params}"] if params else []
    done = subprocess.run(["vvp", "-n", str(BUILD["vvp"]), *arguments, *plusargs], capture_output=True, text=True, cwd=BUILD["folder"])
    return done.returncode, done.stdout + done.stderr


def step_seconds():
    return int(re.search(r"(?m)^`define KITEMIRROR_DT_FS (\d+)$", (MODEL / "kitemirror.sv").read_text())[1]) * 1e-15


def read_params(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        words = line.split("#")[0].split()
        if words:
            name, value = words
            values[name] = float(value)
    return values


# MODEL ANSWERS
# Differential small signal of the model's equations, with s = j w.
def gate_gain(p, frequency):
    """v_g over the differential pin voltage."""
    s = 2j * math.pi * frequency
    return p["av"] / (1 + s / (2 * math.pi * p["f_int"])) * p["k_cc"] * s / (s + 2 * math.pi * p["f_hp"])


def admittance(p, frequency):
    """Input admittance a side, pad included."""
    s = 2j * math.pi * frequency
    return s * (p["c_pad"] + p["c_in"]) + p["g_in"] + p["g2"] * gate_gain(p, frequency)


def load_share(p, frequency, high):
    """Load current over gm3's drain current."""
    s = 2j * math.pi * frequency
    load = 1 / (LOAD_OHM + 1 / (s * LOAD_FARAD))
    node = p["g_out_hi"] + s * p["c_out_hi"] if high else p["g_out_lo"] + s * p["c_out_lo"]
    return load / (load + node)


def gm(p, frequency, high=True):
    """Differential load current over differential pin voltage, S."""
    g3 = p["g3a"] + p["g3b"] if high else p["g3a"]
    return gate_gain(p, frequency) * g3 * load_share(p, frequency, high)


def zin(p, frequency):
    return 2 / admittance(p, frequency)


def series(frequency):
    """Source resistance, bond wire and its loss, a side."""
    return SOURCE_OHM + BOND_OHM + 2j * math.pi * frequency * BOND_HENRY


def s11_db(p, frequency):
    port = 2 * (series(frequency) - SOURCE_OHM + 1 / admittance(p, frequency))
    return 20 * math.log10(abs((port - REFERENCE_OHM) / (port + REFERENCE_OHM)))


def pin_voltage(p, frequency, dbm):
    """Differential pin voltage from the 100 ohm source at its available power."""
    emf = math.sqrt(8 * REFERENCE_OHM * 1e-3 * 10 ** (dbm / 10))
    return emf / (1 + series(frequency) * admittance(p, frequency))


def intercepts(p, f1, f2, dbm):
    """(low side, high side) in dBm and the worse side in pin volts, for the cubic of gm_in alone."""
    if p["g2"] != 0 or p["g3_3"] != 0:
        raise ValueError("the answer holds with no feedback and a linear gm3")
    a3 = p["av3"]
    v1, v2 = pin_voltage(p, f1, dbm), pin_voltage(p, f2, dbm)
    fund_low = gm(p, f1) * (v1 + a3 * (0.75 * abs(v1) ** 2 + 1.5 * abs(v2) ** 2) * v1)
    fund_high = gm(p, f2) * (v2 + a3 * (0.75 * abs(v2) ** 2 + 1.5 * abs(v1) ** 2) * v2)
    im3_low = gm(p, 2 * f1 - f2) * a3 * 0.75 * v1 ** 2 * v2.conjugate()
    im3_high = gm(p, 2 * f2 - f1) * a3 * 0.75 * v2 ** 2 * v1.conjugate()
    low = dbm + 10 * math.log10(abs(fund_low) / abs(im3_low))
    high = dbm + 10 * math.log10(abs(fund_high) / abs(im3_high))
    volts = min(math.sqrt(abs(v1) * abs(v2) * abs(fund) / abs(im3)) for fund, im3 in ((fund_low, im3_low), (fund_high, im3_high)))
    return low, high, volts


def phase_deg(value):
    return math.degrees(cmath.phase(value))


def moves(before, after):
    """Whether a change shows against the tolerances, in magnitude or in phase."""
    turn = abs((phase_deg(after) - phase_deg(before) + 180) % 360 - 180)
    return abs(abs(after) / abs(before) - 1) > RELATIVE or turn > PHASE_DEG


class ModelCase(unittest.TestCase):

    def run_model(self, *plusargs, params=EXAMPLE):
        code, output = simulate(*plusargs, params=params)
        self.assertEqual(code, 0, output)
        found = figures(output)
        for name, values in found.items():
            self.assertEqual(len(values), 1, f"{name} was printed {len(values)} times")
        return {name: values[0] for name, values in found.items()}

    def assert_fails(self, words, *plusargs, params=EXAMPLE):
        code, output = simulate(*plusargs, params=params)
        self.assertNotEqual(code, 0, output)
        self.assertIn(words, output)
        self.assertNotIn("gm_ms", output)

    def assert_relative(self, found, name, expected, tolerance=RELATIVE):
        self.assertIn(name, found, f"{name} was not printed")
        self.assertLessEqual(abs(found[name] - expected), tolerance * abs(expected), f"{name} = {found[name]:.6g}, expected {expected:.6g}")

    def assert_phase(self, found, name, expected):
        self.assertIn(name, found, f"{name} was not printed")
        self.assertLessEqual(abs((found[name] - expected + 180) % 360 - 180), PHASE_DEG, f"{name} = {found[name]:.4g}, expected {expected:.4g}")

    def assert_gm(self, found, p, frequency, high=True):
        self.assert_relative(found, "gm_ms", 1e3 * abs(gm(p, frequency, high)))
        self.assert_phase(found, "gm_phase_deg", phase_deg(gm(p, frequency, high)))

    def assert_zin(self, found, p, frequency):
        self.assert_relative(found, "zin_ohm", abs(zin(p, frequency)))
        self.assert_phase(found, "zin_phase_deg", phase_deg(zin(p, frequency)))


class Transconductance(ModelCase):

    def check(self, frequency):
        p = read_params(EXAMPLE)
        found = self.run_model(f"+f1={frequency:.0f}", "+p1=-50", "+noise=0", SETTLE)
        self.assert_gm(found, p, frequency)
        self.assert_zin(found, p, frequency)
        self.assertAlmostEqual(found["s11_db"], s11_db(p, frequency), delta=0.3)
        return found

    def test_1ghz(self):
        found = self.check(1e9)
        self.assertEqual(found["steps"], 20000 + round(20e-9 / step_seconds()))

    def test_2g5hz(self):
        self.check(2.5e9)

    def test_tolerance_sees_factor_two_and_sign(self):
        p = read_params(EXAMPLE)
        changes = [(name, factor) for name in ("av", "f_int", "k_cc", "f_hp", "g3a", "g3b", "c_out_hi", "g_out_hi") for factor in (2, 0.5)]
        changes += [(name, -1) for name in ("k_cc", "g3b", "g_out_hi")]
        for name, factor in changes:
            changed = p | {name: p[name] * factor}
            self.assertTrue(any(moves(gm(p, frequency), gm(changed, frequency)) for frequency in (1e9, 2.5e9)), f"{name} times {factor}")
        changes = [(name, factor) for name in ("c_pad", "c_in", "g_in", "g2", "av", "k_cc", "f_int") for factor in (2, 0.5)]
        changes += [(name, -1) for name in ("g_in", "g2", "k_cc")]
        for name, factor in changes:
            changed = p | {name: p[name] * factor}
            self.assertTrue(any(moves(zin(p, frequency), zin(changed, frequency)) for frequency in (1e9, 2.5e9)), f"{name} times {factor}")


class Blocker(ModelCase):

    def test_far_blocker_leaves_linear_gm(self):
        p = read_params(EXAMPLE) | {"av3": 0.0, "g2_3": 0.0, "g3_3": 0.0}
        params = BUILD["folder"] / "linear.params"
        params.write_text("".join(f"{name} {value!r}\n" for name, value in p.items()))
        found = self.run_model("+f1=1000000000", "+p1=-50", "+f2=2000000000", "+p2=-10", "+noise=0", SETTLE, params=params)
        self.assert_gm(found, p, 1e9)
        self.assertNotIn("iip3_dbm", found)

    def test_blocker_compresses_example(self):
        alone = self.run_model("+f1=1000000000", "+p1=-50", "+noise=0", SETTLE)
        blocked = self.run_model("+f1=1000000000", "+p1=-50", "+f2=1100000000", "+p2=0", "+noise=0", SETTLE)
        self.assertLess(blocked["gm_ms"], 0.99 * alone["gm_ms"])

    def test_second_tone_below_first_fails(self):
        self.assert_fails("above f1", "+f1=1000000000", "+p1=-50", "+f2=900000000")


class InputImpedance(ModelCase):

    def check(self, frequency):
        p = read_params(EXAMPLE)
        found = self.run_model("+drive=current", f"+f1={frequency:.0f}", "+i1=20e-6", "+noise=0", SETTLE)
        self.assert_zin(found, p, frequency)
        self.assert_gm(found, p, frequency)
        self.assertNotIn("s11_db", found)

    def test_1ghz(self):
        self.check(1e9)

    def test_2g5hz(self):
        self.check(2.5e9)


class Intercept(ModelCase):

    def check(self, f1, f2, periods):
        p = read_params(CASES / "model_cubic.params")
        found = self.run_model(f"+f1={f1:.0f}", f"+f2={f2:.0f}", "+p1=-25", f"+periods={periods}", "+noise=0", SETTLE,
                               params=CASES / "model_cubic.params")
        low, high, volts = intercepts(p, f1, f2, -25)
        self.assertAlmostEqual(found["iip3_low_side_dbm"], low, delta=DBM)
        self.assertAlmostEqual(found["iip3_high_side_dbm"], high, delta=DBM)
        self.assertAlmostEqual(found["iip3_dbm"], min(low, high), delta=DBM)
        self.assert_relative(found, "iip3_vpin", volts)
        self.assert_gm(found, p, f1)
        return found, low, high

    def test_pin_volts_of_the_cubic(self):
        # close tones see the same filters, so the intercept is that of the bare cubic
        found, _, _ = self.check(1.0e9, 1.05e9, 1)
        self.assert_relative(found, "iip3_vpin", math.sqrt(4 / (3 * abs(read_params(CASES / "model_cubic.params")["av3"]))))

    def test_low_side_worse(self):
        # above the int pole the IM3 below the tones sees more gain than its fundamental
        _, low, high = self.check(2.0e9, 2.5e9, 4)
        self.assertLess(low, high - 3 * DBM)

    def test_high_side_worse(self):
        # near the Cc-Rg corner the IM3 above the tones sees more gain
        _, low, high = self.check(200e6, 250e6, 1)
        self.assertLess(high, low - 3 * DBM)


class Ranges(ModelCase):

    def test_low_over_high(self):
        p = read_params(CASES / "model_ranges.params")
        found = {}
        for high in (1, 0):
            found[high] = self.run_model(f"+range={high}", "+drive=current", "+f1=1000000000", "+i1=20e-6", "+noise=0", SETTLE,
                                         params=CASES / "model_ranges.params")
            self.assert_gm(found[high], p, 1e9, high=bool(high))
        expected = abs(gm(p, 1e9, high=False) / gm(p, 1e9, high=True))
        self.assertAlmostEqual(found[0]["gm_ms"] / found[1]["gm_ms"], expected, delta=RELATIVE * expected)
        # the answer differs from the branch ratio alone and from the branches swapped
        for wrong in (p["g3a"] / (p["g3a"] + p["g3b"]), p["g3b"] / (p["g3a"] + p["g3b"])):
            self.assertGreater(abs(wrong / expected - 1), 3 * RELATIVE)


class Noise(ModelCase):

    def test_density(self):
        p = read_params(EXAMPLE)
        count = 200000
        found = self.run_model(f"+dump_noise={count}", "+seed=1")
        self.assertEqual(found["steps"], count)
        self.assert_relative(found, "noise_density", p["noise_v"] ** 2, tolerance=0.03)
        sigma = p["noise_v"] * math.sqrt(1 / (2 * step_seconds()))
        self.assertLess(abs(found["noise_mean"]), 5 * sigma / math.sqrt(count))

    def test_seed(self):
        first = self.run_model("+dump_noise=20000", "+seed=7")
        self.assertEqual(self.run_model("+dump_noise=20000", "+seed=7"), first)
        other = self.run_model("+dump_noise=20000", "+seed=8")
        self.assertNotEqual(other["noise_density"], first["noise_density"])
        self.assertNotEqual(other["noise_mean"], first["noise_mean"])

    def test_off(self):
        found = self.run_model("+dump_noise=1000", "+noise=0")
        self.assertEqual(found["noise_density"], 0)
        self.assertEqual(found["noise_mean"], 0)


class Bias(ModelCase):

    def check_off(self, *plusargs):
        p = read_params(EXAMPLE) | {"g2": 0}
        found = self.run_model("+drive=current", "+f1=1000000000", "+i1=20e-6", "+settle=2000", "+periods=2", "+noise=0", *plusargs)
        self.assertLess(found["gm_ms"], 1e-9)
        self.assert_zin(found, p, 1e9)

    def test_no_reference_current(self):
        self.check_off("+iref=0")

    def test_low_supply(self):
        self.check_off("+vdd=0.95")

    def test_on_at_the_threshold(self):
        found = self.run_model("+drive=current", "+f1=1000000000", "+i1=20e-6", "+settle=2000", "+periods=2", "+noise=0", "+iref=50e-6", "+vdd=1.0")
        self.assertGreater(found["gm_ms"], 10)


class BrokenInputs(ModelCase):

    def test_missing_file(self):
        self.assert_fails("cannot open", "+f1=1000000000", "+p1=-50", params=CASES / "no_such.params")

    def test_no_params_plusarg(self):
        self.assert_fails("+params", "+f1=1000000000", "+p1=-50", params=None)

    def test_missing_name(self):
        self.assert_fails("f_hp is missing", "+f1=1000000000", "+p1=-50", params=CASES / "model_missing_name.params")

    def test_garbled_value(self):
        self.assert_fails("g_in (1.4e-3x) is not a number", "+f1=1000000000", "+p1=-50", params=CASES / "model_garbled.params")

    def test_duplicate(self):
        self.assert_fails("k_cc is given twice", "+f1=1000000000", "+p1=-50", params=CASES / "model_duplicate.params")

    def test_unknown_name(self):
        self.assert_fails("unknown parameter noise_i", "+f1=1000000000", "+p1=-50", params=CASES / "model_unknown.params")

    def test_window_of_partial_steps(self):
        self.assert_fails("not a whole number", "+f1=3000000000", "+p1=-50", "+periods=1")

    def test_tone_off_whole_hertz(self):
        self.assert_fails("not a whole number", "+f1=1000000000.5", "+p1=-50")

    def test_garbled_plusarg(self):
        self.assert_fails("not a number", "+f1=1000000000", "+p1=-5x0")

    def test_no_tone(self):
        self.assert_fails("no tone", "+p1=-50")


if __name__ == "__main__":
    unittest.main()
