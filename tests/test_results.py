"""Tests of the results tables"""

import json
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
REPORT = os.path.join(CASES, "results_report_handmade.json")


def table_rows(text):
    """Markdown table rows by their first cell."""
    rows = {}
    for line in text.splitlines():
        if line.startswith("| ") and not line.startswith("| row "):
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            rows[cells[0]] = cells
    return rows


def spec_rows(root=RUN, report=REPORT):
    return table_rows(results.spec_table(root, CONFIG, project=PROJECT, report=report))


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
                         "--report", REPORT]) == 1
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


# Verdicts come from the report, one row and corner at a time

def test_failed_row_takes_the_report_verdict():
    cells = spec_rows()["settling"]
    assert cells[1:] == ["extracted kd_core", "at most 50 ns", "26.0 ns", "50.4 ns", "unmet",
                         "50.4 ns (at most 50) at ss_hot; 2 values from 26 to 50.4, 1 outside"]


def test_row_on_the_schematic_carries_its_sub_item():
    cells = spec_rows()["dc_gain"]
    assert cells[2:] == ["at least 66 dB", "77.2 dB", "65.9 dB", "unmet",
                         "kd_boost has no layout yet; missed on the schematic; "
                         "65.9 dB (at least 66) at ss_hot; 2 values from 65.9 to 77.2, 1 outside"]


def test_settings_rows_read_their_own_folders():
    cells = spec_rows()["pd_current (85 C)"]
    assert cells[1:] == ["schematic", "at most 1 uA", "0.0283 uA", "0.00808 uA", "met",
                         "0.0283 uA (at most 1) at tt temp=85; 2 values from 0.00808 to 0.0283"]


def test_pending_row_without_values():
    cells = spec_rows()["model_agreement"]
    assert cells[1:] == ["model", "at most 15 %", "not run", "not run", "unmet, pending",
                         "there is no [[bench]] named model yet"]


def test_stretch_row_from_the_report_notes():
    cells = spec_rows()["offset_sigma (stretch)"]
    assert cells[3:] == ["1.50 mV (sigma of 3)", "", "met, gates nothing",
                         "1.5 mV (at most 4) at tt, sigma of 3 samples"]


def test_mismatch_row_gives_least_and_most_with_count():
    cells = spec_rows()["dc_gain_mismatch"]
    assert cells[3:] == ["", "68.6 to 70.5 dB (3)", "met",
                         "68.6 dB (at least 66) at ss_hot sample 1; 3 values from 68.6 to 70.5"]


def test_unmet_pending_row_says_so():
    cells = spec_rows()["headroom"]
    assert cells[3:] == ["32.2 mV", "25.9 mV", "unmet, pending",
                         "25.9 mV (at least 30) at ss_hot; 2 values from 25.9 to 32.2, 1 outside"]


def test_verdicts_follow_the_report_not_the_values(tmp_path):
    report = json.loads(open(REPORT).read())
    for item in report["checks"]["spec"]["items"]:
        if item["name"] == "pd_current":
            item["status"] = "fail"
        if item["name"] == "settling":
            item["status"] = "pass"
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    rows = spec_rows(report=str(path))
    assert rows["pd_current (85 C)"][5] == "unmet"
    assert rows["settling"][5] == "met"


def edited_report(tmp_path, change):
    report = json.loads(open(REPORT).read())
    change(report)
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    return str(path)


def drop_item(name):
    def change(report):
        items = report["checks"]["spec"]["items"]
        items[:] = [item for item in items if item["name"] != name]
    return change


def drop_note(report):
    report["checks"]["spec"]["notes"] = []


@pytest.mark.parametrize("change", [drop_item("settling"), drop_item("headroom"), drop_note],
                         ids=["settling", "headroom", "offset_sigma"])
def test_row_missing_from_the_report_fails(tmp_path, change):
    with pytest.raises(results.ResultsError, match="no verdict"):
        spec_rows(report=edited_report(tmp_path, change))


def test_missing_report_fails(tmp_path):
    with pytest.raises(results.ResultsError):
        spec_rows(report=str(tmp_path / "report.json"))


def set_first_item(key, value):
    def change(report):
        report["checks"]["spec"]["items"][0][key] = value
    return change


def duplicate_first_item(report):
    items = report["checks"]["spec"]["items"]
    items.append(dict(items[0]))


def stretch_as_item(report):
    report["checks"]["spec"]["items"].append({"name": "offset_sigma", "status": "pass", "text": "1.5 mV"})


