#!/usr/bin/env python3
# dac10 real-number model bench

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

import dc
import measure

ROOT = dc.ROOT
MODEL_SOURCES = [ROOT / "rtl/dac10_ctrl.sv", ROOT / "model/dac10_model.sv", ROOT / "model/dac10_model_bench.sv"]
SIZES = [1, 2, 4, 8, 16, 32, 64, 128]
BIT6 = 64
LADDER_UNITS = 37
AUX_UNITS = 63
UNIT_LENGTH = 172.5
LINE_OHM = 50.0
LOAD_OHM = 10e3
LOAD_FARAD = 50e-12
RAIL_CURRENT = 1e-3
TRANSFER_CODES = [16, 256, 512, 768, 1008]
LOOP_CODE = 512
GAIN_TOLERANCE = 10 ** (0.1 / 20) - 1
WAKE_SHARE = 0.02
SLEW_SHARES = (0.2, 0.8)

# Buffer steps deck: PD release, a fall to code 16 and a rise to code 1008
STEPS_RELEASE = 1e-6
STEPS_FALL = 5e-6
STEPS_RISE = 9e-6
STEPS_END = 13e-6

# Model steps run: the bench releases PD after its 0.2 us reset, then steps every 4 us
MODEL_RELEASE = 1.2e-6
MODEL_FALL = 5.2e-6
MODEL_RISE = 9.2e-6
MODEL_END = 13.1e-6

# Uncompensated codes of the agreement: every eighth code, and the code below each multiple of 64,
# so that every thermometer transition and major carry is seen from both sides
SPARSE_CODES = dc.range_codes_all(dc.SPARSE_STEPS)
FITTED_SPARSE_CODES = [code for code in SPARSE_CODES if measure.FIRST <= code <= measure.LAST]

SIGMA_UNITS = 1000
DRAWS = 1000
DNL_LIMIT = 0.75
INL_LIMIT = 1.0


def constant_load():
    """The logic's constant load in VREFH/R, stated once in rtl/dac10_ctrl.sv."""
    found = re.search(r"localparam real LOAD = ([0-9.]+);", (ROOT / "rtl/dac10_ctrl.sv").read_text())
    if not found:
        raise measure.MeasureError("rtl/dac10_ctrl.sv states no constant load")
    return float(found.group(1))


def figures(log, names):
    """Values that a deck echoed as 'name = number', each exactly once."""
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", log):
        if name not in names:
            continue
        if name in found:
            raise measure.MeasureError(f"the deck printed {name} twice")
        try:
            number = float(value)
        except ValueError:
            raise measure.MeasureError(f"{name} is not a number: {value}") from None
        if not math.isfinite(number):
            raise measure.MeasureError(f"{name} is not finite")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise measure.MeasureError(f"the deck printed no {', '.join(missing)}")
    return found


# Block decks

def resistor_deck(rail):
    return "\n".join([
        "* dac10 unit resistance of the extracted arrays, and the ladder-only rail",
        *dc.header(),
        "",
        "* ladder with LOUT at half the reference and every switch node at 0 V, which is R/4 from LOUT",
        f"vlout lout 0 {measure.VREF / 2}",
        "xladder lout " + " ".join(["0"] * 15) + " 0 dac10_ladder_r",
        "",
        "* auxiliary array with every leg at the reference, which is 32 R / 63",
        f"vlegs legs 0 {measure.VREF}",
        "xaux legs legs legs legs legs legs 0 0 dac10_aux_r",
        "",
        "* ladder-only rail as dac10_array draws it",
        "vrail rail 0 0",
        f"rrail rail rail_end sky130_fd_pr__res_generic_m3 w=4 l={rail}",
        f"irail rail_end 0 {RAIL_CURRENT}",
        "",
        ".control",
        "set num_threads=1",
        "op",
        "let ladder_a = -i(vlout)",
        "let aux_a = -i(vlegs)",
        "let rail_v = -v(rail_end)",
        'echo "ladder_a = $&ladder_a"',
        'echo "aux_a = $&aux_a"',
        'echo "rail_v = $&rail_v"',
        ".endc",
        ".end",
        "",
    ])


def leg_current(unit_ohm, units):
    """Largest current of a leg of this switch size: a 2R leg across the reference, halved with each bit below bit 6."""
    return measure.VREF / (2 * unit_ohm) * min(units, BIT6) / BIT6


