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


BOOST = """* kd_boost, extracted by Magic
.subckt kd_boost VDD VSS F1 F2 CG1 CG2 VBP VBN PD
C0 CG1 VSS 4f
C1 F1 CG1 1f
C2 REF VSS 2.0e-15
C3 BT1 VDD 6f
.ends kd_boost
"""


def test_names_the_block_of_a_netlist():
    print("wiring: block found in each netlist")
    assert wiring.find_cell(NETLIST) == "kd_core"
    assert wiring.find_cell(BOOST) == "kd_boost"
    with pytest.raises(ValueError):
        wiring.find_cell(".subckt other A B\n.ends\n")


def test_boost_loads_and_over():
    print("wiring: kd_boost against its own loads")
    totals = wiring.wiring(BOOST, "kd_boost")
    assert totals["CG1"] == pytest.approx(5.0)
    assert totals["F1"] == pytest.approx(1.0)
    lines, over = wiring.report(totals, "kd_boost")
    assert over == []
    assert any(line.startswith("BT1") and line.endswith("over") for line in lines)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_shared_nets_add_both_blocks(tmp_path, capsys, order):
    print("wiring: nets between the blocks, both orders")
    paths = [tmp_path / "kd_core.spice", tmp_path / "kd_boost.spice"]
    paths[0].write_text(NETLIST)
    paths[1].write_text(BOOST)
    assert wiring.main([str(paths[i]) for i in order]) == 0
    out = capsys.readouterr().out
    assert "wiring_shared_f1_ff = 4.500" in out
    assert "wiring_shared_cg1_ff = 5.000" in out
    assert "wiring_boost_ref_ff = 2.000" in out
    assert "wiring_f1_ff = 3.500" in out


def test_strict_fails_on_the_second_block(tmp_path):
    print("wiring: strict run with kd_boost over budget")
    paths = [tmp_path / "kd_core.spice", tmp_path / "kd_boost.spice"]
    paths[0].write_text(NETLIST)
    paths[1].write_text(BOOST.replace("C2 REF VSS 2.0e-15", "C2 REF VSS 9.0e-15"))
    assert wiring.main([str(path) for path in paths]) == 0
    assert wiring.main([str(path) for path in paths] + ["--strict"]) == 1


def test_same_block_twice_fails(tmp_path):
    print("wiring: one block given twice")
    path = tmp_path / "kd_boost.spice"
    path.write_text(BOOST)
    assert wiring.main([str(path), str(path)]) == 2


def test_missing_second_netlist_fails(tmp_path):
    print("wiring: second netlist missing")
    path = tmp_path / "kd_core.spice"
    path.write_text(NETLIST)
    assert wiring.main([str(path), str(tmp_path / "kd_boost.spice")]) == 2
