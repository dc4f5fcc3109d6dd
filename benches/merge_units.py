#!/usr/bin/env python3
# ==============================================================================
# merge_units.py           Parallel units of an extracted netlist merged
# ==============================================================================
"""Merge parallel devices of an extracted netlist into one line with m.

Magic writes every drawn unit as its own device, so the ico's DAC arrays come
out as about 5,300 lines, which ngspice simulates tens of times slower than
the schematic's m=N instances. Devices of one subcircuit merge when they have
the same model, the same nets and the same parameters apart from ad, as, pd
and ps, which are averaged so that the total junction area and perimeter are
kept. Every other line is written back unchanged.
"""

import argparse
import re
import sys

AREAS  = ("ad", "as", "pd", "ps")
COUNTS = ("m", "mult")

# Drain and source are the first and third terminals of the kit's MOS
MOS_MODEL = re.compile(r"__(special_)?[np]fet_", re.I)
SWAPPED   = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd", "nrd": "nrs", "nrs": "nrd"}


class MergeError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def logical_lines(text):
    """Lines with '+' continuations joined to the line before."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise MergeError(f"line {number}: continuation with no line before it")
            lines[-1] = lines[-1] + " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


# SPICE scale suffixes, longest first so that meg is not read as m
SUFFIXES = (("meg", 1e6), ("mil", 25.4e-6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3),
            ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15))
NUMBER   = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)$", re.I)


def number(text, name, line):
    """Value of a SPICE number such as 5.05k, 0.145 or 2e-15."""
    found = NUMBER.match(text)
    if found:
        mantissa, suffix = float(found.group(1)), found.group(2).lower()
        if not suffix:
            return mantissa
        for letters, scale in SUFFIXES:
            if suffix.startswith(letters):
                return mantissa * scale
    raise MergeError(f"'{line}': {name}={text} is not a number")


def count_of(params, line):
    """Units that a device line stands for, from m, M and mult."""
    counts = {key: number(params[key], key, line) for key in COUNTS if key in params}
    values = set(counts.values())
    if len(values) > 1:
        raise MergeError(f"'{line}': m and mult differ")
    count = values.pop() if values else 1.0
    if count < 1 or count != int(count):
        raise MergeError(f"'{line}': {count:g} units is not a whole number")
    return int(count)


def parse_device(line):
    """Name, nets, model, parameters and unit count of an X line."""
    fields = line.split()
    named = [index for index, field in enumerate(fields) if "=" in field]
    first = named[0] if named else len(fields)
    if any("=" not in field for field in fields[first:]):
        raise MergeError(f"'{line}': a net or model after the parameters")
    positional = fields[1:first]
    if len(positional) < 2:
        raise MergeError(f"'{line}': no nets or no model")
    params = {}
    for field in fields[first:]:
        key, value = field.split("=", 1)
        key = key.lower()
        if key in params:
            raise MergeError(f"'{line}': {key} given twice")
        params[key] = value
    count = count_of(params, line)
    for key in COUNTS:
        params.pop(key, None)
    return fields[0], positional[:-1], positional[-1], params, count


# ------------------------------------------------------------------------------
# Merging
# ------------------------------------------------------------------------------

def normalised(nets, model, params):
    """Nets and parameters with drain and source in a fixed order."""
    if not MOS_MODEL.search(model) or len(nets) != 4 or nets[0] <= nets[2]:
        return list(nets), dict(params)
    nets = [nets[2], nets[1], nets[0], nets[3]]
    return nets, {SWAPPED.get(key, key): value for key, value in params.items()}


def merge_block(lines):
    """The lines of one subcircuit body with parallel devices merged."""
    groups = {}
    order = []
    for line in lines:
        fields = line.split()
        if not fields or fields[0][0] not in "Xx":
            order.append(line)
            continue
        name, nets, model, params, count = parse_device(line)
        nets, params = normalised(nets, model, params)
        key = (model.lower(), tuple(nets),
               tuple(sorted((key, value) for key, value in params.items() if key not in AREAS)))
        if key not in groups:
            groups[key] = {"name": name, "nets": nets, "model": model, "params": params,
                           "count": 0, "sums": dict.fromkeys(AREAS, 0.0)}
            order.append(key)
        group = groups[key]
        group["count"] += count
        for area in AREAS:
            if (area in params) != (area in group["params"]):
                raise MergeError(f"'{line}': {area} given on some units only")
            if area in params:
                group["sums"][area] += count * number(params[area], area, line)

    merged = []
    for item in order:
        if isinstance(item, str):
            merged.append(item)
            continue
        group = groups[item]
        params = dict(group["params"])
        for area in AREAS:
            if area in params:
                params[area] = f"{group['sums'][area] / group['count']:.6g}"
        words = [group["name"], *group["nets"], group["model"]]
        words += [f"{key}={value}" for key, value in params.items()]
        if group["count"] > 1:
            words += [f"m={group['count']}", f"mult={group['count']}"]
        merged.append(" ".join(words))
    return merged


def merge(text):
    """Whole netlist text with the devices of each subcircuit merged.

    Returns the text and the device lines before and after.
    """
    output, body = [], None
    before = after = 0
    for line in logical_lines(text):
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            if body is not None:
                raise MergeError(f"'{line}': subcircuit inside a subcircuit")
            output.append(line)
            body = []
        elif word == ".ends":
            if body is None:
                raise MergeError(f"'{line}': .ends with no .subckt")
            block = merge_block(body)
            before += sum(1 for item in body if item.split() and item.split()[0][0] in "Xx")
            after += sum(1 for item in block if item.split() and item.split()[0][0] in "Xx")
            output += block
            output.append(line)
            body = None
        elif body is not None:
            body.append(line)
        else:
            output.append(line)
    if body is not None:
        raise MergeError("last subcircuit has no .ends")
    if before == 0:
        raise MergeError("no subcircuit device found")
    return "\n".join(output) + "\n", before, after


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            text, before, after = merge(handle.read())
        with open(args.output, "w") as handle:
            handle.write(text)
    except (MergeError, OSError) as error:
        print(f"merge_units.py: {error}", file=sys.stderr)
        return 1
    print(f"{args.output}: {before} devices written as {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