def switch_deck(folder, unit_ohm, vrefh, vrefl):
    """Every switch size up and down, its leg current stepped from half to 1.5 times its largest value."""
    lines = [
        "* dac10 up and down resistance of each switch size at its operating voltage",
        *dc.header(),
        f"vrefh vrefh 0 {vrefh:.9g}",
        f"vrefl vrefl 0 {vrefl:.9g}",
        "vscale scale 0 1",
        "",
    ]
    vectors = []
    for units in SIZES:
        current = leg_current(unit_ohm, units)
        lines += [
            f"* {units} units, up with its current drawn from the leg, down with it driven in",
            f"xup{units} vdda 0 0 vdda 0 up{units} vrefh vrefl vdda 0 dac10_switch units={units}",
            f"bup{units} up{units} 0 i = v(scale) * {current:.9g}",
            f"xdown{units} 0 vdda 0 vdda 0 down{units} vrefh vrefl vdda 0 dac10_switch units={units}",
            f"bdown{units} 0 down{units} i = v(scale) * {current:.9g}",
            "",
        ]
        vectors += [f"v(up{units})", f"v(down{units})"]
    return "\n".join([
        *lines,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "save " + " ".join(vectors),
        "dc vscale 0.5 1.5 1",
        f"wrdata {folder}/switch.txt " + " ".join(vectors),
        ".endc",
        ".end",
        "",
    ])


def buffer_circuit(input_line, pd_net):
    return [
        input_line,
        f"xshifter {pd_net} pd5 pd5b vdda 0 vccd vdda 0 dac10_ls",
        "xbias ibias pd5 pd5b vdda 0 dac10_bias",
        "cwire_ibias ibias 0 50f",
        f"rload out 0 {LOAD_OHM:g}",
        f"cload out 0 {LOAD_FARAD:g}",
    ]


def transfer_deck(folder):
    """The buffer's DC transfer at a few input levels, then its loop gain at mid-scale, with the loop broken at inn."""
    points = ", ".join(f"{index}, {measure.level(code):.9e}" for index, code in enumerate(TRANSFER_CODES))
    return "\n".join([
        "* dac10 buffer transfer and loop gain",
        *dc.header(),
        "vcode code 0 0",
        *buffer_circuit(f"blout lout 0 v = pwl(v(code), {points})", "pd"),
        "xbuffer lout inn out ibias pd5 pd5b vdda 0 dac10_buffer",
        "vinject inn out dc 0 ac 1",
        "",
        "* Converge every point to 1 ppm, as the connected sweep does",
        ".options reltol=1e-6 vntol=1e-9",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "save v(lout) v(out) v(inn)",
        f"dc vcode 0 {len(TRANSFER_CODES) - 1} 1",
        f"wrdata {folder}/transfer.txt v(lout) v(out)",
        f"alter vcode = {TRANSFER_CODES.index(LOOP_CODE)}",
        "op",
        "let loop_level = v(out)",
        'echo "loop_level = $&loop_level"',
        "ac dec 40 1k 100meg",
        "let loop_db = db(-v(out) / v(inn))",
        "meas ac ugf when loop_db=0",
        'echo "ugf_hz = $&ugf"',
        ".endc",
        ".end",
        "",
    ])


def steps_deck(folder):
    """PD release at code 1008, a step to code 16 and one back, into the full load."""
    high, low = measure.level(1008), measure.level(16)
    edge = 1e-9
    vin = (f"vin lout 0 pwl(0 {high:.9g} {STEPS_FALL:g} {high:.9g} {STEPS_FALL + edge:g} {low:.9g} "
           f"{STEPS_RISE:g} {low:.9g} {STEPS_RISE + edge:g} {high:.9g})")
    return "\n".join([
        "* dac10 buffer wake-up and full-scale steps",
        *dc.header(),
        f"vwake pd_step 0 pwl(0 {{vccd}} {STEPS_RELEASE:g} {{vccd}} {STEPS_RELEASE + edge:g} 0)",
        *buffer_circuit(vin, "pd_step"),
        "xbuffer lout out out ibias pd5 pd5b vdda 0 dac10_buffer",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "save v(out)",
        f"tran 2n {STEPS_END:g} 0 2n",
        f"wrdata {folder}/steps.txt v(out)",
        ".endc",
        ".end",
        "",
    ])


