#!/usr/bin/env python3
import cmath
import math

from postproc import Unusable, read_table, report, run, run_folder

BAND = (1e6, 20e9)
BAND_TEXT = f"{BAND[0] / 1e6:g} MHz to {BAND[1] / 1e9:g} GHz"
SLACK = 1e-6  # relative, on the band edges as printed by wrdata
FEWEST_POINTS = 20


def read_loop(folder, name):
    """[(frequency, T)] of every line of loop_NAME.txt, which must cover the band."""
    path = folder / f"loop_{name}.txt"
    header, rows = read_table(path, 3)
    if header[0] != "frequency":
        raise Unusable(f"{path.name}: the first line is not the header 'frequency NAME NAME'")
    points = []
    for number, (frequency, real, imaginary) in enumerate(rows, 2):
        if points and frequency <= points[-1][0]:
            raise Unusable(f"{path.name} line {number}: the frequency does not rise")
        if real == 0 and imaginary == 0:
            raise Unusable(f"{path.name} line {number}: the loop gain is exactly 0")
        points.append((frequency, complex(real, imaginary)))
    if not points or points[0][0] > BAND[0] * (1 + SLACK) or points[-1][0] < BAND[1] * (1 - SLACK):
        span = f"{points[0][0]:g} to {points[-1][0]:g} Hz" if points else "no points"
        raise Unusable(f"{path.name}: {span} does not cover {BAND_TEXT}")
    if len(in_band(points)) < FEWEST_POINTS:
        raise Unusable(f"{path.name}: {len(in_band(points))} points in the band, fewer than {FEWEST_POINTS}")
    return points


def in_band(points):
    return [(f, t) for f, t in points if BAND[0] * (1 - SLACK) <= f <= BAND[1] * (1 + SLACK)]


def db(value):
    return 20 * math.log10(abs(value))


def phases(points):
    """Unwrapped phase in degrees, on the branch where the peak gain lies in (-180, 180]."""
    unwrapped = [math.degrees(cmath.phase(points[0][1]))]
    for (_, before), (_, after) in zip(points, points[1:]):
        unwrapped.append(unwrapped[-1] + math.degrees(cmath.phase(after / before)))
    peak = max(range(len(points)), key=lambda k: abs(points[k][1]))
    turns = math.ceil((unwrapped[peak] - 180) / 360)
    return [phase - 360 * turns for phase in unwrapped]


def gain_at(name, points, frequency):
    """Loop gain in dB at FREQUENCY, interpolated in dB against log frequency between grid points."""
    for f, value in points:
        if abs(f / frequency - 1) <= SLACK:
            return db(value)
    for (f0, t0), (f1, t1) in zip(points, points[1:]):
        if f0 < frequency < f1:
            x = math.log(frequency / f0) / math.log(f1 / f0)
            return db(t0) + x * (db(t1) - db(t0))
    raise Unusable(f"loop {name} holds no points around {frequency / 1e6:g} MHz")


def crossings(points):
    """[(frequency, phase)] at each 0 dB crossing, interpolated in dB against log frequency."""
    phase = phases(points)
    found = []
    for k in range(len(points) - 1):
        (f0, t0), (f1, t1) = points[k], points[k + 1]
        g0, g1 = db(t0), db(t1)
        if (g0 >= 0) == (g1 >= 0):
            continue
        x = g0 / (g0 - g1)
        found.append((f0 * (f1 / f0) ** x, phase[k] + x * (phase[k + 1] - phase[k])))
    return found


# T is positive at low frequency for a negative-feedback loop, so the critical point is T = -1 and
# a crossing's margin is 180 deg less the size of its phase. A lagging crossing gives 180 + phase,
# and the low crossing of an AC-coupled loop, which leads, gives 180 - phase.
def margin(name, points):
    """Worst phase margin in degrees of a negative-feedback loop, with a note line."""
    found = crossings(points)
    if not found:
        refuse_above(name, points)
        print(f"note: loop {name} stays below 0 dB from {BAND_TEXT}, no crossing, margin taken as 180 deg")
        return 180.0
    return worst_crossing(name, found)[1]


