#!/usr/bin/env python3
# dac10 pin stimulus for the transient benches

import random
import sys
from pathlib import Path

CLOCK_PERIOD = 50e-9
EDGE = 1e-9
SETUP = 25e-9
RESET_END = 100e-9
FIRST_UPDATE = 200e-9
TRAN_HOLD = 2.5e-6
TRAN_SEED = 1008
SETTLE_WINDOW = 4e-6
WAKE_WINDOW = 10e-6
WAKE_PARKED = 10e-6
WAKE_CODES = (1008, 16, 0)
SUPPLY_CODE = 512
SUPPLY_CYCLES = 10
SUPPLY_RUN_START = 100e-9
# VDDA's current falls with a time constant of about 0.7 us after PD rises, from 7 uA at
# 0.2 us to 0.9 uA at 1.6 us at fast_hot, so the power-down window starts 1.5 us after
# PD. The clock-gated logic costs almost no simulation time there.
SUPPLY_PD_DELAY = 1.5e-6
CHARGE_SPACING = 1e-6
CHARGE_CODES = (16, 1008, 16, 127, 128, 127, 255, 256, 255, 511, 512, 511, 0, 1023, 0, 512)
CHARGE_PARKED = 2e-6
HOLD_RAMPS = (("rise_1ms", 1e-3), ("fall_10us", 10e-6), ("rise_10us", 10e-6), ("fall_1ms", 1e-3))
HOLD_REST = 30e-6
SEQUENCE_VDDA_RISE = 10e-6
SEQUENCE_FIRST_LEVEL = 30e-6
SEQUENCE_LEVELS = (0.6, 1.0, 1.2)
SEQUENCE_EDGE = 1e-6
SEQUENCE_LEVEL_HOLD = 10e-6
SEQUENCE_RAMP = 40e-6
SEQUENCE_REST = 10e-6
SEQUENCE_CODE = 512
SEQUENCE_SETTLE = 5e-6


def tran_codes():
    """Both endpoints, every thermometer transition and major carry as consecutive codes, then random codes to 100."""
    codes = [16, 1008]
    for segment in range(8):
        base = 128 * segment
        codes += [base + 31, base + 32, base + 63, base + 64, base + 127, base + 128]
    codes = [code for code in codes if 16 <= code <= 1008]
    generator = random.Random(TRAN_SEED)
    while len(codes) < 100:
        codes.append(generator.randint(16, 1008))
    return codes


def tran_updates():
    return [(FIRST_UPDATE + index * TRAN_HOLD, code) for index, code in enumerate(tran_codes())]


def settle_updates():
    """Code 16, a step to 1008 and back, then the full-scale steps 0 to 1023 and back."""
    codes = [16, 1008, 16, 0, 1023, 0]
    return [(FIRST_UPDATE + index * SETTLE_WINDOW, code) for index, code in enumerate(codes)]


def clock_edges(updates, continuous_until=None):
    if continuous_until is not None:
        count = int((continuous_until - FIRST_UPDATE) / CLOCK_PERIOD)
        return [FIRST_UPDATE + index * CLOCK_PERIOD for index in range(count)]
    return [time + offset * CLOCK_PERIOD for time, _ in updates for offset in (0, 1)]


def pwl(points, level):
    """A source that steps between 0 and level with real edges; points are (time, 0 or 1)."""
    words, state = ["0", "0"], 0
    for time, value in points:
        if value != state:
            words += [f"{time:.6e}", f"{{{level}*{state}}}", f"{time + EDGE:.6e}", f"{{{level}*{value}}}"]
            state = value
    return "pwl(" + " ".join(words) + ")"


def clock_pwl(edges, level):
    words = ["0", "0"]
    for edge in edges:
        high = edge + CLOCK_PERIOD / 2
        words += [f"{edge:.6e}", "0", f"{edge + EDGE:.6e}", f"{{{level}}}", f"{high:.6e}", f"{{{level}}}", f"{high + EDGE:.6e}", "0"]
    return "pwl(" + " ".join(words) + ")"


