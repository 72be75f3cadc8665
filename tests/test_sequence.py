# Tests of the supply-sequencing measurements

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
from printed import figures  # noqa: E402
import post  # noqa: E402
import stimulus  # noqa: E402

STEP = 50e-9
VDDA = 5.0
VCCD = 1.8
LEAKAGE = 0.4e-6
LOAD = 110.7e-6


# Averages over a window
def test_settled_level_of_a_ramp_is_its_midpoint():
    times = np.linspace(0, 10e-6, 101)
    values = times * 1e5
    assert post.settled_level(times, values, 2e-6, 6e-6) == pytest.approx(0.4)
    assert post.settled_level(times, values, 2.05e-6, 2.15e-6) == pytest.approx(0.21)


def test_settled_level_fails_outside_the_run():
    times = np.linspace(0, 10e-6, 101)
    with pytest.raises(measure.MeasureError):
        post.settled_level(times, np.zeros(times.size), 8e-6, 12e-6)
    with pytest.raises(measure.MeasureError):
        post.settled_level(times, np.zeros(times.size), 6e-6, 4e-6)


# Excursions outside the settled band
def test_band_excursion_finds_a_pulse_of_either_sign():
    times = np.arange(0, 10e-6, 10e-9)
    current = np.full(times.size, 50e-6)
    current[300] = 0.7e-3
    current[600] = -0.2e-3
    assert post.band_excursion(times, current, 0, 10e-6, 0.0, 110e-6) == pytest.approx(0.59e-3)
    assert post.band_excursion(times, current, 0, 5e-6, 110e-6, 0.0) == pytest.approx(0.59e-3)
    assert post.band_excursion(times, current, 5e-6, 10e-6, 0.0, 110e-6) == pytest.approx(0.2e-3)
    assert post.band_excursion(times, -current, 0, 10e-6, -110e-6, 0.0) == pytest.approx(0.59e-3)


def test_band_excursion_is_zero_on_a_clean_step():
    times = np.arange(0, 10e-6, 10e-9)
    current = np.where(times < 5e-6, 0.0, 110e-6)
    assert post.band_excursion(times, current, 0, 10e-6, 0.0, 110e-6) == 0.0


def test_band_excursion_fails_without_samples():
    times = np.arange(0, 10e-6, 10e-9)
    with pytest.raises(measure.MeasureError):
        post.band_excursion(times, np.zeros(times.size), 20e-6, 30e-6, 0.0, 0.0)


# Distance from the rails
def test_rail_distance_is_measured_from_the_nearer_rail():
    assert post.rail_distance_pct([0.0, 5.0, 1.0, 4.0, 2.5], VDDA) == pytest.approx([0, 0, 20, 20, 50])
    with pytest.raises(measure.MeasureError):
        post.rail_distance_pct([1.0], 0.0)


# The whole sequence measurement on a synthetic run
def synthetic_run(folder, absent=None, pulses=None, final=None, load=LOAD, stuck=None, end=None):
    """A clean run: leakage while VCCD is low, the constant load once it is good, and the update to its level.

    Each pulse sits on top of the settled level a microsecond after its ramp ends."""
    absent = absent or {}
    pulses = pulses or {}
    times = np.arange(0, (end or stimulus.sequence_end()) + STEP / 2, STEP)
    supply = np.interp(times, [0, stimulus.SEQUENCE_VDDA_RISE], [0, VDDA])
    corners = [(0.0, 0.0)]
    for level, start, _ in stimulus.sequence_levels()[1:]:
        corners += [(start, corners[-1][1]), (start + stimulus.SEQUENCE_EDGE, level)]
    for _, start, ramp_end, _, _, after in stimulus.sequence_ramps():
        corners += [(start, corners[-1][1]), (ramp_end, VCCD if after == "vccd" else after)]
    vccd = np.interp(times, *zip(*corners))
    good = vccd > 1.3
    drawn = np.full(times.size, LEAKAGE)
    for level, start, end_time in stimulus.sequence_levels():
        window = (times > start + stimulus.SEQUENCE_EDGE) & (times <= end_time)
        drawn[window] = absent.get(level, LEAKAGE)
    high = np.where(good, load, 0.0)
    drawn = np.where(good, 1e-3 + high, drawn)
    low = high.copy()
    for name, _, ramp_end, _, _, _ in stimulus.sequence_ramps():
        index = int(round((ramp_end + 1e-6) / STEP))
        high[index] += pulses.get((name, "VREFH"), 0.0)
        low[index] += pulses.get((name, "VREFL"), 0.0)
    update, code = stimulus.sequence_update()
    out = np.where(times > update + 1e-6, measure.level(code) if final is None else final, 0.0)
    shifters = np.zeros((times.size, 2 * post.SEQUENCE_SHIFTERS))
    shifters[:, 0::2] = supply[:, None]
    if stuck is not None:
        shifters[:, 3] = stuck
    rows = np.column_stack([times, vccd, supply, -(drawn - high), -high, low, out, shifters])
    np.savetxt(folder / "sequence_out.txt", rows)


