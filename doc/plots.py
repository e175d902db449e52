#!/usr/bin/env python3
"""Generates every plot of the datasheet and its results table.

doc/s11.png, doc/gm.png and doc/nf.png: signoff sim runs of the sparam bench (both ranges) and the
noise bench on the extracted blocks (signoff/kitemirror.toml) at tt, ss_hot and ff_cold, which this
script starts. doc/iip3_spacing.png and doc/compression.png: the model's records (build/records).
doc/results.rst: the report.json of the last whole signoff run of each configuration in signoff/.
"""
import argparse
import csv
import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"

CORNERS = ["tt", "ss_hot", "ff_cold"]
RANGES = {"high": "1", "low": "0"}  # range_on of the sparam bench
CURVE_START = 1e8
CURVE_STOP = 3.9e9  # the noise sweep's last point is 3.98 GHz
RELATIVE = 1e-6  # values.csv against report.json

# the netlist that each configuration simulates
NETLISTS = {
    "kitemirror": "blocks extracted",
    "kitemirror_core": "macro extracted",
    "kitemirror_schematic": "schematic",
}

MODEL_BENCH = "model"  # compares the real-number model with the netlist it names

# FIGURES
WIDTH_IN = 7.5
HEIGHT_IN = 4.0
DPI = 100
COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:green"}
LINES = {"high": "-", "low": "--"}
FREQUENCY_TICKS = [0.1, 0.2, 0.5, 1, 2, 4]  # GHz


class DataError(Exception):
    """An input that is missing or can't be read; the message names it."""


def shown(path):
    """A path for messages, relative to the project where it lies inside it."""
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DataError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DataError(f"{where}: {text} is not finite")
    return value