def sigma_deck(folder):
    """Units of the arrays' size, each its own instance with its own mismatch draw, at 1 V."""
    lines = ["* dac10 unit resistor mismatch", *dc.header(), "vunits units 0 1"]
    lines += [f"xunit{index} units tap{index} 0 sky130_fd_pr__res_high_po_1p41 l={UNIT_LENGTH}" for index in range(SIGMA_UNITS)]
    lines += [f"vtap{index} tap{index} 0 0" for index in range(SIGMA_UNITS)]
    vectors = " ".join(f"i(vtap{index})" for index in range(SIGMA_UNITS))
    return "\n".join([
        *lines,
        "",
        ".control",
        "set num_threads=1",
        "op",
        f"wrdata {folder}/sigma.txt {vectors}",
        ".endc",
        ".end",
        "",
    ])


# Measurements

def ladder_unit_ohm(current):
    """Unit of the ladder from its current with LOUT at VREF/2 and every switch node at 0 V."""
    if current <= 0:
        raise measure.DeadCircuit(f"the ladder draws {current:.3g} A from LOUT")
    return 4 * (measure.VREF / 2) / current


def aux_unit_ohm(current):
    """Unit of the auxiliary array from its current with every leg at VREF."""
    if current <= 0:
        raise measure.DeadCircuit(f"the auxiliary array draws {current:.3g} A")
    return measure.VREF * 63 / 32 / current


def switch_resistance(volts_low, volts_high, current_step, up):
    """On-resistance from the leg voltage at two leg currents; the up leg falls as current is drawn, the down leg rises."""
    drop = (volts_low - volts_high) if up else (volts_high - volts_low)
    ohms = drop / current_step
    if not ohms > 0:
        raise measure.DeadCircuit(f"the {'up' if up else 'down'} switch reads {ohms:.3g} ohm")
    return ohms


def switch_figures(up, down):
    """Worst on-resistance and worst up-down difference over the sizes, each scaled to the bit-6 size.

    Returns ((ohms, units), (ohms, units)).
    """
    if not up or set(up) != set(down):
        raise measure.MeasureError("the up and down resistances are not of the same switch sizes")
    on = {units: max(up[units], down[units]) * units / BIT6 for units in up}
    difference = {units: abs(up[units] - down[units]) * units / BIT6 for units in up}
    worst_on = max(on, key=on.get)
    worst_difference = max(difference, key=difference.get)
    return (on[worst_on], worst_on), (difference[worst_difference], worst_difference)


def transfer_fit(inputs, outputs):
    """Offset and gain of a DC transfer by least squares, and its largest residual in volts."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.shape != outputs.shape or inputs.size < 2 or np.ptp(inputs) <= 0:
        raise measure.MeasureError("the transfer needs at least two distinct input levels")
    gain, offset = np.polyfit(inputs, outputs, 1)
    if abs(gain - 1) > GAIN_TOLERANCE:
        raise measure.DeadCircuit(f"the buffer's gain is {gain:.4f}, not within 0.1 dB of 1")
    residual = float(np.max(np.abs(outputs - (offset + gain * inputs))))
    return float(offset), float(gain), residual


def crossing(times, values, threshold, start, rising):
    """First time after start at which the signal crosses threshold in the given direction."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.size < 2 or np.any(np.diff(times) <= 0):
        raise measure.MeasureError("the waveform is empty or out of order")
    side = (values >= threshold) if rising else (values <= threshold)
    after = np.nonzero((times >= start) & side)[0]
    if not after.size:
        raise measure.DeadCircuit(f"the signal never {'rises' if rising else 'falls'} through {threshold:.4g} after {start:.3g} s")
    index = int(after[0])
    if index == 0 or times[index - 1] < start:
        return float(times[index])
    before, now = values[index - 1], values[index]
    fraction = (threshold - before) / (now - before)
    return float(times[index - 1] + fraction * (times[index] - times[index - 1]))


def check_level(value, expected, where):
    """A live output lies within 20 mV of its code's level."""
    if abs(value - expected) > measure.FINAL_TOLERANCE:
        raise measure.DeadCircuit(f"the output is {value:.4f} V {where}, not within 20 mV of {expected:.4f} V")
    return value


