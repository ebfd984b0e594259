#!/usr/bin/env python3
# ============================================================================
# merge.py     Extracted fingers merged back into schematic devices
# ============================================================================
"""Merges the fingers that Magic extracts one by one back into the
multi-finger devices of the schematic, and drops dummies whose terminals all
sit on one net. Every capacitor and resistor of the extraction is kept.

Only a group of parallel fingers that a schematic device draws as one
instance with nf fingers is merged. Unit devices that the schematic repeats
as separate instances stay apart, because the kit's current does not scale
with finger count and their ratios were set by count.
"""

import collections
import re
import sys

MOSFET = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$")
SCHEMATIC = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*?)(\s+\$.*)?$")
PARAMETER = re.compile(r"(\w+)=([-+0-9.eE]+)")


class MergeError(Exception):
    """The extraction cannot be merged into the schematic's devices."""


def parameters(text):
    return {name: float(value) for name, value in PARAMETER.findall(text)}


def key(drain, gate, source, body, model, length, finger_width):
    """Parallel fingers share a key whichever way round drain and source lie."""
    return (tuple(sorted((drain, source))), gate, body, model, round(length, 4), round(finger_width, 4))


def schematic_fingers(text):
    """Key of every schematic device with more than one finger, and its finger count."""
    wanted = collections.Counter()
    for line in text.splitlines():
        match = SCHEMATIC.match(line.strip())
        if not match:
            continue
        _, drain, gate, source, body, model, rest = match.groups()[:7]
        size = parameters(rest)
        fingers = int(size.get("nf", 1))
        if fingers > 1:
            wanted[key(drain, gate, source, body, model, size["l"], size["w"] / fingers)] += fingers
    return wanted


def merge(extracted, schematic):
    """The extracted netlist with the schematic's multi-finger devices rebuilt."""
    wanted = schematic_fingers(schematic)
    groups = collections.defaultdict(list)
    kept = []
    for line in extracted.splitlines():
        match = MOSFET.match(line)
        if not match:
            kept.append(line)
            continue
        name, drain, gate, source, body, model, rest = match.groups()
        if len({drain, gate, source, body}) == 1:
            continue
        size = parameters(rest)
        groups[key(drain, gate, source, body, model, size["l"], size["w"])].append((name, drain, source, size))
        kept.append(("device", key(drain, gate, source, body, model, size["l"], size["w"]), line))

    lines, written = [], set()
    for entry in kept:
        if isinstance(entry, str):
            lines.append(entry)
            continue
        _, group_key, line = entry
        members = groups[group_key]
        if group_key not in wanted:
            lines.append(line)
            continue
        if len(members) != wanted[group_key]:
            raise MergeError(f"{len(members)} fingers extracted where the schematic draws {wanted[group_key]}: {group_key}")
        if group_key in written:
            continue
        written.add(group_key)
        lines.append(merged_line(group_key, members))
    for group_key in wanted:
        if group_key not in groups:
            raise MergeError(f"no extracted fingers for the schematic device {group_key}")
    return "\n".join(lines) + "\n"


def merged_line(group_key, members):
    """One device for a group of fingers, with drain and source as the first finger has them."""
    (first, second), gate, body, model, length, finger_width = group_key
    name, drain, source, _ = members[0]
    totals = collections.Counter()
    for _, finger_drain, _, size in members:
        same = finger_drain == drain
        totals["ad"] += size.get("ad" if same else "as", 0.0)
        totals["as"] += size.get("as" if same else "ad", 0.0)
        totals["pd"] += size.get("pd" if same else "ps", 0.0)
        totals["ps"] += size.get("ps" if same else "pd", 0.0)
    count = len(members)
    return (f"{name} {drain} {gate} {source} {body} {model} ad={totals['ad']:.6g} pd={totals['pd']:.6g} "
            f"as={totals['as']:.6g} ps={totals['ps']:.6g} w={finger_width * count:.6g} l={length:.6g} nf={count}")


def main(arguments):
    if len(arguments) != 3:
        raise MergeError("usage: merge.py EXTRACTED SCHEMATIC OUTPUT")
    extracted, schematic, output = arguments
    with open(extracted) as source, open(schematic) as reference:
        text = merge(source.read(), reference.read())
    with open(output, "w") as target:
        target.write(text)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MergeError, OSError, KeyError) as error:
        print(f"merge.py: {error}", file=sys.stderr)
        sys.exit(1)