# CURVES FROM THE DECKS
def read_curve(path, names):
    """{'frequency': [...], name: [...]} from a wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{shown(path)}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    header = ["frequency", *names]
    if not lines or lines[0] != header:
        raise DataError(f"{shown(path)}: the header is not {' '.join(header)}")
    columns = {name: [] for name in header}
    for count, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise DataError(f"{shown(path)}, line {count}: {len(words)} values instead of {len(header)}")
        for name, word in zip(header, words):
            columns[name].append(number(word, f"{shown(path)}, line {count}"))
    frequency = columns["frequency"]
    if len(frequency) < 2 or any(later <= earlier for earlier, later in zip(frequency, frequency[1:])):
        raise DataError(f"{shown(path)}: the frequencies do not rise")
    if frequency[0] > CURVE_START * (1 + RELATIVE) or frequency[-1] < CURVE_STOP:
        raise DataError(f"{shown(path)}: {frequency[0]:g} to {frequency[-1]:g} Hz does not span 0.1 to 3.9 GHz")
    return columns


def check_log(folder):
    """Fail on a run whose ngspice log holds an error or a failed measurement."""
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise DataError(f"{shown(log)}: missing")
    if bad := re.search(r"(?m)^(Error.*|.*failed!.*)$", log.read_text()):
        raise DataError(f"{shown(log)}: {bad[0].strip()}")


def simulate(bench, out, *extra):
    """signoff sim on the extracted blocks; returns the folder that holds one folder a run."""
    command = ["signoff", "sim", "signoff/kitemirror.toml", bench, "--corner", ",".join(CORNERS),
               "--samples", "0", "-j", "2", "--out", out, *extra]
    print("==", " ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT)

    # signoff sim exits with 1 when a row is missed, as the low range's Gm always is; the logs and
    # curves of each run are checked instead
    if done.returncode not in (0, 1):
        raise DataError(f"{' '.join(command)}: exit status {done.returncode}")
    return ROOT / out / "spec" / bench


def sparam_curves(runs):
    """{(range, corner): curve} from the sparam runs."""
    curves = {}
    for range_name, value in RANGES.items():
        for corner in CORNERS:
            folder = runs / f"{corner}_range_on_{float(value)}"
            check_log(folder)
            curves[range_name, corner] = read_curve(folder / "sparam_curves.txt", ["s11db", "gm_ms"])
    return curves


def noise_curves(runs):
    """{corner: curve} from the noise runs."""
    curves = {}
    for corner in CORNERS:
        check_log(runs / corner)
        curves[corner] = read_curve(runs / corner / "nf_curve.txt", ["nf_db"])
    return curves


# RECORDS OF THE MODEL
def read_records(path, header):
    """Rows of a records CSV as dicts, the range as text and every other field as a number.

    Each range, high and low, must hold at least two rows."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{shown(path)}: missing")
    with path.open(newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or [word.strip() for word in lines[0]] != header:
        raise DataError(f"{shown(path)}: the header is not {','.join(header)}")
    rows = []
    for count, words in enumerate(lines[1:], start=2):
        if not words:
            continue
        where = f"{shown(path)}, line {count}"
        if len(words) != len(header):
            raise DataError(f"{where}: {len(words)} fields instead of {len(header)}")
        row = {"range": words[0].strip()}
        if row["range"] not in RANGES:
            raise DataError(f"{where}: the range '{row['range']}' is neither high nor low")
        row |= {name: number(word.strip(), where) for name, word in zip(header[1:], words[1:])}
        rows.append(row)
    for range_name in RANGES:
        if sum(row["range"] == range_name for row in rows) < 2:
            raise DataError(f"{shown(path)}: fewer than two rows in the {range_name} range")
    return rows


def read_spacing(folder):
    rows = read_records(Path(folder) / "iip3_spacing.csv", ["range", "spacing_hz", "iip3_dbm"])
    if any(row["spacing_hz"] <= 0 for row in rows):
        raise DataError(f"{shown(Path(folder) / 'iip3_spacing.csv')}: a spacing is not positive")
    return rows


def read_compression(folder):
    return read_records(Path(folder) / "compression.csv", ["range", "offset_hz", "blocker_dbm", "gm_ms"])


# RESULTS TABLE
@dataclass
class Row:
    name: str
    about: str
    bench: str
    unit: str = ""
    least: float | None = None
    most: float | None = None
    stretch: bool = False
    samples: int = 0
    locked: bool = False  # a row of the specification's limits file

    def margin(self, value):
        """Distance inside the nearer limit; the smallest is the worst."""
        return min(value - self.least if self.least is not None else math.inf,
                   self.most - value if self.most is not None else math.inf)

    def limit(self):
        if self.least is not None and self.most is not None:
            text = f"{self.least:g} to {self.most:g}"
        elif self.least is not None:
            text = f"at least {self.least:g}"
        elif self.most is not None:
            text = f"at most {self.most:g}"
        else:
            raise DataError(f"the row {self.name} has no limit")
        return f"{text} {self.unit}".rstrip()


@dataclass
class Result:
    row: Row
    configuration: str
    netlist: str
    status: str
    cells: dict = field(default_factory=dict)  # corner: (value, sample or None)
    worst: str | None = None


def load_toml(path):
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{shown(path)}: missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DataError(f"{shown(path)}: {error}") from None


def load_configuration(path, root=ROOT):
    """(corner names, [Row]) of a configuration and the files that it includes."""
    data = load_toml(path)
    corners, rows = [], []
    if "include" in data:
        corners, rows = load_configuration(root / data["include"], root)
        rows = [Row(**{**vars(row), "locked": True}) for row in rows]
    corners += [corner["name"] for corner in data.get("corner", [])]
    for entry in data.get("spec", []):
        try:
            rows.append(Row(name=entry["name"], about=entry.get("about", ""), bench=entry["figure"].split(".")[0],
                            unit=entry.get("unit", ""), least=entry.get("min"), most=entry.get("max"),
                            stretch=entry.get("stretch", False), samples=entry.get("samples", 0)))
        except (KeyError, AttributeError):
            raise DataError(f"{shown(path)}: the row {entry.get('name', '?')} has no name or figure") from None
    return corners, rows


def load_run(folder):
    """(report, {row: [(corner, sample or None, value, netlist)]}) of a whole signoff run."""
    folder = Path(folder)
    report_path = folder / "report.json"
    if not report_path.is_file():
        raise DataError(f"{shown(report_path)}: missing")
    try:
        report = json.loads(report_path.read_text())
        verdict = report["verdict"]
        items = report["checks"]["spec"]["items"]
        figures = report["figures"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise DataError(f"{shown(report_path)}: not a signoff report ({error})") from None
    if verdict == "PARTIAL" or report.get("not_run"):
        raise DataError(f"{shown(report_path)}: not a whole run (verdict {verdict})")
    if not isinstance(figures, dict) or not isinstance(items, list) or \
            not all(isinstance(item, dict) and "name" in item and "status" in item for item in items):
        raise DataError(f"{shown(report_path)}: its figures or spec items are not a signoff report's")

    values_path = folder / "spec" / "values.csv"
    if not values_path.is_file():
        raise DataError(f"{shown(values_path)}: missing")
    with values_path.open(newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise DataError(f"{shown(values_path)}: the header is not row,where,value,unit,netlist")
    values = {}
    for count, words in enumerate(lines[1:], start=2):
        where = f"{shown(values_path)}, line {count}"
        if len(words) != 5:
            raise DataError(f"{where}: {len(words)} fields instead of 5")
        # a row with at = {...} names its point after the corner, as in "tt iref=80u"
        place = re.fullmatch(r"(\w+)(?: sample (\d+))?((?: \w+=[^\s=]+)*)", words[1])
        if not place:
            raise DataError(f"{where}: '{words[1]}' is not a corner, a corner's sample or a corner's point")
        sample = int(place[2]) if place[2] else place[3].strip() or None
        values.setdefault(words[0], []).append((place[1], sample, number(words[2], where), words[4]))
    return report, values


def judge(configuration, corners, rows, report, values):
    """A Result for each row of a configuration, with the worst value at each corner."""
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    results = []
    for row in rows:
        found = values.get(row.name, [])
        item = items.get(row.name)
        if item is None and not row.stretch:
            raise DataError(f"the report of {configuration} has no row {row.name}: it is older than the configuration")
        netlists = {netlist for *_, netlist in found}
        netlist = "" if not found else "schematic" if netlists == {"schematic"} else NETLISTS[configuration]
        if netlist and row.bench == MODEL_BENCH:
            netlist = f"model against {netlist}"
        result = Result(row, configuration, netlist, "")
        for corner, sample, value, _ in found:
            if corner not in corners:
                raise DataError(f"the run of {configuration} holds {row.name} at {corner}, which is no corner of it")
            if corner not in result.cells or row.margin(value) < row.margin(result.cells[corner][0]):
                result.cells[corner] = (value, sample)
        if result.cells:
            result.worst = min(result.cells, key=lambda corner: row.margin(result.cells[corner][0]))
            reported = report["figures"].get(f"spec.{row.name}")
            worst = result.cells[result.worst][0]
            if not isinstance(reported, (int, float)) or abs(worst - reported) > RELATIVE * max(abs(worst), abs(reported), 1e-30):
                raise DataError(f"the worst {row.name} of {configuration} in values.csv, {worst:g}, is not the report's {reported}")
        result.status = status(row, item, result)
        results.append(result)
    return results


def status(row, item, result):
    if row.stretch:
        if not result.cells:
            raise DataError(f"the stretch row {row.name} of {result.configuration} has no values")
        met = row.margin(result.cells[result.worst][0]) >= 0
        return "met, stretch" if met else "missed, stretch"
    if item["status"] == "pass":
        if not result.cells:
            raise DataError(f"{row.name} of {result.configuration} passed with no values")
        return "met"
    if item["status"] == "fail":
        words = "missed" if result.cells else "not run"
    elif item["status"] == "error":
        words = "not judged"
    else:
        raise DataError(f"{row.name} of {result.configuration} has the status '{item['status']}'")
    return f"{words}, pending" if item.get("pending") else words


def results_table(configurations, root=ROOT, runs=None):
    """([Result], corner names, [(configuration, check, status, notes)]) from each configuration's last whole run.

    The runs lie in build/signoff of the project unless runs names another folder."""
    runs = Path(runs) if runs else root / "build" / "signoff"
    results, corners, checks = [], [], []
    for configuration in configurations:
        if configuration not in NETLISTS:
            raise DataError(f"signoff/{configuration}.toml: no netlist is named for it in doc/plots.py")
        own_corners, rows = load_configuration(root / "signoff" / f"{configuration}.toml", root)
        report, values = load_run(runs / configuration)
        results += judge(configuration, own_corners, rows, report, values)
        corners += [corner for corner in own_corners if corner not in corners]
        for name, check in report["checks"].items():
            if name != "spec" and check.get("status") != "n/a":
                checks.append((configuration, name, check.get("status", "?"), "; ".join(check.get("notes", []))))
    return results, corners, checks


def cell(result, corner):
    """The value at a corner, in bold where it is the worst of unequal values."""
    if corner not in result.cells:
        return ""
    value, sample = result.cells[corner]
    label = f"sample {sample}" if isinstance(sample, int) else sample
    text = f"{value:.4g}" + (f" ({label})" if label else "")
    margins = {result.row.margin(value) for value, _ in result.cells.values()}
    return f"**{text}**" if len(margins) > 1 and result.row.margin(value) == min(margins) else text


def list_table(title, header, lines):
    text = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for line in [header, *lines]:
        text += [f"   * - {line[0]}".rstrip()] + [f"     - {word}".rstrip() for word in line[1:]]
    return "\n".join(text) + "\n"


def results_rst(results, corners, checks):
    header = ["Row", "Limit", *corners, "Netlist", "Run", "Status"]

    def line(result):
        row = result.row
        name = f"{row.about} (``{row.name}``)" if row.about else f"``{row.name}``"
        if row.samples:
            name += f", {row.samples} mismatch samples"
        return [name, row.limit(), *(cell(result, corner) for corner in corners), result.netlist,
                f"{result.configuration}.toml, {row.bench}", result.status]

    text = [".. Generated by doc/plots.py from the last whole signoff run of each configuration",
            "   (build/signoff/*/report.json and spec/values.csv). Edit the script, not this file.", ""]
    for title, locked in (("Specification rows", True), ("Project rows", False)):
        chosen = [line(result) for result in results if result.row.locked == locked]
        if chosen:
            text.append(list_table(title, header, chosen))
    if checks:
        text.append(list_table("Other checks", ["Configuration", "Check", "Status", "Notes"],
                               [[f"{configuration}.toml", name, status, note] for configuration, name, status, note in checks]))
    return "\n".join(text)


def configurations(root=ROOT):
    return sorted(path.stem for path in (root / "signoff").glob("*.toml") if not path.name.endswith(".limits.toml"))


# DRAWING
def axes(title, xlabel, ylabel, log=True, ticks=None):
    import matplotlib.pyplot as plt
    from matplotlib.ticker import FuncFormatter, NullFormatter

    figure, axis = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN))
    axis.set_title(title, fontsize=10)
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    if log:
        axis.set_xscale("log")
        if ticks:
            axis.set_xticks(ticks)
        axis.xaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
        axis.xaxis.set_minor_formatter(NullFormatter())
    axis.grid(True, which="both", linewidth=0.4, alpha=0.5)
    return figure, axis


def save(figure, axis, name):
    import matplotlib.pyplot as plt

    path = DOC / name
    axis.legend(fontsize=8, loc="upper left", bbox_to_anchor=(1.01, 1))
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"{shown(path)}: {path.stat().st_size // 1024} kB")


