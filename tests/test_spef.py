"""Tests of the SPEF reader and the routed netlist's wire loads"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import seq_to_spice  # noqa: E402
import spef  # noqa: E402

SMALL = """*SPEF "ieee 1481-1999"
*DESIGN "tiny"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM

*NAME_MAP
*1 CLK
*2 Q
*3 count\\[0\\]
*4 _07_

*PORTS
CLK I
Q O

*D_NET *1 0.0120
*CONN
*P CLK I
*CAP
1 CLK 0.0120
*END

*D_NET *2 0.0030
*END

*D_NET *3 0.00045
*END

*D_NET *4 2.5e-3
*END
"""

CELLS = {"sg13g2_inv_1": ["Y", "A", "VDD", "VSS"], "sg13g2_dfrbpq_1": ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]}


def tiny_design():
    """CLK and Q ports, a flop whose count[0] goes through an inverter into _07_."""
    cells = {
        "flop": {"type": "sg13g2_dfrbpq_1", "connections": {"Q": [3], "CLK": [2], "D": [5], "RESET_B": [2]}},
        "inverter": {"type": "sg13g2_inv_1", "connections": {"Y": [5], "A": [4]}},
        "buffer": {"type": "sg13g2_inv_1", "connections": {"Y": [4], "A": [3]}},
    }
    netnames = {"CLK": {"bits": [2]}, "Q": {"bits": [3]}, "count": {"bits": [4, 9]}, "_07_": {"bits": [5]}}
    module = {"attributes": {"top": "1"}, "ports": {"CLK": {"direction": "input", "bits": [2]},
                                                   "Q": {"direction": "output", "bits": [3]}},
              "cells": cells, "netnames": netnames}
    return {"modules": {"tiny": module}}


def test_known_answer():
    totals = spef.net_capacitances(SMALL)
    assert totals == pytest.approx({"CLK": 12e-15, "Q": 3e-15, "count[0]": 0.45e-15, "_07_": 2.5e-15}, rel=1e-9)


def test_unit_is_read():
    totals = spef.net_capacitances(SMALL.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF"))
    assert totals["CLK"] == pytest.approx(0.012e-15)


def test_plain_name_without_map():
    totals = spef.net_capacitances(SMALL.replace("*D_NET *4 2.5e-3", "*D_NET other\\/net 2.5e-3"))
    assert totals["other/net"] == pytest.approx(2.5e-15)


@pytest.mark.parametrize("old, new", [
    ("*D_NET *2 0.0030", "*D_NET *2 0.0030 pF"),
    ("*D_NET *2 0.0030", "*D_NET *2 three"),
    ("*D_NET *2 0.0030", "*D_NET *2 -0.0030"),
    ("*D_NET *2 0.0030", "*D_NET *2 nan"),
    ("*D_NET *2 0.0030", "*D_NET *9 0.0030"),
    ("*D_NET *2 0.0030", "*D_NET *1 0.0030"),
    ("*C_UNIT 1 PF", "*C_UNIT 1 PICOFARAD"),
    ("*C_UNIT 1 PF", ""),
    ("*3 count\\[0\\]", "*3 count [0]"),
    ('*SPEF "ieee 1481-1999"', "SPEF"),
])
def test_garbled_input_fails(old, new):
    assert old in SMALL
    with pytest.raises(spef.SpefError):
        spef.net_capacitances(SMALL.replace(old, new))


def test_empty_input_fails():
    with pytest.raises(spef.SpefError):
        spef.net_capacitances("")
    with pytest.raises(spef.SpefError):
        spef.net_capacitances(SMALL.split("*D_NET")[0])


def test_loads_go_to_every_net():
    text, count = seq_to_spice.convert(tiny_design(), CELLS, capacitances=spef.net_capacitances(SMALL), name="tiny_routed")
    assert count == 3
    assert ".subckt tiny_routed CLK Q VDD VSS" in text
    assert "XCCLK CLK VSS cparasitic c=12f" in text
    assert "XCQ Q VSS cparasitic c=3f" in text
    assert "XCcount_0 count_0 VSS cparasitic c=0.45f" in text
    assert "XC_07_ _07_ VSS cparasitic c=2.5f" in text
    assert text.count("cparasitic") == 4


def test_missing_net_fails():
    text = SMALL.replace("*D_NET *4 2.5e-3\n*END\n", "")
    with pytest.raises(seq_to_spice.NetlistError, match="_07_"):
        seq_to_spice.convert(tiny_design(), CELLS, capacitances=spef.net_capacitances(text))


def test_net_the_netlist_lacks_fails():
    text = SMALL.replace("*4 _07_", "*4 _08_")
    with pytest.raises(seq_to_spice.NetlistError, match="_08_"):
        seq_to_spice.convert(tiny_design(), CELLS, capacitances=spef.net_capacitances(text))


def test_no_spef_leaves_no_loads():
    text, _ = seq_to_spice.convert(tiny_design(), CELLS)
    assert "cparasitic" not in text


def test_routed_netlist_loads_every_net():
    path = os.path.join(os.path.dirname(__file__), "..", "build", "rtl", "kd_seq_routed.spice")
    assert os.path.isfile(path), f"no {path}; run make routed"
    with open(path) as handle:
        lines = [line.split() for line in handle if line.startswith("X")]
    loaded = {fields[1] for fields in lines if fields[-2] == "cparasitic"}
    nodes = {node for fields in lines if fields[-2] != "cparasitic" for node in fields[1:-1]}
    print(f"spef: {len(nodes - {'VDD', 'VSS'})} nets in the routed netlist, {len(loaded)} loaded")
    assert nodes - {"VDD", "VSS"} == loaded
