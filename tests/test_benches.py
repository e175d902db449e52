"""Known-answer tests of the ranges, noise, noise shares and func benches, run on ideal stand-ins for the macro."""

import math
import shutil
import tempfile
import unittest
from pathlib import Path

from tests import benchrun

CASES = Path(__file__).resolve().parent / "cases"
BENCHES = Path(__file__).resolve().parent.parent / "benches"
BOLTZMANN = 1.380649e-23

# FIXTURE
# values from benches/fixture.spice
SOURCE_OHM = 50
BOND_OHM = 1
BOND_HENRY = 1.6e-9
PAD_FARAD = 200e-15
F_TONE = 1e9

# STAND-INS
# the answers set in tests/cases/ideal_lnta.spice and ideal_lnta_swapped.spice
IDEAL = {"gm_hi_ms": 40, "gm_lo_ms": 20, "vin_cm_hi_mv": 50, "vin_cm_lo_mv": 30, "vout_cm_mv": 80,
         "idd_ma": 2, "noise_units": list(range(1, 14))}
SWAPPED = {"gm_hi_ms": 20, "gm_lo_ms": 40, "vin_cm_hi_mv": -40, "vin_cm_lo_mv": -20, "vout_cm_mv": -70,
           "idd_ma": 5, "noise_units": list(range(13, 0, -1))}
TERMINATION_OHM = 50
IREF_PIN_OHM = 10e3
IREF_FIXTURE_OHM = 1e6
NOISE_CELL_OHM = 1e3
NOISE_CELL_SIEMENS = 0.3e-3

# noise_shares groups in the order of the stand-in's cells
GROUPS = ["gm1", "rint", "cmload", "rb", "gm2", "gm2tail", "gm2load", "coupling", "servo", "gm3", "gm3load", "cmfb", "bias"]


def pad_transfer():
    """|v(padp) - v(padn)| per volt of noise in series with the source loop, at the tone."""
    omega = 2 * math.pi * F_TONE
    pad = 1 / (1j * omega * PAD_FARAD)
    shunt = TERMINATION_OHM * pad / (TERMINATION_OHM + pad)
    series = 2 * (SOURCE_OHM + BOND_OHM + 1j * omega * BOND_HENRY)
    return abs(2 * shunt / (series + 2 * shunt))


def noise_answers(case, temp):
    """(nf_1g_db, {share name: percent}) for a stand-in at a circuit temperature in C."""
    kelvin = temp + 273.15
    gain = (case["gm_hi_ms"] * 1e-3 * pad_transfer()) ** 2
    source = gain * 4 * BOLTZMANN * 290 * 2 * SOURCE_OHM
    bond = gain * 4 * BOLTZMANN * kelvin * 2 * BOND_OHM
    unit = (2 * NOISE_CELL_SIEMENS) ** 2 * 4 * BOLTZMANN * kelvin * NOISE_CELL_OHM
    cells = [unit * units for units in case["noise_units"]]
    rest = source + bond + sum(cells)
    shares = {f"share_{group}_pct": 100 * cell / rest for group, cell in zip(GROUPS, cells)}
    shares |= {"share_source_pct": 100 * source / rest, "share_fixture_pct": 100 * bond / rest, "share_other_pct": 0}
    return 10 * math.log10(rest / source), shares


def power_mw(case, vdd=1.2):
    iref_volts = 100e-6 * IREF_PIN_OHM * IREF_FIXTURE_OHM / (IREF_PIN_OHM + IREF_FIXTURE_OHM)
    return vdd * case["idd_ma"] + iref_volts * 100e-6 * 1e3


class BenchCase(unittest.TestCase):

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="stand_in_"))
        self.addCleanup(shutil.rmtree, self.folder, ignore_errors=True)

    def run_deck(self, deck, stand_in, **options):
        found, _ = benchrun.run(deck, stand_in, **options)
        return found

    def value(self, found, name):
        """The one value printed under a name."""
        self.assertIn(name, found, f"{name} was not printed")
        self.assertEqual(len(found[name]), 1, f"{name} was printed {len(found[name])} times")
        self.assertFalse(math.isnan(found[name][0]), f"{name} is nan")
        return found[name][0]

    def assertRelative(self, found, name, expected, tolerance):
        self.assertLessEqual(abs(self.value(found, name) - expected), tolerance * abs(expected), name)

    def assertAbsolute(self, found, name, expected, tolerance):
        self.assertLessEqual(abs(self.value(found, name) - expected), tolerance, name)

    def variant(self, name, source, old, new):
        """A copy of a stand-in or deck with one text replaced, in the test's own folder."""
        text = source.read_text()
        self.assertIn(old, text)
        path = self.folder / name
        path.write_text(text.replace(old, new))
        return str(path)


