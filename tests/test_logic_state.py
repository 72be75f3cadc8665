# Tests of the routed logic's initial state

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import logic_state  # noqa: E402
import measure  # noqa: E402

KIT = logic_state.kit_ports((Path(__file__).parent / "cases/logic_state_kit.spice").read_text())
LOGIC = """* two registers of the logic
.subckt dac10_logic d0 clk rst_n t1 a0 vccd vssa
Xreg_t1 clk d0 rst_n vssa vssa vccd vccd q_t1 sky130_fd_sc_hd__dfrtp_1
Xhold q_t1 vssa vssa vccd vccd n1 sky130_fd_sc_hd__clkdlybuf4s15_1
Xout1 n1 vssa vssa vccd vccd t1 sky130_fd_sc_hd__buf_2
Xreg_a0 clk d0 rst_n vssa vssa vccd vccd a0 sky130_fd_sc_hd__dfstp_1
.ends
"""


def driven(text=LOGIC):
    _, instances = logic_state.read_logic(text, "dac10_logic")
    return logic_state.drivers(instances, KIT)


def test_output_levels_of_code_512():
    levels = logic_state.output_levels(512, 25)
    assert [levels[f"t{index}"] for index in range(1, 8)] == [1, 1, 1, 1, 0, 0, 0]
    assert all(levels[f"b{bit}"] == 0 for bit in range(7))
    assert [levels[f"a{bit}"] for bit in range(6)] == [1, 0, 0, 1, 1, 0]


def test_output_levels_of_a_binary_code():
    levels = logic_state.output_levels(129, 0)
    assert levels["t1"] == 1 and levels["t2"] == 0
    assert levels["b0"] == 1 and levels["b1"] == 0


def test_register_is_found_through_buffers():
    assert logic_state.register_of("t1", driven()) == ("Xreg_t1", "sky130_fd_sc_hd__dfrtp_1")
    assert logic_state.register_of("a0", driven()) == ("Xreg_a0", "sky130_fd_sc_hd__dfstp_1")


def test_state_lines_name_the_slave_node_at_each_level():
    lines = logic_state.state_lines({"t1": 1, "a0": 0}, driven(), "xdut.xlogic", "{vccd}")
    assert lines == [".ic v(xdut.xlogic.xreg_t1.a_1108_47#)={vccd}", ".ic v(xdut.xlogic.xreg_a0.a_1032_413#)=0"]


def test_an_inverter_between_register_and_output_fails():
    text = LOGIC.replace("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_1").replace(
        "n1 vssa vssa vccd vccd t1 sky130_fd_sc_hd__inv_1", "n1 vssa vssa vccd vccd t1 sky130_fd_sc_hd__inv_1")
    with pytest.raises(measure.MeasureError):
        logic_state.register_of("t1", driven(text))


def test_an_undriven_output_or_unknown_cell_fails():
    with pytest.raises(measure.MeasureError):
        logic_state.register_of("b0", driven())
    with pytest.raises(measure.MeasureError):
        driven(LOGIC.replace("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__nokit_2"))
    with pytest.raises(measure.MeasureError):
        logic_state.read_logic(LOGIC, "dac10_other")
