#!/usr/bin/env python3
# dac10 DC linearity bench

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

import measure

ROOT = Path(__file__).resolve().parents[1]
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
FAILURE = re.compile(r"(?im)^\s*error\b|simulation\(s\) aborted|timestep too small|interrupted due to error")
PARENTS = ["cells/dac10_ladder.spice", "cells/dac10_auxdac.spice", "cells/dac10_array.spice", "cells/dac10_core.spice"]
GUIDED = ("xcore.xbuffer.", "xcore.xbias.", "xcore.xarray.xhold.", "xcore.xarray.vccd_")
UNGUIDED = re.compile(r"#|\.x0\.|\.nr\d+$")
REQUIRED = ["xcore.xbuffer.tail", "xcore.xbuffer.drive", "xcore.xbuffer.mirror", "xcore.xbias.nb", "xcore.xarray.xhold.hold_n",
            "xcore.xarray.xhold.ngate", "xcore.xarray.vccd_good", "xcore.xarray.vccd_bad"]
STARTING = "Starting dynamic gmin stepping"
RANGE = 64
GUIDE_MARK = "dc-operating-point"
SWEPT_MARK = "dc-swept"


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise measure.MeasureError(f"{name} is not set; run this bench through signoff")
    return value


def truth_table(folder):
    """Compile the logic and read the auxiliary code of every code from Icarus."""
    program = folder / "table.vvp"
    subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-o", str(program), "-s", "dac10_ctrl_table",
                    "-l", str(KIT_VERILOG / "primitives.v"), "-l", str(KIT_VERILOG / "sky130_fd_sc_hd.v"),
                    str(ROOT / "rtl/dac10_ctrl.sv"), str(ROOT / "tb/dac10_ctrl_table.sv")],
                   check=True, stdout=subprocess.DEVNULL, stderr=subprocess.PIPE)
    done = subprocess.run(["vvp", "-n", str(program)], check=True, capture_output=True, text=True)
    table = {}
    for line in done.stdout.splitlines():
        words = line.split()
        if len(words) == 2 and all(word.isdigit() for word in words):
            table[int(words[0])] = int(words[1])
    if sorted(table) != list(range(measure.CODES)) or not all(0 <= aux < 64 for aux in table.values()):
        raise measure.MeasureError("the logic's truth table is incomplete or out of range")
    return [table[code] for code in range(measure.CODES)]