def settled_at(times, values, time, expected):
    """The signal's value at time, which must lie within 20 mV of expected."""
    return check_level(float(np.interp(time, times, values)), expected, f"at {time * 1e6:.2f} us")


def slew_rate(times, values, start, before, after):
    """Slew rate in V/s of a step after start from level before to level after, timed from 20% to 80% of it."""
    rising = after > before
    first = crossing(times, values, before + SLEW_SHARES[0] * (after - before), start, rising)
    last = crossing(times, values, before + SLEW_SHARES[1] * (after - before), first, rising)
    if last <= first:
        raise measure.MeasureError("the step has no time between 20% and 80%")
    return (SLEW_SHARES[1] - SLEW_SHARES[0]) * abs(after - before) / (last - first)


def endpoint_errors(volts):
    """INL of every code by the endpoint fit, NaN where a sparse sweep has no code; indexed by code."""
    errors = np.full(measure.CODES, np.nan)
    errors[measure.FIRST:measure.LAST + 1] = measure.endpoint_errors(volts)
    return errors


def sparse_inl(volts):
    return float(np.nanmax(np.abs(endpoint_errors(volts))))


def inl_agreement(model, transistors, codes):
    """Largest difference of two endpoint-fit INL curves over the codes given, in LSB, and both curves.

    Each code given must lie within 16 to 1008 and hold a value in both curves."""
    codes = list(codes)
    model_errors, transistor_errors = endpoint_errors(model), endpoint_errors(transistors)
    picked = np.concatenate([model_errors[codes], transistor_errors[codes]])
    if not codes or not np.all(np.isfinite(picked)):
        raise measure.MeasureError("the INL curves lack a code that the agreement compares")
    return float(np.max(np.abs(model_errors[codes] - transistor_errors[codes]))), model_errors, transistor_errors


def unit_sigma(currents):
    """Relative sigma of the units' resistance from their currents at one voltage."""
    currents = np.asarray(currents, dtype=float)
    if currents.size < 2 or np.any(currents <= 0):
        raise measure.MeasureError("the mismatch run needs at least two units with current")
    resistances = 1 / currents
    return float(np.std(resistances, ddof=1) / np.mean(resistances))


def yield_pct(values, limit):
    """Share of values at or below limit."""
    values = np.asarray(values, dtype=float)
    if not values.size or not np.all(np.isfinite(values)):
        raise measure.MeasureError("no finite values to count")
    return 100.0 * float(np.count_nonzero(values <= limit)) / values.size


def worst_step(currents):
    """Largest change of a static current over every transition between two codes: (amps, lower code, higher code)."""
    currents = np.asarray(currents, dtype=float)
    low, high = int(np.argmin(currents)), int(np.argmax(currents))
    return float(currents[high] - currents[low]), min(low, high), max(low, high)


