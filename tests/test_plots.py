"""Tests of the datasheet plots"""

import math
import os
import shutil
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import plots  # noqa: E402
import results  # noqa: E402
from test_measure import double_injection, two_pole, write_table  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
RUN = os.path.join(CASES, "results_run")
GRID = os.path.join(CASES, "model_grid_small.csv")


def entry(row, corner, value, sample=None):
    return {"row": row, "value": value, "unit": "deg", "netlist": "schematic", "corner": corner,
            "settings": (), "sample": sample, "statistic": None, "count": None}


# Worst corner

@pytest.mark.parametrize("order", [1, -1])
def test_worst_corner_lowest_in_both_orders(order):
    entries = [entry("phase_margin", "tt", 66.4), entry("phase_margin", "ff_hot", 60.7),
               entry("phase_margin", "ss_hot", 68.4)][::order]
    assert plots.worst_corner(entries, "phase_margin", highest=False) == "ff_hot"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_corner_highest_in_both_orders(order):
    entries = [entry("wake_up", "tt", 71.3), entry("wake_up", "ff_hot", 73.9),
               entry("wake_up", "ss_hot", 66.7)][::order]
    assert plots.worst_corner(entries, "wake_up", highest=True) == "ff_hot"


def test_worst_corner_ignores_samples():
    entries = [entry("dc_gain", "tt", 77.2), entry("dc_gain", "ss_hot", 69.5),
               entry("dc_gain", "ff_hot", 60.0, sample=3)]
    assert plots.worst_corner(entries, "dc_gain", highest=False) == "ss_hot"


def test_worst_corner_fails_without_the_row():
    with pytest.raises(plots.PlotError):
        plots.worst_corner([entry("ugb", "tt", 79.0)], "phase_margin", highest=False)


# Step files of the model bench

def test_read_step():
    time, transistors, model = plots.read_step(os.path.join(RUN, "spec", "model", "tt", "step_up.csv"))
    assert len(time) == 21
    assert time[-1] == pytest.approx(50.0)
    assert transistors[0] == pytest.approx(0.10) and transistors[-1] == pytest.approx(0.40, abs=1e-4)
    assert model[4] < transistors[4]


@pytest.mark.parametrize("text", [
    "",
    "time_ns,cs_v,cs_model_v\n0,0.1,0.1\n1,0.2,0.2\n",
    "time_ns,cs_transistors_v,cs_model_v\n0,0.1,0.1\n1,0.2,x\n",
    "time_ns,cs_transistors_v,cs_model_v\n0,0.1,0.1\n1,0.2\n",
    "time_ns,cs_transistors_v,cs_model_v\n1,0.1,0.1\n0,0.2,0.2\n",
])
def test_garbled_step_file_fails(tmp_path, text):
    path = tmp_path / "step_up.csv"
    path.write_text(text)
    with pytest.raises(plots.PlotError):
        plots.read_step(str(path))


def test_missing_step_file_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_step(str(tmp_path / "step_up.csv"))


# Model grid

def test_grid_puts_from_on_columns_and_to_on_rows():
    levels, maps = plots.read_grid(GRID)
    assert list(levels) == pytest.approx([0.10, 0.25, 0.40])
    assert list(maps) == ["tt", "ss_hot"]
    grid = maps["tt"]

    # from 0.10 to 0.40 is column 0, row 2
    assert grid[2, 0] == pytest.approx(0.013)
    assert grid[0, 2] == pytest.approx(0.031)
    assert np.isnan(grid[1, 1])
    assert maps["ss_hot"][2, 0] == pytest.approx(0.0013)


@pytest.mark.parametrize("damage", ["duplicate", "missing", "garbled", "header", "short"])
def test_damaged_grid_fails(tmp_path, damage):
    with open(GRID) as handle:
        lines = handle.read().splitlines()
    if damage == "duplicate":
        lines.append(lines[1])
    elif damage == "missing":
        del lines[3]
    elif damage == "garbled":
        lines[2] = "tt,0.10,0.40,fast"
    elif damage == "header":
        lines[0] = "corner,from,to,err"
    else:
        lines[4] = "tt,0.25,0.40"
    path = tmp_path / "grid.csv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(plots.PlotError):
        plots.read_grid(str(path))


def test_missing_grid_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_grid(str(tmp_path / "model_grid.csv"))


# Offset samples

def test_offset_samples_and_sigma():
    values = plots.offset_samples(RUN)
    assert sorted(values) == pytest.approx([-1.0, 0.5, 2.0])
    assert plots.sample_sigma(values) == pytest.approx(1.5)


