# Tests of the model bench's measurements and of the model itself

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import model  # noqa: E402

LSB = measure.LSB
CODES = np.arange(measure.CODES)
UNIT = 40e3


# Printed figures
def test_figures_are_read_by_name():
    log = "title\nladder_a = 1.25e-04\naux_a = 1.5e-4\nother = 3\n"
    assert model.figures(log, ["ladder_a", "aux_a"]) == {"ladder_a": 1.25e-4, "aux_a": 1.5e-4}


@pytest.mark.parametrize("log", ["ladder_a = 1e-4\n", "ladder_a = 1e-4\naux_a = x\n", "ladder_a = 1e-4\naux_a = nan\n",
                                 "ladder_a = 1e-4\naux_a = 1\naux_a = 2\n"])
def test_figures_refuse_a_missing_garbled_or_repeated_value(log):
    with pytest.raises(measure.MeasureError):
        model.figures(log, ["ladder_a", "aux_a"])


# Unit resistances
def test_ladder_unit_from_its_output_resistance():
    # R/4 from LOUT with VREF/2 across it
    assert model.ladder_unit_ohm((measure.VREF / 2) / (UNIT / 4)) == pytest.approx(UNIT, rel=1e-12)


def test_aux_unit_from_its_legs():
    current = sum(measure.VREF / (UNIT * 2 ** (5 - leg)) for leg in range(6))
    assert model.aux_unit_ohm(current) == pytest.approx(UNIT, rel=1e-12)


def test_unit_refuses_no_current():
    with pytest.raises(measure.DeadCircuit):
        model.ladder_unit_ohm(0.0)
    with pytest.raises(measure.DeadCircuit):
        model.aux_unit_ohm(-1e-6)


# Switch resistances
def test_switch_resistance_of_each_direction():
    current = 20e-6
    assert model.switch_resistance(2.4990, 2.4990 - 54 * current, current, up=True) == pytest.approx(54, rel=1e-9)
    assert model.switch_resistance(0.0055, 0.0055 + 54 * current, current, up=False) == pytest.approx(54, rel=1e-9)


def test_switch_resistance_refuses_the_wrong_sign():
    current = 20e-6
    with pytest.raises(measure.DeadCircuit):
        model.switch_resistance(2.4990, 2.4990 - 54 * current, current, up=False)
    with pytest.raises(measure.DeadCircuit):
        model.switch_resistance(0.0055, 0.0055 + 54 * current, current, up=True)


def test_switch_figures_scale_to_bit_6():
    up = {32: 104.0, 64: 52.0, 128: 25.0}
    down = {32: 106.0, 64: 54.0, 128: 28.0}
    (on, on_units), (difference, difference_units) = model.switch_figures(up, down)
    assert on == pytest.approx(56.0) and on_units == 128
    assert difference == pytest.approx(6.0) and difference_units == 128


def test_switch_figures_pick_the_worst_in_both_orders():
    first = model.switch_figures({64: 52.0, 128: 40.0}, {64: 54.0, 128: 27.0})
    second = model.switch_figures({64: 80.0, 128: 26.0}, {64: 54.0, 128: 27.0})
    assert first == ((pytest.approx(80.0), 128), (pytest.approx(26.0), 128))
    assert second == ((pytest.approx(80.0), 64), (pytest.approx(26.0), 64))


def test_switch_figures_refuse_unlike_sizes():
    with pytest.raises(measure.MeasureError):
        model.switch_figures({64: 52.0}, {64: 54.0, 128: 27.0})
    with pytest.raises(measure.MeasureError):
        model.switch_figures({}, {})


# Buffer transfer
def test_transfer_fit_of_a_line():
    inputs = np.array([0.04, 0.6, 1.25, 1.9, 2.46])
    offset, gain, residual = model.transfer_fit(inputs, 1e-4 + 0.9999 * inputs)
    assert offset == pytest.approx(1e-4, abs=1e-12)
    assert gain == pytest.approx(0.9999, rel=1e-12)
    assert residual == pytest.approx(0, abs=1e-12)


def test_transfer_fit_gives_the_bow():
    inputs = np.array([0.0, 1.0, 2.0])
    _, _, residual = model.transfer_fit(inputs, inputs + np.array([0.0, 3e-4, 0.0]))
    assert residual == pytest.approx(2e-4, rel=1e-6)


def test_transfer_fit_refuses_a_dead_buffer_or_one_level():
    with pytest.raises(measure.DeadCircuit):
        model.transfer_fit([0.5, 1.5], [0.0, 0.0])
    with pytest.raises(measure.DeadCircuit):
        model.transfer_fit([0.5, 1.5], [1.5, 0.5])
    with pytest.raises(measure.MeasureError):
        model.transfer_fit([1.0, 1.0], [1.0, 1.0])


