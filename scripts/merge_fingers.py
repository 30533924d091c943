#!/usr/bin/env python3
# ============================================================================
# merge_fingers.py    merges the fingers of each extracted device into one
# ============================================================================
#
# Magic extracts a device of nf fingers as nf transistors, and puts the whole
# junction area of a net on one of them. The testbenches then evaluate about
# three times as many transistors as the schematic has. Fingers that share
# gate, bulk, model, w and l and join the same two nets (in either
# orientation) are written here as one instance with m = n and mult = n,
# whose junction area and perimeter on each net are the fingers' sums
# divided by n. The kit scales its mismatch with mult alone, so m without it
# would draw the mismatch of one finger for the whole device. Every
# net therefore keeps its total junction, and every capacitor line is kept
# as Magic wrote it. The one subcircuit takes the name given, since Magic
# names it after the flattened copy that it extracted.
#
#     merge_fingers.py EXTRACTED.spice MERGED.spice NAME

import sys

DEVICE_KEYS = ("ad", "pd", "as", "ps")


class MergeError(Exception):
    pass


def logical_lines(text):
    """SPICE lines with their + continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise MergeError("continuation before any line")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse_device(line):
    """Name, nets (d, g, s, b), model and parameters of one transistor line."""
    fields = line.split()
    if len(fields) < 6:
        raise MergeError(f"short device line: {line}")
    name, drain, gate, source, bulk, model = fields[:6]
    params = {}
    for field in fields[6:]:
        if "=" not in field:
            raise MergeError(f"unparsed field {field!r} in: {line}")
        key, value = field.split("=", 1)
        try:
            params[key.lower()] = float(value)
        except ValueError:
            raise MergeError(f"value {value!r} of {key} is not a number in: {line}") from None
    for key in ("w", "l"):
        if key not in params:
            raise MergeError(f"no {key} in: {line}")
    if params.get("m", 1.0) != 1.0 or params.get("mult", 1.0) != 1.0:
        raise MergeError(f"already multiplied: {line}")
    return name, drain, gate, source, bulk, model, params


def is_transistor(line):
    fields = line.split()
    return len(fields) >= 6 and fields[0][:1] in "Xx" and "fet" in fields[5]


def merge(text, name):
    """Merged netlist text, and the number of transistors before and after."""
    out = []
    subckts = 0
    groups = {}
    order = []
    count = 0
    for line in logical_lines(text):
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            subckts += 1
            if len(fields) < 2:
                raise MergeError(f"subcircuit with no name: {line}")
            line = " ".join([fields[0], name] + fields[2:])
        if not is_transistor(line):
            out.append(line)
            continue
        count += 1
        name, drain, gate, source, bulk, model, params = parse_device(line)
        first, second = sorted((drain, source))
        key = (model, gate, bulk, first, second, params["w"], params["l"])
        if key not in groups:
            groups[key] = {"name": name, "n": 0,
                           "area": {first: 0.0, second: 0.0},
                           "perimeter": {first: 0.0, second: 0.0}}
            order.append(key)
            out.append(key)
        group = groups[key]
        group["n"] += 1
        # a finger whose drain and source are one net adds both to that net
        group["area"][drain] += params.get("ad", 0.0)
        group["perimeter"][drain] += params.get("pd", 0.0)
        group["area"][source] += params.get("as", 0.0)
        group["perimeter"][source] += params.get("ps", 0.0)

    if subckts != 1:
        raise MergeError(f"{subckts} subcircuits, where one is extracted")
    lines = []
    for item in out:
        if not isinstance(item, tuple):
            lines.append(item)
            continue
        model, gate, bulk, first, second, width, length = item
        group = groups[item]
        n = group["n"]
        if first == second:
            area_d = area_s = group["area"][first] / (2 * n)
            perim_d = perim_s = group["perimeter"][first] / (2 * n)
        else:
            area_d, area_s = group["area"][first] / n, group["area"][second] / n
            perim_d, perim_s = group["perimeter"][first] / n, group["perimeter"][second] / n
        lines.append(f"{group['name']} {first} {gate} {second} {bulk} {model} "
                     f"ad={area_d:.6g} pd={perim_d:.6g} as={area_s:.6g} ps={perim_s:.6g} "
                     f"w={width:.6g} l={length:.6g} m={n} mult={n}")
    return "\n".join(lines) + "\n", count, len(order)


def main(argv):
    if len(argv) != 4:
        raise MergeError("usage: merge_fingers.py EXTRACTED.spice MERGED.spice NAME")
    with open(argv[1]) as handle:
        text = handle.read()
    merged, before, after = merge(text, argv[3])
    if before == 0:
        raise MergeError(f"no transistor in {argv[1]}")
    with open(argv[2], "w") as handle:
        handle.write(f"* fingers merged by scripts/merge_fingers.py: {before} transistors as {after}\n")
        handle.write(merged)
    print(f"merge_fingers: {before} transistors as {after}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (MergeError, OSError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        sys.exit(1)
