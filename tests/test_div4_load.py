# ============================================================================
# test_div4_load.py   div4 load against the synthesized counter
# ============================================================================

import collections
import json
import os
import re

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LOAD = os.path.join(ROOT, "benches/div4_load.spice")
NETLIST = os.path.join(ROOT, "build/counter/freq_counter.json")
LIBERTY = os.path.join(ROOT, "build/kit/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib",
                       "sg13g2_stdcell_typ_1p20V_25C.lib")
CLOCK = "clk_div"


class LoadError(Exception):
    pass


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def clock_pins(netlist, top="freq_counter", clock=CLOCK):
    """Count of (cell, pin) on the clock port of the synthesized netlist."""
    module = netlist["modules"][top]
    bits = module["ports"][clock]["bits"]
    if len(bits) != 1:
        raise LoadError(f"{clock} is {len(bits)} bits wide")
    pins = collections.Counter()
    for cell in module["cells"].values():
        for pin, connected in cell["connections"].items():
            if bits[0] in connected:
                pins[(cell["type"], pin)] += 1
    if not pins:
        raise LoadError(f"nothing is connected to {clock}")
    return pins


def load_table(text):
    """The cell table of the load's comment and its pin capacitors in fF."""
    table = {}
    for line in text.splitlines():
        words = line.lstrip("*").split()
        if line.startswith("*") and words and words[0].startswith("sg13g2_"):
            if len(words) != 4:
                raise LoadError(f"table line not read: {line}")
            try:
                table[(words[0], words[1])] = (int(words[2]), float(words[3]))
            except ValueError:
                raise LoadError(f"table line not read: {line}") from None
    capacitors = []
    for line in text.splitlines():
        match = re.fullmatch(r"Cpin\S*\s+in\s+VSS\s+([0-9.]+)f", line.strip())
        if match:
            capacitors.append(float(match.group(1)))
        elif line.startswith("Cpin"):
            raise LoadError(f"pin capacitor not read: {line}")
    if not table or not capacitors:
        raise LoadError("no cell table or no pin capacitor in the load")
    return table, capacitors


def liberty_capacitance_ff(text, cell, pin):
    found = re.search(rf"cell \(\"?{cell}\"?\) \{{(.*?)\n  cell \(", text, re.S)
    if not found:
        raise LoadError(f"cell {cell} is not in the Liberty file")
    body = re.search(rf"pin \(\"?{pin}\"?\) \{{\s*(.*?)\}}", found.group(1), re.S)
    value = body and re.search(r"^\s*capacitance : ([0-9.eE+-]+);", body.group(1), re.M)
    if not value:
        raise LoadError(f"no capacitance for {cell} {pin}")
    return float(value.group(1)) * 1e3


def check(pins, table, capacitors, liberty):
    counts = {key: count for key, (count, _) in table.items()}
    if counts != dict(pins):
        raise LoadError(f"load table {counts} against the netlist {dict(pins)}")
    for (cell, pin), (count, each_ff) in table.items():
        expected = liberty_capacitance_ff(liberty, cell, pin)
        if abs(each_ff - expected) > 0.0005:
            raise LoadError(f"{cell} {pin}: {each_ff} fF against {expected:.4f} fF in Liberty")
    wanted = sorted(each for count, each in table.values() for _ in range(count))
    if sorted(capacitors) != wanted:
        raise LoadError(f"pin capacitors {capacitors} against the table {wanted}")


# ----------------------------------------------------------------------------
# The load as committed
# ----------------------------------------------------------------------------

def read(path, hint):
    if not os.path.exists(path):
        pytest.fail(f"{path} is missing; run {hint}")
    with open(path) as handle:
        return handle.read()


def test_load_matches_the_synthesized_counter():
    pins = clock_pins(json.loads(read(NETLIST, "make counter")))
    table, capacitors = load_table(read(LOAD, "git checkout"))
    check(pins, table, capacitors, read(LIBERTY, "make kit"))


# ----------------------------------------------------------------------------
# The checker itself
# ----------------------------------------------------------------------------

LOAD_TEXT = """\
*   cell              pin   count   fF each
*   sg13g2_dfrbpq_1   CLK   2       2.770
*   sg13g2_inv_1      A     1       2.867
Cpin1   in   VSS  2.770f
Cpin2   in   VSS  2.770f
Cpin3   in   VSS  2.867f
Cwire   in   VSS  15f
"""

LIBERTY_TEXT = """\
  cell (sg13g2_dfrbpq_1) {
    pin (CLK) {
      clock : true;
      capacitance : 0.00276976;
      rise_capacitance : 0.00296935;
    }
  }
  cell (sg13g2_inv_1) {
    pin (A) {
      capacitance : 0.00286745;
    }
  }
  cell (end) {
"""


def netlist(pins):
    cells = {f"c{index}": {"type": cell, "connections": {pin: [7], "Q": [8]}}
             for index, (cell, pin) in enumerate(pins)}
    return {"modules": {"freq_counter": {"ports": {CLOCK: {"bits": [7]}}, "cells": cells}}}


def test_checker_passes_a_matching_load():
    pins = clock_pins(netlist([("sg13g2_dfrbpq_1", "CLK")] * 2 + [("sg13g2_inv_1", "A")]))
    check(pins, *load_table(LOAD_TEXT), LIBERTY_TEXT)


def test_checker_catches_a_missing_or_extra_cell():
    for cells in ([("sg13g2_dfrbpq_1", "CLK")] * 3 + [("sg13g2_inv_1", "A")],
                  [("sg13g2_dfrbpq_1", "CLK")] * 2):
        with pytest.raises(LoadError, match="against the netlist"):
            check(clock_pins(netlist(cells)), *load_table(LOAD_TEXT), LIBERTY_TEXT)


def test_checker_catches_a_wrong_capacitance():
    pins = clock_pins(netlist([("sg13g2_dfrbpq_1", "CLK")] * 2 + [("sg13g2_inv_1", "A")]))
    for old, new in (("2       2.770", "2       5.540"), ("Cpin3   in   VSS  2.867f", "Cpin3   in   VSS  1.433f")):
        with pytest.raises(LoadError):
            check(pins, *load_table(LOAD_TEXT.replace(old, new)), LIBERTY_TEXT)


def test_checker_fails_on_garbled_input():
    with pytest.raises(LoadError):
        load_table(LOAD_TEXT.replace("2       2.770", "two     2.770"))
    with pytest.raises(LoadError):
        load_table(LOAD_TEXT.replace("2.770f", "2.77 f"))
    with pytest.raises(LoadError):
        load_table("Cwire   in   VSS  15f\n")
    with pytest.raises(LoadError):
        liberty_capacitance_ff(LIBERTY_TEXT, "sg13g2_buf_8", "A")
    with pytest.raises(LoadError):
        clock_pins(netlist([]))