def header():
    includes = [environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")] + [str(ROOT / parent) for parent in PARENTS]
    return [*(f'.include "{path}"' for path in includes), "vdda vdda 0 {vdd}", "vccd vccd 0 {vccd}", "vpd pd 0 0"]


def code_lines(aux_codes, start):
    """The shared reference with its lines, the code, and the bits of the code and of its auxiliary code."""
    points = ", ".join(f"{code}, {aux}" for code, aux in enumerate(aux_codes))
    bits = []
    for index in range(1, 8):
        bits.append(f"bt{index} t{index} 0 v = v(code) > {128 * index - 0.5} ? {{vccd}} : 0")
    for index in range(7):
        bits.append(f"bb{index} b{index} 0 v = {{vccd}} * (floor((v(code) + 0.25) / {2 ** index}) - 2 * floor((v(code) + 0.25) / {2 ** (index + 1)}))")
    for index in range(6):
        bits.append(f"ba{index} a{index} 0 v = {{vccd}} * (floor((v(aux) + 0.25) / {2 ** index}) - 2 * floor((v(aux) + 0.25) / {2 ** (index + 1)}))")
    return [
        "* shared reference and its ground, each through its 50 ohm line",
        "vref ref 0 2.5",
        "rline_h ref vrefh 50",
        "rline_l vrefl 0 50",
        "",
        "* code, and the auxiliary code from the logic's truth table",
        f"vcode code 0 {start}",
        "vcomp comp 0 1",
        f"baux aux 0 v = v(comp) * pwl(v(code), {points})",
        *bits,
    ]


# Start the first operating point from the buffer's mirror and driver gates near their levels.
# From a cold start the buffer's cascoded PMOS mirror needs gmin stepping, which fails at
# slow_cold with the shifters and the hold in the matrix, and ngspice then falls back to a
# transient operating point.
COLD_START = [".nodeset v(xcore.xbuffer.mirror)={vdd-1.35} v(xcore.xbuffer.drive)={vdd-0.85}"]


def nodesets(solution):
    if not solution:
        return COLD_START
    return [f".nodeset v({node})={volts:.9g}" for node, volts in solution.items()]


def core_deck(aux_codes, rail, start, solution, control):
    """The connected core with its load, started from the operating point solution."""
    return "\n".join([
        "* dac10 dc sweep of the core",
        *header(),
        f".param rail={rail}",
        "",
        *code_lines(aux_codes, start),
        "",
        "xcore out vrefh vrefl pd t1 t2 t3 t4 t5 t6 t7 b0 b1 b2 b3 b4 b5 b6 a0 a1 a2 a3 a4 a5 vccd vdda 0 dac10_core rail={rail}",
        "rload out 0 10k",
        "cload out 0 50p",
        "",
        "* Start every point from the buffer, bias and hold voltages of an operating point near",
        "* its range. Each point is a cold solve in HSPICE compatibility, and from the junction",
        "* guess the buffer's loop, the bias at 105 C and 4.5 V, and in some mismatch samples",
        "* the hold's nanoampere reference do not converge, so the point would fall into gmin",
        "* stepping. The VCCD-good lines of the shifters are set too, which saves about a",
        "* quarter of the Newton iterations of a range.",
        *nodesets(solution),
        "",
        "* Converge each point to 1 ppm. The default tolerances let a point stop up to",
        "* 1 LSB short of its solution near full scale.",
        ".options reltol=1e-6 vntol=1e-9",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "save v(out) i(vref)",
        *control,
        ".endc",
        ".end",
        "",
    ])


def operating_point(centre):
    """Print every node at the centre code of the next range."""
    return [f"alter vcode {centre}", "alter vcomp 1", "save all", "op", f"echo {GUIDE_MARK}", "print all"]


def simulate(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    # Keep ngspice's notes in line with its echoes, so that each range gets its own count
    done = subprocess.run(["stdbuf", "-oL", "-eL", "ngspice", "-b", str(path)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = done.stdout
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or FAILURE.search(log):
        raise measure.MeasureError(f"ngspice failed, see {folder / name}.log")
    return log


def guide(log):
    """Buffer, bias and hold voltages of the operating point printed after the guide mark."""
    if GUIDE_MARK not in log:
        raise measure.MeasureError("the deck printed no operating point")
    printed = dict(re.findall(r"(?m)^(\S+) = (\S+)$", log.split(GUIDE_MARK)[-1]))
    solution = {node: volts for node, volts in printed.items() if node.startswith(GUIDED) and not UNGUIDED.search(node)}
    missing = [node for node in REQUIRED if node not in solution]
    if missing:
        raise measure.MeasureError(f"the operating point printed no {', '.join(missing)}")
    try:
        return {node: float(volts) for node, volts in solution.items()}
    except ValueError:
        raise measure.MeasureError("the operating point printed a voltage that is not a number") from None


# Codes of a range that a sweep takes, as (first, last, step) offsets from the range's first code
EVERY_CODE = ((0, RANGE - 1, 1),)


SPARSE_STEPS = ((0, RANGE - 8, 8), (RANGE - 1, RANGE - 1, 1))


def range_codes(first, steps):
    return [code for start, stop, step in steps for code in range(first + start, first + stop + 1, step)]


def range_codes_all(steps):
    return [code for first in range(0, measure.CODES, RANGE) for code in range_codes(first, steps)]


def read_range(folder, name, first, steps=EVERY_CODE):
    """Codes, output voltage and reference current of one range."""
    tables = [measure.read_columns(folder / f"{name}_{first + start}.txt", 3) for start, _, _ in steps]
    table = np.concatenate(tables)
    expected = range_codes(first, steps)
    if np.rint(table[:, 0]).astype(int).tolist() != expected:
        raise measure.MeasureError(f"the {name} sweep of the range from code {first} does not hold codes {expected[0]} to {expected[-1]}")
    return table


def sweep(folder, aux_codes, rail, sweeps):
    """The connected core over every code, a range at a time, each range started from an operating point at its centre.

    Each sweep is (name, compensated) for every code, or (name, compensated, steps) for the codes that
    steps picks in each range."""
    sweeps = [(name, compensated, *rest) if rest else (name, compensated, EVERY_CODE) for name, compensated, *rest in sweeps]
    print(f"dc: solving the core at code {RANGE // 2}", flush=True)
    solution = guide(simulate(folder, "guide", core_deck(aux_codes, rail, RANGE // 2, {}, operating_point(RANGE // 2))))
    tables = {name: [] for name, _, _ in sweeps}
    points = sum(len(range_codes(0, steps)) for _, _, steps in sweeps)
    stepped = 0
    for first in range(0, measure.CODES, RANGE):
        control = []
        for name, compensated, steps in sweeps:
            control.append(f"alter vcomp {int(compensated)}")
            for start, stop, step in steps:
                control += [f"dc vcode {first + start} {first + stop} {step}",
                            f"wrdata {folder}/{name}_{first + start}.txt v(out) i(vref)"]
        control.append(f"echo {SWEPT_MARK}")
        following = first + RANGE + RANGE // 2
        last_range = following >= measure.CODES
        if not last_range:
            control += operating_point(following)
        log = simulate(folder, f"range_{first}", core_deck(aux_codes, rail, first + RANGE // 2, solution, control))
        if SWEPT_MARK not in log:
            raise measure.MeasureError(f"the run of codes {first} to {first + RANGE - 1} did not finish its sweeps")
        swept, after = log.split(SWEPT_MARK, 1)
        count = swept.count(STARTING)
        stepped += count
        print(f"dc: codes {first} to {first + RANGE - 1}: {count} of {points} points in gmin stepping"
              + (", and the operating point at the next centre too" if STARTING in after else ""), flush=True)
        for name, _, steps in sweeps:
            tables[name].append(read_range(folder, name, first, steps))
        if not last_range:
            solution = guide(log)
    print(f"dc: {stepped} of {points * measure.CODES // RANGE} points needed gmin stepping")
    found = {}
    for name, _, steps in sweeps:
        table = np.concatenate(tables[name])
        order = measure.by_code if steps == EVERY_CODE else measure.by_some_codes
        found[name] = order(table[:, 0], table[:, 1]), order(table[:, 0], -table[:, 2])
    return found


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    rail = float(os.environ.get("DAC10_RAIL_UM", "200"))
    sampled = bool(os.environ.get("SIGNOFF_SEED"))
    print("dc: reading the logic's truth table", flush=True)
    aux_codes = truth_table(folder)

    # A mismatch sample needs only the compensated sweep, since iref_pp is judged at the corners
    sweeps = [("compensated", True)] + [("uncompensated", False)] * (not sampled)
    print(f"dc: sweeping 1024 codes of the connected core, {' and '.join(name for name, _ in sweeps)}", flush=True)
    found = sweep(folder, aux_codes, rail, sweeps)

    volts, current = found["compensated"]
    measure.check_span(volts)
    steps = measure.dnl_steps(volts)
    for carry in (128, 256, 512):
        print(f"dc: DNL into code {carry}: {steps[carry - measure.FIRST - 1]:+.4f} LSB")
    print(f"dc: output at code 0 {volts[0] * 1e3:.2f} mV")
    print(f"inl_lsb = {measure.inl_lsb(volts):.4f}")
    print(f"dnl_lsb = {measure.dnl_lsb(volts):.4f}")
    if sampled:
        return

    volts_plain, current_plain = found["uncompensated"]
    measure.check_span(volts_plain)
    print(f"dc: reference current {current.min() * 1e6:.2f} to {current.max() * 1e6:.2f} uA compensated, "
          f"{current_plain.min() * 1e6:.2f} to {current_plain.max() * 1e6:.2f} uA uncompensated")
    print(f"inl_uncompensated_lsb = {measure.inl_lsb(volts_plain):.4f}")
    print(f"iref_pp_pct = {measure.peak_to_peak_pct(current, current_plain):.3f}")


def report_time():
    print(f"dc: ngspice and Icarus CPU time {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f} s")


if __name__ == "__main__":
    try:
        measure.run(main, "dc")
        report_time()
    except subprocess.CalledProcessError as error:
        sys.exit(f"dc: error: {error}")
