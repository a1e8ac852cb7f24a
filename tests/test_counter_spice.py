# ============================================================================
# test_counter_spice.py   tests of the counter netlist writer
# ============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import counter_spice

PORTS = {"sg13g2_inv_1": ["Y", "A", "VDD", "VSS"],
         "sg13g2_nand2_1": ["Y", "A", "B", "VDD", "VSS"]}


def netlist(cells):
    return {"modules": {"top": {
        "ports": {"a": {"direction": "input", "bits": [2, 3]},
                  "y": {"direction": "output", "bits": [4]}},
        "cells": cells}}}


def test_ports_follow_the_kit_order():
    cells = {"g1": {"type": "sg13g2_nand2_1",
                    "connections": {"B": [3], "Y": [4], "A": [2]}}}
    lines, pins = counter_spice.convert(netlist(cells), "top", PORTS)
    assert lines[0] == ".subckt top a_0 a_1 y VDD VSS"
    assert lines[1] == "X0 y a_0 a_1 VDD VSS sg13g2_nand2_1"
    assert [pin for _, pin in pins] == ["a_0", "a_1", "y"]


def test_named_internal_nets_keep_their_names():
    model = netlist({"g1": {"type": "sg13g2_inv_1", "connections": {"A": [2], "Y": [7]}}})
    model["modules"]["top"]["netnames"] = {"fast_count": {"bits": [7, 8], "hide_name": 0},
                                           "$auto": {"bits": [9], "hide_name": 1}}
    lines, _ = counter_spice.convert(model, "top", PORTS)
    assert lines[1] == "X0 fast_count_0 a_0 VDD VSS sg13g2_inv_1"


def test_constants_tie_to_the_rails():
    cells = {"g1": {"type": "sg13g2_nand2_1",
                    "connections": {"A": ["1"], "B": ["0"], "Y": [4]}}}
    lines, _ = counter_spice.convert(netlist(cells), "top", PORTS)
    assert lines[1] == "X0 y VDD VSS VDD VSS sg13g2_nand2_1"


def test_unknown_cell_fails():
    cells = {"g1": {"type": "sg13g2_xor9_1", "connections": {}}}
    with pytest.raises(ValueError, match="not in the kit"):
        counter_spice.convert(netlist(cells), "top", PORTS)


def test_undriven_bit_fails():
    cells = {"g1": {"type": "sg13g2_inv_1", "connections": {"A": ["x"], "Y": [4]}}}
    with pytest.raises(ValueError, match="undriven"):
        counter_spice.convert(netlist(cells), "top", PORTS)


def test_cell_file_without_subcircuits_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* nothing here\n")
    with pytest.raises(ValueError, match="no .subckt"):
        counter_spice.cell_ports(str(path))
