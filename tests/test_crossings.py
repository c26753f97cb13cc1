"""Tests of the crossing table"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import crossings  # noqa: E402

PRINTED = """loop ss_hot_bcs: a0_db=68.7, ugb_mhz=55.9
row ugb, met on the schematic: 55.9025 MHz (at least 40) at ss_hot_bcs
row headroom_bottom, missed on the schematic: 25.9541 mV (at least 30) at ss_hot_bcs
row pd_current, met on the schematic: 0.00811057 uA (at most 1) at ss_hot_bcs temp=85
row dc_gain_mismatch, met on the schematic: 67.9207 dB (at least 66) at ss_hot_bcs sample 1; 30 values from 67.921 to 69.806
row settling, not measured: 1 of 1 runs gave no value: at ss_hot_bcs, the post of bench settle exited with 1
Not a sign-off.
"""


def test_verdicts_keep_status_and_value():
    print("crossings: reading verdicts")
    found = crossings.verdicts(PRINTED)
    assert found["ugb"] == ("met", "55.9025 MHz")
    assert found["headroom_bottom"] == ("missed", "25.9541 mV")
    assert found["pd_current"] == ("met", "0.00811057 uA")
    assert found["dc_gain_mismatch"] == ("met", "67.9207 dB")
    assert found["settling"][0] == "not measured"
    assert len(found) == 5


def test_verdicts_of_nothing_are_empty():
    assert crossings.verdicts("SIGNOFF ERROR: another run is using build\n") == {}


def test_figures_read_name_value_lines(tmp_path):
    print("crossings: reading figures")
    log = tmp_path / "post.log"
    log.write_text("kick_mv = 64.55\novershoot_mv = 3.8e+01\nmeasure: no column v(vin)\nnote = n/a\n")
    found = crossings.figures([str(log), str(tmp_path / "absent.log")])
    assert found == {"kick_mv": pytest.approx(64.55), "overshoot_mv": pytest.approx(38.0)}


def test_a_corner_without_rows_fails(tmp_path, monkeypatch):
    class Result:
        returncode = 2
        stdout = "SIGNOFF ERROR: the configuration can't be read\n"
        stderr = ""

    monkeypatch.setattr(crossings.subprocess, "run", lambda *args, **kwargs: Result())
    with pytest.raises(crossings.CrossingError):
        crossings.run_corner("ff_1v08_hot", str(tmp_path), 1)
