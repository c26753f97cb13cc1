#!/usr/bin/env python3
"""Kudzu-drive datasheet plots"""

import argparse
import csv
import glob
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import results  # noqa: E402


class PlotError(Exception):
    pass


PLOTS = ["step", "loop", "wake", "grid", "offset", "layout"]
STEP_COLUMNS = ["time_ns", "cs_transistors_v", "cs_model_v"]
GRID_COLUMNS = ["corner", "from_v", "to_v", "err_pct"]
LEVEL_FILE = re.compile(r"^loop_p(\d+)_v\.txt$")


def progress(text):
    print(f"plots: {text}", flush=True)


# Inputs from a run

def worst_corner(entries, row, highest):
    """Corner of the nominal value of a row that is highest (or lowest) over the corners."""
    found = [entry for entry in entries
             if entry["row"] == row and entry["sample"] is None and not entry["statistic"]]
    if not found:
        raise PlotError(f"no value of row {row} in the run")
    pick = max if highest else min
    return pick(found, key=lambda entry: entry["value"])["corner"]


def bench_folder(root, bench, corner):
    folder = os.path.join(root, "spec", bench, corner)
    if not os.path.isdir(folder):
        raise PlotError(f"no run folder {folder}")
    return folder


def folder_view(folder):
    """View of the transistors that a run simulated, from the netlist in its folder."""
    if os.path.isfile(os.path.join(folder, "cells.spice")):
        return results.cells_view(folder)

    # command benches name their own netlists
    for path in sorted(glob.glob(os.path.join(folder, "*.sp*"))):
        with open(path, errors="replace") as handle:
            view = results.netlist_view(handle.read().splitlines())
        if view:
            return view
    return "view not recorded in the run folder"


def read_step(path):
    """Read a step file of the model bench into time in ns and the two sample voltages."""
    if not os.path.isfile(path):
        raise PlotError(f"no step file {path}")
    with open(path, newline="") as handle:
        lines = [fields for fields in csv.reader(handle) if fields]
    if not lines or [field.strip() for field in lines[0]] != STEP_COLUMNS:
        raise PlotError(f"{path}: header is not {','.join(STEP_COLUMNS)}")
    if len(lines) < 3:
        raise PlotError(f"{path}: too few lines")
    try:
        data = np.array([[float(field) for field in fields] for fields in lines[1:]])
    except ValueError:
        raise PlotError(f"{path}: a field is not a number") from None
    if data.ndim != 2 or data.shape[1] != len(STEP_COLUMNS):
        raise PlotError(f"{path}: rows of unequal length")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise PlotError(f"{path}: time must rise and every value be finite")
    return data[:, 0], data[:, 1], data[:, 2]


def loop_levels(folder):
    """Output levels of the loop bench's runs in a folder, in volts, lowest first."""
    if not os.path.isdir(folder):
        raise PlotError(f"no run folder {folder}")
    levels = sorted(int(match.group(1)) for match in
                    (LEVEL_FILE.match(name) for name in os.listdir(folder)) if match)
    if not levels:
        raise PlotError(f"no loop_pLEVEL_v.txt in {folder}")
    return levels


def loop_curve(folder, level):
    """Loop gain of the run at one output level (millivolts), by double injection."""
    name = os.path.join(folder, f"loop_p{level}")
    try:
        voltage_names, voltage = measure.read_table(name + "_v.txt")
        current_names, current = measure.read_table(name + "_i.txt")
        freq = measure.column(voltage_names, voltage, "frequency")
        if not np.allclose(freq, measure.column(current_names, current, "frequency")):
            raise PlotError(f"{name}: the two runs have different frequencies")
        gain = measure.loop_gain(measure.complex_column(voltage_names, voltage, "v(y)"),
                                 measure.complex_column(voltage_names, voltage, "v(x)"),
                                 measure.complex_column(current_names, current, "i(vinj)"))
        figures = measure.loop_figures(freq, gain)
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None
    return freq, gain, figures


def offset_samples(root):
    """Offset of every mismatch sample of the offset bench, in mV."""
    folders = glob.glob(os.path.join(root, "spec", "offset", "*_sample_*"))
    if not folders:
        raise PlotError(f"no offset samples under {os.path.join(root, 'spec', 'offset')}")
    values = []
    for folder in sorted(folders):
        figures = results.read_figures(folder)
        if "vos_mv" not in figures:
            raise PlotError(f"{folder}: no vos_mv")
        values.append(figures["vos_mv"])
    if len(values) < 2:
        raise PlotError("fewer than two offset samples")
    return np.array(values)


def sample_sigma(values):
    """Sample standard deviation of mismatch samples, divided by n - 1."""
    values = np.asarray(values, dtype=float)
    if len(values) < 2:
        raise PlotError("fewer than two samples for a sigma")
    if not np.all(np.isfinite(values)):
        raise PlotError("a sample is not a finite number")
    return float(np.sqrt(np.sum((values - values.mean()) ** 2) / (len(values) - 1)))