def draw_s11(curves):
    figure, axis = axes("S11, sparam bench, blocks extracted (signoff/kitemirror.toml)",
                        "Frequency (GHz)", "S11 (dB)", ticks=FREQUENCY_TICKS)
    for (range_name, corner), curve in curves.items():
        axis.plot([value / 1e9 for value in curve["frequency"]], curve["s11db"], LINES[range_name],
                  color=COLOURS[corner], label=f"{corner}, {range_name} range")
    axis.plot([0.4, 2.5], [-7, -7], color="black", linewidth=2, label="limit, 0.4 to 2.5 GHz")
    save(figure, axis, "s11.png")


def draw_gm(curves):
    figure, axis = axes("Gm, sparam bench, blocks extracted (signoff/kitemirror.toml)",
                        "Frequency (GHz)", "Gm (mS)", ticks=FREQUENCY_TICKS)
    for (range_name, corner), curve in curves.items():
        axis.plot([value / 1e9 for value in curve["frequency"]], curve["gm_ms"], LINES[range_name],
                  color=COLOURS[corner], label=f"{corner}, {range_name} range")
    axis.axhline(30, color="black", linewidth=1, linestyle=":")
    axis.plot([1], [30], "v", color="black", label="limit at 1 GHz,\nhigh range")
    axis.set_ylim(bottom=0)
    save(figure, axis, "gm.png")