class RangesBench(BenchCase):

    def check(self, case, stand_in):
        found = self.run_deck("ranges.spice", stand_in)
        self.assertRelative(found, "gm_hi_ms", case["gm_hi_ms"], 0.02)
        self.assertRelative(found, "gm_lo_ms", case["gm_lo_ms"], 0.02)
        self.assertAbsolute(found, "range_step_db", 20 * math.log10(case["gm_hi_ms"] / case["gm_lo_ms"]), 0.1)
        self.assertAbsolute(found, "vin_cm_hi_mv", case["vin_cm_hi_mv"], 0.5)
        self.assertAbsolute(found, "vin_cm_lo_mv", case["vin_cm_lo_mv"], 0.5)

    def test_ideal(self):
        self.check(IDEAL, "ideal_lnta.spice")

    def test_swapped_ranges_and_sign(self):
        self.check(SWAPPED, "ideal_lnta_swapped.spice")

    def test_missing_vb1_fails(self):
        stand_in = self.variant("no_vb1.spice", CASES / "ideal_lnta.spice", "vb1 vb1 vss", "vb1 vb1_moved vss")
        with self.assertRaises(RuntimeError):
            self.run_deck("ranges.spice", stand_in)


class NoiseBench(BenchCase):

    def check(self, case, stand_in, temp=27):
        found = self.run_deck("noise.spice", stand_in, temp=temp)
        nf_db, shares = noise_answers(case, temp)
        self.assertAbsolute(found, "nf_1g_db", nf_db, 0.01)
        for name in ("share_source_pct", "share_fixture_pct"):
            self.assertAbsolute(found, name, shares[name], 0.01)

    def test_ideal(self):
        self.check(IDEAL, "ideal_lnta.spice")

    def test_source_stays_at_290_kelvin_when_hot(self):
        self.check(IDEAL, "ideal_lnta.spice", temp=85)

    def test_source_stays_at_290_kelvin_when_cold(self):
        self.check(IDEAL, "ideal_lnta.spice", temp=-40)

    def test_swapped(self):
        self.check(SWAPPED, "ideal_lnta_swapped.spice")

    def test_missing_loads_fail(self):
        deck = self.variant("noise.spice", BENCHES / "noise.spice", "onoise_n.xrldp.nr1^2", "onoise_n.xrld_moved.nr1^2")
        with self.assertRaises(RuntimeError):
            self.run_deck(deck, "ideal_lnta.spice")

    def test_sweep_without_1ghz_fails(self):
        deck = self.variant("noise.spice", BENCHES / "noise.spice", "dec 10 1e8 4e9", "dec 20 1e8 4e9")
        with self.assertRaises(RuntimeError):
            self.run_deck(deck, "ideal_lnta.spice")