# Steps
def ramp(start, before, after, rate, end=10e-6):
    times = np.linspace(0, end, 10001)
    duration = abs(after - before) / rate
    share = np.clip((times - start) / duration, 0, 1)
    return times, before + (after - before) * share


@pytest.mark.parametrize("before, after", [(0.04, 2.46), (2.46, 0.04)])
def test_slew_rate_of_a_ramp_either_direction(before, after):
    times, values = ramp(2e-6, before, after, 5e6)
    assert model.slew_rate(times, values, 1e-6, before, after) == pytest.approx(5e6, rel=1e-3)


def test_crossing_after_the_start_given():
    times, values = ramp(2e-6, 0.0, 2.0, 1e6)
    assert model.crossing(times, values, 1.0, 0, rising=True) == pytest.approx(3e-6, rel=1e-6)
    assert model.crossing(times, values[::-1], 1.0, 0, rising=False) == pytest.approx(7e-6, rel=1e-6)


def test_crossing_refuses_a_flat_signal():
    times = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.DeadCircuit):
        model.crossing(times, np.zeros(11), 0.5, 0, rising=True)


def test_settled_level_must_be_near_its_code():
    times = np.array([0.0, 1e-6])
    assert model.settled_at(times, np.array([1.25, 1.25]), 0.5e-6, 1.25) == pytest.approx(1.25)
    with pytest.raises(measure.DeadCircuit):
        model.settled_at(times, np.array([1.2, 1.2]), 0.5e-6, 1.25)


# Agreement of INL curves
FITTED = range(measure.FIRST, measure.LAST + 1)


def test_agreement_of_two_bows():
    ideal = CODES * LSB
    shape = np.sin(np.pi * np.clip(CODES - 16, 0, 992) / 992)
    assert model.inl_agreement(ideal + 0.3 * LSB * shape, ideal + 0.1 * LSB * shape, FITTED)[0] == pytest.approx(0.2, rel=1e-6)
    assert model.inl_agreement(ideal + 0.1 * LSB * shape, ideal - 0.1 * LSB * shape, FITTED)[0] == pytest.approx(0.2, rel=1e-6)


def test_agreement_ignores_offset_and_gain():
    ideal = CODES * LSB
    assert model.inl_agreement(ideal, 0.003 + 0.99 * ideal, FITTED)[0] == pytest.approx(0, abs=1e-9)


def test_agreement_on_sparse_codes_sees_only_those():
    ideal = CODES * LSB
    bumped = ideal.copy()
    bumped[513] += 0.5 * LSB
    sparse = np.full(measure.CODES, np.nan)
    sparse[model.FITTED_SPARSE_CODES] = ideal[model.FITTED_SPARSE_CODES]
    assert 513 not in model.FITTED_SPARSE_CODES
    assert model.inl_agreement(bumped, sparse, model.FITTED_SPARSE_CODES)[0] == pytest.approx(0, abs=1e-9)
    bumped[511] += 0.2 * LSB
    assert model.inl_agreement(bumped, sparse, model.FITTED_SPARSE_CODES)[0] == pytest.approx(0.2, rel=1e-6)


def test_sparse_codes_see_every_transition_from_both_sides():
    codes = set(model.SPARSE_CODES)
    assert 140 <= len(codes) <= 160
    for carry in range(64, measure.CODES, 64):
        assert {carry - 1, carry} <= codes
    assert {measure.FIRST, measure.LAST} <= codes


def test_agreement_refuses_a_code_missing_from_a_curve():
    ideal = CODES * LSB
    sparse = np.full(measure.CODES, np.nan)
    sparse[model.FITTED_SPARSE_CODES] = ideal[model.FITTED_SPARSE_CODES]
    with pytest.raises(measure.MeasureError):
        model.inl_agreement(ideal, sparse, FITTED)


# Mismatch
def test_unit_sigma_of_known_draws():
    resistances = UNIT * (1 + 0.0013 * np.random.default_rng(1).standard_normal(20000))
    assert model.unit_sigma(1 / resistances) == pytest.approx(0.0013, rel=0.03)


def test_unit_sigma_refuses_too_few_or_dead_units():
    with pytest.raises(measure.MeasureError):
        model.unit_sigma([1e-6])
    with pytest.raises(measure.MeasureError):
        model.unit_sigma([1e-6, 0.0])


def test_yield_counts_the_limit_itself():
    assert model.yield_pct([0.5, 0.75, 0.8, 1.0], 0.75) == pytest.approx(50.0)
    with pytest.raises(measure.MeasureError):
        model.yield_pct([], 0.75)


