# Tests of the typical-corner table

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import table  # noqa: E402

LOG = """charge tt: peak_ma=17.9
row inl, met on the schematic: 0.039 LSB (at most 0.4) at tt
row power, missed on the schematic: no figure at tt
row line_current_peak, missed on the schematic: 17.9 mA (at most 1) at tt
Not a sign-off.
"""
PENDING = """# Open items
dac10:spec:power   waits for the routed logic
dac10_ladder_r:spec:network_inl   another design's row
layout_arrays      a key of the project's own
"""


def test_rows_are_read_with_their_verdicts():
    assert table.read_rows(LOG) == [("inl", "met on the schematic: 0.039 LSB (at most 0.4) at tt"),
                                    ("power", "missed on the schematic: no figure at tt"),
                                    ("line_current_peak", "missed on the schematic: 17.9 mA (at most 1) at tt")]


def test_only_the_design_rows_are_open():
    assert table.open_rows(PENDING, "dac10") == {"power"}


def test_open_and_stretch_misses_pass():
    rows = table.read_rows(LOG)
    assert table.unexpected(rows, 1, {"power"}, {"line_current_peak"}) == []


def test_a_miss_that_is_not_open_fails_in_either_order():
    rows = table.read_rows(LOG)
    assert table.unexpected(rows, 1, {"power"}, set()) == ["line_current_peak"]
    assert table.unexpected(rows, 1, set(), {"line_current_peak"}) == ["power"]


def test_a_failed_run_that_names_no_row_fails():
    assert table.unexpected([("inl", "met")], 1, set(), set()) != []
    assert table.unexpected([], 2, set(), set()) != []
    assert table.unexpected([("inl", "met")], 0, set(), set()) == []


def test_stretch_rows_follow_includes(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "a"\nstretch = true\n[[spec]]\nname = "b"\n')
    (tmp_path / "top.toml").write_text('include = ["limits.toml"]\n[[spec]]\nname = "c"\nstretch = true\n')
    assert table.stretch_rows("top.toml") == {"a", "c"}


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        table.main(tmp_path / "absent.log", 0, tmp_path / "top.toml", tmp_path / "pending", "dac10")