def sources(updates, pd_points=(), continuous_until=None, level="vccd"):
    """Sources for D, CLK, RST_N and PD, each through 100 ohm, as an SoC's pin drivers would be."""
    lines = []
    for bit in range(10):
        points = [(time - SETUP, (code >> bit) & 1) for time, code in updates]
        lines += [f"vd{bit} d{bit}_drive 0 {pwl(points, level)}", f"rd{bit} d{bit}_drive d{bit} 100"]
    lines += [f"vclk clk_drive 0 {clock_pwl(clock_edges(updates, continuous_until), level)}", "rclk clk_drive clk 100"]
    lines += [f"vrst rst_n_drive 0 {pwl([(RESET_END, 1)], level)}", "rrst rst_n_drive rst_n 100"]
    lines += [f"vpd pd_drive 0 {pwl(list(pd_points), level)}", "rpd pd_drive pd 100"]
    return lines


def wake_cycle():
    return 100e-9 + WAKE_PARKED + WAKE_WINDOW + 100e-9


def wake_updates():
    """One transient for every code, because d_cosim runs only one: load it, park, then release."""
    return [(FIRST_UPDATE + index * wake_cycle(), code) for index, code in enumerate(WAKE_CODES)]


def wake_releases():
    return [time + 100e-9 + WAKE_PARKED for time, _ in wake_updates()]


def wake_pd_points():
    return [point for release in wake_releases() for point in ((release - WAKE_PARKED, 1), (release, 0))]


def charge_updates():
    """Full-scale steps and major carries in both directions, a code each microsecond."""
    return [(FIRST_UPDATE + index * CHARGE_SPACING, code) for index, code in enumerate(CHARGE_CODES)]


def charge_release():
    """PD is asserted a microsecond after the last update and released at that code."""
    return charge_updates()[-1][0] + CHARGE_SPACING + CHARGE_PARKED


def charge_events():
    """Each update that follows another, and the PD release, as (time, code before, code after)."""
    updates = charge_updates()
    events = [(time, before, code) for (_, before), (time, code) in zip(updates, updates[1:])]
    return events + [(charge_release(), "pd", updates[-1][1])]


def hold_segments():
    """Each VDDA ramp of the hold bench and the rest after it, as (name, start, end of ramp, end of rest)."""
    segments, start = [], 0.0
    for name, length in HOLD_RAMPS:
        segments.append((name, start, start + length, start + length + HOLD_REST))
        start += length + HOLD_REST
    return segments


def hold_supply():
    """VDDA from 0 V through every ramp of the hold bench, each followed by a rest at its final level."""
    words = ["0", "0"]
    for name, _, ramp_end, rest_end in hold_segments():
        level = "{vdd}" if name.startswith("rise") else "0"
        words += [f"{ramp_end:.9g}", level, f"{rest_end:.9g}", level]
    return [f"vdda vdda 0 pwl({' '.join(words)})"]


def supply_windows():
    """Power averaging window with the clock running, PD rise, and power-down averaging window, in seconds."""
    run_end = SUPPLY_RUN_START + SUPPLY_CYCLES * CLOCK_PERIOD
    parked_start = run_end + SUPPLY_PD_DELAY
    return (SUPPLY_RUN_START, run_end), run_end, (parked_start, parked_start + SUPPLY_CYCLES * CLOCK_PERIOD)


def supply_sources(level="vccd"):
    """Code 512 and RST_N high from the operating point on, the clock running throughout, then PD.

    The registers start at code 512 from the deck's initial conditions, so no reset or first update
    is needed, and every clock edge loads the code that they already hold."""
    _, pd_rise, (_, end) = supply_windows()
    lines = []
    for bit in range(10):
        lines += [f"vd{bit} d{bit}_drive 0 {{{level}*{(SUPPLY_CODE >> bit) & 1}}}", f"rd{bit} d{bit}_drive d{bit} 100"]
    edges = [CLOCK_PERIOD / 2 + index * CLOCK_PERIOD for index in range(int(end / CLOCK_PERIOD) + 1)]
    lines += [f"vclk clk_drive 0 {clock_pwl(edges, level)}", "rclk clk_drive clk 100"]
    lines += [f"vrst rst_n_drive 0 {{{level}}}", "rrst rst_n_drive rst_n 100"]
    lines += [f"vpd pd_drive 0 {pwl([(pd_rise, 1)], level)}", "rpd pd_drive pd 100"]
    return lines


