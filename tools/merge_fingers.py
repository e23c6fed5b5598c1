#!/usr/bin/env python3
"""Merge the fingers of Magic's extracted netlist into one multiplied device each.

Magic extracts every finger as its own MOS. Fingers with the same model, width,
length, gate, body and pair of diffusion nets are written as one device with
m and mult set to their count, so that each finger keeps its own width in the
kit's model and the group draws one mismatch sample over its whole area.
Junction areas and perimeters are summed, resistors and capacitors are kept
as they are.

    merge_fingers.py EXTRACTED OUTPUT
"""
import sys

MOS_PARAMETERS = ("ad", "pd", "as", "ps", "w", "l")


class NetlistError(Exception):
    pass


def parse_parameters(words, line):
    values = {}
    for word in words:
        name, equals, value = word.partition("=")
        if not equals or not value:
            raise NetlistError(f"unparsed parameter {word!r} in: {line}")
        values[name.lower()] = value
    return values


def number(text, line):
    scale = {"k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    try:
        if text[-1].lower() in scale:
            return float(text[:-1]) * scale[text[-1].lower()]
        return float(text)
    except (ValueError, IndexError):
        raise NetlistError(f"unparsed number {text!r} in: {line}") from None


def merge(lines):
    """Return the merged netlist as a list of lines."""
    header, groups, order, others = [], {}, [], []
    inside = False
    ended = False
    for line in lines:
        line = line.rstrip("\n")
        words = line.split()
        if not words:
            continue
        if line.startswith("+"):
            raise NetlistError(f"continuation lines are not read: {line}")
        key = words[0].lower()
        if key.startswith(".subckt"):
            if inside:
                raise NetlistError("a second .subckt before .ends")
            inside = True
            header.append(line)
            continue
        if key.startswith(".ends"):
            if not inside:
                raise NetlistError(".ends without .subckt")
            ended = True
            break
        if key.startswith("*"):
            continue
        if not inside:
            raise NetlistError(f"a line outside the subcircuit: {line}")
        if key.startswith("x") and len(words) > 5 and "fet" in words[5]:
            drain, gate, source, body, model = words[1:6]
            values = parse_parameters(words[6:], line)
            if set(values) != set(MOS_PARAMETERS):
                raise NetlistError(f"a MOS with other parameters than {MOS_PARAMETERS}: {line}")
            sizes = {name: number(values[name], line) for name in MOS_PARAMETERS}
            ends = tuple(sorted((drain, source)))
            group_key = (model, values["w"], values["l"], gate, body, ends)
            if group_key not in groups:
                groups[group_key] = {"drain": drain, "source": source, "count": 0,
                                     "ad": 0.0, "pd": 0.0, "as": 0.0, "ps": 0.0}
                order.append(group_key)
            group = groups[group_key]
            same = drain == group["drain"]
            group["count"] += 1
            group["ad"] += sizes["ad"] if same else sizes["as"]
            group["pd"] += sizes["pd"] if same else sizes["ps"]
            group["as"] += sizes["as"] if same else sizes["ad"]
            group["ps"] += sizes["ps"] if same else sizes["pd"]
        elif key.startswith(("x", "c", "r")):
            others.append(line)
        else:
            raise NetlistError(f"unknown element: {line}")
    if not header or not ended:
        raise NetlistError("no complete .subckt")
    if not groups:
        raise NetlistError("no MOS found")

    out = ["* Written by tools/merge_fingers.py from Magic's extraction: one device per group of",
           "* parallel fingers, m and mult set to the number of fingers.", header[0]]
    for index, group_key in enumerate(order):
        model, width, length, gate, body, _ = group_key
        group = groups[group_key]
        count = group["count"]
        out.append(f"XM{index} {group['drain']} {gate} {group['source']} {body} {model}"
                   f" ad={group['ad'] / count:.6g} pd={group['pd'] / count:.6g}"
                   f" as={group['as'] / count:.6g} ps={group['ps'] / count:.6g}"
                   f" w={width} l={length} mult={count} m={count}")
    out += others
    out.append(".ends")
    return out


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            merged = merge(handle.readlines())
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write("\n".join(merged) + "\n")
    devices = sum(1 for line in merged if line.startswith("XM"))
    print(f"merge_fingers: {devices} MOS groups written to {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
