#!/usr/bin/env python3
# ============================================================================
# merge_fingers.py    parallel MOS fingers of an extracted netlist as one
# ============================================================================
"""Magic writes every finger of a multi-finger device as its own instance.
Fingers that share gate, bulk, the drain and source pair, model, length and
width become one instance with m set to their count. Junction areas and
perimeters are summed on each node and shared out equally, which keeps each
node's junction charge. mult carries the same count, because the kit scales
each device's mismatch draw by 1/sqrt(l*w*mult), so one draw stands for the
whole device as on the schematic. Every other line is kept as it is."""

import argparse
import re
import sys

MOS_MODEL = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
JUNCTION = ("ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


def parse_mos(fields, number):
    """Nets, model and parameters of one MOS instance line."""
    if len(fields) < 6:
        raise NetlistError(f"line {number}: MOS instance with {len(fields)} fields")
    parameters = {}
    for item in fields[6:]:
        if "=" not in item:
            raise NetlistError(f"line {number}: '{item}' is not a parameter")
        key, value = item.split("=", 1)
        try:
            parameters[key.lower()] = float(value)
        except ValueError:
            raise NetlistError(f"line {number}: '{item}' is not a number") from None
    for key in ("w", "l") + JUNCTION:
        if key not in parameters:
            raise NetlistError(f"line {number}: MOS instance without {key}")
    if parameters.get("m", 1) != 1 or parameters.get("mult", 1) != 1:
        raise NetlistError(f"line {number}: instance is already multiplied")
    return fields[1:5], fields[5], parameters


def merge(lines):
    """Lines of a flat netlist with parallel fingers merged."""
    output = []
    groups = {}
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if len(fields) < 6 or fields[0][0] not in "Xx" or not MOS_MODEL.match(fields[5]):
            output.append(line)
            continue
        (drain, gate, source, bulk), model, parameters = parse_mos(fields, number)
        key = (model, gate, bulk, frozenset((drain, source)), parameters["l"], parameters["w"])
        if key not in groups:
            groups[key] = {"name": fields[0], "drain": drain, "source": source, "count": 0,
                           "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            output.append(key)
        group = groups[key]

        # a finger drawn the other way round puts its drain on the group's source
        if drain == group["drain"]:
            group["ad"] += parameters["ad"]
            group["pd"] += parameters["pd"]
            group["as"] += parameters["as"]
            group["ps"] += parameters["ps"]
        else:
            group["ad"] += parameters["as"]
            group["pd"] += parameters["ps"]
            group["as"] += parameters["ad"]
            group["ps"] += parameters["pd"]
        group["count"] += 1

    merged = []
    for item in output:
        if isinstance(item, str):
            merged.append(item)
            continue
        group = groups[item]
        model, gate, bulk, _, length, width = item
        count = group["count"]
        junction = " ".join(f"{key}={group[key] / count:.6g}" for key in JUNCTION)
        multiplier = f" m={count} mult={count}" if count > 1 else ""
        merged.append(f"{group['name']} {group['drain']} {gate} {group['source']} {bulk} {model} "
                      f"{junction} w={width:.6g} l={length:.6g}{multiplier}\n")
    return merged


def main():
    parser = argparse.ArgumentParser(description="merge parallel MOS fingers of an extracted netlist")
    parser.add_argument("netlist", help="flat extracted netlist")
    parser.add_argument("output", help="netlist to write")
    arguments = parser.parse_args()
    try:
        with open(arguments.netlist) as handle:
            lines = handle.readlines()
    except OSError as error:
        sys.exit(f"merge_fingers: {error}")
    if any(line.lstrip().startswith("+") for line in lines):
        sys.exit("merge_fingers: continuation lines are not expected in an extracted netlist")
    try:
        merged = merge(lines)
    except NetlistError as error:
        sys.exit(f"merge_fingers: {arguments.netlist}: {error}")
    before = sum(1 for line in lines if len(line.split()) > 5 and MOS_MODEL.match(line.split()[5]))
    after = sum(1 for line in merged if len(line.split()) > 5 and MOS_MODEL.match(line.split()[5]))
    if before == 0:
        sys.exit(f"merge_fingers: {arguments.netlist} holds no MOS instance")
    with open(arguments.output, "w") as handle:
        handle.writelines(merged)
    print(f"merge_fingers: {before} MOS instances written as {after}")


if __name__ == "__main__":
    main()
