#!/usr/bin/env python3
import cmath
import math

from postproc import Unusable, fixed_step, read_table, read_values, report, run, run_folder

TONES = ("tone_dbm", "f1", "f2")
HEADER = ["time", "iout_diff", "vpad_diff"]
SAMPLES_PER_CYCLE = 16  # of the highest frequency read
CYCLE_TOLERANCE = 1e-6  # on the number of periods in the window
FEWEST_PERIODS = 2
SETTLED = 0.01  # largest rms change from the first period to the last, against the rms output


def read_tones(folder):
    """{tone_dbm, f1, f2} from the 'name = number' lines of iip3_tones.txt."""
    return read_values(folder / "iip3_tones.txt", TONES)


def read_wave(folder):
    """(times, output current, pad voltage) from iip3_wave.txt."""
    _, rows = read_table(folder / "iip3_wave.txt", len(HEADER), HEADER)
    return tuple(map(list, zip(*rows))) if rows else ([], [], [])


def spectrum(times, values, frequencies):
    """Complex amplitude of each frequency, over all samples but the last, which closes the window."""
    count, start = len(times) - 1, times[0]
    return [2 / count * sum(value * cmath.exp(-2j * math.pi * frequency * (time - start)) for time, value in zip(times[:count], values))
            for frequency in frequencies]


def grid_period(f1, f2):
    """The two tones' common period, 1/gcd(f1, f2), for tones on whole hertz."""
    if any(frequency <= 0 or frequency != round(frequency) for frequency in (f1, f2)):
        raise Unusable(f"the tones {f1:g} and {f2:g} Hz are not positive whole hertz")
    return 1 / math.gcd(round(f1), round(f2))


def check_window(times, period, highest):
    """The number of samples in one common period."""
    step = fixed_step(times, "iip3_wave.txt")
    if step * SAMPLES_PER_CYCLE * highest > 1:
        raise Unusable(f"too few samples: a {step * 1e12:g} ps step gives fewer than {SAMPLES_PER_CYCLE} a cycle at {highest / 1e9:g} GHz")
    periods = (times[-1] - times[0]) / period
    if abs(periods - round(periods)) > CYCLE_TOLERANCE or round(periods) < FEWEST_PERIODS:
        raise Unusable(f"the window holds {periods:.6g} periods of {period * 1e9:g} ns, not a whole number of at least {FEWEST_PERIODS}")
    samples = (len(times) - 1) / round(periods)
    if abs(samples - round(samples)) > CYCLE_TOLERANCE:
        raise Unusable(f"the {step * 1e12:g} ps step does not divide the {period * 1e9:g} ns period")
    return round(samples)


def check_settled(values, samples):
    """Fail if the first and last periods differ: the tones' turn-on has not died away, or the circuit oscillates."""
    last = len(values) - 1 - samples
    change = math.sqrt(sum((values[last + k] - values[k]) ** 2 for k in range(samples)) / samples)
    size = math.sqrt(sum(value * value for value in values[:-1]) / (len(values) - 1))
    if size == 0 or change > SETTLED * size:
        raise Unusable(f"the output current changes by {change / size if size else math.inf:.3g} of its rms value from the first period to the last: "
                      "not settled, or oscillating")


def db(amplitude, what):
    if amplitude == 0:
        raise Unusable(f"the {what} is exactly 0")
    return 20 * math.log10(amplitude)


def main():
    folder = run_folder()
    tones = read_tones(folder)
    times, current, voltage = read_wave(folder)
    f1, f2 = tones["f1"], tones["f2"]
    frequencies = (2 * f1 - f2, f1, f2, 2 * f2 - f1)
    samples = check_window(times, grid_period(f1, f2), max(frequencies))
    check_settled(current, samples)

    # SPECTRUM
    im3_low, fund_low, fund_high, im3_high = map(abs, spectrum(times, current, frequencies))
    pad_low = abs(spectrum(times, voltage, [f1])[0])

    # INTERCEPTS
    # each side refers its IM3 to the fundamental next to it
    if pad_low == 0:
        raise Unusable(f"the pad voltage at {f1 / 1e9:g} GHz is exactly 0")
    low_side = tones["tone_dbm"] + (db(fund_low, f"output at {f1 / 1e9:g} GHz") - db(im3_low, f"IM3 at {(2 * f1 - f2) / 1e9:g} GHz")) / 2
    high_side = tones["tone_dbm"] + (db(fund_high, f"output at {f2 / 1e9:g} GHz") - db(im3_high, f"IM3 at {(2 * f2 - f1) / 1e9:g} GHz")) / 2

    figures = {"iip3_dbm": min(low_side, high_side), "iip3_low_side_dbm": low_side, "iip3_high_side_dbm": high_side,
               "gm_2g_ms": fund_low / pad_low * 1e3}
    report(figures)


if __name__ == "__main__":
    run(main, "iip3")
