#!/usr/bin/env python3
import cmath
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from postproc import Unusable, read_table, run, run_folder

ROOT = Path(__file__).resolve().parent.parent
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PAD_CAPACITANCE = 200e-15  # the bench's pad, which the model holds on its pin node
SOURCES = ("model/kitemirror.sv", "model/kitemirror_tb.sv")
SMALL_TONE_DBM = -40

BLOCK_FIGURES = ("f_corner", "f_main", "cc_corner_re", "cc_corner_im", "av_re", "av_im",
                 "cc_re", "cc_im", "vg_over_pad_re", "vg_over_pad_im", "yin_open_re", "yin_open_im", "g3_hi_re", "g3_hi_im",
                 "g2_re", "g2_im", "yout_hi_re", "yout_hi_im", "g3_lo_re", "g3_lo_im", "yout_lo_re", "yout_lo_im")


# DECKS
def wiring():
    """circuits/kitemirror.spice without its includes, which signoff's netlist replaces."""
    text = (ROOT / "circuits" / "kitemirror.spice").read_text()
    return re.sub(r"(?m)^\.include .*\n", "", text)


def assemble(name, folder, header, netlist, vdd):
    """benches/NAME.spice with the corner's header, the configured cells and the macro's wiring."""
    lines = (ROOT / "benches" / f"{name}.spice").read_text().splitlines()
    body = []
    for line in lines[1:]:
        if line == ".include ../circuits/kitemirror.spice":
            body += [f".include {header}", f".include {netlist}", ".include wiring.spice"]
        elif line == ".include fixture.spice":
            body.append(f".include {ROOT / 'benches' / 'fixture.spice'}")
        elif line.startswith(".include"):
            raise Unusable(f"benches/{name}.spice: unexpected '{line}'")
        elif line.startswith(".param vdd="):
            body.append(f".param vdd={vdd}")
        else:
            body.append(line)
    (folder / f"{name}.sp").write_text("\n".join([lines[0]] + body) + "\n")


def simulate(name, folder):
    """Run one deck in folder; the log's 'name = number' lines as {name: value}."""
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                env=dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(folder))).returncode
    text = log.read_text()
    if status != 0 or re.search(r"(?mi)^(error|.*failed!?$)|simulation interrupted|doAnalyses", text):
        raise Unusable(f"ngspice failed on {name}.sp (exit {status}), see {log}")
    return figures(text)


def figures(text):
    """{name: value} of the 'name = number' lines; a name printed twice keeps its last value."""
    return {name.lower(): float(value) for name, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})\s*$", text)}


def need(found, names, what):
    missing = [name for name in names if name not in found]
    if missing:
        raise Unusable(f"{what} printed no {', '.join(missing)}")
    for name in names:
        if not math.isfinite(found[name]):
            raise Unusable(f"{what}: {name} is {found[name]}")
    return found


