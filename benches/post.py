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
PD_RELEASE = 2e-6

BIAS_DESIGN = 10e-6


def waveform(name, columns=2):
    table = measure.read_columns(Path(os.environ.get("SIGNOFF_DIR", ".")) / name, columns)
    return table[:, 0], table[:, 1:]


def level(code):
    return measure.VREF * code / measure.CODES


def tran():
    times, values = waveform("tran_out.txt")
    volts = values[:, 0]
    codes, settled = [], []
    for time, code in stimulus.tran_updates():
        inside = (times >= time + SAMPLE_WINDOW[0]) & (times <= time + SAMPLE_WINDOW[1])
        if not inside.any():
            raise measure.MeasureError(f"no samples of code {code} at {time * 1e6:.2f} us")
        value = float(volts[inside].mean())
        if abs(value - level(code)) > measure.FINAL_TOLERANCE:
            raise measure.DeadCircuit(f"code {code} settled at {value:.4f} V, not within 20 mV of {level(code):.4f} V")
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
            found[(before, code)] = measure.settling_time(times, volts, time, time + 2 * SETTLE_LIMIT, level(code))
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
        found[code] = measure.settling_time(times, values[:, 0], release, release + 2 * WAKE_LIMIT, level(code))
        print(f"wake: code {code} in {found[code] * 1e6:.3f} us")
    print(f"time_us = {found[1008] * 1e6:.4f}")
    print(f"time_low_us = {measure.worst(found[16], found[0]) * 1e6:.4f}")


def startup_time(times, current, start, design):
    """Start-up of the bias current from start, against the final value at the end of the run."""
    final = float(current[-1])
    if abs(final - design) > STARTUP_TOLERANCE * design:
        raise measure.DeadCircuit(f"bias current ends at {final * 1e6:.2f} uA, not within 30% of {design * 1e6:.1f} uA")
    return measure.settling_time(times, current, start, times[-1], final, STARTUP_BAND * final, STARTUP_TOLERANCE * design)


def startup():
    found = {}
    for name in ("release", "ramp10u", "ramp1m"):
        times, values = waveform(f"startup_{name}.txt", 4)
        supply, current, reference = values[:, 0], values[:, 1], -values[:, 2]
        if name == "release":
            start = PD_RELEASE
        else:
            threshold = min(RAMP_THRESHOLD, float(supply[-1])) - 1e-3
            above = np.nonzero(supply >= threshold)[0]
            if not above.size:
                raise measure.MeasureError(f"VDDA never reaches {threshold:.3f} V in {name}")
            start = float(times[above[0]])
            print(f"startup: {name} peak VREFH current {reference.max() * 1e3:.3f} mA")
        if times[-1] - start < 2 * STARTUP_LIMIT:
            raise measure.MeasureError(f"{name} ends {(times[-1] - start) * 1e6:.2f} us after its start, short of twice the limit")
        found[name] = startup_time(times, current, start, BIAS_DESIGN)
        print(f"startup: {name} in {found[name] * 1e6:.3f} us, bias {current[-1] * 1e6:.2f} uA")
    print(f"time_us = {measure.worst(*found.values()) * 1e6:.4f}")


if __name__ == "__main__":
    benches = {"tran": tran, "settle": settle, "wake": wake, "startup": startup}
    if len(sys.argv) != 2 or sys.argv[1] not in benches:
        sys.exit(f"usage: post.py {'|'.join(benches)}")
    measure.run(benches[sys.argv[1]], sys.argv[1])
