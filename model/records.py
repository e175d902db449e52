#!/usr/bin/env python3
import argparse
import csv
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/kitemirror.toml"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RANGES = {"high": 1, "low": 0}

CENTRE = 1_000_000_000
SPACINGS = (1_000_000, 2_000_000, 5_000_000, 10_000_000, 20_000_000, 50_000_000, 100_000_000, 200_000_000, 500_000_000)
SPEC_TONES = (2_000_000_000, 2_500_000_000)
TONE_DBM = -25
SMALL_DBM = -40
OFFSETS = (20_000_000, 50_000_000, 100_000_000, 200_000_000, 500_000_000, 1_000_000_000)
BLOCKER_DBM = tuple(-30 + 2.5 * step for step in range(17))  # -30 to +10 dBm
SINGLE_DBM = tuple(-30 + 2.5 * step for step in range(17))


class Failed(Exception):
    pass


def figures(text):
    return {name.lower(): float(value) for name, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})\s*$", text)}


# RUNS
def signoff_sim(benches, corner):
    """Figures of each bench at one corner, on the configured (extracted) netlists."""
    command = ["signoff", "sim", CONFIG, *benches, "--corner", corner, "--samples", "0", "-j", "2"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise Failed(f"{' '.join(command)} failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    found = {}
    for bench in benches:
        match = re.search(rf"(?m)^{bench} {corner}: (.*)$", result.stdout)
        if not match:
            raise Failed(f"signoff sim printed no figures of {bench} at {corner}")
        found[bench] = {name: float(value) for name, value in re.findall(rf"(\w+)=({NUMBER})", match[1])}
    return found


def parameters(corner):
    """The model bench's parameter file of that corner, after running the bench there."""
    signoff_sim(["model"], corner)
    path = ROOT / "build" / "signoff" / "kitemirror.sim.model" / "spec" / "model" / corner / "model.params"
    if not path.is_file():
        raise Failed(f"the model bench left no {path}")
    copy = ROOT / "build" / "records" / f"{corner}.params"
    copy.write_text(path.read_text())
    return copy


def compile_model():
    target = ROOT / "build" / "records" / "model.vvp"
    sources = [str(ROOT / "model" / name) for name in ("kitemirror.sv", "kitemirror_tb.sv")]
    result = subprocess.run(["iverilog", "-g2012", "-o", str(target), *sources], capture_output=True, text=True)
    if result.returncode != 0:
        raise Failed(f"iverilog failed: {result.stderr.strip()}")
    return target


def model(program, params, range_hi, tones, names):
    """Run the testbench with tones [(frequency, dBm), ...]; return the named figures."""
    arguments = [f"+params={params}", f"+range={range_hi}", "+noise=0"]
    for number, (frequency, power) in enumerate(tones, 1):
        arguments += [f"+f{number}={frequency}", f"+p{number}={power}"]
    result = subprocess.run(["vvp", "-n", str(program), *arguments], capture_output=True, text=True)
    if result.returncode != 0:
        raise Failed(f"vvp {' '.join(arguments)} failed (exit {result.returncode}): {result.stdout[-500:]}{result.stderr[-500:]}")
    found = figures(result.stdout)
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise Failed(f"vvp {' '.join(arguments)} printed no {', '.join(missing)}")
    return found


def write(name, header, rows):
    path = ROOT / "build" / "records" / name
    with open(path, "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(header)
        writer.writerows(rows)
    print(f"== {path.relative_to(ROOT)}")
    for row in rows:
        print("  " + "  ".join(f"{value:.4g}" if isinstance(value, float) else str(value) for value in row))


# COMPRESSION POINT
def crossing(powers, gains, reference, drop=1.0):
    """The input power at which the gain first falls drop dB below reference, by linear interpolation."""
    previous = None
    for power, gain in zip(powers, gains):
        loss = 20 * math.log10(reference / gain)
        if loss >= drop:
            if previous is None:
                return power
            power0, loss0 = previous
            return power0 + (drop - loss0) * (power - power0) / (loss - loss0)
        previous = (power, loss)
    return math.nan


# RECORDS
def linearity(corner):
    program = compile_model()
    params = parameters(corner)

    spacing_rows = []
    for name, range_hi in RANGES.items():
        for spacing in SPACINGS:
            found = model(program, params, range_hi, [(CENTRE, TONE_DBM), (CENTRE + spacing, TONE_DBM)], ["iip3_dbm"])
            spacing_rows.append([name, spacing, round(found["iip3_dbm"], 3)])
        found = model(program, params, range_hi, [(tone, TONE_DBM) for tone in SPEC_TONES], ["iip3_dbm"])
        spacing_rows.append([name, SPEC_TONES[1] - SPEC_TONES[0], round(found["iip3_dbm"], 3)])
    write("iip3_spacing.csv", ["range", "spacing_hz", "iip3_dbm"], spacing_rows)

    compression_rows, points = [], []
    for name, range_hi in RANGES.items():
        small = model(program, params, range_hi, [(CENTRE, SMALL_DBM)], ["gm_ms"])["gm_ms"]
        single = [model(program, params, range_hi, [(CENTRE, power)], ["gm_ms"])["gm_ms"] for power in SINGLE_DBM]
        points.append([name, "single tone", round(crossing(SINGLE_DBM, single, small), 2)])
        for offset in OFFSETS:
            gains = [model(program, params, range_hi, [(CENTRE, SMALL_DBM), (CENTRE + offset, power)], ["gm_ms"])["gm_ms"]
                     for power in BLOCKER_DBM]
            compression_rows += [[name, offset, power, round(gain, 3)] for power, gain in zip(BLOCKER_DBM, gains)]
            points.append([name, offset, round(crossing(BLOCKER_DBM, gains, small), 2)])
    write("compression.csv", ["range", "offset_hz", "blocker_dbm", "gm_ms"], compression_rows)
    write("compression_points.csv", ["range", "offset_hz", "p1db_dbm"], points)


def beside(corners):
    """The transistors' two-tone IIP3 at the specification's tones beside the model's, at each corner."""
    program = compile_model()
    rows = []
    for corner in corners:
        params = parameters(corner)
        transistors = signoff_sim(["iip3_hi", "iip3_lo"], corner)
        for name, bench in (("high", "iip3_hi"), ("low", "iip3_lo")):
            found = model(program, params, RANGES[name], [(tone, TONE_DBM) for tone in SPEC_TONES], ["iip3_dbm"])
            rows.append([corner, name, transistors[bench]["iip3_dbm"], round(found["iip3_dbm"], 3),
                         round(found["iip3_dbm"] - transistors[bench]["iip3_dbm"], 3)])
    write("iip3_beside.csv", ["corner", "range", "transistors_dbm", "model_dbm", "difference_db"], rows)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record", choices=["linearity", "beside"])
    parser.add_argument("--corner", action="append", help="corner of the model's parameters (default tt)")
    arguments = parser.parse_args()
    (ROOT / "build" / "records").mkdir(parents=True, exist_ok=True)
    corners = arguments.corner or ["tt"]
    try:
        if arguments.record == "linearity":
            if len(corners) != 1:
                sys.exit("records: the linearity records take one corner")
            linearity(corners[0])
        else:
            beside(corners)
    except Failed as error:
        sys.exit(f"records: {error}")


if __name__ == "__main__":
    main()