def worst_break(table, currents):
    """Largest departure of the current with the changing legs open from the settled current of either code.

    table holds rows of (first code, second code, current with the legs that differ open).
    Returns (amps, first, second).
    """
    table = np.asarray(table, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if table.ndim != 2 or table.shape[1] != 3 or not table.shape[0]:
        raise measure.MeasureError("the transition table is empty or not three columns")
    first = np.rint(table[:, 0]).astype(int)
    second = np.rint(table[:, 1]).astype(int)
    if first.min() < 0 or second.max() >= currents.size:
        raise measure.MeasureError("the transition table names a code outside the sweep")
    departure = np.maximum(np.abs(table[:, 2] - currents[first]), np.abs(table[:, 2] - currents[second]))
    worst = int(np.argmax(departure))
    return float(departure[worst]), int(first[worst]), int(second[worst])


# Model parameters

def parameter_block(scalars, ladder_units, aux_units, up, down):
    """One block of the model's parameter file, as 'name index value' lines ending with 'end 0 0'."""
    if len(ladder_units) != LADDER_UNITS or len(aux_units) != AUX_UNITS:
        raise measure.MeasureError("a parameter block needs every unit of both arrays")
    lines = [f"{name} 0 {value:.12e}" for name, value in scalars.items()]
    lines += [f"ladder_unit {index} {ohms:.12e}" for index, ohms in enumerate(ladder_units)]
    lines += [f"aux_unit {index} {ohms:.12e}" for index, ohms in enumerate(aux_units)]
    lines += [f"switch_up {units} {up[units]:.12e}" for units in SIZES]
    lines += [f"switch_down {units} {down[units]:.12e}" for units in SIZES]
    return lines + ["end 0 0"]


def write_parameters(path, blocks):
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    header = [f"* dac10 model parameters at {corner}, generated by benches/model.py from its block runs"]
    Path(path).write_text("\n".join(header + [line for block in blocks for line in block]) + "\n")


# Runs

class Clock:
    """CPU time of the child processes, by part."""

    def __init__(self):
        self.parts = []
        self.last = self.now()

    @staticmethod
    def now():
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        return usage.ru_utime + usage.ru_stime

    def lap(self, part):
        now = self.now()
        self.parts.append((part, now - self.last))
        self.last = now

    def report(self):
        for part, seconds in self.parts:
            print(f"model: CPU time of {part} {seconds:.1f} s")
        print(f"model: CPU time in all {sum(seconds for _, seconds in self.parts):.1f} s")


def block_runs(folder, rail):
    """Unit resistances, switch resistances and the buffer, each from its own short run at this corner."""
    print("model: block run of the arrays and the rail", flush=True)
    found = figures(dc.simulate(folder, "resistors", resistor_deck(rail)), ["ladder_a", "aux_a", "rail_v"])
    ladder_ohm = ladder_unit_ohm(found["ladder_a"])
    aux_ohm = aux_unit_ohm(found["aux_a"])
    rail_ohm = found["rail_v"] / RAIL_CURRENT
    if rail_ohm <= 0:
        raise measure.DeadCircuit(f"the rail reads {rail_ohm:.3g} ohm")

    # Bias the switches at the star points' voltages under the constant load
    load = constant_load() * measure.VREF / ladder_ohm
    vrefh, vrefl = measure.VREF - LINE_OHM * load, LINE_OHM * load
    print(f"model: block run of the switches at VREFH {vrefh:.4f} V and VREFL {vrefl * 1e3:.2f} mV", flush=True)
    dc.simulate(folder, "switches", switch_deck(folder, ladder_ohm, vrefh, vrefl))
    table = measure.read_columns(folder / "switch.txt", 1 + 2 * len(SIZES))
    if table.shape[0] != 2:
        raise measure.MeasureError(f"the switch sweep holds {table.shape[0]} points, not 2")
    up, down = {}, {}
    for index, units in enumerate(SIZES):
        step = leg_current(ladder_ohm, units)
        up[units] = switch_resistance(table[0, 1 + 2 * index], table[1, 1 + 2 * index], step, True)
        down[units] = switch_resistance(table[0, 2 + 2 * index], table[1, 2 + 2 * index], step, False)

    print("model: block runs of the buffer", flush=True)
    log = dc.simulate(folder, "transfer", transfer_deck(folder))
    loop = figures(log, ["loop_level", "ugf_hz"])
    check_level(loop["loop_level"], measure.level(LOOP_CODE), f"at code {LOOP_CODE}")
    table = measure.read_columns(folder / "transfer.txt", 3)
    if table.shape[0] != len(TRANSFER_CODES):
        raise measure.MeasureError(f"the transfer holds {table.shape[0]} levels, not {len(TRANSFER_CODES)}")
    offset, gain, residual = transfer_fit(table[:, 1], table[:, 2])

    dc.simulate(folder, "steps", steps_deck(folder))
    table = measure.read_columns(folder / "steps.txt", 2)
    times, volts = table[:, 0], table[:, 1]
    high = settled_at(times, volts, STEPS_FALL, measure.level(1008))
    low = settled_at(times, volts, STEPS_RISE, measure.level(16))
    settled_at(times, volts, STEPS_END, measure.level(1008))
    wake = crossing(times, volts, WAKE_SHARE * high, STEPS_RELEASE, True) - STEPS_RELEASE
    fall = slew_rate(times, volts, STEPS_FALL, high, low)
    rise = slew_rate(times, volts, STEPS_RISE, low, high)

    scalars = {
        "vref": measure.VREF, "line_ohm": LINE_OHM, "rail_ohm": rail_ohm,
        "load_ohm": LOAD_OHM, "load_farad": LOAD_FARAD,
        "buffer_offset": offset, "buffer_gain": gain, "buffer_ugf": loop["ugf_hz"],
        "slew_rise": rise, "slew_fall": fall, "wake_delay": wake,
    }
    blocks = {"scalars": scalars, "ladder_ohm": ladder_ohm, "aux_ohm": aux_ohm, "up": up, "down": down}

    # Print the block figures
    print(f"ladder_unit_ohm = {ladder_ohm:.2f}")
    print(f"aux_unit_ohm = {aux_ohm:.2f}")
    print(f"rail_ohm = {rail_ohm:.4f}")
    for units in SIZES:
        print(f"switch_up_{units}_ohm = {up[units]:.3f}")
        print(f"switch_down_{units}_ohm = {down[units]:.3f}")
    (on, on_units), (difference, difference_units) = switch_figures(up, down)
    print(f"model: worst switch on-resistance at {on_units} units, worst up-down difference at {difference_units} units, "
          "both scaled to 64 units")
    print(f"switch_on_ohm = {on:.3f}")
    print(f"switch_matching_ohm = {difference:.3f}")
    print(f"buffer_offset_mv = {offset * 1e3:.4f}")
    print(f"buffer_gain = {gain:.6f}")
    print(f"buffer_residual_lsb = {residual / measure.LSB:.4f}")
    print(f"buffer_ugf_mhz = {loop['ugf_hz'] / 1e6:.4f}")
    print(f"slew_rise_v_us = {rise / 1e6:.3f}")
    print(f"slew_fall_v_us = {fall / 1e6:.3f}")
    print(f"wake_delay_us = {wake * 1e6:.4f}")
    return blocks


def nominal_block(blocks):
    return parameter_block(blocks["scalars"], [blocks["ladder_ohm"]] * LADDER_UNITS, [blocks["aux_ohm"]] * AUX_UNITS,
                           blocks["up"], blocks["down"])


def compile_model(folder):
    program = folder / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-o", str(program), "-s", "dac10_model_bench",
                    "-l", str(dc.KIT_VERILOG / "primitives.v"), "-l", str(dc.KIT_VERILOG / "sky130_fd_sc_hd.v"),
                    *map(str, MODEL_SOURCES)],
                   check=True, stdout=subprocess.DEVNULL, stderr=subprocess.PIPE)
    return program


