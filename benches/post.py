#!/usr/bin/env python3
# dac10 transient bench figures

import os
import sys
from pathlib import Path

import numpy as np

import measure
import stimulus

SAMPLE_WINDOW = (2.30e-6, 2.45e-6)
SETTLE_LIMIT = 2e-6
WAKE_LIMIT = 5e-6
STARTUP_LIMIT = 2e-6
STARTUP_BAND = 0.05
STARTUP_TOLERANCE = 0.30
RAMP_THRESHOLD = 4.5
PD_RELEASE = 10e-6
HOLD_ASSERTED_AT = 2.0
HOLD_LOW = 0.1

BIAS_DESIGN = 10e-6

CHARGE_WINDOW = 0.5e-6
CHARGE_SETTLED = (0.7e-6, 0.95e-6)
LINE_LOAD = 1.771 * measure.VREF / 40e3
LINE_TOLERANCE = 0.30
AUX_LEGS = 6
AUX_TOTAL = 63 / 32 * measure.VREF / 40e3

SEQUENCE_SHIFTERS = 21
SEQUENCE_COLUMNS = 6 + 2 * SEQUENCE_SHIFTERS
# Average each level over its last 5 us, which starts 15 us after VDDA's ramp
# and at least 5 us after each VCCD edge or ramp. The hold's nanoampere nodes
# are still settling after VDDA's ramp, and VDDA's current falls from 0.27 uA
# to 0.13 uA over the first 5 us at tt. The VCCD edges move it by a few
# nanoamperes only.
SEQUENCE_WINDOW = 5e-6
SEQUENCE_OUT_WINDOW = (3.5e-6, 4.5e-6)


def waveform(name, columns=2):
    table = measure.read_columns(Path(os.environ.get("SIGNOFF_DIR", ".")) / name, columns)
    return table[:, 0], table[:, 1:]


def tran():
    times, values = waveform("tran_out.txt")
    volts = values[:, 0]
    codes, settled = [], []
    for time, code in stimulus.tran_updates():
        inside = (times >= time + SAMPLE_WINDOW[0]) & (times <= time + SAMPLE_WINDOW[1])
        if not inside.any():
            raise measure.MeasureError(f"no samples of code {code} at {time * 1e6:.2f} us")
        value = float(volts[inside].mean())
        if abs(value - measure.level(code)) > measure.FINAL_TOLERANCE:
            raise measure.DeadCircuit(f"code {code} settled at {value:.4f} V, not within 20 mV of {measure.level(code):.4f} V")
        codes.append(code)
        settled.append(value)
    errors = measure.settled_errors(codes, settled)
    worst = int(np.argmax(np.abs(errors)))
    print(f"tran: {len(codes)} codes, worst error {errors[worst]:+.3f} LSB at code {codes[worst]}")
    print(f"error_lsb = {float(np.max(np.abs(errors))):.4f}")


def steps(times, volts, updates, pairs):
    """Settling time of each update whose code follows the one before it as pairs asks."""
    found = {}
    for index in range(1, len(updates)):
        (_, before), (time, code) = updates[index - 1], updates[index]
        if (before, code) in pairs:
            found[(before, code)] = measure.settling_time(times, volts, time, time + 2 * SETTLE_LIMIT, measure.level(code))
    return found


def settle():
    times, values = waveform("settle_out.txt")
    found = steps(times, values[:, 0], stimulus.settle_updates(), {(16, 1008), (1008, 16), (0, 1023), (1023, 0)})
    for (before, code), time in sorted(found.items()):
        print(f"settle: code {before} to {code} in {time * 1e6:.3f} us")
    print(f"time_up_us = {found[(16, 1008)] * 1e6:.4f}")
    print(f"time_down_us = {found[(1008, 16)] * 1e6:.4f}")
    print(f"time_us = {measure.worst(found[(16, 1008)], found[(1008, 16)]) * 1e6:.4f}")
    print(f"time_full_us = {measure.worst(found[(0, 1023)], found[(1023, 0)]) * 1e6:.4f}")


def wake():
    times, values = waveform("wake_out.txt")
    found = {}
    for release, (_, code) in zip(stimulus.wake_releases(), stimulus.wake_updates()):
        found[code] = measure.settling_time(times, values[:, 0], release, release + 2 * WAKE_LIMIT, measure.level(code))
        print(f"wake: code {code} in {found[code] * 1e6:.3f} us")
    print(f"time_us = {found[1008] * 1e6:.4f}")
    print(f"time_low_us = {measure.worst(found[16], found[0]) * 1e6:.4f}")


