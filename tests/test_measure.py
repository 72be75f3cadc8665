# Tests of the dac10 measurements

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

LSB = measure.LSB
CODES = np.arange(measure.CODES)


def ideal():
    return CODES * LSB


def bow(amplitude):
    return ideal() + amplitude * LSB * np.sin(np.pi * np.clip(CODES - 16, 0, 992) / 992)


# Linearity
def test_ideal_ramp_has_no_error():
    assert measure.inl_lsb(ideal()) == pytest.approx(0, abs=1e-9)
    assert measure.dnl_lsb(ideal()) == pytest.approx(0, abs=1e-9)


def test_bow_gives_its_amplitude_either_sign():
    assert measure.inl_lsb(bow(0.3)) == pytest.approx(0.3, rel=1e-6)
    assert measure.inl_lsb(bow(-0.3)) == pytest.approx(0.3, rel=1e-6)


def test_inl_picks_the_larger_error_in_both_orders():
    first = ideal()
    first[300] += 0.3 * LSB
    first[700] -= 0.5 * LSB
    second = ideal()
    second[300] += 0.5 * LSB
    second[700] -= 0.3 * LSB
    assert measure.inl_lsb(first) == pytest.approx(0.5, rel=1e-6)
    assert measure.inl_lsb(second) == pytest.approx(0.5, rel=1e-6)


def test_dnl_of_one_wide_step():
    volts = ideal()
    volts[512:] += 0.5 * LSB
    step = 1 + 0.5 / 992
    assert measure.dnl_lsb(volts) == pytest.approx(1.5 / step - 1, rel=1e-6)
    assert np.argmax(np.abs(measure.dnl_steps(volts))) + 17 == 512


def test_falling_output_is_refused():
    with pytest.raises(measure.MeasureError):
        measure.inl_lsb(ideal()[::-1])


def test_span_check_refuses_a_dead_output():
    measure.check_span(ideal())
    with pytest.raises(measure.MeasureError):
        measure.check_span(np.zeros(measure.CODES))
    with pytest.raises(measure.MeasureError):
        measure.check_span(ideal() * 0.5)


# Reference current
def test_peak_to_peak_share():
    assert measure.peak_to_peak_pct([1.0, 1.1, 1.05], [0.0, 10.0, 4.0]) == pytest.approx(1.0)
    assert measure.peak_to_peak_pct([1.0, 3.0], [0.0, 10.0]) == pytest.approx(20.0)


def test_peak_to_peak_refuses_no_span():
    with pytest.raises(measure.MeasureError):
        measure.peak_to_peak_pct([1.0, 1.1], [2.0, 2.0])


# Settling
def exponential(rising, start=1e-6, tau=100e-9):
    times = np.linspace(0, 6e-6, 60001)
    shape = np.where(times > start, 1 - np.exp(-(times - start) / tau), 0.0)
    return times, (shape if rising else 1 - shape) * 2.0


@pytest.mark.parametrize("rising", [True, False])
def test_settling_of_an_exponential_either_edge(rising):
    times, values = exponential(rising)
    expected = 2.0 if rising else 0.0
    band = LSB / 2
    found = measure.settling_time(times, values, 1e-6, 5e-6, expected, band)
    assert found == pytest.approx(100e-9 * math.log(2.0 / band), rel=0.01)


def test_settling_counts_from_the_start_given():
    times, values = exponential(True)
    early = measure.settling_time(times, values, 0.5e-6, 5e-6, 2.0)
    late = measure.settling_time(times, values, 1e-6, 5e-6, 2.0)
    assert early - late == pytest.approx(0.5e-6, rel=1e-3)


def test_settling_refuses_a_wrong_final_value():
    times, values = exponential(True)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(times, values, 1e-6, 5e-6, 1.0)


def test_settling_refuses_a_short_waveform():
    times, values = exponential(True)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(times, values, 1e-6, 8e-6, 2.0)


def test_settling_of_a_flat_signal_is_zero():
    times = np.linspace(0, 1e-6, 11)
    assert measure.settling_time(times, np.full(11, 1.0), 0, 1e-6, 1.0) == 0.0


def test_worst_in_both_orders():
    assert measure.worst(1.2, 0.8) == 1.2
    assert measure.worst(0.8, 1.2) == 1.2
    with pytest.raises(measure.MeasureError):
        measure.worst(0.8, None)
    with pytest.raises(measure.MeasureError):
        measure.worst(0.8, float("nan"))


