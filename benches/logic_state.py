#!/usr/bin/env python3
# dac10 routed logic initial state

import argparse
import re
import sys
from pathlib import Path

import dc
import measure

# Slave storage node of each register cell, which equals Q. With CLK low the slave latch
# is closed, so holding this node in the operating point leaves the register in that state.
# Holding the output stage's input as well sent the operating point into gmin stepping,
# which failed after 15 CPU minutes at fast_hot.
STATE_NODES = {
    "sky130_fd_sc_hd__dfrtp_1": "a_1108_47#",
    "sky130_fd_sc_hd__dfstp_1": "a_1032_413#",
}
OUTPUT_PINS = ("X", "Y", "Q")
BUFFER = re.compile(r"^sky130_fd_sc_hd__(buf|clkbuf|clkdlybuf4s\d+|dlygate4sd\d|dlymetal6s\d+s)_\d+$")


class NetlistError(measure.MeasureError):
    """A netlist that the state cannot be traced through."""


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def kit_ports(text):
    """Pin names of every cell of the kit's SPICE library."""
    return {words[1]: words[2:] for words in map(str.split, logical_lines(text)) if words[0].lower() == ".subckt"}


def read_logic(text, name):
    """Ports and instances (name, pins by name, cell) of one subcircuit of the converted netlist."""
    ports, instances, inside = None, [], False
    for words in map(str.split, logical_lines(text)):
        keyword = words[0].lower()
        if keyword == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            instances.append((words[0], words[1:-1], words[-1]))
    if ports is None:
        raise NetlistError(f"the netlist holds no subcircuit {name}")
    return ports, instances


def drivers(instances, kit):
    """Instance that drives each net, with its cell and its pins by name."""
    driven = {}
    for instance, nets, cell in instances:
        if cell not in kit:
            raise NetlistError(f"{instance} is a {cell}, which the kit does not have")
        pins = dict(zip(kit[cell], nets))
        if len(nets) != len(kit[cell]):
            raise NetlistError(f"{instance} has {len(nets)} pins, and {cell} has {len(kit[cell])}")
        for pin in OUTPUT_PINS:
            if pin in pins:
                if pins[pin] in driven:
                    raise NetlistError(f"net {pins[pin]} has two drivers")
                driven[pins[pin]] = (instance, cell, pins)
    return driven


def register_of(net, driven):
    """The register whose Q reaches this net through buffers only."""
    seen = []
    while net in driven:
        instance, cell, pins = driven[net]
        seen.append(instance)
        if cell in STATE_NODES:
            return instance, cell
        if not BUFFER.match(cell):
            raise NetlistError(f"{' <- '.join(seen)}: a {cell} stands between the register and the output")
        net = pins["A"]
    raise NetlistError(f"no register drives net {net}")


def output_levels(code, aux):
    """Level of every register output for a code and its auxiliary code."""
    segment, lower = code >> 7, code & 127
    levels = {f"t{index}": int(segment >= index) for index in range(1, 8)}
    levels.update({f"b{bit}": (lower >> bit) & 1 for bit in range(7)})
    levels.update({f"a{bit}": (aux >> bit) & 1 for bit in range(6)})
    return levels


def state_lines(levels, driven, prefix, supply):
    lines = []
    for output, level in levels.items():
        instance, cell = register_of(output, driven)
        lines.append(f".ic v({prefix}.{instance.lower()}.{STATE_NODES[cell]})={supply if level else '0'}")
    return lines


def main():
    parser = argparse.ArgumentParser(description="Write .ic lines that start the routed logic's registers at one code")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("kit", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--code", type=int, default=512)
    parser.add_argument("--subcircuit", default="dac10_logic")
    parser.add_argument("--prefix", default="xdut.xlogic")
    arguments = parser.parse_args()

    for path in (arguments.netlist, arguments.kit):
        if not path.is_file():
            raise measure.MeasureError(f"{path}: no such file")
    print(f"logic_state: reading the logic's truth table for code {arguments.code}", flush=True)
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    aux = dc.truth_table(arguments.output.parent)[arguments.code]

    ports, instances = read_logic(arguments.netlist.read_text(), arguments.subcircuit)
    levels = output_levels(arguments.code, aux)
    missing = [output for output in levels if output not in ports]
    if missing:
        raise NetlistError(f"{arguments.subcircuit} has no port {', '.join(missing)}")
    driven = drivers(instances, kit_ports(arguments.kit.read_text()))
    lines = state_lines(levels, driven, arguments.prefix, "{vccd}")
    header = [f"* registers of the routed logic at code {arguments.code}, auxiliary code {aux}",
              f"* generated by benches/logic_state.py from {arguments.netlist.name}"]
    arguments.output.write_text("\n".join(header + lines) + "\n")
    print(f"logic_state: wrote {len(lines)} initial conditions for {len(levels)} registers to {arguments.output}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"logic_state: error: {error}")