def startup_time(times, current, start, design):
    """Start-up of the bias current from start, against the final value at the end of the run."""
    final = float(current[-1])
    if abs(final - design) > STARTUP_TOLERANCE * design:
        raise measure.DeadCircuit(f"bias current ends at {final * 1e6:.2f} uA, not within 30% of {design * 1e6:.1f} uA")
    return measure.settling_time(times, current, start, times[-1], final, STARTUP_BAND * final, STARTUP_TOLERANCE * design)


def line_peak(times, current, start, end):
    """Largest current in either direction from start to end."""
    times = np.asarray(times, dtype=float)
    current = np.asarray(current, dtype=float)
    inside = (times >= start) & (times <= end)
    if times.size < 2 or np.count_nonzero(inside) < 2:
        raise measure.MeasureError(f"no samples from {start * 1e6:.2f} to {end * 1e6:.2f} us")
    return float(np.max(np.abs(current[inside])))


def startup():
    found = {}
    for name in ("release", "ramp10u", "ramp1m"):
        times, values = waveform(f"startup_{name}.txt", 3)
        supply, current = values[:, 0], values[:, 1]
        if name == "release":
            start = PD_RELEASE
        else:
            threshold = min(RAMP_THRESHOLD, float(supply[-1])) - 1e-3
            above = np.nonzero(supply >= threshold)[0]
            if not above.size:
                raise measure.MeasureError(f"VDDA never reaches {threshold:.3f} V in {name}")
            start = float(times[above[0]])
        if times[-1] - start < 2 * STARTUP_LIMIT:
            raise measure.MeasureError(f"{name} ends {(times[-1] - start) * 1e6:.2f} us after its start, short of twice the limit")
        found[name] = startup_time(times, current, start, BIAS_DESIGN)
        print(f"startup: {name} in {found[name] * 1e6:.3f} us, bias {current[-1] * 1e6:.2f} uA")
    print(f"time_us = {measure.worst(*found.values()) * 1e6:.4f}")


def check_line_load(level, where):
    """A settled line must carry the constant load, or the legs are parked or dead."""
    if abs(level - LINE_LOAD) > LINE_TOLERANCE * LINE_LOAD:
        raise measure.DeadCircuit(f"{where} carries {level * 1e6:.1f} uA, not within 30% of the constant load of {LINE_LOAD * 1e6:.1f} uA")


def hold_alive(times, supply, hold, current, name, ramp_end, rest_end, loaded):
    """The hold must be asserted at 2 V on a rising ramp and released at its top, where the reference carries its load."""
    crossing = np.nonzero((times <= ramp_end) & (supply >= HOLD_ASSERTED_AT))[0]
    if not crossing.size:
        raise measure.MeasureError(f"VDDA never reaches {HOLD_ASSERTED_AT} V in {name}")
    at = crossing[0]
    if hold[at] < 0.5 * supply[at]:
        raise measure.DeadCircuit(f"the hold is not asserted at {supply[at]:.2f} V of VDDA in {name}")
    end = int(np.nonzero(times <= rest_end)[0][-1])
    if hold[end] > HOLD_LOW:
        raise measure.DeadCircuit(f"the hold is still at {hold[end]:.2f} V at the top of {name}")
    if loaded:
        check_line_load(-current[end], f"VREFH at the top of {name}")


def release_level(times, supply, hold, start, end):
    """VDDA at which the hold first falls below half of VDDA, after VDDA has passed 2 V, from start to end."""
    times = np.asarray(times, dtype=float)
    supply = np.asarray(supply, dtype=float)
    hold = np.asarray(hold, dtype=float)
    inside = np.nonzero((times >= start) & (times <= end))[0]
    if inside.size < 2:
        raise measure.MeasureError(f"no samples from {start * 1e6:.2f} to {end * 1e6:.2f} us")
    armed = inside[supply[inside] >= HOLD_ASSERTED_AT]
    if not armed.size:
        raise measure.MeasureError(f"VDDA never reaches {HOLD_ASSERTED_AT} V from {start * 1e6:.2f} to {end * 1e6:.2f} us")
    if hold[armed[0]] < 0.5 * supply[armed[0]]:
        raise measure.DeadCircuit(f"the hold is not asserted at {supply[armed[0]]:.2f} V of VDDA")
    released = armed[hold[armed] < 0.5 * supply[armed]]
    if not released.size:
        raise measure.DeadCircuit(f"the hold never releases up to {supply[armed[-1]]:.2f} V of VDDA")
    after = released[0]
    before = after - 1
    # Interpolate the crossing of hold through half of VDDA
    margin_before = hold[before] - 0.5 * supply[before]
    margin_after = hold[after] - 0.5 * supply[after]
    fraction = margin_before / (margin_before - margin_after)
    return float(supply[before] + fraction * (supply[after] - supply[before]))


