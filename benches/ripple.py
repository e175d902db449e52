#!/usr/bin/env python3
import bisect
import math
from collections import deque

from postproc import STEP_TOLERANCE, Unusable, fixed_step, read_table, read_values, report, run, run_folder

HEADER = ["time", "idd_ma", "vdd_v"]
TIMES = ("t_ramp", "t_hold")

# The trend is a running median of the supply current over WINDOW, centred on each sample,
# narrowed symmetrically at both ends of the record and taken twice. The median of a centred
# window of a monotonic waveform is its centre sample, so a fast but monotonic step (the bias
# turning on) leaves no residual at all, while an oscillation whose period is shorter than the
# window (2.5 MHz and up) stays in the residual. The second pass removes what the first leaves
# of an oscillation whose period is close to the window. The ripple is the largest peak-to-peak of
# the residual within any WINDOW, from the start of the ramp to the end of the hold.
#
# The median stands off the trend where a window is lopsided, and the ripple then errs high: up to
# twice the true figure for an oscillation that rides on a step, and by about a quarter of the
# trend's rise across one window at the abrupt edge of a burst.
WINDOW = 400e-9
PASSES = 2
FASTEST = 500e6  # highest oscillation that the grid must resolve
SAMPLES_PER_PERIOD = 4  # at FASTEST


def read_wave(folder):
    """(times, supply current in mA, vdd) from ramp_wave.txt."""
    _, rows = read_table(folder / "ramp_wave.txt", len(HEADER), HEADER)
    return tuple(map(list, zip(*rows))) if rows else ([], [], [])


def check_grid(times, stop):
    """The fixed time step of a grid that covers 0 to stop finely enough."""
    step = fixed_step(times, "ramp_wave.txt")
    if step * SAMPLES_PER_PERIOD * FASTEST > 1 + STEP_TOLERANCE:
        raise Unusable(f"the {step * 1e9:g} ns step gives fewer than {SAMPLES_PER_PERIOD} samples a cycle at {FASTEST / 1e6:g} MHz")
    if abs(times[0]) > step / 2 or times[-1] < stop - step / 2:
        raise Unusable(f"ramp_wave.txt spans {times[0] * 1e6:g} to {times[-1] * 1e6:g} us, not the ramp and hold from 0 to {stop * 1e6:g} us")
    return step


def trend(values, half):
    """Running median over 2*half + 1 samples, narrowed at the ends so that it stays centred."""
    count = len(values)
    ordered, low, high, medians = [], 0, 0, []
    for index in range(count):
        reach = min(half, index, count - 1 - index)
        while high <= index + reach:
            bisect.insort(ordered, values[high])
            high += 1
        while low < index - reach:
            del ordered[bisect.bisect_left(ordered, values[low])]
            low += 1
        medians.append(ordered[len(ordered) // 2])
    return medians


def largest_swing(values, width):
    """(peak-to-peak, first index) of the window of width samples with the largest peak-to-peak."""
    highest, lowest = deque(), deque()
    best = (-math.inf, 0)
    for index, value in enumerate(values):
        while highest and values[highest[-1]] <= value:
            highest.pop()
        while lowest and values[lowest[-1]] >= value:
            lowest.pop()
        highest.append(index)
        lowest.append(index)
        first = index - width + 1
        if highest[0] < first:
            highest.popleft()
        if lowest[0] < first:
            lowest.popleft()
        if first >= 0:
            swing = values[highest[0]] - values[lowest[0]]
            if swing > best[0]:
                best = (swing, first)
    return best


def frequency(times, values):
    """Frequency from the crossings of a quarter of the peak-to-peak either side of the middle, or None."""
    top, bottom = max(values), min(values)
    middle, margin = (top + bottom) / 2, (top - bottom) / 4
    crossings, state = [], None
    for time, value in zip(times, values):
        side = True if value > middle + margin else False if value < middle - margin else state
        if state is not None and side != state:
            crossings.append(time)
        state = side
    if len(crossings) < 3:
        return None
    return (len(crossings) - 1) / 2 / (crossings[-1] - crossings[0])


def main():
    folder = run_folder()
    ramp = read_values(folder / "ramp_times.txt", TIMES)
    if ramp["t_ramp"] <= 0 or ramp["t_hold"] < 0:
        raise Unusable(f"ramp_times.txt: a ramp of {ramp['t_ramp']:g} s and a hold of {ramp['t_hold']:g} s")
    stop = ramp["t_ramp"] + ramp["t_hold"]
    if stop < 2 * WINDOW:
        raise Unusable(f"the ramp and hold last {stop * 1e9:g} ns, shorter than two {WINDOW * 1e9:g} ns windows")
    times, current, vdd = read_wave(folder)
    step = check_grid(times, stop)
    count = sum(1 for time in times if time <= stop + step / 2)
    times, current, vdd = times[:count], current[:count], vdd[:count]

    # RESIDUAL ABOUT THE TREND
    width = round(WINDOW / step)
    middle = current
    for _ in range(PASSES):
        middle = trend(middle, width // 2)
    residual = [value - level for value, level in zip(current, middle)]

    # LARGEST RIPPLE
    ripple, first = largest_swing(residual, width + 1)
    window = slice(first, first + width + 1)
    centre = first + width // 2
    found = frequency(times[window], residual[window])
    heard = f"about {found / 1e6:.3g} MHz" if found else "too few cycles in the window for a frequency"
    print(f"note: largest ripple {ripple:.3g} mA peak-to-peak in the {WINDOW * 1e9:g} ns about {times[centre] * 1e6:.4g} us "
          f"(vdd {vdd[centre]:.3f} V), {heard}")
    report({"ramp_ripple_ma": ripple})


if __name__ == "__main__":
    run(main, "ripple")