@pytest.mark.parametrize("values, sigma", [
    ([1.0, 2.0, 3.0, 4.0], math.sqrt(5.0 / 3.0)),
    ([4.0, 3.0, 2.0, 1.0], math.sqrt(5.0 / 3.0)),
    ([10.0, 10.0, 10.0], 0.0),
    ([-2.0, 2.0], 2.0 * math.sqrt(2.0)),
])
def test_sample_sigma_divides_by_n_minus_one(values, sigma):
    assert plots.sample_sigma(values) == pytest.approx(sigma, rel=1e-12)


@pytest.mark.parametrize("values", [[], [1.0], [1.0, float("nan")], [1.0, float("inf")]])
def test_sample_sigma_fails_on_too_few_or_bad_samples(values):
    with pytest.raises(plots.PlotError):
        plots.sample_sigma(values)


def test_offset_samples_fail_without_a_figure(tmp_path):
    root = tmp_path / "run"
    shutil.copytree(RUN, root)
    (root / "spec" / "offset" / "tt_sample_2" / "run.log").write_text("vos = 0.5\n")
    with pytest.raises(plots.PlotError):
        plots.offset_samples(str(root))


def test_offset_samples_fail_without_runs(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.offset_samples(str(tmp_path))


# Loop gain files

def write_loop_folder(folder, level, amplifier, freq):
    """Write loop_pLEVEL_v.txt and loop_pLEVEL_i.txt with the loop bench's column names."""
    v_return, v_forward, i_probe, expected = double_injection(amplifier, freq)
    write_table(folder / f"loop_p{level}_v.txt", ["frequency", "v(x)", "v(x)", "v(y)", "v(y)"],
                [freq, v_forward.real, v_forward.imag, v_return.real, v_return.imag])
    write_table(folder / f"loop_p{level}_i.txt", ["frequency", "i(vinj)", "i(vinj)"],
                [freq, i_probe.real, i_probe.imag])
    return expected


def test_loop_curve_recovers_the_loop_gain(tmp_path):
    freq = np.logspace(1, 10, 181)
    low = write_loop_folder(tmp_path, 100, two_pole(freq, 3000.0, 20e3, 100e6), freq)
    write_loop_folder(tmp_path, 400, two_pole(freq, 30000.0, 20e3, 100e6), freq)
    assert plots.loop_levels(str(tmp_path)) == [100, 400]
    found, gain, figures = plots.loop_curve(str(tmp_path), 100)
    assert np.allclose(gain, low, rtol=1e-6)
    assert figures[0] == pytest.approx(20 * math.log10(abs(low[0])), abs=0.01)


def test_loop_curve_fails_without_the_current_run(tmp_path):
    freq = np.logspace(1, 10, 181)
    write_loop_folder(tmp_path, 100, two_pole(freq, 3000.0, 20e3, 100e6), freq)
    os.remove(tmp_path / "loop_p100_i.txt")
    with pytest.raises(plots.PlotError):
        plots.loop_curve(str(tmp_path), 100)


def test_loop_levels_fail_on_an_empty_folder(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.loop_levels(str(tmp_path))


# Whole script on the small run

def test_plots_from_the_small_run(tmp_path, capsys):
    for name in ("kd_core.png", "kd_boost.png"):
        shutil.copy(os.path.join(os.path.dirname(__file__), "..", "doc", name), tmp_path)
    status = plots.main([RUN, "--run", "small run", "--only", "step", "grid", "offset", "layout",
                         "--corner", "tt", "--grid", GRID, "--doc", str(tmp_path)])
    assert status == 0
    for name in ("step.png", "model_grid.png", "offset.png"):
        size = os.path.getsize(tmp_path / name)
        assert 0 < size < 100 * 1024
    assert "wrote" in capsys.readouterr().out


def test_plots_fail_on_a_missing_input(tmp_path, capsys):
    status = plots.main([RUN, "--run", "small run", "--only", "wake", "--corner", "tt",
                         "--doc", str(tmp_path)])
    assert status == 1
    assert "no run folder" in capsys.readouterr().err


def test_plots_fail_without_values(tmp_path):
    assert plots.main([str(tmp_path), "--run", "small run", "--only", "offset", "--doc", str(tmp_path)]) == 1


def test_plot_view_comes_from_the_netlist():
    assert plots.folder_view(os.path.join(RUN, "spec", "loop", "tt")) == "extracted kd_core"
    assert plots.folder_view(os.path.join(RUN, "spec", "pd", "tt_temp_85")) == "schematic"
    assert results.cells_view(os.path.join(RUN, "spec", "loop", "ss_hot")) == "extracted kd_core"


def test_layout_check_fails_without_the_boost_picture(tmp_path, capsys):
    shutil.copy(os.path.join(os.path.dirname(__file__), "..", "doc", "kd_core.png"), tmp_path)
    status = plots.main([RUN, "--run", "small run", "--only", "layout", "--doc", str(tmp_path)])
    assert status == 1
    assert "kd_boost.png" in capsys.readouterr().err
