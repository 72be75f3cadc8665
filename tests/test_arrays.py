# Tests of the array benches' measurements

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(BENCHES))
import measure  # noqa: E402
from printed import figures  # noqa: E402

UNIT = measure.VREF / 40e3 / 32
BINARY = UNIT * 2.0 ** np.arange(6)


def post(tmp_path, bench):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, str(BENCHES / "post.py"), bench], env=environment,
                          capture_output=True, text=True)


def write_legs(tmp_path, currents):
    rows = [f"{leg} {current:.9e}" for leg, current in enumerate(currents)]
    (tmp_path / "aux_legs.txt").write_text("\n".join(rows) + "\n")


def write_ladder(tmp_path, volts):
    rows = [f"{code} {volt:.9e}" for code, volt in enumerate(volts)]
    (tmp_path / "ladder_out.txt").write_text("\n".join(rows) + "\n")


# Binary ratios
def test_exact_binary_legs_have_no_error():
    assert np.max(np.abs(measure.ratio_errors_pct(BINARY))) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("leg", [0, 5])
def test_one_leg_high_by_one_percent(leg):
    currents = BINARY.copy()
    currents[leg] *= 1.01
    errors = measure.ratio_errors_pct(currents)
    share = currents[leg] / currents.sum()
    assert errors[leg] == pytest.approx(100 * (share * 63 / 2 ** leg - 1), rel=1e-9)
    assert errors[leg] > 0
    assert np.all(np.delete(errors, leg) < 0)


def test_swapped_legs_are_large_errors():
    currents = BINARY[[1, 0, 2, 3, 4, 5]]
    errors = measure.ratio_errors_pct(currents)
    assert errors[0] == pytest.approx(100.0, rel=1e-9)
    assert errors[1] == pytest.approx(-50.0, rel=1e-9)


def test_ratio_refuses_a_dead_leg_or_too_few():
    currents = BINARY.copy()
    currents[2] = 0
    with pytest.raises(measure.DeadCircuit):
        measure.ratio_errors_pct(currents)
    with pytest.raises(measure.MeasureError):
        measure.ratio_errors_pct(BINARY[:1])


# Auxiliary array bench
def test_aux_bench_prints_the_worst_leg(tmp_path):
    currents = BINARY.copy()
    currents[3] *= 0.995
    write_legs(tmp_path, currents)
    result = post(tmp_path, "aux_legs")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    expected = np.max(np.abs(measure.ratio_errors_pct(currents)))
    assert values["ratio_error_pct"] == pytest.approx(expected, rel=1e-4)
    assert values["total_ua"] == pytest.approx(currents.sum() * 1e6, rel=1e-4)


def test_aux_bench_leaves_out_a_dead_array(tmp_path):
    write_legs(tmp_path, BINARY / 2)
    result = post(tmp_path, "aux_legs")
    assert result.returncode == 0
    assert "ratio_error_pct" not in result.stdout
    assert "no figure" in result.stdout


@pytest.mark.parametrize("text", ["", "0 1e-6\n1 2e-6\n", "0 1e-6\n1 x\n2 4e-6\n3 8e-6\n4 1.6e-5\n5 3.2e-5\n"])
def test_aux_bench_fails_on_garbled_input(tmp_path, text):
    (tmp_path / "aux_legs.txt").write_text(text)
    assert post(tmp_path, "aux_legs").returncode != 0


def test_aux_bench_fails_on_a_missing_file(tmp_path):
    assert post(tmp_path, "aux_legs").returncode != 0


# Ladder array bench
def test_ladder_bench_reads_a_bow(tmp_path):
    codes = np.arange(measure.CODES)
    volts = codes * measure.LSB + 0.2 * measure.LSB * np.sin(np.pi * np.clip(codes - 16, 0, 992) / 992)
    write_ladder(tmp_path, volts)
    result = post(tmp_path, "ladder_network")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["inl_lsb"] == pytest.approx(0.2, rel=1e-3)


def test_ladder_bench_leaves_out_a_dead_array(tmp_path):
    write_ladder(tmp_path, np.zeros(measure.CODES))
    result = post(tmp_path, "ladder_network")
    assert result.returncode == 0
    assert "inl_lsb" not in result.stdout


def test_ladder_bench_fails_on_a_short_sweep(tmp_path):
    write_ladder(tmp_path, np.arange(512) * measure.LSB)
    assert post(tmp_path, "ladder_network").returncode != 0
