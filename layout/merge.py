"""Merge the fingers of each device in a netlist that `signoff extract` wrote.

Magic extracts every finger as a device of its own. The kit's MOS model divides the gate fringe
capacitance (cfrw) by ng, so N one-finger devices carry N times the fringe of the N-finger
device that was drawn, and simulate slower. Fingers of one device share their gate, bulk, length
and finger width and join the same two source and drain nets; each such group becomes one
device with the summed width, ng fingers and the summed junction areas and perimeters.
"""
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]?)")


def value(text):
    match = NUMBER.fullmatch(text)
    if match is None or match.group(2).lower() not in SCALE:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def parse_mos(fields):
    drain, gate, source, bulk, model = fields[1:6]
    params = {}
    for field in fields[6:]:
        if "=" not in field:
            raise ValueError(f"unparsed device field: {field}")
        key, text = field.split("=", 1)
        params[key] = text
    for key in ("w", "l", "ad", "as", "pd", "ps"):
        if key not in params:
            raise ValueError(f"device {fields[0]} has no {key}")
    return drain, gate, source, bulk, model, params


def merge(lines):
    kept = []
    groups = {}
    for line in lines:
        fields = line.split()
        if line.startswith("+"):
            raise ValueError("continuation lines are not expected in an extracted netlist")
        if len(fields) > 5 and fields[0][0] in "Xx" and fields[5] in MOS_MODELS:
            drain, gate, source, bulk, model, params = parse_mos(fields)
            ends = tuple(sorted((drain, source)))
            key = (model, gate, bulk, params["l"], params["w"], ends)
            groups.setdefault(key, []).append((drain, params))
        else:
            kept.append(line)

    devices = []
    for index, (key, fingers) in enumerate(groups.items()):
        model, gate, bulk, length, width, (first, second) = key
        area = {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
        for drain, params in fingers:
            swap = drain != first
            area["ad"] += value(params["as" if swap else "ad"])
            area["as"] += value(params["ad" if swap else "as"])
            area["pd"] += value(params["ps" if swap else "pd"])
            area["ps"] += value(params["pd" if swap else "ps"])
        count = len(fingers)
        devices.append(
            f"XM{index} {first} {gate} {second} {bulk} {model} w={value(width) * count:.6g} l={length} "
            f"ng={count} ad={area['ad']:.6g} as={area['as']:.6g} pd={area['pd']:.6g} ps={area['ps']:.6g} "
            "pre_layout=0"
        )

    starts = [i for i, line in enumerate(kept) if line.lower().startswith(".subckt")]
    if len(starts) != 1:
        raise ValueError(f"expected one .subckt, found {len(starts)}")
    return kept[: starts[0] + 1] + devices + kept[starts[0] + 1 :]


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: merge.py EXTRACTED.spice MERGED.spice")
    with open(argv[1]) as source:
        lines = source.read().splitlines()
    try:
        merged = merge(lines)
    except ValueError as error:
        sys.exit(f"{argv[1]}: {error}")
    with open(argv[2], "w") as target:
        target.write("\n".join(merged) + "\n")
    before = sum(1 for line in lines if len(line.split()) > 5 and line.split()[5] in MOS_MODELS)
    after = sum(1 for line in merged if line.startswith("XM"))
    print(f"{argv[2]}: {before} fingers merged into {after} devices")


if __name__ == "__main__":
    main(sys.argv)
