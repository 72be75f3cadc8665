# Tests of the finger merge of an extracted netlist

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import merge_fingers  # noqa: E402

HEAD = [".subckt cell a b c vdda vssa"]
TAIL = ["C0 a vssa 1.5f", ".ends cell"]


def finger(name, drain, gate, source, w=2, ad=0.58, model="sky130_fd_pr__nfet_g5v0d10v5"):
    return f"{name} {drain} {gate} {source} vssa {model} ad={ad} pd=4.58 as=0.58 ps=4.58 w={w} l=1"


def merged(lines):
    text, fingers, devices = merge_fingers.merge(HEAD + lines + TAIL)
    return [line for line in text if line.startswith("X")], fingers, devices


def test_parallel_fingers_become_one_device_of_their_total_width():
    devices, fingers, count = merged([finger("X0", "a", "b", "c"), finger("X1", "a", "b", "c", ad=1.2)])
    assert (fingers, count) == (2, 1)
    assert devices == ["X0 a b c vssa sky130_fd_pr__nfet_g5v0d10v5 ad=1.78 pd=9.16 as=1.16 ps=9.16 w=4 l=1 nf=2"]


def test_fingers_with_drain_and_source_swapped_are_parallel():
    devices, _, count = merged([finger("X0", "a", "b", "c"), finger("X1", "c", "b", "a")])
    assert count == 1
    assert devices[0].endswith("w=4 l=1 nf=2")


def test_fingers_on_another_gate_width_or_model_stay_apart():
    devices, fingers, count = merged([finger("X0", "a", "b", "c"), finger("X1", "a", "a", "c"),
                                      finger("X2", "a", "b", "c", w=3),
                                      finger("X3", "a", "b", "c", model="sky130_fd_pr__pfet_g5v0d10v5")])
    assert (fingers, count) == (4, 4)
    assert [line.split()[0] for line in devices] == ["X0", "X1", "X2", "X3"]


def test_other_lines_keep_their_place():
    text, _, _ = merge_fingers.merge(HEAD + [finger("X0", "a", "b", "c")] + TAIL)
    assert text[0] == HEAD[0]
    assert text[-2:] == TAIL


def test_scaled_sizes_are_read():
    devices, _, _ = merged([finger("X0", "a", "b", "c", ad="1.5k")])
    assert "ad=1500 " in devices[0]


def test_a_garbled_size_fails():
    with pytest.raises(merge_fingers.MergeError):
        merged([finger("X0", "a", "b", "c", ad="wide")])


def test_a_missing_size_fails():
    with pytest.raises(merge_fingers.MergeError):
        merged(["X0 a b c vssa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1"])


def test_a_missing_or_empty_netlist_fails(tmp_path):
    assert merge_fingers.main(["merge_fingers.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    (tmp_path / "empty.spice").write_text("* nothing\n")
    assert merge_fingers.main(["merge_fingers.py", str(tmp_path / "empty.spice"), str(tmp_path / "out.spice")]) == 1
