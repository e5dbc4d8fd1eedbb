#!/usr/bin/env python3
"""Writes an extracted netlist with its parallel fingers joined: every group of
transistors with the same model, length, finger width, gate, bulk and pair of
source and drain nets becomes one instance with ng fingers, the summed width
and the summed junction areas and perimeters of each of its two nets. Wiring
capacitors and every other line are kept as they are."""
import argparse
import re
import sys

SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NEEDED = ("w", "l", "ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


def value(text, where):
    match = re.fullmatch(r"([0-9.]+(?:[eE][+-]?[0-9]+)?)([munpf]?)", text)
    if not match:
        raise MergeError(f"{where}: {text} is not a number")
    return float(match.group(1)) * SCALE[match.group(2)]


def transistor(fields, where):
    if len(fields) < 7 or not fields[5].startswith("sg13_hv_"):
        return None
    params = {}
    for item in fields[6:]:
        name, equals, text = item.partition("=")
        if not equals:
            raise MergeError(f"{where}: {item} is not a parameter")
        params[name] = text
    missing = [name for name in NEEDED if name not in params]
    if missing:
        raise MergeError(f"{where}: no {', '.join(missing)}")
    if params.get("ng", "1") != "1" or params.get("m", "1") != "1":
        raise MergeError(f"{where}: already has fingers or a multiplier")
    drain, gate, source, bulk, model = fields[1:6]
    first, second = sorted((drain, source))
    areas = {key: value(params[key], where) for key in ("ad", "as", "pd", "ps")}
    # junctions of the first and second net of the pair, whichever is drain
    if drain == first:
        junctions = (areas["ad"], areas["pd"], areas["as"], areas["ps"])
    else:
        junctions = (areas["as"], areas["ps"], areas["ad"], areas["pd"])
    extra = " ".join(f"{name}={text}" for name, text in params.items() if name not in NEEDED)
    key = (first, second, gate, bulk, model, params["l"], params["w"], extra)
    return key, value(params["w"], where), junctions


def merge(lines, path):
    out, groups, order, inside, count = [], {}, [], False, 0
    for number, line in enumerate(lines, 1):
        fields = line.split()
        where = f"{path} line {number}"
        if fields and fields[0].lower() == ".subckt":
            inside = True
        if inside and fields and fields[0].lower() == ".ends":
            for key in order:
                first, second, gate, bulk, model, length, _, extra = key
                width, parts = groups[key]
                sums = [sum(part[index] for part in parts) for index in range(4)]
                count += 1
                out.append(f"XM{count} {first} {gate} {second} {bulk} {model} w={width * len(parts):.6g} l={length} "
                           f"ng={len(parts)} ad={sums[0]:.6g} pd={sums[1]:.6g} as={sums[2]:.6g} ps={sums[3]:.6g}"
                           + (f" {extra}" if extra else "") + "\n")
            groups, order, inside = {}, [], False
            out.append(line)
            continue
        found = transistor(fields, where) if inside and fields and fields[0][0] in "Xx" else None
        if found is None:
            out.append(line)
            continue
        key, width, junctions = found
        if key not in groups:
            groups[key] = (width, [])
            order.append(key)
        groups[key][1].append(junctions)
    if not count:
        raise MergeError(f"{path}: no transistor")
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted")
    parser.add_argument("output")
    args = parser.parse_args()
    try:
        with open(args.extracted) as stream:
            lines = stream.readlines()
    except OSError as error:
        print(f"merge_fingers: {args.extracted}: cannot read ({error.strerror})", file=sys.stderr)
        return 1
    try:
        result = merge(lines, args.extracted)
    except MergeError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as stream:
        stream.writelines(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