class NoiseSharesBench(BenchCase):

    def check(self, case, stand_in, temp=27):
        found = self.run_deck("noise_shares.spice", stand_in, temp=temp)
        _, shares = noise_answers(case, temp)
        for name, share in shares.items():
            self.assertAbsolute(found, name, share, 0.01)

    def test_ideal(self):
        self.check(IDEAL, "ideal_lnta.spice")

    def test_hot(self):
        self.check(IDEAL, "ideal_lnta.spice", temp=85)

    def test_swapped(self):
        self.check(SWAPPED, "ideal_lnta_swapped.spice")

    def test_device_outside_the_groups(self):
        """A cell at a path that no group lists shows up in share_other_pct alone."""
        stand_in = self.variant("extra.spice", CASES / "ideal_lnta.spice", "xmref outp outn vss ideal_noise_cell units=13\n",
                                "xmref outp outn vss ideal_noise_cell units=13\nxmextra outp outn vss ideal_noise_cell units=20\n")
        found = self.run_deck("noise_shares.spice", stand_in)
        _, shares = noise_answers(IDEAL, 27)
        # powers in units of the source's
        rest = 100 / shares["share_source_pct"]
        cells = rest - 1 - shares["share_fixture_pct"] / shares["share_source_pct"]
        extra = cells * 20 / sum(IDEAL["noise_units"])
        self.assertAbsolute(found, "share_other_pct", 100 * extra / (rest + extra), 0.01)
        self.assertAbsolute(found, "share_source_pct", 100 / (rest + extra), 0.01)

    def test_empty_group_fails(self):
        stand_in = self.variant("no_gm1.spice", CASES / "ideal_lnta.spice", "xm1p outp outn vss ideal_noise_cell units=1\n", "")
        with self.assertRaises(RuntimeError):
            self.run_deck("noise_shares.spice", stand_in)

    def test_missing_loads_fail(self):
        deck = self.variant("noise_shares.spice", BENCHES / "noise_shares.spice", "onoise_n.xrldp.nr1^2", "onoise_n.xrld_moved.nr1^2")
        with self.assertRaises(RuntimeError):
            self.run_deck(deck, "ideal_lnta.spice")


# RINGING
# a tone of a few periods in func's 100 ns quiet window, added to the ideal stand-in
RING = "*sin(2*pi*37e6*time)"
GM_LINES = ["bgp vss outp i = 0.5*(v(high) > 0.5 ? {ideal_gm_hi} : {ideal_gm_lo})*v(inp, inn)",
            "bgn outn vss i = 0.5*(v(high) > 0.5 ? {ideal_gm_hi} : {ideal_gm_lo})*v(inp, inn)"]
VIN_LINE = "bvin vin_dc vss v = v(high) > 0.5 ? {ideal_vin_hi} : {ideal_vin_lo}"
LOAD_OHM = 50
LOAD_FARAD = 10e-12


class FuncBench(BenchCase):

    def check(self, case, stand_in):
        found = self.run_deck("func.spice", stand_in)
        self.assertRelative(found, "gm_tran_ms", case["gm_hi_ms"], 0.02)
        self.assertRelative(found, "power_mw", power_mw(case), 0.02)
        self.assertAbsolute(found, "vout_cm_mv", case["vout_cm_mv"], 0.5)
        self.assertAbsolute(found, "vin_cm_mv", case["vin_cm_hi_mv"], 0.5)
        self.assertQuiet(found, ["iout_pp_ua", "vout_cm_pp_mv", "vin_cm_pp_mv"])

    def assertQuiet(self, found, names):
        for name in names:
            self.assertAbsolute(found, name, 0, 0.05)

    def ringing(self, replacements):
        stand_in = CASES / "ideal_lnta.spice"
        for number, (old, new) in enumerate(replacements):
            stand_in = Path(self.variant(f"ringing_{number}.spice", stand_in, old, new))
        return self.run_deck("func.spice", str(stand_in))

    def test_differential_ringing(self):
        # 25 uA a side in opposite phase, so 100 uA peak to peak of i(outp) - i(outn)
        found = self.ringing([(line, f"{line} + 25e-6{RING}") for line in GM_LINES])
        self.assertRelative(found, "iout_pp_ua", 100, 0.02)
        self.assertQuiet(found, ["vout_cm_pp_mv", "vin_cm_pp_mv"])

    def test_common_mode_ringing(self):
        # 10 mV on the outputs' level through 1 ohm against the loads, and 5 mV on the inputs' level
        load = abs(LOAD_OHM + 1 / (2j * math.pi * 37e6 * LOAD_FARAD))
        found = self.ringing([("vout_dc vout_dc vss {ideal_vout}", "vout_dc vout_dc vss dc {ideal_vout} sin({ideal_vout} 10m 37meg)"),
                              ("rop outp vout_dc 100k", "rop outp vout_dc 1"),
                              ("ron outn vout_dc 100k", "ron outn vout_dc 1"),
                              (VIN_LINE, f"bvin vin_dc vss v = (v(high) > 0.5 ? {{ideal_vin_hi}} : {{ideal_vin_lo}}) + 5e-3{RING}")])
        self.assertRelative(found, "vout_cm_pp_mv", 20 * load / (load + 1), 0.02)
        self.assertRelative(found, "vin_cm_pp_mv", 10, 0.02)
        self.assertQuiet(found, ["iout_pp_ua"])

    def test_ideal(self):
        self.check(IDEAL, "ideal_lnta.spice")

    def test_swapped(self):
        self.check(SWAPPED, "ideal_lnta_swapped.spice")

    def test_missing_vb1_fails(self):
        stand_in = self.variant("no_vb1.spice", CASES / "ideal_lnta.spice", "vb1 vb1 vss", "vb1 vb1_moved vss")
        with self.assertRaises(RuntimeError):
            self.run_deck("func.spice", stand_in)