def measured(folder, monkeypatch, capsys, **run):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    synthetic_run(folder, **run)
    post.sequence()
    return figures(capsys.readouterr().out)


def test_sequence_prints_the_known_figures(tmp_path, monkeypatch, capsys):
    found = measured(tmp_path, monkeypatch, capsys, absent={1.0: 1.5e-6}, stuck=1.0,
                     pulses={("down", "VREFL"): 0.6e-3})
    assert found["absent_ua"] == pytest.approx(1.5, rel=1e-3)
    assert found["ramp_peak_ma"] == pytest.approx((0.6e-3 - LOAD) * 1e3, rel=1e-3)
    assert found["reset_line_ua"] == pytest.approx(LOAD * 1e6, rel=1e-3)
    assert found["pd5_absent_v"] == pytest.approx(VDDA, rel=1e-3)
    assert found["shifter_rail_pct"] == pytest.approx(20.0, rel=1e-3)


def test_sequence_prints_the_worst_level_and_ramp_in_both_orders(tmp_path, monkeypatch, capsys):
    found = measured(tmp_path, monkeypatch, capsys, absent={0.6: 1.2e-6, 1.2: 0.7e-6},
                     pulses={("up", "VREFH"): 0.3e-3, ("up_again", "VREFL"): 0.8e-3})
    assert found["absent_ua"] == pytest.approx(1.2, rel=1e-3)
    assert found["ramp_peak_ma"] == pytest.approx(0.8, rel=1e-3)
    found = measured(tmp_path, monkeypatch, capsys, absent={0.6: 0.7e-6, 1.2: 1.2e-6},
                     pulses={("up", "VREFH"): 0.8e-3, ("up_again", "VREFL"): 0.3e-3})
    assert found["absent_ua"] == pytest.approx(1.2, rel=1e-3)
    assert found["ramp_peak_ma"] == pytest.approx(0.8, rel=1e-3)


def test_sequence_reads_a_pulse_below_the_band(tmp_path, monkeypatch, capsys):
    found = measured(tmp_path, monkeypatch, capsys, pulses={("down", "VREFH"): -0.5e-3})
    assert found["ramp_peak_ma"] == pytest.approx(0.5, rel=1e-3)