def hold():
    peaks, release = [], None
    for run in ("pd_low", "pd_high"):
        times, values = waveform(f"hold_{run}.txt", 5)
        supply, held, high, low = values.T
        for name, start, ramp_end, rest_end in stimulus.hold_segments():
            if times[-1] < rest_end - 1e-9:
                raise measure.MeasureError(f"the run with {run.replace('_', ' ')} ends before {name} does")
            if name.startswith("rise"):
                hold_alive(times, supply, held, high, name, ramp_end, rest_end, run == "pd_low")
            if run == "pd_low" and name == "rise_1ms":
                release = release_level(times, supply, held, start, ramp_end)
            peak_high, peak_low = line_peak(times, high, start, rest_end), line_peak(times, low, start, rest_end)
            print(f"hold: {name} with {run.replace('_', ' ')}: peak {peak_high * 1e3:.3f} mA in VREFH "
                  f"and {peak_low * 1e3:.3f} mA in VREFL")
            peaks += [peak_high, peak_low]
    print(f"peak_ma = {measure.worst(*peaks) * 1e3:.4f}")
    print(f"release_v = {measure.worst(release):.4f}")


def charge():
    times, values = waveform("charge_lines.txt", 3)
    lines = {"VREFH": -values[:, 0], "VREFL": values[:, 1]}
    worst_charge, worst_peak = 0.0, 0.0
    for time, before, code in stimulus.charge_events():
        found = {}
        for name, current in lines.items():
            settled = (time + CHARGE_SETTLED[0], time + CHARGE_SETTLED[1])
            found[name] = measure.line_transient(times, current, time, CHARGE_WINDOW, settled)
            check_line_load(found[name][2], f"{name} after {before} to {code}")
        charge_h, peak_h, _ = found["VREFH"]
        peak_l = found["VREFL"][1]
        print(f"charge: {before} to {code}: {charge_h * 1e12:+.2f} pC from VREFH, "
              f"peak {peak_h * 1e3:.3f} mA in VREFH and {peak_l * 1e3:.3f} mA in VREFL")
        worst_charge = max(worst_charge, abs(charge_h))
        worst_peak = max(worst_peak, peak_h, peak_l)
    print(f"charge_pc = {worst_charge * 1e12:.3f}")
    print(f"peak_ma = {worst_peak * 1e3:.4f}")


def ladder_network():
    codes, values = waveform("ladder_out.txt")
    volts = measure.by_code(codes, values[:, 0])
    span = measure.check_span(volts)
    print(f"span_v = {span:.6f}")
    print(f"inl_lsb = {measure.inl_lsb(volts):.6g}")
    print(f"dnl_lsb = {measure.dnl_lsb(volts):.6g}")


def aux_legs():
    legs, values = waveform("aux_legs.txt")
    if legs.size != AUX_LEGS:
        raise measure.MeasureError(f"{legs.size} leg currents, expected {AUX_LEGS}")
    currents = values[:, 0]
    total = float(np.sum(currents))
    for leg, current in enumerate(currents):
        print(f"i{leg}_ua = {current * 1e6:.4f}")
    print(f"total_ua = {total * 1e6:.4f}")
    if abs(total - AUX_TOTAL) > LINE_TOLERANCE * AUX_TOTAL:
        raise measure.DeadCircuit(f"the legs draw {total * 1e6:.1f} uA, not within {LINE_TOLERANCE:.0%} of {AUX_TOTAL * 1e6:.1f} uA")
    errors = measure.ratio_errors_pct(currents)
    print(f"ratio_error_pct = {float(np.max(np.abs(errors))):.6g}")