def read_grid(path):
    """Read the model's settling grid into levels and one from x to error matrix per corner."""
    if not os.path.isfile(path):
        raise PlotError(f"no grid file {path}")
    with open(path, newline="") as handle:
        lines = [fields for fields in csv.reader(handle) if fields]
    if not lines or [field.strip() for field in lines[0]] != GRID_COLUMNS:
        raise PlotError(f"{path}: header is not {','.join(GRID_COLUMNS)}")
    points = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(GRID_COLUMNS):
            raise PlotError(f"{path}:{number}: {len(fields)} fields")
        try:
            start, end, error = (float(field) for field in fields[1:])
        except ValueError:
            raise PlotError(f"{path}:{number}: not a number") from None
        if not np.all(np.isfinite([start, end, error])):
            raise PlotError(f"{path}:{number}: not finite")
        key = (fields[0].strip(), round(start, 6), round(end, 6))
        if key in points:
            raise PlotError(f"{path}:{number}: step {key} appears twice")
        points[key] = error
    if not points:
        raise PlotError(f"{path}: no steps")
    levels = sorted({key[1] for key in points} | {key[2] for key in points})
    index = {level: number for number, level in enumerate(levels)}
    corners = list(dict.fromkeys(key[0] for key in points))
    maps = {}
    for corner in corners:
        grid = np.full((len(levels), len(levels)), np.nan)
        for (name, start, end), error in points.items():
            if name == corner:
                grid[index[end], index[start]] = error
        missing = [(a, b) for a in levels for b in levels if a != b and np.isnan(grid[index[b], index[a]])]
        if missing:
            raise PlotError(f"{path}: {corner} lacks {len(missing)} steps, such as {missing[0]}")
        maps[corner] = grid
    return np.array(levels), maps


# Figures

def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise PlotError("matplotlib is not installed") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(figure, path):
    figure.savefig(path, dpi=80)
    size = os.path.getsize(path)
    progress(f"wrote {path} ({size // 1024} kB)")


def plot_step(args, entries, plt):
    corner = args.corner or worst_corner(entries, "model_agreement", highest=True)
    folder = bench_folder(args.root, "model", corner)
    figure, axes = plt.subplots(1, 2, figsize=(7.5, 3.2), sharey=True)
    for axis, name in zip(axes, ["step_up", "step_down"]):
        time, transistors, model = read_step(os.path.join(folder, name + ".csv"))
        axis.plot(time, transistors, label=f"transistors ({folder_view(folder)})")
        axis.plot(time, model, "--", label="Verilog-A model")
        axis.set_xlabel("time (ns)")
        axis.set_xlim(-5, 60)
        axis.set_title(name.replace("_", " "), fontsize=9)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("CS (V)")
    axes[0].legend(fontsize=7)
    figure.suptitle(f"Steps between 0.10 and 0.40 V on CS at {corner}, {args.run}", fontsize=9)
    figure.tight_layout()
    save(figure, os.path.join(args.doc, args.prefix + "step.png"))
    plt.close(figure)


def plot_loop(args, entries, plt):
    corner = args.corner or worst_corner(entries, "phase_margin", highest=False)
    folder = bench_folder(args.root, "loop", corner)
    figure, (magnitude_axis, phase_axis) = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True)
    for level in loop_levels(folder):
        freq, gain, (a0_db, ugb, phase_margin) = loop_curve(folder, level)
        label = f"OUT {level / 1000:.3f} V, {phase_margin:.1f} deg at {ugb / 1e6:.1f} MHz"
        magnitude_axis.semilogx(freq, 20 * np.log10(np.abs(gain)), label=label)
        phase_axis.semilogx(freq, np.degrees(np.unwrap(np.angle(gain))))
    magnitude_axis.axhline(0, color="grey", lw=0.8)
    phase_axis.axhline(-180, color="grey", lw=0.8)
    phase_axis.set_ylim(-360, 20)
    magnitude_axis.set_ylabel("loop gain (dB)")
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    magnitude_axis.legend(fontsize=7)
    for axis in (magnitude_axis, phase_axis):
        axis.grid(alpha=0.3, which="both")
    magnitude_axis.set_title(f"Loop gain at {corner} ({folder_view(folder)}), {args.run}", fontsize=9)
    figure.tight_layout()
    save(figure, os.path.join(args.doc, args.prefix + "loop_gain.png"))
    plt.close(figure)


