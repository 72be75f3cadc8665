#!/usr/bin/env python3
# dac10 DC linearity bench

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import measure

ROOT = Path(__file__).resolve().parents[1]
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
FAILURE = re.compile(r"(?im)^\s*error\b|simulation\(s\) aborted|timestep too small|interrupted due to error")
PARENTS = ["cells/dac10_ladder.spice", "cells/dac10_auxdac.spice", "cells/dac10_array.spice", "cells/dac10_core.spice"]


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


def array_deck(folder, aux_codes, rail, sweeps):
    """The switched arrays over every code, with the auxiliary code of the truth table or none."""
    points = ", ".join(f"{code}, {aux}" for code, aux in enumerate(aux_codes))
    bits = []
    for index in range(1, 8):
        bits.append(f"bt{index} t{index} 0 v = v(code) > {128 * index - 0.5} ? {{vccd}} : 0")
    for index in range(7):
        bits.append(f"bb{index} b{index} 0 v = {{vccd}} * (floor((v(code) + 0.25) / {2 ** index}) - 2 * floor((v(code) + 0.25) / {2 ** (index + 1)}))")
    for index in range(6):
        bits.append(f"ba{index} a{index} 0 v = {{vccd}} * (floor((v(aux) + 0.25) / {2 ** index}) - 2 * floor((v(aux) + 0.25) / {2 ** (index + 1)}))")
    control = []
    for name, compensated in sweeps:
        control += [f"alterparam comp={int(compensated)}", "reset", "dc vcode 0 1023 1", f"wrdata {folder}/{name}_array.txt v(lout) i(vref)"]
    return "\n".join([
        "* dac10 dc sweep of the arrays",
        *header(),
        f".param comp=1 rail={rail}",
        "",
        "* shared reference and its ground, each through its 50 ohm line",
        "vref ref 0 2.5",
        "rline_h ref vrefh 50",
        "rline_l vrefl 0 50",
        "",
        "* code, and the auxiliary code from the logic's truth table",
        "vcode code 0 0",
        f"baux aux 0 v = {{comp}} * pwl(v(code), {points})",
        *bits,
        "",
        "xarray lout pd5 pd5b vrefh vrefl pd t1 t2 t3 t4 t5 t6 t7 b0 b1 b2 b3 b4 b5 b6 a0 a1 a2 a3 a4 a5 vccd vdda 0 dac10_array rail={rail}",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "save v(lout) i(vref)",
        *control,
        ".endc",
        ".end",
        "",
    ])


def buffer_deck(folder, name, lout):
    """The bias and buffer over the ladder voltages of every code, in code order."""
    points = ", ".join(f"{code}, {volts:.9e}" for code, volts in enumerate(lout))
    return "\n".join([
        "* dac10 dc sweep of the buffer",
        *header(),
        "vcode code 0 0",
        f"blout lout 0 v = pwl(v(code), {points})",
        "xshifter pd pd5 pd5b vccd vdda 0 dac10_ls",
        "xbias ibias pd5 pd5b vdda 0 dac10_bias",
        "xbuffer lout out out ibias pd5 pd5b vdda 0 dac10_buffer",
        "rload out 0 10k",
        "cload out 0 50p",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "save v(out)",
        "dc vcode 0 1023 1",
        f"wrdata {folder}/{name}_out.txt v(out)",
        ".endc",
        ".end",
        "",
    ])


def simulate(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or FAILURE.search(done.stdout + done.stderr):
        raise measure.MeasureError(f"ngspice failed, see {folder / name}.log")


def sweep(folder, name):
    """Ladder voltage and reference current of every code, then the buffered output."""
    table = measure.read_columns(folder / f"{name}_array.txt", 3)
    lout = measure.by_code(table[:, 0], table[:, 1])
    current = measure.by_code(table[:, 0], -table[:, 2])
    simulate(folder, f"{name}_buffer", buffer_deck(folder, name, lout))
    table = measure.read_columns(folder / f"{name}_out.txt", 2)
    return measure.by_code(table[:, 0], table[:, 1]), current


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    rail = float(os.environ.get("DAC10_RAIL_UM", "200"))
    sampled = bool(os.environ.get("SIGNOFF_SEED"))
    print("dc: reading the logic's truth table", flush=True)
    aux_codes = truth_table(folder)

    # A mismatch sample needs only the compensated sweep, since iref_pp is judged at the corners
    sweeps = [("compensated", True)] + [("uncompensated", False)] * (not sampled)
    print(f"dc: sweeping 1024 codes, {' and '.join(name for name, _ in sweeps)}", flush=True)
    simulate(folder, "array", array_deck(folder, aux_codes, rail, sweeps))
    volts, current = sweep(folder, "compensated")
    measure.check_span(volts)
    steps = measure.dnl_steps(volts)
    for carry in (128, 256, 512):
        print(f"dc: DNL into code {carry}: {steps[carry - measure.FIRST - 1]:+.4f} LSB")
    print(f"inl_lsb = {measure.inl_lsb(volts):.4f}")
    print(f"dnl_lsb = {measure.dnl_lsb(volts):.4f}")
    if sampled:
        return

    volts_plain, current_plain = sweep(folder, "uncompensated")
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
