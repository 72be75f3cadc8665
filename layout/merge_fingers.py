#!/usr/bin/env python3
# dac10 extracted netlist, fingers merged

import re
import sys
from pathlib import Path

SIZES = ("w", "l", "ad", "as", "pd", "ps")
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
SUMMED = ("ad", "as", "pd", "ps")
DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$", re.IGNORECASE)


class MergeError(Exception):
    """The netlist cannot be read as Magic's extraction of one cell."""


def value(text):
    """A SPICE number with its scale suffix."""
    match = NUMBER.match(text)
    if not match:
        raise MergeError(f"{text!r} is not a number")
    number, suffix = match.groups()
    return float(number) * SCALES[suffix.lower()] if suffix else float(number)


def sizes(text):
    found = dict(re.findall(r"(\w+)=(\S+)", text))
    missing = [name for name in SIZES if name not in found]
    if missing:
        raise MergeError(f"a transistor has no {missing[0]}: {text}")
    return {name: value(found[name]) for name in SIZES}


def merge(lines):
    """Lines with each group of parallel fingers of one size joined into one device of nf fingers."""
    groups, order, out = {}, [], []
    for line in lines:
        match = DEVICE.match(line)
        if not match:
            out.append(line)
            continue
        name, drain, gate, source, body, model, rest = match.groups()
        size = sizes(rest)
        if "nf=" in rest or "m=" in rest.replace("sm=", ""):
            raise MergeError(f"{name} is already a multiple device: {line}")
        key = (tuple(sorted((drain, source))), gate, body, model.lower(), size["w"], size["l"])
        if key not in groups:
            groups[key] = {"name": name, "nodes": (drain, gate, source, body), "model": model, "count": 0,
                           **{field: 0.0 for field in SUMMED}, "w": size["w"], "l": size["l"]}
            order.append(key)
            out.append(key)
        group = groups[key]
        group["count"] += 1
        for field in SUMMED:
            group[field] += size[field]
    text = []
    for item in out:
        if isinstance(item, tuple):
            group = groups[item]
            count = group["count"]
            text.append(f"{group['name']} {' '.join(group['nodes'])} {group['model']} "
                        f"ad={group['ad']:.6g} pd={group['pd']:.6g} as={group['as']:.6g} ps={group['ps']:.6g} "
                        f"w={group['w'] * count:.6g} l={group['l']:.6g} nf={count}")
        else:
            text.append(item)
    return text, sum(groups[key]["count"] for key in order), len(order)


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    try:
        lines = source.read_text().splitlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise MergeError(f"{source} holds no subcircuit")
        merged, fingers, devices = merge(lines)
    except (OSError, MergeError) as error:
        print(f"merge_fingers: error: {error}", file=sys.stderr)
        return 1
    header = f"* fingers merged by layout/merge_fingers.py from {source.name}"
    target.write_text("\n".join([merged[0], header, *merged[1:]]) + "\n")
    print(f"merge_fingers: {fingers} fingers into {devices} devices, written to {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
