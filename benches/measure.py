# dac10 measurements

import math
import sys
from pathlib import Path

import numpy as np

VREF = 2.5
CODES = 1024
LSB = VREF / CODES
FIRST = 16
LAST = 1008
SPAN = VREF * (LAST - FIRST) / CODES
SPAN_TOLERANCE = 0.02
FINAL_TOLERANCE = 0.020


class MeasureError(Exception):
    """The input cannot be read or measured, so the bench itself has failed."""


class DeadCircuit(MeasureError):
    """The circuit did not do what is measured, so the figure is left out and its row fails."""


def level(code):
    """Ideal output voltage of a code."""
    return VREF * code / CODES


def read_columns(path, columns):
    """Read a whitespace table of numbers, as ngspice's wrdata writes it."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}") from None
        if len(values) != columns:
            raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {columns}")
        if not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    if not rows:
        raise MeasureError(f"{path}: no data")
    return np.array(rows)


def by_code(codes, values):
    """Order values by code, and insist on every code from 0 to 1023 exactly once."""
    codes = np.rint(np.asarray(codes)).astype(int)
    if sorted(codes.tolist()) != list(range(CODES)):
        raise MeasureError(f"the sweep holds {len(codes)} codes, not each of 0 to {CODES - 1} once")
    ordered = np.empty(CODES)
    ordered[codes] = values
    return ordered


def by_some_codes(codes, values):
    """Order values by code, with NaN at every code left out; no code may come twice."""
    codes = np.rint(np.asarray(codes)).astype(int)
    if codes.size != np.unique(codes).size or codes.min() < 0 or codes.max() >= CODES:
        raise MeasureError("the sweep holds a code twice or a code outside 0 to 1023")
    ordered = np.full(CODES, np.nan)
    ordered[codes] = values
    return ordered


def check_span(volts, first=FIRST, last=LAST):
    """A dead or parked macro has no span, so it gets no figure."""
    span = volts[last] - volts[first]
    if abs(span - SPAN) > SPAN_TOLERANCE * SPAN:
        raise DeadCircuit(f"span V({last}) - V({first}) is {span:.4f} V, not within {SPAN_TOLERANCE:.0%} of {SPAN:.4f} V")
    return span


def endpoint_errors(volts, first=FIRST, last=LAST):
    """Error of each code from first to last against the line through both ends, in LSB of that line."""
    volts = np.asarray(volts, dtype=float)
    step = (volts[last] - volts[first]) / (last - first)
    if step <= 0:
        raise DeadCircuit("the output does not rise from the first code to the last")
    codes = np.arange(first, last + 1)
    return (volts[first:last + 1] - (volts[first] + (codes - first) * step)) / step


def inl_lsb(volts, first=FIRST, last=LAST):
    return float(np.max(np.abs(endpoint_errors(volts, first, last))))


def dnl_lsb(volts, first=FIRST, last=LAST):
    return float(np.max(np.abs(dnl_steps(volts, first, last))))


def dnl_steps(volts, first=FIRST, last=LAST):
    """DNL of the step into each code from first + 1 to last."""
    return np.diff(endpoint_errors(volts, first, last))


def peak_to_peak_pct(compensated, uncompensated):
    """Compensated peak-to-peak as a share of the uncompensated span."""
    span = float(np.ptp(uncompensated))
    if span <= 0:
        raise DeadCircuit("the uncompensated current has no span")
    return 100.0 * float(np.ptp(compensated)) / span


def ratio_errors_pct(currents):
    """Error of each binary leg's current against its share of the total, in percent.

    Leg j weighs 2^j, so with n legs its share is 2^j / (2^n - 1) of the total.
    """
    currents = np.asarray(currents, dtype=float)
    if currents.ndim != 1 or currents.size < 2:
        raise MeasureError(f"{currents.size} leg currents, expected two or more")
    total = float(np.sum(currents))
    if total <= 0 or np.any(currents <= 0):
        raise DeadCircuit("a leg carries no current")
    weights = 2.0 ** np.arange(currents.size)
    return 100.0 * (currents * (2 ** currents.size - 1) / (weights * total) - 1)


def settling_time(times, values, start, end, expected, band=LSB / 2, tolerance=FINAL_TOLERANCE):
    """Time from start until the signal enters and stays within band of its value at end.

    That final value must lie within tolerance of expected, so a dead circuit gets no figure.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.size < 2 or np.any(np.diff(times) < 0):
        raise MeasureError("the waveform is empty or out of order")
    if times[0] > start or times[-1] < end:
        raise MeasureError(f"the waveform covers {times[0]:.3g} to {times[-1]:.3g} s, not {start:.3g} to {end:.3g} s")
    final = float(np.interp(end, times, values))
    if abs(final - expected) > tolerance:
        raise DeadCircuit(f"final value {final:.4f} is not within {tolerance:g} of {expected:.4f}")
    inside = (times >= start) & (times <= end)
    window_times, window_values = times[inside], values[inside]
    outside = np.abs(window_values - final) > band
    if not outside.any():
        return 0.0
    last = int(np.nonzero(outside)[0][-1])
    if last + 1 >= window_times.size:
        raise DeadCircuit("the signal is still outside its band at the end of the window")
    # Interpolate the last entry into the band
    before, after = window_values[last] - final, window_values[last + 1] - final
    edge = band if before > 0 else -band
    fraction = (edge - before) / (after - before)
    return float(window_times[last] + fraction * (window_times[last + 1] - window_times[last]) - start)


