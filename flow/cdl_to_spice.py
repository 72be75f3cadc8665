#!/usr/bin/env python3
# dac10_ctrl routed netlist to a SPICE subcircuit

import argparse
import re
import sys
from collections import Counter
from pathlib import Path

DESIGN = "dac10_ctrl"
COSIM = "dac10_logic"
COSIM_DECK = Path(__file__).resolve().parents[1] / "benches" / "dac10_logic_cosim.spice"
POWER = "VDD"
GROUND = "VSS"
POWER_PINS = {"VPWR": POWER, "VPB": POWER, "VGND": GROUND, "VNB": GROUND}


def port_map():
    """Routed port of each pin of the subcircuit, in the order of the d_cosim subcircuit's pins."""
    ports = {f"d{bit}": f"code[{bit}]" for bit in range(10)}
    ports.update({"clk": "clk", "rst_n": "rst_n", "pd": "pd"})
    ports.update({f"t{bit}": f"therm[{bit}]" for bit in range(1, 8)})
    ports.update({f"b{bit}": f"binary[{bit}]" for bit in range(7)})
    ports.update({f"a{bit}": f"aux[{bit}]" for bit in range(6)})
    ports.update({"vccd": POWER, "vssa": GROUND})
    return ports


def logical_lines(text):
    """Lines of a SPICE or CDL text with continuations joined and comments dropped."""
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


def read_kit(text):
    """Ports and transistor count of each cell of the kit's SPICE library."""
    cells = {}
    name = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1]
            cells[name] = {"ports": words[2:], "elements": 0, "own": 0, "children": []}
        elif keyword == ".ends":
            name = None
        elif name and keyword[0] in "xmrcd":
            cells[name]["elements"] += 1
            model = next((word for word in reversed(words[1:]) if "=" not in word), "")
            if "fet" in model:
                cells[name]["own"] += 1
            elif model in cells:
                cells[name]["children"].append(model)

    # Count the transistors inside cells that instantiate other cells
    def total(cell, seen=()):
        if cell in seen:
            raise ValueError(f"the kit's cell {cell} instantiates itself")
        return cells[cell]["own"] + sum(total(child, seen + (cell,)) for child in cells[cell]["children"])

    for cell in cells:
        cells[cell]["transistors"] = total(cell)
    return cells


def read_pins(text, subcircuit):
    """Pins of one subcircuit of a SPICE text, in order."""
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == subcircuit:
            return words[2:]
    raise ValueError(f"no .subckt {subcircuit} found")


def read_cdl(text):
    """Ports and instances (name, nets, cell) of the routed design's subcircuit."""
    ports = None
    instances = []
    for line in logical_lines(text.replace("\\", "")):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and words[1] == DESIGN:
            ports = words[2:]
        elif keyword == ".ends":
            break
        elif ports is not None and keyword.startswith("x"):
            instances.append((words[0], words[1:-1], words[-1]))
    if ports is None:
        raise ValueError(f"the CDL netlist holds no .SUBCKT {DESIGN}")
    return ports, instances


def spice_name(name):
    """A routed name in characters that ngspice reads as part of a name."""
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def convert(cdl_text, kit_text, cosim_text, source, subcircuit=COSIM):
    """SPICE text of the routed subcircuit and a summary of the cells kept and dropped."""
    ports, instances = read_cdl(cdl_text)
    kit = read_kit(kit_text)
    pins = port_map()

    # Check the pin order against the d_cosim subcircuit that this one replaces
    cosim_pins = read_pins(cosim_text, COSIM)
    if cosim_pins != list(pins):
        raise ValueError(f"the pins of {COSIM} in {COSIM_DECK} are now {' '.join(cosim_pins)}, not {' '.join(pins)}")

    # Check the routed ports against the cosim deck's pins
    if sorted(ports) != sorted(pins.values()):
        missing = sorted(set(pins.values()) - set(ports))
        extra = sorted(set(ports) - set(pins.values()))
        raise ValueError(f"routed ports differ from {COSIM}'s pins: missing {missing}, extra {extra}")

    # Name the nets, ports first
    nets = {routed: pin for pin, routed in pins.items()}
    used = set(nets.values())

    def net_name(routed):
        if routed not in nets:
            name = spice_name(routed)
            if name in used:
                raise ValueError(f"the routed net {routed} would take the name {name}, which is already used")
            nets[routed] = name
            used.add(name)
        return nets[routed]

    # Map each cell with devices onto the kit's subcircuit
    lines = []
    kept = Counter()
    dropped = Counter()
    transistors = 0
    names = set()
    for instance, connections, cell in instances:
        if cell not in kit:
            raise ValueError(f"{instance} is a {cell}, which the kit's SPICE library does not hold")
        cell_ports = kit[cell]["ports"]
        if len(connections) != len(cell_ports):
            raise ValueError(f"{instance} connects {len(connections)} nets to the {len(cell_ports)} pins of {cell}")
        for pin, net in zip(cell_ports, connections):
            if pin in POWER_PINS and net != POWER_PINS[pin]:
                raise ValueError(f"{instance} ties {pin} of {cell} to {net}, not {POWER_PINS[pin]}")
        if kit[cell]["elements"] == 0:
            dropped[cell] += 1
            continue
        name = spice_name(instance)
        if name in names:
            raise ValueError(f"two instances take the name {name}")
        names.add(name)
        kept[cell] += 1
        transistors += kit[cell]["transistors"]
        lines.append(" ".join([name] + [net_name(net) for net in connections] + [cell]))

    # Write the subcircuit
    header = [
        f"* {subcircuit}: the routed {DESIGN} in sky130_fd_sc_hd cells",
        f"* Generated by flow/cdl_to_spice.py from {source}; do not edit.",
        "* The cells' subcircuits come from the kit's SPICE library, which signoff supplies.",
        "",
        f".subckt {subcircuit} " + " ".join(pins),
    ]
    text = "\n".join(header + lines + [f".ends {subcircuit}", ""])
    return text, kept, dropped, transistors


def main(arguments):
    parser = argparse.ArgumentParser(prog="flow/cdl_to_spice.py", description="Convert the routed CDL netlist to a SPICE subcircuit of the kit's cells.")
    parser.add_argument("cdl", type=Path)
    parser.add_argument("kit", type=Path, help="the kit's sky130_fd_sc_hd.spice")
    parser.add_argument("out", type=Path)
    parser.add_argument("--subcircuit", default=COSIM, help=f"name of the subcircuit (default {COSIM}, the name that the macro instantiates)")
    options = parser.parse_args(arguments)
    cdl, kit, out = options.cdl, options.kit, options.out
    for path in (cdl, kit, COSIM_DECK):
        if not path.is_file():
            print(f"cdl_to_spice: {path} is missing", file=sys.stderr)
            return 1
    print(f"cdl_to_spice: reading {cdl}", flush=True)
    try:
        text, kept, dropped, transistors = convert(cdl.read_text(), kit.read_text(), COSIM_DECK.read_text(), cdl, options.subcircuit)
    except ValueError as error:
        print(f"cdl_to_spice: {error}", file=sys.stderr)
        return 1

    # Write the subcircuit and report what it holds
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"cdl_to_spice: wrote {options.subcircuit} to {out}: {sum(kept.values())} cells of {len(kept)} kinds, {transistors} transistors")
    for cell, count in sorted(dropped.items()):
        print(f"cdl_to_spice: dropped {count} {cell}, which holds no devices")
    for cell in sorted(cell for cell in kept if "decap" in cell):
        print(f"cdl_to_spice: kept {kept[cell]} {cell}, which load the supply as drawn")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
