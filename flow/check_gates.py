#!/usr/bin/env python3
# Routed logic reset check in ngspice

import os
import re
import subprocess
import sys
from pathlib import Path

SUPPLY = 1.8

# Outputs held in reset, as the reset test expects them (auxiliary code 57, code 0)
RESET_AUX = 57
OUTPUTS = {f"a{bit}": (RESET_AUX >> bit) & 1 for bit in range(6)}
OUTPUTS.update({f"b{bit}": 0 for bit in range(7)})
OUTPUTS.update({f"t{bit}": 0 for bit in range(1, 8)})

PINS = [f"d{bit}" for bit in range(10)] + ["clk", "rst_n", "pd"] + [f"t{bit}" for bit in range(1, 8)] \
    + [f"b{bit}" for bit in range(7)] + [f"a{bit}" for bit in range(6)] + ["vccd", "0"]
VALUE = re.compile(r"^level_(\w+)\s*=\s*(\S+)")
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.I | re.M)


def deck(gates, subcircuit, pdk_root):
    """A 1 ns transient of the subcircuit held in reset with code 512 on its inputs."""
    sources = [f"vccd vccd 0 {SUPPLY}", "vclk clk 0 0", "vrst rst_n 0 0", "vpd pd 0 0"]
    sources += [f"vd{bit} d{bit} 0 {SUPPLY if bit == 9 else 0}" for bit in range(10)]
    return "\n".join([
        f"* {subcircuit} held in reset",
        f".lib {pdk_root}/sky130A/libs.tech/ngspice/sky130.lib.spice tt",
        f".include {pdk_root}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
        f".include {gates.resolve()}",
        "",
        *sources,
        f"xlogic {' '.join(PINS)} {subcircuit}",
        "",
        ".options klu",
        ".control",
        "set num_threads=1",
        "tran 0.1n 1n",
        *(f"meas tran level_{pin} find v({pin}) at=1n" for pin in OUTPUTS),
        "rusage time",
        ".endc",
        ".end",
        "",
    ])


def main(arguments):
    if len(arguments) != 2:
        print("usage: flow/check_gates.py GATES_SPICE FOLDER", file=sys.stderr)
        return 2
    gates, folder = Path(arguments[0]), Path(arguments[1])
    if not gates.is_file():
        print(f"check_gates: {gates} is missing", file=sys.stderr)
        return 1

    # Write the deck and an init file of the kit's settings
    found = SUBCKT.search(gates.read_text())
    if not found:
        print(f"check_gates: {gates} holds no subcircuit", file=sys.stderr)
        return 1
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "gates_reset.sp").write_text(deck(gates, found.group(1), os.environ.get("PDK_ROOT", "/opt/pdk")))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")

    # Run ngspice into its log
    print(f"check_gates: simulating {gates} in reset, log in {folder / 'gates_reset.log'}", flush=True)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()))
    with open(folder / "gates_reset.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "gates_reset.sp"], cwd=folder, env=environment,
                                stdout=log, stderr=subprocess.STDOUT, timeout=600).returncode
    text = (folder / "gates_reset.log").read_text()
    errors = [line for line in text.splitlines() if re.search(r"\berror\b", line, re.I)]
    if status != 0 or errors:
        print(f"check_gates: ngspice failed with status {status}: {errors[:3]}", file=sys.stderr)
        return 1

    # Compare each output with its reset level
    levels = {found.group(1): float(found.group(2)) for found in map(VALUE.match, text.splitlines()) if found}
    wrong = []
    for pin, bit in OUTPUTS.items():
        if pin not in levels:
            wrong.append(f"{pin} not printed")
        elif abs(levels[pin] - bit * SUPPLY) > 0.1 * SUPPLY:
            wrong.append(f"{pin} at {levels[pin]:.3f} V, expected {bit * SUPPLY:.1f} V")
    if wrong:
        print("check_gates: " + "; ".join(wrong), file=sys.stderr)
        return 1
    print(f"check_gates: {len(OUTPUTS)} outputs at their reset levels (auxiliary code {RESET_AUX})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
