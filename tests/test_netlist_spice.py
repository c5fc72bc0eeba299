# Kit-cell netlist writer

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import netlist_spice  # noqa: E402

CELLS = """.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
.ends
"""


def design(connections):
    return {"modules": {"top": {
        "ports": {"clk": {"direction": "input", "bits": [2]}, "q": {"direction": "output", "bits": [3, 4]}},
        "cells": {"u1": {"type": "sky130_fd_sc_hd__dfrtp_1", "connections": connections},
                  "u2": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [3], "Y": [7]}}},
    }}}


def test_pins_follow_the_kit_order():
    text = netlist_spice.convert(design({"CLK": [2], "D": [7], "RESET_B": [2], "Q": [4]}), CELLS, "top")
    lines = text.splitlines()
    assert lines[1] == ".subckt top vdd vss clk q_1 q_0"
    assert lines[2] == "xc0 clk n7 clk vss vss vdd vdd q_1 sky130_fd_sc_hd__dfrtp_1"
    assert lines[3] == "xc1 q_0 vss vss vdd vdd n7 sky130_fd_sc_hd__inv_1"


def test_open_pin_fails():
    with pytest.raises(ValueError):
        netlist_spice.convert(design({"CLK": [2], "D": [7], "Q": [4]}), CELLS, "top")


def test_constant_pin_fails():
    with pytest.raises(ValueError):
        netlist_spice.convert(design({"CLK": [2], "D": ["0"], "RESET_B": [2], "Q": [4]}), CELLS, "top")


def test_unknown_cell_and_module_fail():
    broken = design({"CLK": [2], "D": [7], "RESET_B": [2], "Q": [4]})
    broken["modules"]["top"]["cells"]["u2"]["type"] = "sky130_fd_sc_hd__nokit_1"
    with pytest.raises(ValueError):
        netlist_spice.convert(broken, CELLS, "top")
    with pytest.raises(ValueError):
        netlist_spice.convert(broken, CELLS, "other")
