"""Tests of the results tables"""

import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import results  # noqa: E402

PROJECT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases")
RUN = os.path.join(CASES, "results_run")
CONFIG = "tests/cases/results_config.toml"
PENDING = os.path.join(CASES, "results_pending")


def table_rows(text):
    """Markdown table rows by their first cell."""
    rows = {}
    for line in text.splitlines():
        if line.startswith("| ") and not line.startswith("| row "):
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            rows[cells[0]] = cells
    return rows


def spec_rows(root=RUN):
    return table_rows(results.spec_table(root, CONFIG, PENDING, project=PROJECT))


# Places of values.csv

@pytest.mark.parametrize("where, expected", [
    ("ss_hot", ("ss_hot", (), None, None)),
    ("tt temp=85", ("tt", (("temp", "85"),), None, None)),
    ("ff_hot dvdd=1.08 vdd=1.08 sample 12", ("ff_hot", (("dvdd", "1.08"), ("vdd", "1.08")), 12, None)),
    ("tt, sigma of 30 samples", ("tt", (), None, "sigma")),
])
def test_parse_where(where, expected):
    place = results.parse_where(where)
    assert (place["corner"], place["settings"], place["sample"], place["statistic"]) == expected


@pytest.mark.parametrize("where", ["", "tt sample x", "tt hot"])
def test_parse_where_fails_on_garbled_place(where):
    with pytest.raises(results.ResultsError):
        results.parse_where(where)


# Reading values

def test_missing_values_file_fails(tmp_path):
    with pytest.raises(results.ResultsError):
        results.read_values(str(tmp_path / "values.csv"))