def draw_nf(curves):
    figure, axis = axes("NF, noise bench, blocks extracted (signoff/kitemirror.toml)",
                        "Frequency (GHz)", "NF (dB)", ticks=FREQUENCY_TICKS)
    for corner, curve in curves.items():
        axis.plot([value / 1e9 for value in curve["frequency"]], curve["nf_db"], "-o", markersize=3,
                  color=COLOURS[corner], label=f"{corner}, high range")
    axis.axhline(5, color="black", linewidth=1, linestyle=":")
    axis.plot([1], [5], "v", color="black", label="limit at 1 GHz")
    save(figure, axis, "nf.png")


def draw_spacing(rows, source):
    figure, axis = axes(f"IIP3 against tone spacing, model ({source})", "Tone spacing (MHz)", "IIP3 (dBm)")
    for range_name in RANGES:
        chosen = sorted((row["spacing_hz"], row["iip3_dbm"]) for row in rows if row["range"] == range_name)
        axis.plot([spacing / 1e6 for spacing, _ in chosen], [iip3 for _, iip3 in chosen], LINES[range_name] + "o",
                  markersize=3, color="black", label=f"{range_name} range")
    save(figure, axis, "iip3_spacing.png")


def draw_compression(rows, source):
    figure, axis = axes(f"Gm against blocker power, model ({source})", "Blocker power (dBm)", "Gm (mS)", log=False)
    offsets = sorted({row["offset_hz"] for row in rows})
    for range_name in RANGES:
        for index, offset in enumerate(offsets):
            chosen = sorted((row["blocker_dbm"], row["gm_ms"]) for row in rows
                            if row["range"] == range_name and row["offset_hz"] == offset)
            if chosen:
                axis.plot([power for power, _ in chosen], [gm for _, gm in chosen], LINES[range_name] + "o",
                          markersize=3, color=f"C{index}",
                          label=f"{range_name} range,\n{offset / 1e6:g} MHz offset")
    axis.set_ylim(bottom=0)
    save(figure, axis, "compression.png")


