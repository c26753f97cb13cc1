"""Tests of the extracted wiring report"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import wiring  # noqa: E402

NETLIST = """* kd_core, extracted by Magic
.subckt kd_core VDD VSS F1 F2 O1
X0 F1 VBN VSS VSS sg13_lv_nmos w=5u l=1u
Cw0 F1 VSS 2.5e-15
Cw1 F1 F2 1.0e-15
Cw2 O1 VSS 12f
Cw3 f2 VSS 0.5fF
.ends kd_core
.subckt other A B
C0 A F1 1p
.ends other
"""


def test_sums_coupling_on_both_nets():
    print("wiring: a known netlist")
    totals = wiring.wiring(NETLIST)
    assert totals["F1"] == pytest.approx(3.5)
    assert totals["F2"] == pytest.approx(1.5)
    assert totals["O1"] == pytest.approx(12.0)
    assert totals["VSS"] == pytest.approx(15.0)


def test_ignores_other_subcircuits():
    print("wiring: capacitors outside kd_core")
    assert wiring.wiring(NETLIST)["F1"] < 10


def test_marks_nets_over_their_load():
    print("wiring: a net over its schematic load")
    lines, over = wiring.report({"F1": 6.0, "F2": 4.0, "O1": 19.0})
    assert over == ["F1"]
    assert any(line.startswith("F1") and line.endswith("over") for line in lines)


def test_main_prints_figures(tmp_path, capsys):
    print("wiring: figures printed from a file")
    path = tmp_path / "kd_core.spice"
    path.write_text(NETLIST)
    assert wiring.main([str(path)]) == 0
    assert "wiring_f1_ff = 3.500" in capsys.readouterr().out
    assert wiring.main([str(path), "--strict"]) == 0


def test_strict_fails_over_budget(tmp_path):
    print("wiring: strict run over budget")
    path = tmp_path / "kd_core.spice"
    path.write_text(NETLIST.replace("1.0e-15", "9.0e-15"))
    assert wiring.main([str(path), "--strict"]) == 1


@pytest.mark.parametrize("text", [
    "garbage\n",
    ".subckt kd_core A B\nC1 A B\n.ends\n",
    ".subckt kd_core A B\nC1 A B twelve\n.ends\n",
    "",
])
def test_garbled_netlist_fails(tmp_path, text):
    print("wiring: garbled netlist")
    path = tmp_path / "kd_core.spice"
    path.write_text(text)
    assert wiring.main([str(path)]) == 2


def test_missing_netlist_fails(tmp_path):
    print("wiring: missing netlist")
    assert wiring.main([str(tmp_path / "none.spice")]) == 2