def test_sequence_prints_no_figure_when_the_update_is_missed(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    synthetic_run(tmp_path, final=measure.level(512) + 0.03)
    measure.run(post.sequence, "sequence")
    assert "absent_ua" not in figures(capsys.readouterr().out)


def test_sequence_prints_no_figure_when_the_lines_are_unloaded(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    synthetic_run(tmp_path, load=10e-6)
    measure.run(post.sequence, "sequence")
    assert "absent_ua" not in figures(capsys.readouterr().out)


def test_sequence_fails_on_a_missing_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasureError):
        post.sequence()


def test_sequence_fails_on_a_garbled_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    synthetic_run(tmp_path)
    with open(tmp_path / "sequence_out.txt", "a") as table:
        table.write("3e-4 1.8 5.0\n")
    with pytest.raises(measure.MeasureError):
        post.sequence()


def test_sequence_fails_on_a_short_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    synthetic_run(tmp_path, end=stimulus.sequence_end() - 3e-6)
    with pytest.raises(measure.MeasureError):
        post.sequence()


# Release threshold of the hold on a rising ramp
def ramp(release, top=5.0, length=1e-3, step=1e-6):
    times = np.arange(0, length + step / 2, step)
    supply = top * times / length
    hold = np.where(supply < release, supply, 0.0)
    return times, supply, hold


def test_release_level_finds_the_crossing():
    times, supply, hold = ramp(3.9)
    assert post.release_level(times, supply, hold, 0, 1e-3) == pytest.approx(3.9, abs=0.01)
    times, supply, hold = ramp(2.6)
    assert post.release_level(times, supply, hold, 0, 1e-3) == pytest.approx(2.6, abs=0.01)


def test_release_level_ignores_the_dead_start():
    times, supply, hold = ramp(4.1)
    hold[supply < 1.0] = 0.0
    assert post.release_level(times, supply, hold, 0, 1e-3) == pytest.approx(4.1, abs=0.01)


def test_release_level_takes_the_first_release_after_2_v():
    times, supply, hold = ramp(3.0)
    hold[(supply > 4.0) & (supply < 4.2)] = supply[(supply > 4.0) & (supply < 4.2)]
    assert post.release_level(times, supply, hold, 0, 1e-3) == pytest.approx(3.0, abs=0.01)


def test_release_level_fails_when_the_hold_never_releases_or_never_asserts():
    times, supply, _ = ramp(6.0)
    with pytest.raises(measure.DeadCircuit):
        post.release_level(times, supply, supply, 0, 1e-3)
    with pytest.raises(measure.DeadCircuit):
        post.release_level(times, supply, np.zeros(times.size), 0, 1e-3)
    with pytest.raises(measure.MeasureError):
        post.release_level(times, supply, supply, 2e-3, 3e-3)


def hold_run(folder, release, run="pd_low"):
    """A hold run through every ramp that releases at the given level on each rise."""
    step = 100e-9
    end = stimulus.hold_segments()[-1][3]
    times = np.arange(0, end + step / 2, step)
    corners = [(0.0, 0.0)]
    for name, _, ramp_end, rest_end in stimulus.hold_segments():
        level = 5.0 if name.startswith("rise") else 0.0
        corners += [(ramp_end, level), (rest_end, level)]
    supply = np.interp(times, *zip(*corners))
    hold = np.where(supply < release, supply, 0.0)
    high = np.where(supply >= 5.0 - 1e-6, -110e-6 if run == "pd_low" else 0.0, 0.0)
    np.savetxt(folder / f"hold_{run}.txt", np.column_stack([times, supply, hold, high, -high]))


def test_hold_prints_the_release_level(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    hold_run(tmp_path, 3.8)
    hold_run(tmp_path, 3.8, "pd_high")
    post.hold()
    found = figures(capsys.readouterr().out)
    assert found["release_v"] == pytest.approx(3.8, abs=0.01)
    assert found["peak_ma"] == pytest.approx(0.11, rel=1e-3)
    hold_run(tmp_path, 4.2)
    post.hold()
    assert figures(capsys.readouterr().out)["release_v"] == pytest.approx(4.2, abs=0.01)


def test_hold_prints_the_release_level_of_the_run_with_pd_low(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    hold_run(tmp_path, 3.6)
    hold_run(tmp_path, 4.4, "pd_high")
    post.hold()
    assert figures(capsys.readouterr().out)["release_v"] == pytest.approx(3.6, abs=0.01)


def test_hold_fails_on_a_missing_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    hold_run(tmp_path, 3.8)
    with pytest.raises(measure.MeasureError):
        post.hold()