def run_model(folder, program, mode, parameters):
    """Run the model in one mode, and insist that it finished."""
    result = folder / f"model_{mode}.txt"
    done = subprocess.run(["vvp", "-n", str(program), f"+parameters={parameters}", f"+mode={mode}", f"+result={result}"],
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"model_{mode}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?m)FATAL|ERROR|error", log) or f"model: {mode} done" not in log:
        raise measure.MeasureError(f"the model's {mode} run failed, see {folder}/model_{mode}.log")
    return result


def model_sweeps(folder, program, parameters):
    """The model's output and VREFH line current over every code, compensated and uncompensated."""
    table = measure.read_columns(run_model(folder, program, "sweep", parameters), 6)
    found = {}
    for compensated, name in ((1, "compensated"), (0, "uncompensated")):
        rows = table[table[:, 0] == compensated]
        found[name] = (measure.by_code(rows[:, 1], rows[:, 3]), measure.by_code(rows[:, 1], rows[:, 4]))
    return found


def model_steps(folder, program, parameters):
    """The model's wake-up and the worst of its two full-scale settling times, in seconds."""
    table = measure.read_columns(run_model(folder, program, "steps", parameters), 2)
    times, volts = table[:, 0], table[:, 1]
    wake = measure.settling_time(times, volts, MODEL_RELEASE, MODEL_FALL, measure.level(1008))
    fall = measure.settling_time(times, volts, MODEL_FALL, MODEL_RISE, measure.level(16))
    rise = measure.settling_time(times, volts, MODEL_RISE, MODEL_END, measure.level(1008))
    return wake, measure.worst(fall, rise)