@pytest.mark.parametrize("change", [
    lambda report: report.update(name="kudzu"),
    lambda report: report.pop("checks"),
    lambda report: report["checks"].pop("spec"),
    lambda report: report["checks"]["spec"].pop("items"),
    lambda report: report["checks"]["spec"].update(items={"settling": "fail"}),
    set_first_item("status", "open"),
    set_first_item("status", None),
    set_first_item("text", 50.4),
    lambda report: report["checks"]["spec"]["items"][0].pop("name"),
    duplicate_first_item,
    stretch_as_item,
], ids=["other configuration", "no checks", "no spec check", "no items", "items not a list",
        "unknown status", "no status", "text not a string", "no name", "item twice", "stretch as item"])
def test_garbled_report_fails(tmp_path, change):
    with pytest.raises(results.ResultsError):
        spec_rows(report=edited_report(tmp_path, change))


@pytest.mark.parametrize("text", ["", "{", "[]", "not json", "\xff\xfe"])
def test_unreadable_report_fails(tmp_path, text):
    path = tmp_path / "report.json"
    path.write_bytes(text.encode("latin-1"))
    with pytest.raises(results.ResultsError):
        spec_rows(report=str(path))


def test_main_reads_the_report_beside_the_values(tmp_path, capsys):
    root = copy_run(tmp_path)
    shutil.copy(REPORT, root / "report.json")
    assert results.main(["--config", os.path.join(PROJECT, CONFIG), "spec", str(root)]) == 0
    assert "| headroom |" in capsys.readouterr().out
    os.remove(root / "report.json")
    assert results.main(["--config", os.path.join(PROJECT, CONFIG), "spec", str(root)]) == 1
    assert "no sign-off report" in capsys.readouterr().err


@pytest.mark.parametrize("order", [1, -1])
def test_samples_pick_least_and_most_in_both_orders(tmp_path, order):
    values = [68.6, 70.5, 65.5, 69.0][::order]
    entries = [{"row": "gain", "value": value, "unit": "dB", "netlist": "schematic", "corner": "ss_hot",
                "settings": (), "sample": number + 1, "statistic": None, "count": None}
               for number, value in enumerate(values)]
    text = results.corner_cell({"name": "gain", "min": 66, "unit": "dB"}, entries)
    assert text == "65.5 to 70.5 dB (4)"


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
    assert rows["t_err_pct"][1:] == ["10.2", "not run"]
    assert rows["t_tr_ns"][1] == "26.0"


def test_model_rows_name_the_transistors_they_were_compared_with(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    row = {"name": "model_agreement", "figure": "model.t_err_pct"}
    assert results.row_view(str(tmp_path), row, ["tt"]) == "model"
    (folder / "cells.spice").write_text("* kd_core, extracted by Magic\n.subckt kd_core VDD VSS\n.ends\n"
                                        "* kd_boost, extracted by Magic\n.subckt kd_boost VDD VSS\n.ends\n")
    assert results.row_view(str(tmp_path), row, ["tt"]) == "model (against extracted kd_core and kd_boost)"
    logic = {"name": "logic_bench", "figure": "logic.failures"}
    assert results.row_view(str(tmp_path), logic, ["tt"]) == "RTL"


# View of the drawn blocks in a netlist

CORE = ["* kd_core, extracted by Magic", ".subckt kd_core VDD VSS", ".ends kd_core"]
BOOST = ["* kd_boost, extracted by Magic", ".subckt kd_boost VDD VSS", ".ends kd_boost"]
BOOST_SCHEMATIC = ["* kd_boost", ".subckt kd_boost VDD VSS", ".ends kd_boost"]


@pytest.mark.parametrize("lines", [CORE + BOOST, BOOST + CORE])
def test_view_names_both_extracted_blocks(lines):
    print("results: both blocks extracted, both orders")
    assert results.netlist_view(lines) == "extracted kd_core and kd_boost"


def test_view_names_the_core_alone():
    print("results: kd_boost as its schematic")
    assert results.netlist_view(CORE + BOOST_SCHEMATIC) == "extracted kd_core"


def test_view_of_schematics_and_of_no_core():
    print("results: no extracted block, and no kd_core")
    core_schematic = ["* kd_core", ".subckt kd_core VDD VSS", ".ends kd_core"]
    assert results.netlist_view(core_schematic + BOOST_SCHEMATIC) == "schematic"
    assert results.netlist_view(BOOST) is None
    assert results.netlist_view([]) is None


def test_figures_under_the_resolution_are_printed_as_below_it():
    row = {"name": "all_code_settling", "unit": "%"}
    entry = {"statistic": None, "sample": None}
    assert results.corner_cell(row, [dict(entry, value=0.0042)]) == "below 0.01 %"
    assert results.corner_cell(row, [dict(entry, value=0.042)]) == "0.0420 %"
    assert results.corner_cell({"name": "settling", "unit": "ns"}, [dict(entry, value=0.0042)]) == "0.00420 ns"
