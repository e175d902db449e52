#!/usr/bin/env python3
import argparse
import csv
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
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
WINDOW = 20e-9  # least window, s
WORKERS = 3


class Failed(Exception):
    pass


def figures(text):
    return {name.lower(): float(value) for name, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})\s*$", text)}


# RUNS
def sim_folder(benches, corner):
    return ROOT / "build" / "records" / "sim" / f"{'_'.join(benches)}_{corner}"


def signoff_sim(benches, corner):
    """Figures of each bench at one corner, on the configured (extracted) netlists."""
    command = ["signoff", "sim", CONFIG, *benches, "--corner", corner, "--samples", "0", "-j", "2", "--out", str(sim_folder(benches, corner))]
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
    path = sim_folder(["model"], corner) / "spec" / "model" / corner / "model.params"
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
    # whole periods of the tones' common frequency, at least WINDOW long
    common = math.gcd(*(frequency for frequency, _ in tones))
    arguments.append(f"+periods={math.ceil(WINDOW * common - 1e-9)}")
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
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        def gains(range_hi, tone_sets, name):
            return list(pool.map(lambda tones: model(program, params, range_hi, tones, [name])[name], tone_sets))

        spacing_rows, spec_rows = [], []
        for name, range_hi in RANGES.items():
            pairs = [[(CENTRE, TONE_DBM), (CENTRE + spacing, TONE_DBM)] for spacing in SPACINGS]
            pairs.append([(tone, TONE_DBM) for tone in SPEC_TONES])
            *around, spec = gains(range_hi, pairs, "iip3_dbm")
            spacing_rows += [[name, spacing, round(iip3, 3)] for spacing, iip3 in zip(SPACINGS, around)]
            spec_rows.append([name, SPEC_TONES[0], SPEC_TONES[1], round(spec, 3)])
        write("iip3_spacing.csv", ["range", "spacing_hz", "iip3_dbm"], spacing_rows)
        write("iip3_spec_tones.csv", ["range", "f1_hz", "f2_hz", "iip3_dbm"], spec_rows)

        compression_rows, points = [], []
        for name, range_hi in RANGES.items():
            small = model(program, params, range_hi, [(CENTRE, SMALL_DBM)], ["gm_ms"])["gm_ms"]
            single = gains(range_hi, [[(CENTRE, power)] for power in SINGLE_DBM], "gm_ms")
            points.append([name, "single tone", round(small, 3), round(crossing(SINGLE_DBM, single, small), 2)])
            for offset in OFFSETS:
                blocked = gains(range_hi, [[(CENTRE, SMALL_DBM), (CENTRE + offset, power)] for power in BLOCKER_DBM], "gm_ms")
                compression_rows += [[name, offset, power, round(gain, 3)] for power, gain in zip(BLOCKER_DBM, blocked)]
                points.append([name, offset, round(small, 3), round(crossing(BLOCKER_DBM, blocked, small), 2)])
        write("compression.csv", ["range", "offset_hz", "blocker_dbm", "gm_ms"], compression_rows)
        write("compression_points.csv", ["range", "offset_hz", "gm_small_ms", "p1db_dbm"], points)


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