def plot_wake(args, entries, plt):
    corner = args.corner or worst_corner(entries, "wake_up", highest=True)
    folder = bench_folder(args.root, "wake", corner)
    try:
        names, data = measure.read_table(os.path.join(folder, "wake_down.txt"))
        time = measure.column(names, data, "time") * 1e9
        request = measure.column(names, data, "v(pd_req)")
        sample = measure.column(names, data, "v(cs)")
        source = measure.column(names, data, "v(src)")
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None
    figure, axis = plt.subplots(figsize=(6.4, 3.4))
    axis.plot(time, sample, label="CS")
    axis.plot(time, source, ":", label="column source")
    final = source[-1]
    axis.axhspan(final * 0.99, final * 1.01, color="green", alpha=0.2, label="1 % band")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("voltage (V)")
    request_axis = axis.twinx()
    request_axis.plot(time, request, color="grey", lw=0.8)
    request_axis.set_ylabel("PD_REQ (V)", color="grey")
    axis.legend(fontsize=7, loc="center right")
    axis.grid(alpha=0.3)
    axis.set_title(f"Wake-up towards {final:.2f} V at {corner} ({folder_view(folder)}), {args.run}", fontsize=9)
    figure.tight_layout()
    save(figure, os.path.join(args.doc, args.prefix + "wake.png"))
    plt.close(figure)


def plot_grid(args, entries, plt):
    from matplotlib.colors import LogNorm
    levels, maps = read_grid(args.grid)
    corners = list(maps)
    columns = min(2, len(corners))
    rows = (len(corners) + columns - 1) // columns
    figure, axes = plt.subplots(rows, columns, figsize=(3.2 * columns + 1.0, 2.9 * rows + 0.4), squeeze=False,
                                layout="constrained")
    magnitudes = np.concatenate([np.abs(grid[np.isfinite(grid)]) for grid in maps.values()])
    floor = max(magnitudes[magnitudes > 0].min() if np.any(magnitudes > 0) else 1e-6, 1e-6)
    norm = LogNorm(vmin=floor, vmax=max(magnitudes.max(), floor * 10))
    # centre each cell on its level
    half = 0.5 * (levels[-1] - levels[0]) / (len(levels) - 1)
    extent = [levels[0] - half, levels[-1] + half, levels[0] - half, levels[-1] + half]
    for axis, corner in zip(axes.flat, corners):
        image = axis.imshow(np.abs(maps[corner]), origin="lower", extent=extent, norm=norm, cmap="viridis")
        axis.set_title(corner, fontsize=8)
        axis.set_xlabel("from (V)", fontsize=7)
        axis.set_ylabel("to (V)", fontsize=7)
        axis.tick_params(labelsize=7)
    for axis in list(axes.flat)[len(corners):]:
        axis.axis("off")
    figure.colorbar(image, ax=axes, label="settling error at 50 ns (%)")
    figure.suptitle(f"Model settling error on every step of the grid, {args.grid_run}", fontsize=9)
    save(figure, os.path.join(args.doc, args.prefix + "model_grid.png"))
    plt.close(figure)


def plot_offset(args, entries, plt):
    values = offset_samples(args.root)
    sigma = sample_sigma(values)
    folder = sorted(glob.glob(os.path.join(args.root, "spec", "offset", "*_sample_*")))[0]
    figure, axis = plt.subplots(figsize=(5.0, 3.2))
    axis.hist(values, bins=min(12, len(values)), color="tab:blue", edgecolor="white")
    axis.set_xlabel("input offset (mV)")
    axis.set_ylabel("samples")
    axis.set_title(f"Offset of {len(values)} mismatch samples ({folder_view(folder)}),\n"
                   f"mean {values.mean():.2f} mV, sigma {sigma:.2f} mV, {args.run}", fontsize=9)
    figure.tight_layout()
    save(figure, os.path.join(args.doc, args.prefix + "offset.png"))
    plt.close(figure)


def check_layout(args, entries, plt):
    for name in ("kd_core.png", "kd_boost.png"):
        path = os.path.join(args.doc, name)
        if not os.path.isfile(path):
            raise PlotError(f"no {path}; make image draws it from the GDS")
        progress(f"kept {path} ({os.path.getsize(path) // 1024} kB), drawn by make image")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("root", help="run folder, such as build/signoff/kudzu")
    parser.add_argument("--run", required=True, help="name of the run, printed in each title")
    parser.add_argument("--only", nargs="+", choices=PLOTS, default=PLOTS)
    parser.add_argument("--corner", help="plot this corner in place of the worst")
    parser.add_argument("--grid", default="doc/model_grid.csv")
    parser.add_argument("--grid-run", default="model grid of doc/model_grid.csv")
    parser.add_argument("--doc", default="doc")
    parser.add_argument("--prefix", default="", help="put before each plot's file name, such as hv_")
    args = parser.parse_args(argv)

    makers = {"step": plot_step, "loop": plot_loop, "wake": plot_wake, "grid": plot_grid,
              "offset": plot_offset, "layout": check_layout}
    try:
        plt = pyplot()
        values = os.path.join(args.root, "spec", "values.csv")
        progress(f"reading {values}")
        entries = results.read_values(values)
        for name in args.only:
            progress(f"making the {name} plot")
            makers[name](args, entries, plt)
    except (PlotError, results.ResultsError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