if __name__ == "__main__":
    unittest.main()


# OFF STATE, WAKE AND RANGE CHANGE
# The stand-ins' Gm follows range_hi at once and ignores iref, so both settling times read as zero
# and each event's settled Gm is the stand-in's own.
DETECT_LINE = "bdetect en vss v = v(vdd)*(0.5 + 0.5*tanh(2000*(v(iref) - {ideal_trip})))"
IREF_PIN_PARALLEL_OHM = IREF_PIN_OHM * IREF_FIXTURE_OHM / (IREF_PIN_OHM + IREF_FIXTURE_OHM)


class WakeBench(BenchCase):

    def check(self, case, stand_in):
        found = self.run_deck("wake.spice", stand_in, post="settle.py")
        self.assertRelative(found, "off_idd_ma", case["idd_ma"], 0.01)
        self.assertRelative(found, "wake_gm_ms", abs(case["gm_hi_ms"]), 0.02)
        self.assertAbsolute(found, "wake_us", 0, 0.001)
        self.assertAbsolute(found, "settle_us", 0, 0.001)

    def test_ideal(self):
        self.check(IDEAL, "ideal_lnta.spice")

    def test_swapped(self):
        self.check(SWAPPED, "ideal_lnta_swapped.spice")

    def test_deck_without_its_waveform_fails(self):
        deck = self.variant("wake.spice", BENCHES / "wake.spice", "wrdata settle_wave.txt", "wrdata settle_moved.txt")
        with self.assertRaises(RuntimeError):
            self.run_deck(deck, "ideal_lnta.spice", post="settle.py")


class SwitchBench(BenchCase):

    def check(self, case, stand_in):
        found = self.run_deck("switch.spice", stand_in, post="settle.py")
        self.assertRelative(found, "range_up_gm_ms", abs(case["gm_hi_ms"]), 0.02)
        self.assertRelative(found, "range_down_gm_ms", abs(case["gm_lo_ms"]), 0.02)
        for name in ("range_up_us", "range_down_us", "settle_us"):
            self.assertAbsolute(found, name, 0, 0.001)

    def test_ideal(self):
        self.check(IDEAL, "ideal_lnta.spice")

    def test_swapped_ranges(self):
        self.check(SWAPPED, "ideal_lnta_swapped.spice")


class TripBench(BenchCase):

    def check(self, stand_in, trip_volts):
        found = self.run_deck("trip.spice", stand_in)
        trip_ua = trip_volts / IREF_PIN_PARALLEL_OHM * 1e6
        self.assertRelative(found, "trip_on_ua", trip_ua, 0.01)
        self.assertRelative(found, "trip_off_ua", trip_ua, 0.01)
        self.assertEqual(self.value(found, "en_edges"), 2)

    def test_ideal(self):
        self.check("ideal_lnta.spice", 0.3)

    def test_later_trip(self):
        self.check("ideal_lnta_swapped.spice", 0.5)

    def test_chatter_counts_every_edge(self):
        # 20 mV of 50 MHz on the detector's input makes en cross many times near each trip point
        chatter = DETECT_LINE.replace("{ideal_trip})", "{ideal_trip} + 0.02*sin(2*pi*50e6*time))")
        stand_in = self.variant("chatter.spice", CASES / "ideal_lnta.spice", DETECT_LINE, chatter)
        self.assertGreater(self.value(self.run_deck("trip.spice", stand_in), "en_edges"), 10)

    def test_missing_enable_fails(self):
        stand_in = self.variant("no_en.spice", CASES / "ideal_lnta.spice", "bdetect en vss", "bdetect en_moved vss")
        with self.assertRaises(RuntimeError):
            self.run_deck("trip.spice", stand_in)
