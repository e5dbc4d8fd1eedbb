#!/usr/bin/env python3
"""Types out ip/path_wired.spice: the path's schematic with a grounded wire
load on every net, each the sum of that net's wiring capacitance in the
extraction of the drawn path, rounded to 0.5 fF."""
import argparse
import re
import sys

SUPPLIES = {"vdd", "vss"}
STEP = 0.5e-15
HEADER = ("* path schematic with estimated wire loads, typed out by layout/wire_loads.py\n"
          "* from the extraction of layout/path.py; do not edit\n")


class LoadError(Exception):
    pass


def wiring(path):
    """total wiring capacitance of each net of an extracted netlist, in farads"""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise LoadError(f"{path}: cannot read ({error.strerror})")
    totals, found = {}, False
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or not fields[0].lower().startswith("cw"):
            continue
        if len(fields) != 4:
            raise LoadError(f"{path} line {number}: a capacitor needs two nets and a value")
        try:
            value = float(fields[3])
        except ValueError:
            raise LoadError(f"{path} line {number}: {fields[3]} is not a number")
        if value < 0:
            raise LoadError(f"{path} line {number}: negative capacitance")
        for net in fields[1:3]:
            totals[net] = totals.get(net, 0.0) + value
        found = True
    if not found:
        raise LoadError(f"{path}: no wiring capacitance")
    return totals


def loaded(schematic, totals):
    """the schematic with one cparasitic per net before the end of subcircuit path"""
    try:
        text = open(schematic).read()
    except OSError as error:
        raise LoadError(f"{schematic}: cannot read ({error.strerror})")
    match = re.search(r"^\.subckt path ([^\n]*)$(.*?)^\.ends path[ \t]*$", text, re.M | re.S)
    if not match:
        raise LoadError(f"{schematic}: no subcircuit path")
    body = match.group(2)
    nets, instances = set(match.group(1).split()), set()
    for line in body.splitlines():
        fields = line.split(";")[0].split()
        if fields and fields[0].lower().startswith("x"):
            instances.add(fields[0])
            nets.update(field for field in fields[1:] if "=" not in field)

    # nets inside a gate's own subcircuit come out as instance_net
    def inside(net):
        return net.split("_")[0] in instances

    unknown = sorted(net for net in totals if net not in nets and not inside(net) and not net.startswith("net_"))
    if unknown:
        raise LoadError(f"the extraction has nets that the schematic lacks: {', '.join(unknown[:5])}")
    loads = []
    for net in sorted(totals):
        if net in SUPPLIES or net not in nets:
            continue
        value = round(totals[net] / STEP) * STEP
        if value > 0:
            loads.append(f"xcw_{net} {net} vss cparasitic c={value * 1e15:g}f\n")
    if not loads:
        raise LoadError("no net carries a load of 0.5 fF or more")
    end = match.end(2)
    return HEADER + text[:end] + "\n* estimated wire loads\n" + "".join(loads) + text[end:]


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted")
    parser.add_argument("schematic")
    parser.add_argument("output")
    args = parser.parse_args()
    try:
        result = loaded(args.schematic, wiring(args.extracted))
    except LoadError as error:
        print(f"wire_loads: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as stream:
        stream.write(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
