#!/usr/bin/env python3
import cmath
import math
import re

from postproc import STEP_TOLERANCE, Unusable, fixed_step, read_table, read_values, report, run, run_folder

HEADER = ["time", "iout_ma", "vpad_mv"]

# Gm is read over windows of whole tone cycles laid end to end from each event. Each window's
# output current and pad voltage lose their straight-line trend before they are projected on the
# tone, so that the bias moving under the tone does not read as Gm. The settled Gm is the median
# of the windows in the last FINAL seconds of the event's record, and it only counts as settled
# when every one of those windows lies within SPREAD of it. The settling time runs from the event
# to the end of the last window that lies more than TOLERANCE from the settled Gm.
WINDOW_CYCLES = 10
FINAL = 400e-9
SPREAD = 0.1  # dB
TOLERANCE = 0.5  # dB
SAMPLES_PER_CYCLE = 16


def read_wave(folder):
    """(times, differential output current in mA, differential pad voltage in mV) from settle_wave.txt."""
    _, rows = read_table(folder / "settle_wave.txt", len(HEADER), HEADER)
    return tuple(map(list, zip(*rows))) if rows else ([], [], [])


def read_events(folder):
    """(tone frequency, {event: (start, stop)}) from settle_events.txt."""
    path = folder / "settle_events.txt"
    values = read_values(path, ["f_tone"])
    names = sorted({match[1] for key in values if (match := re.fullmatch(r"(\w+)_(start|stop)", key))})
    if not names:
        raise Unusable(f"{path.name} names no event (NAME_start and NAME_stop)")
    events = {}
    for name in names:
        for end in ("start", "stop"):
            if f"{name}_{end}" not in values:
                raise Unusable(f"{path.name} has no {name}_{end}")
        start, stop = values[f"{name}_start"], values[f"{name}_stop"]
        if not 0 <= start < stop:
            raise Unusable(f"{path.name}: {name} runs from {start:g} to {stop:g} s")
        events[name] = (start, stop)
    if values["f_tone"] <= 0:
        raise Unusable(f"{path.name}: a tone of {values['f_tone']:g} Hz")
    return values["f_tone"], events


def check_grid(times, frequency, events):
    """The fixed time step of a grid fine enough for the tone that covers every event."""
    step = fixed_step(times, "settle_wave.txt")
    if step * SAMPLES_PER_CYCLE * frequency > 1 + STEP_TOLERANCE:
        raise Unusable(f"the {step * 1e12:g} ps step gives fewer than {SAMPLES_PER_CYCLE} samples a cycle of the tone")
    for name, (start, stop) in events.items():
        if start < times[0] - step / 2 or stop > times[-1] + step / 2:
            raise Unusable(f"settle_wave.txt spans {times[0] * 1e6:g} to {times[-1] * 1e6:g} us, not {name} from "
                           f"{start * 1e6:g} to {stop * 1e6:g} us")
    return step


def phasor(times, values, frequency):
    """The tone's complex amplitude in values after removing their least-squares straight line."""
    count = len(times)
    mean_time = sum(times) / count
    mean_value = sum(values) / count
    spread = sum((time - mean_time) ** 2 for time in times)
    slope = sum((time - mean_time) * (value - mean_value) for time, value in zip(times, values)) / spread
    total = 0j
    for time, value in zip(times, values):
        rest = value - mean_value - slope * (time - mean_time)
        total += rest * cmath.exp(-2j * math.pi * frequency * time)
    return 2 * total / count


def gm_windows(times, current, voltage, step, frequency, start, stop):
    """[(end of window, Gm in dB re 1 mS)] over whole windows from start to stop."""
    period = WINDOW_CYCLES / frequency
    per_window = round(period / step)
    first = round((start - times[0]) / step)
    windows = []
    for index in range(int((stop - start) / period + 1e-9)):
        span = slice(first + index * per_window, first + (index + 1) * per_window)
        if span.stop > len(times):
            raise Unusable(f"settle_wave.txt ends inside the window from {times[span.start] * 1e6:.4g} us")
        pad = phasor(times[span], voltage[span], frequency)
        if abs(pad) == 0:
            raise Unusable(f"no tone on the pads in the window ending at {times[span.stop - 1] * 1e6:.4g} us")
        # mA over mV is S; the floor keeps a window with no output current finite
        gm = max(abs(phasor(times[span], current[span], frequency) / pad), 1e-9)
        windows.append((start + (index + 1) * period, 20 * math.log10(gm * 1e3)))
    if len(windows) < 2:
        raise Unusable(f"fewer than two {WINDOW_CYCLES}-cycle windows between {start * 1e6:g} and {stop * 1e6:g} us")
    return windows


def settling(windows, start, stop, name):
    """(settling time in s, settled Gm in dB re 1 mS) of one event's windows."""
    final = [gm for end, gm in windows if end > stop - FINAL]
    if len(final) < 2:
        raise Unusable(f"{name}: the record is too short for {FINAL * 1e9:g} ns of settled windows")
    settled = sorted(final)[len(final) // 2]
    if max(abs(gm - settled) for gm in final) > SPREAD:
        raise Unusable(f"{name}: Gm still moves by more than {SPREAD} dB over the last {FINAL * 1e9:g} ns, "
                       f"from {min(final):.2f} to {max(final):.2f} dB re 1 mS, so it has not settled")
    late = [end for end, gm in windows if abs(gm - settled) > TOLERANCE]
    return (max(late) - start if late else 0.0), settled


def main():
    folder = run_folder()
    frequency, events = read_events(folder)
    times, current, voltage = read_wave(folder)
    step = check_grid(times, frequency, events)
    found = {}
    for name, (start, stop) in events.items():
        windows = gm_windows(times, current, voltage, step, frequency, start, stop)
        time, settled = settling(windows, start, stop, name)
        found[f"{name}_us"] = time * 1e6
        found[f"{name}_gm_ms"] = 10 ** (settled / 20)
    found["settle_us"] = max(found[f"{name}_us"] for name in events)
    report(found)


if __name__ == "__main__":
    run(main, "settle")