def main():
    parser = argparse.ArgumentParser(description="Generate the datasheet's plots and results table.")
    parser.add_argument("--records", type=Path, default=ROOT / "build" / "records",
                        help="the folder of the model's records (default build/records)")
    args = parser.parse_args()
    try:
        import matplotlib
    except ImportError:
        raise DataError("matplotlib is missing: make datasheet installs Debian's python3-matplotlib") from None
    matplotlib.use("Agg")

    # RESULTS TABLE
    results, corners, checks = results_table(configurations())
    (DOC / "results.rst").write_text(results_rst(results, corners, checks))
    print("doc/results.rst: written")

    # BENCH CURVES
    sparam = sparam_curves(simulate("sparam", "build/signoff/datasheet/sparam", "--at", "range_on=" + ",".join(RANGES.values())))
    noise = noise_curves(simulate("noise", "build/signoff/datasheet/noise"))
    draw_s11(sparam)
    draw_gm(sparam)
    draw_nf(noise)

    # RECORDS
    spacing = read_spacing(args.records)
    compression = read_compression(args.records)
    draw_spacing(spacing, shown(args.records / "iip3_spacing.csv"))
    draw_compression(compression, shown(args.records / "compression.csv"))


if __name__ == "__main__":
    try:
        main()
    except DataError as error:
        sys.exit(f"error: {error}")