def settled_level(times, values, start, end):
    """Time average of a waveform from start to end."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.size < 2 or np.any(np.diff(times) <= 0):
        raise measure.MeasureError("the waveform is empty or out of order")
    if end <= start or times[0] > start or times[-1] < end:
        raise measure.MeasureError(f"the waveform covers {times[0]:.3g} to {times[-1]:.3g} s, not {start:.3g} to {end:.3g} s")
    inside = (times > start) & (times < end)
    grid = np.concatenate(([start], times[inside], [end]))
    return float(np.trapezoid(np.interp(grid, times, values), grid) / (end - start))


def band_excursion(times, current, start, end, before, after):
    """Largest distance of a current from the band between its settled levels before and after, from start to end."""
    times = np.asarray(times, dtype=float)
    current = np.asarray(current, dtype=float)
    inside = (times >= start) & (times <= end)
    if times.size < 2 or np.count_nonzero(inside) < 2:
        raise measure.MeasureError(f"no samples from {start * 1e6:.2f} to {end * 1e6:.2f} us")
    low, high = min(before, after), max(before, after)
    values = current[inside]
    return float(max(np.max(values - high), np.max(low - values), 0.0))


def rail_distance_pct(levels, supply):
    """Distance of each level from the nearer rail, in percent of the supply."""
    levels = np.asarray(levels, dtype=float)
    if supply <= 0:
        raise measure.MeasureError(f"the supply is at {supply:.3f} V")
    return 100.0 * np.minimum(np.abs(levels), np.abs(supply - levels)) / supply


def sequence():
    times, values = waveform("sequence_out.txt", SEQUENCE_COLUMNS + 1)
    vccd, supply = values[:, 0], values[:, 1]
    # Each source's current is negative while it delivers
    drawn = -(values[:, 2] + values[:, 3])
    lines = {"VREFH": -values[:, 3], "VREFL": values[:, 4]}
    out, shifters = values[:, 5], values[:, 6:]
    if times[-1] < stimulus.sequence_end() - 1e-9:
        raise measure.MeasureError(f"the run ends at {times[-1] * 1e6:.2f} us, before the update has settled")

    # Check the update after reset first, or the circuit is dead
    update, code = stimulus.sequence_update()
    final = settled_level(times, out, update + SEQUENCE_OUT_WINDOW[0], update + SEQUENCE_OUT_WINDOW[1])
    if abs(final - measure.level(code)) > measure.FINAL_TOLERANCE:
        raise measure.DeadCircuit(f"code {code} settled at {final:.4f} V after reset, not within 20 mV of {measure.level(code):.4f} V")
    release = stimulus.sequence_release()
    reset_line = settled_level(times, lines["VREFH"], release - SEQUENCE_WINDOW, release)
    check_line_load(reset_line, "VREFH after reset")

    # Average VDDA and VREFH current at every low VCCD level, and at 0 V again after the fall
    windows = [(level, end - SEQUENCE_WINDOW, end) for level, _, end in stimulus.sequence_levels()]
    _, _, _, fall_end, _, _ = stimulus.sequence_ramps()[1]
    windows.append((0.0, fall_end - SEQUENCE_WINDOW, fall_end))
    absent = []
    for level, start, end in windows:
        absent.append(settled_level(times, drawn, start, end))
        print(f"sequence: VCCD at {level:.2f} V: {absent[-1] * 1e6:.3f} uA from VDDA and VREFH, "
              f"VCCD read {settled_level(times, vccd, start, end):.3f} V")

    # Peak line current on each ramp, outside its settled levels
    peaks = []
    for name, start, ramp_end, rest_end, _, _ in stimulus.sequence_ramps():
        for line, current in lines.items():
            before = settled_level(times, current, start - SEQUENCE_WINDOW, start)
            after = settled_level(times, current, rest_end - SEQUENCE_WINDOW, rest_end)
            peaks.append(band_excursion(times, current, start, rest_end, before, after))
            print(f"sequence: ramp {name.replace('_', ' ')}: {line} from {before * 1e6:.1f} to {after * 1e6:.1f} uA, "
                  f"peak {peaks[-1] * 1e3:.4f} mA outside")

    # Report where PD5 and the shifters sit with VCCD at 0 V
    _, start, end = windows[0]
    top = settled_level(times, supply, start, end)
    latched = [settled_level(times, shifters[:, index], start, end) for index in range(shifters.shape[1])]
    print(f"sequence: with VCCD at 0 V, PD5 at {latched[0]:.3f} V and PD5B at {latched[1]:.3f} V of {top:.3f} V")

    print(f"absent_ua = {measure.worst(*absent) * 1e6:.4f}")
    print(f"ramp_peak_ma = {measure.worst(*peaks) * 1e3:.4f}")
    print(f"reset_line_ua = {reset_line * 1e6:.3f}")
    print(f"pd5_absent_v = {latched[0]:.4f}")
    print(f"shifter_rail_pct = {float(np.max(rail_distance_pct(latched, top))):.4f}")


if __name__ == "__main__":
    benches = {"tran": tran, "settle": settle, "wake": wake, "startup": startup, "hold": hold, "charge": charge,
               "ladder_network": ladder_network, "aux_legs": aux_legs, "sequence": sequence}
    if len(sys.argv) != 2 or sys.argv[1] not in benches:
        sys.exit(f"usage: post.py {'|'.join(benches)}")
    measure.run(benches[sys.argv[1]], sys.argv[1])