# Settled codes of a transient
def test_settled_errors_against_the_run_line():
    codes = np.array([16, 100, 512, 1008])
    volts = codes * LSB * 1.01 + 0.003
    volts[2] += 0.4 * LSB * 1.01
    errors = measure.settled_errors(codes, volts)
    assert errors == pytest.approx([0, 0, 0.4, 0], abs=1e-9)


def test_settled_errors_refuse_a_dead_run():
    codes = np.array([16, 512, 1008])
    with pytest.raises(measure.MeasureError):
        measure.settled_errors(codes, np.zeros(3))
    with pytest.raises(measure.MeasureError):
        measure.settled_errors(np.array([100, 512]), np.array([0.2, 1.25]))


# Reading
def test_read_columns(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" 0 1.5e-3 2\n 1 2.5e-3 3\n")
    assert measure.read_columns(path, 3).tolist() == [[0, 1.5e-3, 2], [1, 2.5e-3, 3]]


@pytest.mark.parametrize("text", ["", "0 1 x\n", "0 1\n", "0 nan 1\n"])
def test_read_columns_refuses_garbled_input(tmp_path, text):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_columns(path, 3)


def test_read_columns_refuses_a_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_columns(tmp_path / "absent.txt", 3)


def test_by_code_orders_and_refuses_gaps():
    shuffled = CODES[::-1]
    assert measure.by_code(shuffled, shuffled * 2.0)[5] == 10.0
    with pytest.raises(measure.MeasureError):
        measure.by_code(CODES[:-1], CODES[:-1] * 1.0)


# A dead circuit against an unreadable input
def test_dead_output_is_a_circuit_failure():
    with pytest.raises(measure.DeadCircuit):
        measure.check_span(np.zeros(measure.CODES))
    times, values = exponential(True)
    with pytest.raises(measure.DeadCircuit):
        measure.settling_time(times, values * 0, 1e-6, 5e-6, 2.0)


def test_missing_input_is_no_circuit_failure(tmp_path):
    with pytest.raises(measure.MeasureError) as caught:
        measure.read_columns(tmp_path / "absent.txt", 3)
    assert not isinstance(caught.value, measure.DeadCircuit)


def test_run_leaves_the_figure_out_for_a_dead_circuit(capsys):
    def dead():
        raise measure.DeadCircuit("no span")
    measure.run(dead, "bench")
    assert "no figure" in capsys.readouterr().out


def test_run_fails_on_an_unreadable_input():
    def unreadable():
        raise measure.MeasureError("no file")
    with pytest.raises(SystemExit) as caught:
        measure.run(unreadable, "bench")
    assert caught.value.code == 1


# Line charge of an update
def pulse(amplitude, level=110e-6, start=1e-6, width=20e-9):
    times = np.linspace(0, 3e-6, 30001)
    current = np.full(times.size, level)
    current[(times >= start + 10e-9) & (times < start + 10e-9 + width)] += amplitude
    return times, current


@pytest.mark.parametrize("amplitude", [2e-3, -2e-3])
def test_line_charge_of_a_pulse_either_sign(amplitude):
    times, current = pulse(amplitude)
    charge, peak, level = measure.line_transient(times, current, 1e-6, 0.5e-6, (1.7e-6, 1.95e-6))
    assert charge == pytest.approx(amplitude * 20e-9, rel=0.02)
    assert peak == pytest.approx(2e-3, rel=1e-6)
    assert level == pytest.approx(110e-6, rel=1e-9)


def test_line_charge_counts_from_the_settled_level():
    times, current = pulse(0.0)
    current[times >= 1e-6] += 10e-6
    charge, peak, level = measure.line_transient(times, current, 1e-6, 0.5e-6, (1.7e-6, 1.95e-6))
    assert level == pytest.approx(120e-6, rel=1e-9)
    assert charge == pytest.approx(0, abs=1e-16)
    assert peak == pytest.approx(0, abs=1e-12)


def test_line_charge_refuses_a_short_or_garbled_waveform():
    times, current = pulse(1e-3)
    with pytest.raises(measure.MeasureError):
        measure.line_transient(times, current, 2.8e-6, 0.5e-6, (3.5e-6, 3.7e-6))
    with pytest.raises(measure.MeasureError):
        measure.line_transient(times[::-1], current[::-1], 1e-6, 0.5e-6, (1.7e-6, 1.95e-6))
    with pytest.raises(measure.MeasureError):
        measure.line_transient(times, current, 1e-6, 0.5e-6, (1.70001e-6, 1.70002e-6))