def refuse_above(name, points):
    if all(db(t) >= 0 for _, t in points):
        raise Unusable(f"loop {name} stays above 0 dB from {BAND_TEXT}, so it has no crossover to judge")


def worst_crossing(name, found):
    """(frequency, margin) of the crossing with the least margin, with a note line."""
    worst_frequency, worst_phase = min(found, key=lambda crossing: 180 - abs(crossing[1]))
    print(f"note: loop {name} has {len(found)} crossing(s) of 0 dB, the worst at {worst_frequency / 1e6:.4g} MHz with phase {worst_phase:.1f} deg")
    return worst_frequency, 180 - abs(worst_phase)


# A servo loop that peaks within 6 dB of unity without crossing it is not judged stable, because
# a small rise of gain would bring it through 0 dB at a phase the sweep has not judged.
SERVO_CLEAR_DB = -6


def servo_margin(points):
    """(margin in degrees, crossover in Hz or None) of the input servo loop, with a note line."""
    found = crossings(points)
    if found:
        frequency, worst = worst_crossing("servo", found)
        return worst, frequency
    refuse_above("servo", points)
    peak_db = max(db(t) for _, t in points)
    if peak_db <= SERVO_CLEAR_DB:
        print(f"note: loop servo stays below {SERVO_CLEAR_DB} dB from {BAND_TEXT}, no crossing, margin taken as 180 deg")
        return 180.0, None
    print(f"note: loop servo peaks at {peak_db:.2f} dB without reaching 0 dB, within {-SERVO_CLEAR_DB} dB of unity, so pm_servo_deg is 0")
    return 0.0, None


def main():
    folder = run_folder()
    files = {name: read_loop(folder, name) for name in ("boost_dm", "boost_cm", "cmfb_hi", "cmfb_lo", "servo")}
    loops = {name: in_band(points) for name, points in files.items()}

    # BOOST LOOP
    # The common-mode boost loop is positive feedback, so it can ring or oscillate at any
    # phase once its gain reaches 0 dB. Its margin then counts as none.
    pm_boost_dm = margin("boost_dm", loops["boost_dm"])
    peak_frequency, peak = max(loops["boost_cm"], key=lambda point: abs(point[1]))
    cm_peak_db = db(peak)
    if cm_peak_db >= 0:
        print(f"note: common-mode boost loop peaks at {cm_peak_db:.2f} dB near {peak_frequency / 1e6:.4g} MHz, so pm_boost_deg is 0")
    pm_boost = 0.0 if cm_peak_db >= 0 else pm_boost_dm

    # CMFB LOOP
    pm_cmfb_hi = margin("cmfb_hi", loops["cmfb_hi"])
    pm_cmfb_lo = margin("cmfb_lo", loops["cmfb_lo"])
    cmfb_1m = min(gain_at(name, files[name], 1e6) for name in ("cmfb_hi", "cmfb_lo"))

    # SERVO LOOP
    pm_servo, servo_crossover = servo_margin(loops["servo"])
    servo_peak_db = max(db(t) for _, t in loops["servo"])

    figures = {"pm_boost_dm_deg": pm_boost_dm, "cm_loop_peak_db": cm_peak_db, "pm_boost_deg": pm_boost,
               "pm_cmfb_hi_deg": pm_cmfb_hi, "pm_cmfb_lo_deg": pm_cmfb_lo, "pm_cmfb_deg": min(pm_cmfb_hi, pm_cmfb_lo),
               "cmfb_1m_db": cmfb_1m, "pm_servo_deg": pm_servo, "servo_peak_db": servo_peak_db}
    if servo_crossover is not None:
        figures["servo_crossover_mhz"] = servo_crossover / 1e6
    report(figures)


if __name__ == "__main__":
    run(main, "loop_margin")
