# Netlist writer tests

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "seq_to_spice.py"
CASES = ROOT / "tests" / "cases"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"



def run(json_path, output, cells=KIT_CELLS, *options):
    return subprocess.run(
        [sys.executable, str(SCRIPT), str(json_path), str(output), "--cells", str(cells), *options],
        capture_output=True, text=True)


def test_known_answer(tmp_path):
    output = tmp_path / "seq_tiny.spice"
    result = run(CASES / "seq_tiny.json", output)
    assert result.returncode == 0, result.stderr
    assert output.read_text() == (CASES / "seq_tiny.spice").read_text()


def test_pin_order_comes_from_library(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(
        ".SUBCKT sg13g2_nand2b_1 Y A_N B VDD VSS\n.ends\n"
        ".subckt sg13g2_dfrbpq_1 CLK D\n+ RESET_B Q VDD VSS\n.ends\n"
        ".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n")
    output = tmp_path / "out.spice"
    result = run(CASES / "seq_tiny.json", output, cells)
    assert result.returncode == 0, result.stderr
    assert "X2 CLK next RST_N Q VDD VSS sg13g2_dfrbpq_1" in output.read_text()


@pytest.mark.parametrize("text", ['{"modules": {"seq_tiny": {"ports": ', "", "[]", '{"modules": {}}'])
def test_garbled_json_fails(tmp_path, text):
    broken = tmp_path / "broken.json"
    broken.write_text(text)
    output = tmp_path / "out.spice"
    result = run(broken, output)
    assert result.returncode != 0
    assert "seq_to_spice: error" in result.stderr
    assert not output.exists()


def test_missing_input_fails(tmp_path):
    output = tmp_path / "out.spice"
    result = run(tmp_path / "absent.json", output)
    assert result.returncode != 0
    assert not output.exists()


@pytest.mark.parametrize("change", ["unknown_cell", "unknown_pin", "missing_pin", "constant"])
def test_bad_netlist_fails(tmp_path, change):
    design = json.loads((CASES / "seq_tiny.json").read_text())
    gate = design["modules"]["seq_tiny"]["cells"]["u_gate"]
    if change == "unknown_cell":
        gate["type"] = "sg13g2_nand2b_7"
    elif change == "unknown_pin":
        gate["connections"]["C"] = [4]
    elif change == "missing_pin":
        del gate["connections"]["B"]
    else:
        gate["connections"]["B"] = ["1"]
    broken = tmp_path / "broken.json"
    broken.write_text(json.dumps(design))
    output = tmp_path / "out.spice"
    result = run(broken, output)
    assert result.returncode != 0
    assert "seq_to_spice: error" in result.stderr
    assert not output.exists()


def test_port_order_option(tmp_path):
    output = tmp_path / "out.spice"
    result = run(CASES / "seq_tiny.json", output, KIT_CELLS, "--ports", "Q,A,CLK,RST_N")
    assert result.returncode == 0, result.stderr
    assert ".subckt seq_tiny Q A CLK RST_N VDD VSS" in output.read_text()

    # Reject a list that leaves out a port
    short = tmp_path / "short.spice"
    result = run(CASES / "seq_tiny.json", short, KIT_CELLS, "--ports", "Q,A,CLK")
    assert result.returncode != 0
    assert not short.exists()


# Transistor-level smoke test of the built sequencer

def test_built_sequencer_passes_the_smoke_deck(tmp_path):
    netlist = ROOT / "build" / "rtl" / "kd_seq.spice"
    assert netlist.is_file(), f"no {netlist}; run make rtl"
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    shutil.copy(kit / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", tmp_path / ".spiceinit")

    # Run the deck from the scratch folder, where the kit's .spiceinit is read
    print("seq_smoke: running tests/cases/seq_smoke.sp in ngspice, about four minutes", flush=True)
    environment = dict(os.environ, PDK_ROOT=str(kit), PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", str(CASES / "seq_smoke.sp")], cwd=tmp_path, env=environment,
                            capture_output=True, text=True, errors="replace")
    (tmp_path / "seq_smoke.log").write_text(result.stdout + result.stderr)
    verdicts = [line.strip() for line in result.stdout.splitlines() if line.startswith("seq_smoke: PASS")
                or line.startswith("seq_smoke: FAIL")]
    assert result.returncode == 0, result.stderr[-2000:]
    assert verdicts == ["seq_smoke: PASS"], "\n".join(line for line in result.stdout.splitlines()
                                                       if "ok_" in line or "seq_smoke" in line)