# PARAMETERS
def small_signal(found):
    """The model's linear parameters from the block figures of model_blocks.spice."""
    value = {name: complex(found[name + "_re"], found[name + "_im"]) for name in
             ("cc_corner", "av", "cc", "vg_over_pad", "yin_open", "g3_hi", "g2", "yout_hi", "g3_lo", "yout_lo")}
    omega = 2 * math.pi * found["f_main"]

    # gm_in: one pole through A_V at f_main. The Cc-Rg load makes A_V fall below the pole's
    # curve at lower frequencies, so the fit holds at f_main and near it.
    lag = -cmath.phase(value["av"])
    if not 0 < lag < math.pi / 2:
        raise Unusable(f"A_V is {value['av']:.3g} at f_main: not a positive gain with a lag")
    f_int = found["f_main"] / math.tan(lag)

    # Cc-Rg: the corner from the phase near it, the divider from the magnitude at f_main
    lead = cmath.phase(value["cc_corner"])
    if not 0 < lead < math.pi / 2:
        raise Unusable(f"v(g)/v(int) is {value['cc_corner']:.3g} near the corner: not a high-pass lead")
    f_hp = found["f_corner"] * math.tan(lead)
    ratio = found["f_main"] / f_hp
    k_cc = abs(value["cc"]) * math.hypot(1, ratio) / ratio

    # gm2, and the input admittance less its feedback
    if value["g2"].real <= 0 or value["g3_lo"].real <= 0 or abs(value["g3_hi"]) <= abs(value["g3_lo"]):
        raise Unusable(f"gm2 {value['g2']:.3g} S, gm3 {value['g3_lo']:.3g} S low and {value['g3_hi']:.3g} S high: a sign or a range is wrong")
    passive = value["yin_open"] - value["g2"] * value["vg_over_pad"]
    return {
        "c_pad": PAD_CAPACITANCE,
        "c_in": passive.imag / omega,
        "g_in": passive.real,
        "av": abs(value["av"]) / math.cos(lag),
        "f_int": f_int,
        "k_cc": k_cc,
        "f_hp": f_hp,
        "g2": value["g2"].real,
        "g3a": abs(value["g3_lo"]),
        "g3b": abs(value["g3_hi"]) - abs(value["g3_lo"]),
        "c_out_hi": value["yout_hi"].imag / omega,
        "g_out_hi": value["yout_hi"].real,
        "c_out_lo": value["yout_lo"].imag / omega,
        "g_out_lo": value["yout_lo"].real,
    }


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting."""
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if rows[pivot][column] == 0:
            raise Unusable("the polynomial fit is singular")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            rows[row] = [a - factor * b for a, b in zip(rows[row], rows[column])]
    result = [0.0] * size
    for row in reversed(range(size)):
        result[row] = (rows[row][size] - sum(rows[row][k] * result[k] for k in range(row + 1, size))) / rows[row][row]
    return result


def cubic(xs, ys, what):
    """c of y = a1 (x + c x^3) from a least-squares fit of a fifth-order polynomial."""
    if len(xs) < 9 or min(xs) >= 0 or max(xs) <= 0:
        raise Unusable(f"{what}: {len(xs)} points from {min(xs, default=0):g} to {max(xs, default=0):g}, not a sweep through 0")
    span = max(abs(x) for x in xs)
    order = 6
    powers = [[(x / span) ** k for k in range(order)] for x in xs]
    normal = [[sum(p[i] * p[j] for p in powers) for j in range(order)] for i in range(order)]
    right = [sum(p[i] * y for p, y in zip(powers, ys)) for i in range(order)]
    coefficients = solve(normal, right)
    a1, a3 = coefficients[1] / span, coefficients[3] / span ** 3
    if a1 == 0:
        raise Unusable(f"{what}: no linear term")
    return a3 / a1, a1


def cubics(folder):
    """The cubic terms of gm_in, gm2 and gm3 from the sweeps of model_dc.spice."""
    _, rows = read_table(folder / "model_gm_in.txt", 2)
    av3, _ = cubic([row[0] for row in rows], [row[1] for row in rows], "gm_in")
    _, rows = read_table(folder / "model_gm23.txt", 3)
    g2_3, _ = cubic([row[0] for row in rows], [row[1] for row in rows], "gm2")
    g3_3, _ = cubic([row[0] for row in rows], [row[2] for row in rows], "gm3")
    return {"av3": av3, "g2_3": g2_3, "g3_3": g3_3}


def write_parameters(path, parameters):
    lines = [f"{name} {value:.6e}" for name, value in parameters.items()]
    path.write_text("# kitemirror model parameters, written by benches/model.py from block simulations\n" + "\n".join(lines) + "\n")


# MODEL
def model_gm(folder, parameters_file, range_hi):
    """The model's Gm at 1 GHz in mS, from Icarus."""
    text = subprocess.run(["vvp", "-n", str(folder / "model.vvp"), f"+params={parameters_file}", f"+range={range_hi}",
                           "+f1=1000000000", f"+p1={SMALL_TONE_DBM}", "+noise=0"],
                          cwd=folder, capture_output=True, text=True)
    (folder / f"model_range{range_hi}.log").write_text(text.stdout + text.stderr)
    if text.returncode != 0:
        raise Unusable(f"vvp failed in range {range_hi} (exit {text.returncode}), see model_range{range_hi}.log")
    found = figures(text.stdout)
    need(found, ["gm_ms"], f"the model in range {range_hi}")
    if found["gm_ms"] <= 0:
        raise Unusable(f"the model's Gm is {found['gm_ms']} mS in range {range_hi}")
    return found["gm_ms"]


def gm_error(model_high, model_low, circuit_high, circuit_low):
    """The larger of the two ranges' differences between model and transistors, in dB."""
    for value in (model_high, model_low, circuit_high, circuit_low):
        if not value > 0:
            raise Unusable(f"a Gm of {value} mS cannot be compared")
    return max(abs(20 * math.log10(model_high / circuit_high)), abs(20 * math.log10(model_low / circuit_low)))


def main():
    folder = run_folder()
    environment = {name: os.environ.get(f"SIGNOFF_{name.upper()}") for name in ("header", "netlist", "vdd")}
    for name, value in environment.items():
        if not value:
            raise Unusable(f"SIGNOFF_{name.upper()} is not set")
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(kit, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as init:
        init.write("set num_threads=1\n")
    (folder / "wiring.spice").write_text(wiring())

    # BLOCKS
    for deck in ("model_blocks", "model_dc", "model_noise", "ranges"):
        assemble(deck, folder, environment["header"], environment["netlist"], environment["vdd"])
    parameters = small_signal(need(simulate("model_blocks", folder), BLOCK_FIGURES, "model_blocks"))
    simulate("model_dc", folder)
    parameters.update(cubics(folder))
    parameters["noise_v"] = need(simulate("model_noise", folder), ["noise_v_nv"], "model_noise")["noise_v_nv"] * 1e-9
    parameters_file = folder / "model.params"
    write_parameters(parameters_file, parameters)

    # MODEL IN BOTH RANGES
    compile_run = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "model.vvp")] + [str(ROOT / source) for source in SOURCES],
                                 capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise Unusable(f"iverilog failed: {compile_run.stderr.strip()}")
    model = {range_hi: model_gm(folder, parameters_file, range_hi) for range_hi in (1, 0)}

    # TRANSISTORS
    circuit = need(simulate("ranges", folder), ["gm_hi_ms", "gm_lo_ms"], "ranges")

    for name, value in parameters.items():
        print(f"  {name} {value:.4e}", file=sys.stderr)
    print(f"gm_error_db = {gm_error(model[1], model[0], circuit['gm_hi_ms'], circuit['gm_lo_ms']):.3f}")
    print(f"model_gm_hi_ms = {model[1]:.3f}")
    print(f"model_gm_lo_ms = {model[0]:.3f}")
    print(f"model_range_step_db = {20 * math.log10(model[1] / model[0]):.3f}")
    print(f"circuit_gm_hi_ms = {circuit['gm_hi_ms']:.3f}")
    print(f"circuit_gm_lo_ms = {circuit['gm_lo_ms']:.3f}")


if __name__ == "__main__":
    run(main, "model")
