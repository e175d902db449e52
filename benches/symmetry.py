#!/usr/bin/env python3
"""Wiring capacitance seen by the two halves of the macro's differential nets, from its extracted netlist."""

import math
import os
import re
import sys
from pathlib import Path

from postproc import Unusable, report, run

CELL = "kitemirror"
PAIRS = {"in": ("inp", "inn"), "int": ("int_p", "int_n"), "g": ("g_p", "g_n"), "out": ("outp", "outn")}
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?", re.IGNORECASE)
SHOWN = 5


# NETLIST
def read_lines(path, inside=frozenset()):
    """[(file, line number, text)] with continuations joined and .include files read in their place."""
    if not path.is_file():
        raise Unusable(f"{path} is missing")
    if path.resolve() in inside:
        raise Unusable(f"{path} includes itself")
    lines = []
    for number, raw in enumerate(path.read_text(errors="replace").splitlines(), 1):
        text = raw.strip()
        if text.startswith("+") and lines:
            source, first, previous = lines[-1]
            lines[-1] = (source, first, f"{previous} {text[1:]}")
            continue
        words = text.split()
        if words and words[0].lower() in (".include", ".inc"):
            if len(words) < 2:
                raise Unusable(f"{path.name} line {number}: an .include without a file")
            lines += read_lines(path.parent / words[1].strip("\"'"), inside | {path.resolve()})
            continue
        lines.append((path.name, number, text))
    return lines


def capacitance(word):
    """Farads from a SPICE value such as 3.6e-15, 3.6f or 3.6fF, or None."""
    match = VALUE.fullmatch(word)
    if not match:
        return None
    value = float(match[1]) * SCALES.get((match[2] or "").lower(), 1.0)
    return value if math.isfinite(value) else None


def net_of(node):
    # rc extraction splits a net into pieces NET__SUFFIX
    return node.lower().split("__", 1)[0]


class Cell:
    """Nets, capacitors and device terminals of the flat subcircuit CELL."""

    def __init__(self, lines, source):
        bodies, current = {}, None
        for place in lines:
            words = place[2].split()
            keyword = words[0].lower() if words else ""
            if keyword == ".subckt" and len(words) > 1:
                current = words[1].lower()
                bodies[current] = [place]
            elif keyword == ".ends":
                current = None
            elif current is not None:
                bodies[current].append(place)
        if CELL not in bodies:
            raise Unusable(f"{source} holds no .subckt {CELL}")
        self.source = source

        self.nets = {net_of(node) for node in bodies[CELL][0][2].split()[2:] if "=" not in node}
        self.couplings = {}
        self.terminals = {}
        for name, number, text in bodies[CELL][1:]:
            words = text.split()
            if not words or words[0][0] in "*.;$":
                continue
            kind = words[0][0].lower()
            if kind == "c":
                self.add_capacitor(words, f"{name} line {number}")
            elif kind in "xm":
                positional = [word for word in words[1:] if "=" not in word]
                if len(positional) < 2:
                    raise Unusable(f"{name} line {number}: '{text}' names no nodes and model")
                *nodes, model = positional
                if model.lower() in bodies:
                    raise Unusable(f"{name} line {number}: {CELL} instantiates the subcircuit {model}; "
                                   f"only a flat extraction has all its capacitors in {CELL}")
                self.add_device(nodes, model.lower())
            elif kind == "r":
                self.nets.update(net_of(node) for node in words[1:3])

    def add_capacitor(self, words, where):
        if len(words) != 4:
            raise Unusable(f"{where}: '{' '.join(words)}' has {len(words)} fields, not 'NAME NODE NODE VALUE'")
        value = capacitance(words[3])
        if value is None:
            raise Unusable(f"{where}: '{words[3]}' is not a number")
        if value < 0:
            raise Unusable(f"{where}: a negative capacitor of {words[3]}")
        ends = {net_of(words[1]), net_of(words[2])}
        self.nets |= ends
        # a capacitor between two pieces of one net is not wiring to another net
        if len(ends) == 2:
            key = frozenset(ends)
            self.couplings[key] = self.couplings.get(key, 0.0) + value

    def add_device(self, nodes, model):
        mos = "mos" in model and len(nodes) == 4
        for index, node in enumerate(nodes):
            role = ("diffusion", "gate", "diffusion", "bulk")[index] if mos else "pin"
            self.terminals.setdefault(net_of(node), set()).add((model, role))
        self.nets.update(net_of(node) for node in nodes)

    def find(self, name):
        """The net NAME, or the one net that ends in _NAME after flattening."""
        if name in self.nets:
            return name
        copies = sorted(net for net in self.nets if re.search(rf"[_/.]{re.escape(name)}$", net))
        if len(copies) > 1:
            raise Unusable(f"{self.source}: {name} could be any of {', '.join(copies)}")
        if not copies:
            raise Unusable(f"{self.source} has no net {name}")
        return copies[0]

    def total(self, net):
        return sum(value for key, value in self.couplings.items() if net in key)


