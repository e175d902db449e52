#!/usr/bin/env python3
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "kitemirror.limits.toml"

# CASES
# one side of the source in ohm, as --at rsource sets it; matched is the fixture's own 50 ohm
CASES = {"open": 1e9, "shorted": 1e-3, "matched": 50}

# FIGURES
LOOP = ["boost_dm_peak_db", "pm_boost_dm_deg", "cm_loop_peak_db", "pm_boost_deg", "pm_cmfb_hi_deg", "pm_cmfb_lo_deg",
        "cmfb_1m_db", "pm_servo_deg", "servo_peak_db"]
FUNC = ["gm_tran_ms", "power_mw", "vout_cm_mv", "vin_cm_mv", "iout_pp_ua", "vout_cm_pp_mv", "vin_cm_pp_mv"]

# With the source open the tone reaches the pads through 2 GOhm, well under a nanovolt, so the
# Gm that func prints there is a ratio of solver residue and is not taken.
FIGURES = {case: {"loop": LOOP, "func": [name for name in FUNC if not (case == "open" and name == "gm_tran_ms")]}
           for case in CASES}

RUN_LINE = re.compile(r"(\w+) (\w+)((?: \w+=\S+)*): (.*)")
FIGURE_LIST = re.compile(r"\w+=\S*(?:, \w+=\S*)*")


class Unusable(Exception):
    """The log cannot be read as signoff sim's output."""


def corners(limits=LIMITS):
    """The corners that the limits file lists, in its order."""
    try:
        names = [corner["name"] for corner in tomllib.loads(limits.read_text())["corner"]]
    except (OSError, KeyError, TypeError, tomllib.TOMLDecodeError) as error:
        raise Unusable(f"{limits}: no list of corners ({error})") from None
    if not names:
        raise Unusable(f"{limits} lists no corner")
    return names


def case_of(at, number):
    """The case whose resistance the run line's 'rsource=VALUE' holds."""
    match = re.fullmatch(r" rsource=(\S+)", at)
    if not match:
        raise Unusable(f"line {number}: the run is not set by rsource alone ('{at.strip()}')")
    try:
        ohms = float(match[1])
    except ValueError:
        raise Unusable(f"line {number}: rsource '{match[1]}' is not a number") from None
    for case, value in CASES.items():
        if math.isclose(ohms, value, rel_tol=1e-6):
            return case
    raise Unusable(f"line {number}: rsource={match[1]} is none of the cases {CASES}")


def read_log(text, corner_names):
    """{(case, corner, bench): {figure: text} or the run's failure reason} of every run line."""
    runs = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split(" ", 1)
        if words[0] not in ("loop", "func"):
            continue
        match = RUN_LINE.fullmatch(line.rstrip())
        if not match:
            raise Unusable(f"line {number}: '{line}' is not 'BENCH CORNER rsource=VALUE: ...'")
        bench, corner, at, body = match.groups()
        if corner not in corner_names:
            raise Unusable(f"line {number}: corner {corner} is not in the limits file")
        key = (case_of(at, number), corner, bench)
        if key in runs:
            raise Unusable(f"line {number}: a second run of {bench} at {corner} with the source {key[0]}")
        runs[key] = read_figures(body, number) if re.match(r"\w+=", body) else body.strip()
    return runs


def read_figures(body, number):
    """{name: text} of 'name=value, name=value', each value a number."""
    if not FIGURE_LIST.fullmatch(body.strip()):
        raise Unusable(f"line {number}: '{body}' is not a list of name=value")
    figures = {}
    for item in body.strip().split(", "):
        name, value = item.split("=")
        try:
            float(value)
        except ValueError:
            raise Unusable(f"line {number}: {name}='{value}' is not a number") from None
        if name in figures:
            raise Unusable(f"line {number}: {name} is printed twice")
        figures[name] = value
    return figures


def records(runs, corner_names):
    """[(corner, source, figure, value)] of every figure of every case, a failure where there is no finite value."""
    rows = []
    for case in CASES:
        for corner in corner_names:
            for bench, names in FIGURES[case].items():
                run = runs.get((case, corner, bench), "no run line in the log")
                for name in names:
                    if isinstance(run, str):
                        value = f"failed: {run}"
                    elif name not in run:
                        value = f"failed: {bench} printed no {name}"
                    elif not math.isfinite(float(run[name])):
                        value = f"failed: {name}={run[name]}"
                    else:
                        value = run[name]
                    rows.append((corner, case, name, value))
    return rows


def main(arguments):
    if len(arguments) != 2:
        sys.exit("usage: records_source.py LOG CSV")
    log, output = map(Path, arguments)
    output.unlink(missing_ok=True)
    try:
        if not log.is_file():
            raise Unusable(f"{log} is missing")
        corner_names = corners()
        rows = records(read_log(log.read_text(), corner_names), corner_names)
    except Unusable as error:
        sys.exit(f"records_source: {log}: {error}")

    output.parent.mkdir(parents=True, exist_ok=True)
    with output.open("w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["corner", "source", "figure", "value"])
        writer.writerows(rows)

    failed = [row for row in rows if row[3].startswith("failed")]
    for corner, case, name, value in failed:
        print(f"{case} {corner} {name}: {value}", file=sys.stderr)
    if failed:
        sys.exit(f"records_source: {len(failed)} of {len(rows)} figures failed, recorded in {output}")
    print(f"records_source: {len(rows)} figures in {output}")


if __name__ == "__main__":
    main(sys.argv[1:])