@pytest.mark.parametrize("text", [
    "",
    "row,where,value\nsettling,tt,26.0\n",
    "row,where,value,unit,netlist\nsettling,tt,fast,ns,schematic\n",
    "row,where,value,unit,netlist\nsettling,tt,26.0,ns\n",
    "row,where,value,unit,netlist\nsettling,tt,nan,ns,schematic\n",
    "row,where,value,unit,netlist\n",
])
def test_garbled_values_file_fails(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(results.ResultsError):
        results.read_values(str(path))


def test_main_fails_without_a_run(tmp_path, capsys):
    assert results.main(["--config", os.path.join(PROJECT, CONFIG), "spec", str(tmp_path),
                         "--pending", PENDING]) == 1
    assert "no values file" in capsys.readouterr().err


# Numbers

@pytest.mark.parametrize("value, text", [
    (25.9924, "26.0"), (110.142, "110"), (364.629, "365"), (0.00142099, "0.00142"),
    (1.0302, "1.03"), (-3.48694, "-3.49"), (0, "0"), (1.5e-7, "1.5e-07"),
])
def test_number_text(value, text):
    assert results.number_text(value) == text


@pytest.mark.parametrize("value, text", [(1.01536, "1.015"), (-0.6067, "-0.6067"), (1.0, "1.000")])
def test_number_text_with_four_digits(value, text):
    assert results.number_text(value, 4) == text


# Specification table

def test_every_row_of_the_configuration_is_printed():
    rows = spec_rows()
    assert list(rows) == ["settling", "dc_gain", "pd_current (85 C)", "model_agreement",
                          "offset_sigma (stretch)", "dc_gain_mismatch", "headroom"]


def test_max_row_marks_the_corner_above_its_limit():
    cells = spec_rows()["settling"]
    assert cells[1:5] == ["extracted kd_core", "at most 50 ns", "26.0 ns", "**50.4 ns (unmet)**"]
    assert cells[5] == "unmet at ss_hot"


def test_min_row_marks_the_corner_below_its_limit():
    cells = spec_rows()["dc_gain"]
    assert cells[2:5] == ["at least 66 dB", "77.2 dB", "**65.9 dB (unmet)**"]


def test_settings_rows_read_their_own_folders():
    cells = spec_rows()["pd_current (85 C)"]
    assert cells[1] == "schematic"
    assert cells[3:6] == ["0.0283 uA", "0.00808 uA", "met"]


def test_pending_row_without_values():
    cells = spec_rows()["model_agreement"]
    assert cells[1] == "model"
    assert cells[3:6] == ["not run", "not run", "pending, not run"]


def test_statistic_row_at_the_typical_corner():
    cells = spec_rows()["offset_sigma (stretch)"]
    assert cells[3:6] == ["1.50 mV (sigma of 3)", "", "met, gates nothing"]


def test_mismatch_row_gives_least_and_most_with_count():
    cells = spec_rows()["dc_gain_mismatch"]
    assert cells[3:6] == ["", "68.6 to 70.5 dB (3)", "met"]


def test_unmet_pending_row_says_so():
    cells = spec_rows()["headroom"]
    assert cells[3:6] == ["32.2 mV", "**25.9 mV (unmet)**", "unmet at ss_hot, pending"]


@pytest.mark.parametrize("order", [1, -1])
def test_samples_pick_least_and_most_in_both_orders(tmp_path, order):
    values = [68.6, 70.5, 65.5, 69.0][::order]
    entries = [{"row": "gain", "value": value, "unit": "dB", "netlist": "schematic", "corner": "ss_hot",
                "settings": (), "sample": number + 1, "statistic": None, "count": None}
               for number, value in enumerate(values)]
    text, met = results.corner_cell({"name": "gain", "min": 66, "unit": "dB"}, entries)
    assert text == "65.5 to 70.5 dB (4)"
    assert not met


def copy_run(tmp_path):
    root = tmp_path / "run"
    shutil.copytree(RUN, root)
    return root


def test_value_of_an_unknown_row_fails(tmp_path):
    root = copy_run(tmp_path)
    with open(root / "spec" / "values.csv", "a") as handle:
        handle.write("gm,tt,0.9,mS,schematic\n")
    with pytest.raises(results.ResultsError):
        spec_rows(str(root))


def test_two_nominal_values_at_one_corner_fail(tmp_path):
    root = copy_run(tmp_path)
    with open(root / "spec" / "values.csv", "a") as handle:
        handle.write("settling,tt,27.0,ns,schematic\n")
    with pytest.raises(results.ResultsError):
        spec_rows(str(root))


def test_value_without_run_folder_fails(tmp_path):
    root = copy_run(tmp_path)
    shutil.rmtree(root / "spec" / "settle")
    with pytest.raises(results.ResultsError):
        spec_rows(str(root))


def test_view_follows_the_netlist(tmp_path):
    root = copy_run(tmp_path)
    for corner in ("tt", "ss_hot"):
        shutil.copy(root / "spec" / "pd" / "tt_temp_85" / "cells.spice", root / "spec" / "settle" / corner)
    assert spec_rows(str(root))["settling"][1] == "schematic"


# Figures printed by a bench

def test_figure_table_takes_the_last_print():
    rows = table_rows(results.figure_table(RUN, CONFIG, "top_pd", ["pedestal_low_mv", "held_gain"],
                                           project=PROJECT))
    assert rows["pedestal_low_mv"][1:] == ["-3.49", "not run"]
    assert rows["held_gain"][1:] == ["1.02", "not run"]
    rows = table_rows(results.figure_table(RUN, CONFIG, "top_pd", ["held_gain"], project=PROJECT, digits=4))
    assert rows["held_gain"][1:] == ["1.015", "not run"]


def test_figure_table_reads_meas_lines():
    rows = table_rows(results.figure_table(RUN, CONFIG, "top_pd", ["ref_low"], project=PROJECT))
    assert rows["ref_low"][1] == "0.0965"


def test_figure_table_fails_on_a_missing_figure():
    with pytest.raises(results.ResultsError):
        results.figure_table(RUN, CONFIG, "top_pd", ["pedestal_mid_mv"], project=PROJECT)


def test_figure_table_fails_without_any_run():
    with pytest.raises(results.ResultsError):
        results.figure_table(RUN, CONFIG, "wake", ["t_wake_ns"], project=PROJECT)


def test_figure_table_reads_a_command_log():
    rows = table_rows(results.figure_table(RUN, CONFIG, "model", ["t_err_pct", "t_tr_ns"], project=PROJECT))
    assert rows["t_err_pct"][1:] == ["10.2", "not run", "not run", "not run"][:len(rows["t_err_pct"]) - 1]
    assert rows["t_tr_ns"][1] == "26.0"