# MIRROR
def mirror_map(cell, pairs):
    """({net: its other half}, block pairs found by name, name twins left unpaired)."""
    mirror = {}
    for positive, negative in pairs.values():
        mirror[positive], mirror[negative] = negative, positive
    found, unlike = [], []
    for net in sorted(cell.nets):
        twin = net[:-1] + "n"
        if not net.endswith("p") or twin not in cell.nets or net in mirror or twin in mirror:
            continue
        # Pair twins only when they reach the same kinds of device terminal, so that a bias rail
        # such as vbp, on PMOS gates, never mirrors an NMOS rail vbn.
        if cell.terminals.get(net, set()) != cell.terminals.get(twin, set()):
            unlike.append((net, twin))
            continue
        mirror[net], mirror[twin] = twin, net
        found.append((net, twin))
    return mirror, found, unlike


def mirrored_couplings(cell, mirror, positives):
    """[(difference, (a, b, C(a, b)), (mirror a, mirror b, C))], worst first, once for each coupling of an RF
    net and its image, with a on a positive half."""
    image_of = lambda net: mirror.get(net, net)
    rf_nets = positives | {mirror[net] for net in positives}
    rows = {}
    for key in cell.couplings:
        for net in sorted(key & rf_nets):
            other = next(iter(key - {net}))
            if net not in positives:
                net, other = image_of(net), image_of(other)
            here, there = (net, other), (image_of(net), image_of(other))
            values = [cell.couplings.get(frozenset(ends), 0.0) for ends in (here, there)]
            rows.setdefault(frozenset({frozenset(here), frozenset(there)}),
                            (abs(values[0] - values[1]), (*here, values[0]), (*there, values[1])))
    return sorted(rows.values(), key=lambda row: (-row[0], row[1][:2]))


# FIGURES
def netlist_path():
    if len(sys.argv) > 1:
        return Path(sys.argv[1])
    if not os.environ.get("SIGNOFF_NETLIST"):
        raise Unusable("give the netlist as the first argument or in SIGNOFF_NETLIST")
    return Path(os.environ["SIGNOFF_NETLIST"])


def main():
    path = netlist_path()
    cell = Cell(read_lines(path), path.name)

    # SIDE TOTALS
    pairs = {label: (cell.find(positive), cell.find(negative)) for label, (positive, negative) in PAIRS.items()}
    figures = {}
    print("wiring of each half:", file=sys.stderr)
    for label, nets in pairs.items():
        totals = [cell.total(net) for net in nets]
        for net, total in zip(nets, totals):
            if total <= 0:
                raise Unusable(f"{net} has no wiring capacitance: is {path.name} extracted with its capacitors?")
        figures[f"cap_side_pct_{label}"] = 100 * abs(totals[0] - totals[1]) / (sum(totals) / 2)
        print(f"  {nets[0]} {totals[0] * 1e15:.3f} fF, {nets[1]} {totals[1] * 1e15:.3f} fF: "
              f"{figures[f'cap_side_pct_{label}']:.2f} %", file=sys.stderr)

    # MIRRORED COUPLINGS
    mirror, found, unlike = mirror_map(cell, pairs)
    if found:
        print(f"block pairs: {', '.join('/'.join(pair) for pair in found)}", file=sys.stderr)
    if unlike:
        print(f"not mirrored, unlike devices: {', '.join('/'.join(pair) for pair in unlike)}", file=sys.stderr)
    rows = mirrored_couplings(cell, mirror, {positive for positive, _ in pairs.values()})
    print("worst mirrored couplings:", file=sys.stderr)
    for difference, here, there in rows[:SHOWN]:
        print(f"  {here[0]}-{here[1]} {here[2] * 1e15:.3f} fF against {there[0]}-{there[1]} {there[2] * 1e15:.3f} fF: "
              f"{difference * 1e15:.3f} fF", file=sys.stderr)

    report({"cap_side_pct": max(figures.values()), "couple_mirror_ff": rows[0][0] * 1e15} | figures)


if __name__ == "__main__":
    run(main, "symmetry")
