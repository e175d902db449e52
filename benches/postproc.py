"""Shared parts of the benches' post scripts: the run folder, wrdata tables and printed figures."""

import math
import os
import re
import sys
from pathlib import Path


class Unusable(Exception):
    """The run's files cannot give a figure."""


def run_folder():
    if "SIGNOFF_DIR" not in os.environ:
        raise Unusable("SIGNOFF_DIR is not set")
    return Path(os.environ["SIGNOFF_DIR"])


def read_table(path, width, header=None):
    """Rows of finite floats of a wrdata file whose first line names its columns."""
    if not path.is_file():
        raise Unusable(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or len(lines[0]) != width or header and lines[0] != header:
        raise Unusable(f"{path.name}: the first line is not the header '{' '.join(header or ['NAME'] * width)}'")
    rows = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != width:
            raise Unusable(f"{path.name} line {number}: {len(words)} fields, not {width}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise Unusable(f"{path.name} line {number}: not a number in '{' '.join(words)}'") from None
        if not all(map(math.isfinite, values)):
            raise Unusable(f"{path.name} line {number}: not a finite number in '{' '.join(words)}'")
        rows.append(values)
    return lines[0], rows


STEP_TOLERANCE = 1e-4  # relative, on each time step as printed by wrdata


def fixed_step(times, name):
    """The fixed, rising time step of a wrdata grid of at least three samples."""
    if len(times) < 3:
        raise Unusable(f"too few samples: {name} holds {len(times)}")
    step = (times[-1] - times[0]) / (len(times) - 1)
    if step <= 0 or any(abs(later - earlier - step) > STEP_TOLERANCE * step for earlier, later in zip(times, times[1:])):
        raise Unusable(f"{name} does not have a fixed, rising time step")
    return step


def report(figures):
    """Print each figure as 'name = number', after checking that every one is finite."""
    for name, value in figures.items():
        if not math.isfinite(value):
            raise Unusable(f"{name} is not a finite number")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")


def run(main, name):
    try:
        main()
    except Unusable as error:
        sys.exit(f"{name}: {error}")


def read_values(path, names):
    """{name: finite float} from a file of 'name = number' lines that holds every one of names."""
    if not path.is_file():
        raise Unusable(f"{path} is missing")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise Unusable(f"{path.name} line {number}: '{line}' is not 'name = number'")
        try:
            found[match[1].lower()] = float(match[2])
        except ValueError:
            raise Unusable(f"{path.name} line {number}: '{match[2]}' is not a number") from None
    for name in names:
        if name not in found:
            raise Unusable(f"{path.name} has no {name}")
        if not math.isfinite(found[name]):
            raise Unusable(f"{path.name}: {name} is {found[name]}")
    return found