def settled_errors(codes, volts):
    """Error of each settled sample against the line through codes 16 and 1008 of the same run, in LSB."""
    codes = np.rint(np.asarray(codes)).astype(int)
    volts = np.asarray(volts, dtype=float)
    if codes.shape != volts.shape or not (codes == FIRST).any() or not (codes == LAST).any():
        raise MeasureError(f"the run visits no code {FIRST} or no code {LAST}")
    low, high = volts[codes == FIRST].mean(), volts[codes == LAST].mean()
    span = high - low
    if abs(span - SPAN) > SPAN_TOLERANCE * SPAN:
        raise DeadCircuit(f"span V({LAST}) - V({FIRST}) is {span:.4f} V, not within {SPAN_TOLERANCE:.0%} of {SPAN:.4f} V")
    step = span / (LAST - FIRST)
    return (volts - (low + (codes - FIRST) * step)) / step


def worst(*figures):
    """The largest of several figures, each of which must exist."""
    if not figures or any(figure is None or not math.isfinite(figure) for figure in figures):
        raise MeasureError("a figure is missing")
    return max(figures)


def run(main, name):
    """Run a bench's measurement: a dead circuit prints no figure, and an unreadable input is an error."""
    try:
        main()
    except DeadCircuit as error:
        print(f"{name}: no figure, the circuit failed: {error}")
    except MeasureError as error:
        print(f"{name}: error: {error}", file=sys.stderr)
        sys.exit(1)


def line_transient(times, current, start, window, settled):
    """Charge and peak of a line current over window from start, against its settled level.

    The settled level is the mean over the interval settled, after the transient has died out.
    Returns (charge in C, peak deviation in A, settled level in A).
    """
    times = np.asarray(times, dtype=float)
    current = np.asarray(current, dtype=float)
    if times.size < 2 or np.any(np.diff(times) <= 0):
        raise MeasureError("the waveform is empty or out of order")
    if times[0] > start or times[-1] < max(start + window, settled[1]):
        raise MeasureError(f"the waveform covers {times[0]:.3g} to {times[-1]:.3g} s, not the event at {start:.3g} s")
    late = (times >= settled[0]) & (times <= settled[1])
    if late.sum() < 2:
        raise MeasureError(f"no samples of the settled level after {start:.3g} s")
    level = float(np.trapezoid(current[late], times[late]) / (times[late][-1] - times[late][0]))
    end = start + window
    inside = (times > start) & (times < end)
    grid = np.concatenate(([start], times[inside], [end]))
    values = np.interp(grid, times, current) - level
    charge = float(np.trapezoid(values, grid))
    return charge, float(np.max(np.abs(values))), level
