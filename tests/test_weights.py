# ----------------------------------------------------------------------------------------------
# test_weights.py: offset sources in a netlist, and their weights
# ----------------------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
from ferdub_meas import MeasureError  # noqa: E402
from weights import OFFSET_NODE, port_weight, weight_figures, with_offset  # noqa: E402

NETLIST = """* two blocks
.subckt stage IN OUT IB VDD VSS
xd pb pb VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1
xlp OUTP pb VDD VDD sky130_fd_pr__pfet_01v8 w=70 l=1
xln OUTN pb VDD VDD sky130_fd_pr__pfet_01v8 w=70 l=1
X0 VSS IN OUTP VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=2 as=1 ps=2 w=10 l=0.35
X1 OUTP in VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=2 as=1 ps=2
+ w=10 l=0.35 m=2
xr IN pb VSS sky130_fd_pr__res_high_po w=1 l=2
.ends stage
.subckt other IN VSS
xo VSS IN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
.ends other
"""


# ---- netlist

def test_one_side_of_a_mirror():
    text, count, width = with_offset(NETLIST, "stage", "pb", ("OUTP",))
    assert (count, width) == (1, 70.0)
    assert f"xlp OUTP {OFFSET_NODE} VDD VDD" in text
    assert "xd pb pb VDD" in text and "xln OUTN pb VDD" in text


def test_every_finger_of_a_gate_in_either_case():
    # drain and source swapped between fingers, a continuation line, m=2, the gate net's case
    text, count, width = with_offset(NETLIST, "STAGE", "IN")
    assert (count, width) == (2, 30.0)
    assert "xo VSS IN VSS VSS" in text                  # the other subcircuit keeps its gate
    assert "xr IN pb VSS" in text                       # a resistor is no gate


def test_the_source_sits_in_its_own_subcircuit():
    lines = with_offset(NETLIST, "stage", "IN", volts=1e-3)[0].splitlines()
    at = lines.index(f"voffset {OFFSET_NODE} IN dc 0.001")
    assert lines[at + 1].startswith(".ends stage")


def test_missing_device_fails():
    with pytest.raises(MeasureError):
        with_offset(NETLIST, "stage", "qd")
    with pytest.raises(MeasureError):
        with_offset(NETLIST, "stage", "pb", ("TA_P",))


def test_missing_or_doubled_subcircuit_fails():
    with pytest.raises(MeasureError):
        with_offset(NETLIST, "splitter", "pb")
    with pytest.raises(MeasureError):
        with_offset(NETLIST + NETLIST, "stage", "pb")


def test_taken_node_name_fails():
    with pytest.raises(MeasureError):
        with_offset(NETLIST.replace("xr IN pb", f"xr IN {OFFSET_NODE}"), "stage", "IN")


def test_width_that_is_not_a_number_fails():
    with pytest.raises(MeasureError):
        with_offset(NETLIST.replace("w=70 l=1\nxln", "w={wd} l=1\nxln"), "stage", "pb", ("OUTP",))


# ---- weights

def test_known_weight():
    # held 3.2 mV, running 2.73 mV: 0.47 mV and 14.7 % lost with the tone running
    weight = port_weight((0.4e-3, 1.3e-3), (3.6e-3, 4.03e-3))
    assert weight["held_mv"] == pytest.approx(3.2)
    assert weight["running_mv"] == pytest.approx(2.73)
    assert weight["change_mv"] == pytest.approx(-0.47)
    assert weight["change_pct"] == pytest.approx(-14.6875)
    assert not weight["met"]


def test_swapped_sign():
    weight = port_weight((0.0, 0.0), (-4e-3, -3.5e-3))
    assert weight["held_mv"] == pytest.approx(-4.0)
    assert weight["change_mv"] == pytest.approx(0.5)
    assert weight["change_pct"] == pytest.approx(-12.5)          # the weight shrinks either way
    reverse = port_weight((-4e-3, -3.5e-3), (0.0, 0.0))
    assert reverse["held_mv"] == pytest.approx(4.0)
    assert reverse["change_mv"] == pytest.approx(-0.5)
    assert reverse["change_pct"] == pytest.approx(-12.5)
    assert port_weight((0, 0), (-4e-3, -4.5e-3))["change_pct"] == pytest.approx(12.5)


def test_either_limit_meets():
    assert port_weight((0, 0), (10e-3, 10.4e-3))["met"]           # 4 %, 0.4 mV
    assert not port_weight((0, 0), (10e-3, 10.6e-3))["met"]       # 6 %, 0.6 mV
    assert port_weight((0, 0), (0.5e-3, 0.46e-3))["met"]          # 8 %, 0.04 mV
    assert not port_weight((0, 0), (0.5e-3, 0.44e-3))["met"]      # 12 %, 0.06 mV


def test_no_held_weight_has_no_percentage():
    weight = port_weight((1e-3, 2e-3), (1e-3, 2.01e-3))
    assert weight["change_pct"] is None
    assert weight["met"]
    assert not port_weight((1e-3, 2e-3), (1e-3, 2.1e-3))["met"]


def test_missing_value_fails():
    with pytest.raises(MeasureError):
        port_weight((0.0, 0.0), (1e-3, None))
    with pytest.raises(MeasureError):
        port_weight((0.0, math.nan), (1e-3, 1e-3))
    with pytest.raises(MeasureError):
        port_weight((0.0,), (1e-3, 1e-3))


def test_figures_of_every_source():
    runs = {"base": {"a": (0.0, 1e-3), "b": (0.0, 2e-3)},
            "input": {"a": (3e-3, 3.6e-3), "b": (3e-3, 4.9e-3)},
            "quad": {"a": (0.0, 1e-3), "b": (0.0, 2e-3)}}
    figures = weight_figures(runs, ["input", "quad"])
    assert figures["w_input_a_running_mv"] == pytest.approx(2.6)
    assert figures["w_input_a_change_pct"] == pytest.approx(-100 * 0.4 / 3)
    assert figures["w_input_b_change_pct"] == pytest.approx(-100 / 30)
    assert figures["w_input_a_met"] == 0 and figures["w_input_b_met"] == 1
    assert "w_quad_a_change_pct" not in figures and figures["w_quad_a_met"] == 1
    assert figures["weights_unmet"] == 1


def test_figures_without_a_run_fail():
    runs = {"base": {"a": (0.0, 0.0), "b": (0.0, 0.0)}}
    with pytest.raises(MeasureError):
        weight_figures(runs, ["input"])
    with pytest.raises(MeasureError):
        weight_figures({"input": runs["base"]}, ["input"])