def report_model(found):
    volts, current = found["compensated"]
    volts_plain, current_plain = found["uncompensated"]
    measure.check_span(volts)
    measure.check_span(volts_plain)
    print(f"model: VREFH line current {current.min() * 1e6:.2f} to {current.max() * 1e6:.2f} uA compensated, "
          f"{current_plain.min() * 1e6:.2f} to {current_plain.max() * 1e6:.2f} uA uncompensated")
    print(f"model_inl_lsb = {measure.inl_lsb(volts):.4f}")
    print(f"model_dnl_lsb = {measure.dnl_lsb(volts):.4f}")
    print(f"model_inl_uncompensated_lsb = {measure.inl_lsb(volts_plain):.4f}")
    print(f"model_iref_pp_pct = {measure.peak_to_peak_pct(current, current_plain):.3f}")


def prepare(folder, clock):
    rail = float(os.environ.get("DAC10_RAIL_UM", "200"))
    blocks = block_runs(folder, rail)
    clock.lap("the block runs")
    parameters = folder / "model_parameters.txt"
    write_parameters(parameters, [nominal_block(blocks)])
    program = compile_model(folder)
    return rail, blocks, parameters, program


def params_bench(folder, clock):
    """The block runs alone, with the figures that the model takes."""
    block_runs(folder, float(os.environ.get("DAC10_RAIL_UM", "200")))
    clock.lap("the block runs")


def write_agreement(path, codes, model_errors, transistor_errors):
    rows = [f"{code} {model_errors[code]:.6f} {transistor_errors[code]:.6f}" for code in codes]
    Path(path).write_text("\n".join(rows) + "\n")


def agreement_bench(folder, clock):
    """Block runs, the model, and the connected transistor core at the same corner."""
    rail, _, parameters, program = prepare(folder, clock)
    print("model: sweeping the model over 1024 codes, compensated and uncompensated", flush=True)
    modelled = model_sweeps(folder, program, parameters)
    report_model(modelled)
    wake, settle = model_steps(folder, program, parameters)
    print(f"model: own wake-up {wake * 1e6:.3f} us and full-scale settling {settle * 1e6:.3f} us, which no row judges")
    clock.lap("the model")

    print("model: reading the logic's truth table", flush=True)
    aux_codes = dc.truth_table(folder)
    print(f"model: sweeping the connected core over 1024 codes compensated and {len(SPARSE_CODES)} uncompensated", flush=True)
    simulated = dc.sweep(folder, aux_codes, rail, [("compensated", True), ("uncompensated", False, dc.SPARSE_STEPS)])
    clock.lap("the connected sweep")

    transistors = simulated["compensated"][0]
    transistors_plain = simulated["uncompensated"][0]
    measure.check_span(transistors)
    measure.check_span(transistors_plain)
    print(f"model: transistor INL {measure.inl_lsb(transistors):.4f} LSB compensated, "
          f"{sparse_inl(transistors_plain):.4f} LSB uncompensated on {len(SPARSE_CODES)} codes")
    difference = np.nanmax(np.abs(modelled["compensated"][1] - simulated["compensated"][1]))
    print(f"model: VREFH line current within {difference * 1e9:.1f} nA of the transistors' compensated")

    # Write both curves for the datasheet
    compensated = inl_agreement(modelled["compensated"][0], transistors, range(measure.FIRST, measure.LAST + 1))
    uncompensated = inl_agreement(modelled["uncompensated"][0], transistors_plain, FITTED_SPARSE_CODES)
    write_agreement(folder / "agreement.txt", range(measure.FIRST, measure.LAST + 1), *compensated[1:])
    write_agreement(folder / "agreement_uncompensated.txt", FITTED_SPARSE_CODES, *uncompensated[1:])
    print(f"inl_agree_lsb = {compensated[0]:.4f}")
    print(f"inl_agree_uncompensated_lsb = {uncompensated[0]:.4f}")