def sequence_levels():
    """Each held VCCD level while VCCD is absent or low, as (level in V, start of its edge, end of the hold).

    The first level is 0 V from the start, while VDDA rises."""
    levels, start = [(0.0, 0.0, SEQUENCE_FIRST_LEVEL)], SEQUENCE_FIRST_LEVEL
    for level in SEQUENCE_LEVELS:
        end = start + SEQUENCE_EDGE + SEQUENCE_LEVEL_HOLD
        levels.append((level, start, end))
        start = end
    return levels


def sequence_ramps():
    """The slow VCCD ramps with RST_N low, as (name, start, end of ramp, end of rest, level before, level after)."""
    start, low = sequence_levels()[-1][2], SEQUENCE_LEVELS[-1]
    ramps = []
    for name, before, after in (("up", low, "vccd"), ("down", "vccd", 0.0), ("up_again", 0.0, "vccd")):
        ramps.append((name, start, start + SEQUENCE_RAMP, start + SEQUENCE_RAMP + SEQUENCE_REST, before, after))
        start += SEQUENCE_RAMP + SEQUENCE_REST
    return ramps


def sequence_release():
    """RST_N rises at the end of the last ramp's rest, and the update follows as in the other benches."""
    return sequence_ramps()[-1][3]


def sequence_update():
    return sequence_release() + FIRST_UPDATE, SEQUENCE_CODE


def sequence_end():
    return sequence_update()[0] + SEQUENCE_SETTLE


def sequence_supplies():
    """VDDA up with VCCD at 0 V, then every VCCD level and ramp."""
    vccd, previous = ["0", "0"], "0"
    for level, start, _ in sequence_levels()[1:]:
        vccd += [f"{start:.9g}", previous, f"{start + SEQUENCE_EDGE:.9g}", f"{level:g}"]
        previous = f"{level:g}"
    for _, start, ramp_end, _, _, after in sequence_ramps():
        level = "{vccd}" if after == "vccd" else f"{after:g}"
        vccd += [f"{start:.9g}", previous, f"{ramp_end:.9g}", level]
        previous = level
    return [f"vdda vdda 0 pwl(0 0 {SEQUENCE_VDDA_RISE:.9g} {{vdd}})", f"vccd vccd 0 pwl({' '.join(vccd)})"]


def sequence_sources():
    """D, CLK, RST_N and PD as 0 or 1 patterns, scaled by v(vccd) and driven through 100 ohm."""
    updates = [sequence_update()]
    lines = []
    pins = [(f"d{bit}", pwl([(time - SETUP, (code >> bit) & 1) for time, code in updates], "1")) for bit in range(10)]
    pins += [("clk", clock_pwl(clock_edges(updates), "1")), ("rst_n", pwl([(sequence_release(), 1)], "1")), ("pd", "0")]
    for pin, pattern in pins:
        lines += [f"v{pin}_pattern {pin}_pattern 0 {pattern}",
                  f"b{pin} {pin}_drive 0 v=v(vccd)*v({pin}_pattern)",
                  f"r{pin} {pin}_drive {pin} 100"]
    return sequence_supplies() + lines


def write(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    tran_end = tran_updates()[-1][0] + TRAN_HOLD
    files = {
        "tran.inc": sources(tran_updates()),
        "settle.inc": sources(settle_updates()),
        "supply.inc": supply_sources(),
    }
    files["wake.inc"] = sources(wake_updates(), wake_pd_points())
    files["charge.inc"] = sources(charge_updates(), [(charge_release() - CHARGE_PARKED, 1), (charge_release(), 0)])
    files["hold.inc"] = hold_supply()
    files["sequence.inc"] = sequence_sources()
    for name, lines in files.items():
        (folder / name).write_text(f"* generated by benches/stimulus.py\n" + "\n".join(lines) + "\n")
        print(f"stimulus: wrote {folder / name}")
    print(f"stimulus: tran visits {len(tran_codes())} codes and ends at {tran_end * 1e6:.1f} us")


if __name__ == "__main__":
    write(sys.argv[1] if len(sys.argv) > 1 else "build/stimulus")
