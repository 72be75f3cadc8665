# Tests of the supply-ramp measurements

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

STEP = 100e-9
TOP = 5.0
RELEASE = 3.5


# Peak line current
def test_line_peak_finds_a_pulse_of_either_sign():
    times = np.arange(0, 10e-6, 10e-9)
    current = np.full(times.size, 110e-6)
    current[500] = 0.8e-3
    assert post.line_peak(times, current, 0.0, 10e-6) == pytest.approx(0.8e-3)
    assert post.line_peak(times, -current, 0.0, 10e-6) == pytest.approx(0.8e-3)


def test_line_peak_keeps_to_its_window():
    times = np.arange(0, 10e-6, 10e-9)
    current = np.full(times.size, 110e-6)
    current[100] = 3e-3
    current[700] = 0.4e-3
    current[900] = 2e-3
    assert post.line_peak(times, current, 2e-6, 8e-6) == pytest.approx(0.4e-3)
    assert post.line_peak(times, current, 0.0, 8e-6) == pytest.approx(3e-3)


def test_line_peak_fails_when_the_run_ends_before_its_window():
    times = np.arange(0, 10e-6, 10e-9)
    with pytest.raises(measure.MeasureError):
        post.line_peak(times, np.zeros(times.size), 20e-6, 30e-6)


# The whole hold measurement on synthetic runs
def synthetic_run(folder, run, peaks, stuck_hold=False, unloaded=False):
    """A run through every ramp with a clean hold, and the given line pulse in the middle of each named ramp."""
    end = stimulus.hold_segments()[-1][3]
    times = np.arange(0, end + STEP / 2, STEP)
    corners = [(0.0, 0.0)]
    for name, _, ramp_end, rest_end in stimulus.hold_segments():
        level = TOP if name.startswith("rise") else 0.0
        corners += [(ramp_end, level), (rest_end, level)]
    supply = np.interp(times, *zip(*corners))
    hold = np.where(supply < RELEASE, supply, 0.0)
    if stuck_hold:
        hold = supply.copy()
    load = 0.0 if unloaded or run == "pd_high" else 110e-6
    high = np.where(supply >= TOP - 1e-6, -load, 0.0)
    low = -high
    for name, start, ramp_end, _ in stimulus.hold_segments():
        index = int(round((start + ramp_end) / 2 / STEP))
        high[index] = -peaks.get((run, name, "high"), 0.0)
        low[index] = peaks.get((run, name, "low"), 0.0)
    rows = np.column_stack([times, supply, hold, high, low])
    np.savetxt(folder / f"hold_{run}.txt", rows)


def synthetic_runs(folder, peaks, **faults):
    for run in ("pd_low", "pd_high"):
        synthetic_run(folder, run, peaks, **faults)


def test_hold_prints_the_worst_peak_in_both_orders(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    synthetic_runs(tmp_path, {("pd_high", "fall_1ms", "low"): 0.9e-3, ("pd_low", "rise_10us", "high"): 0.3e-3})
    post.hold()
    assert figures(capsys.readouterr().out)["peak_ma"] == pytest.approx(0.9)
    synthetic_runs(tmp_path, {("pd_high", "fall_1ms", "low"): 0.3e-3, ("pd_low", "rise_10us", "high"): 0.9e-3})
    post.hold()
    assert figures(capsys.readouterr().out)["peak_ma"] == pytest.approx(0.9)


def test_hold_reads_the_constant_load_when_no_ramp_kicks(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    synthetic_runs(tmp_path, {})
    post.hold()
    assert figures(capsys.readouterr().out)["peak_ma"] == pytest.approx(0.11)


def test_hold_prints_no_figure_when_the_hold_never_releases(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    synthetic_runs(tmp_path, {}, stuck_hold=True)
    measure.run(post.hold, "hold")
    assert "peak_ma" not in figures(capsys.readouterr().out)


def test_hold_prints_no_figure_when_the_legs_draw_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    synthetic_runs(tmp_path, {}, unloaded=True)
    measure.run(post.hold, "hold")
    assert "peak_ma" not in figures(capsys.readouterr().out)


def test_hold_fails_on_a_missing_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    synthetic_runs(tmp_path, {})
    (tmp_path / "hold_pd_high.txt").unlink()
    with pytest.raises(measure.MeasureError):
        post.hold()


def test_hold_fails_on_a_garbled_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    synthetic_runs(tmp_path, {})
    with open(tmp_path / "hold_pd_low.txt", "a") as table:
        table.write("2.2e-3 5.0 nan\n")
    with pytest.raises(measure.MeasureError):
        post.hold()


def test_hold_fails_on_a_short_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    synthetic_runs(tmp_path, {})
    path = tmp_path / "hold_pd_low.txt"
    rows = np.loadtxt(path)
    np.savetxt(path, rows[rows[:, 0] < 1.5e-3])
    with pytest.raises(measure.MeasureError):
        post.hold()