def mismatch_bench(folder, clock):
    """INL and DNL of the model over resistor draws, with the unit's sigma from the kit's mismatch model."""
    seed = os.environ.get("SIGNOFF_SEED")
    if not seed:
        raise measure.MeasureError("the mismatch record needs a sampled run (signoff sim --samples 2 or more)")
    print(f"model: block run of {SIGMA_UNITS} units under the kit's mismatch model", flush=True)
    dc.simulate(folder, "sigma", sigma_deck(folder))
    table = measure.read_columns(folder / "sigma.txt", 2 * SIGMA_UNITS)
    sigma = unit_sigma(table[0, 1::2])
    print(f"unit_sigma_pct = {sigma * 100:.4f}")
    _, blocks, _, program = prepare(folder, clock)

    # Draw every unit of both arrays, one parameter block a draw, from a seed fixed by the sample
    generator = np.random.default_rng(int(seed))
    draws = []
    for _ in range(DRAWS):
        ladder = blocks["ladder_ohm"] * (1 + sigma * generator.standard_normal(LADDER_UNITS))
        aux = blocks["aux_ohm"] * (1 + sigma * generator.standard_normal(AUX_UNITS))
        draws.append(parameter_block(blocks["scalars"], ladder, aux, blocks["up"], blocks["down"]))
    parameters = folder / "model_draw_parameters.txt"
    write_parameters(parameters, draws)
    print(f"model: sweeping {DRAWS} draws of the model with numpy seed {seed}", flush=True)
    table = measure.read_columns(run_model(folder, program, "draws", parameters), 3)
    if table.shape[0] != DRAWS * measure.CODES:
        raise measure.MeasureError(f"the model swept {table.shape[0]} codes, not {DRAWS} draws of {measure.CODES}")
    inl, dnl = np.empty(DRAWS), np.empty(DRAWS)
    for draw in range(DRAWS):
        rows = table[draw * measure.CODES:(draw + 1) * measure.CODES]
        if np.any(rows[:, 0] != draw):
            raise measure.MeasureError(f"draw {draw} is out of order in the model's table")
        volts = measure.by_code(rows[:, 1], rows[:, 2])
        measure.check_span(volts)
        inl[draw], dnl[draw] = measure.inl_lsb(volts), measure.dnl_lsb(volts)
    clock.lap("the model draws")
    print(f"draws = {DRAWS}")
    print(f"inl_worst_lsb = {inl.max():.4f}")
    print(f"dnl_worst_lsb = {dnl.max():.4f}")
    print(f"inl_median_lsb = {np.median(inl):.4f}")
    print(f"dnl_median_lsb = {np.median(dnl):.4f}")
    print(f"inl_yield_pct = {yield_pct(inl, INL_LIMIT):.2f}")
    print(f"dnl_yield_pct = {yield_pct(dnl, DNL_LIMIT):.2f}")
    print(f"yield_pct = {yield_pct(np.maximum(inl / INL_LIMIT, dnl / DNL_LIMIT), 1.0):.2f}")


def iref_bench(folder, clock):
    """The VREFH line current of the model across every transition between two codes."""
    _, _, parameters, program = prepare(folder, clock)
    found = model_sweeps(folder, program, parameters)
    report_model(found)
    current, current_plain = found["compensated"][1], found["uncompensated"][1]
    span = float(np.ptp(current_plain))
    print("model: opening the legs that differ, for every pair of codes", flush=True)
    table = measure.read_columns(run_model(folder, program, "transitions", parameters), 3)
    pairs = measure.CODES * (measure.CODES - 1) // 2
    if table.shape[0] != pairs:
        raise measure.MeasureError(f"the model wrote {table.shape[0]} transitions, not {pairs}")
    clock.lap("the model")
    step, low, high = worst_step(current)
    departure, first, second = worst_break(table, current)
    print(f"model: worst static step between codes {low} and {high}, worst break between codes {first} and {second}")
    print(f"iref_step_ua = {step * 1e6:.4f}")
    print(f"iref_step_pct = {100 * step / span:.3f}")
    print(f"iref_break_ua = {departure * 1e6:.4f}")
    print(f"iref_break_pct = {100 * departure / span:.3f}")


BENCHES = {"agreement": agreement_bench, "params": params_bench, "mismatch": mismatch_bench, "iref": iref_bench}


def main():
    name = sys.argv[1] if len(sys.argv) > 1 else "agreement"
    if name not in BENCHES:
        raise measure.MeasureError(f"no bench {name}; choose from {', '.join(BENCHES)}")
    folder = Path(dc.environment("SIGNOFF_DIR"))
    clock = Clock()
    try:
        BENCHES[name](folder, clock)
    finally:
        clock.report()


if __name__ == "__main__":
    try:
        measure.run(main, "model")
    except subprocess.CalledProcessError as error:
        sys.exit(f"model: error: {error}")