# Reference current over transitions
def test_worst_step_in_both_orders():
    assert model.worst_step([1.0, 3.0, 2.0]) == (pytest.approx(2.0), 0, 1)
    assert model.worst_step([3.0, 1.0, 2.0]) == (pytest.approx(2.0), 0, 1)


def test_worst_break_against_either_code():
    currents = np.array([1.0, 1.1, 0.9])
    table = [[0, 1, 0.5], [0, 2, 0.95], [1, 2, 1.0]]
    assert model.worst_break(table, currents) == (pytest.approx(0.6), 0, 1)
    table = [[0, 1, 1.05], [0, 2, 0.2], [1, 2, 1.0]]
    assert model.worst_break(table, currents) == (pytest.approx(0.8), 0, 2)


def test_worst_break_refuses_a_bad_table():
    with pytest.raises(measure.MeasureError):
        model.worst_break(np.empty((0, 3)), np.ones(3))
    with pytest.raises(measure.MeasureError):
        model.worst_break([[0, 5, 1.0]], np.ones(3))


# The model in Icarus
SCALARS = {"vref": measure.VREF, "line_ohm": 50.0, "rail_ohm": 2.3, "load_ohm": 10e3, "load_farad": 50e-12,
           "buffer_offset": 0.0, "buffer_gain": 1.0, "buffer_ugf": 4.5e6, "slew_rise": 8e6, "slew_fall": 8e6,
           "wake_delay": 0.8e-6}
TINY = 1e-6


def block(**changes):
    scalars = dict(SCALARS, **changes)
    switches = {units: TINY for units in model.SIZES}
    return model.parameter_block(scalars, [UNIT] * model.LADDER_UNITS, [UNIT] * model.AUX_UNITS, switches, switches)


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("Icarus Verilog is not installed")
    folder = tmp_path_factory.mktemp("model")
    print("test_model: compiling the model", flush=True)
    return folder, model.compile_model(folder)


def sweep(program, lines):
    folder, vvp = program
    parameters = folder / "parameters.txt"
    parameters.write_text("* test parameters\n" + "\n".join(lines) + "\n")
    print("test_model: sweeping the model", flush=True)
    return model.model_sweeps(folder, vvp, parameters)


def test_ideal_ladder_is_exact(program):
    found = sweep(program, block(line_ohm=TINY, rail_ohm=TINY))
    volts, _ = found["uncompensated"]
    assert np.max(np.abs(volts - CODES * LSB)) < 1e-6 * LSB


def test_ideal_ladder_current_peaks_as_the_plan_says(program):
    found = sweep(program, block(line_ohm=TINY, rail_ohm=TINY))
    _, current = found["uncompensated"]
    _, compensated = found["compensated"]
    assert current[0] == pytest.approx(0, abs=1e-12)
    assert current.max() / (measure.VREF / UNIT) == pytest.approx(1.7709, abs=1e-4)
    assert int(np.argmax(current)) in (469, 555)
    assert np.ptp(compensated) < measure.VREF / (32 * UNIT)


def test_lines_bow_the_uncompensated_output(program):
    found = sweep(program, block())
    assert measure.inl_lsb(found["uncompensated"][0]) == pytest.approx(0.85, abs=0.1)
    assert measure.inl_lsb(found["compensated"][0]) < 0.1


def test_model_refuses_a_missing_parameter(program):
    lines = [line for line in block() if not line.startswith("switch_down 128 ")]
    with pytest.raises(measure.MeasureError):
        sweep(program, lines)


def test_model_refuses_a_garbled_parameter(program):
    lines = [line.replace("aux_unit 7 ", "aux_unit seven ") for line in block()]
    with pytest.raises(measure.MeasureError):
        sweep(program, lines)


def test_model_refuses_a_block_without_its_end(program):
    with pytest.raises(measure.MeasureError):
        sweep(program, block()[:-1])


def test_buffer_slews_then_settles_with_its_loop(program):
    folder, vvp = program
    parameters = folder / "parameters.txt"
    parameters.write_text("\n".join(block()) + "\n")
    print("test_model: stepping the model", flush=True)
    wake, settle = model.model_steps(folder, vvp, parameters)

    # Slew to within SR/w of the final value, then decay to half an LSB, one clock edge after the update
    corner = 2 * np.pi * SCALARS["buffer_ugf"]
    tail = SCALARS["slew_rise"] / corner
    expected = (measure.VREF * 992 / 1024 - tail) / SCALARS["slew_rise"] + np.log(tail / (LSB / 2)) / corner + 25e-9
    assert settle == pytest.approx(expected, abs=10e-9)
    assert wake == pytest.approx(SCALARS["wake_delay"] + expected, abs=30e-9)
