"""Tests of the model card measurements and the model bench's reading of its runs"""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import model_bench  # noqa: E402
import model_measure as mm  # noqa: E402
from test_measure import write_table  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def complex_columns(freq, vectors):
    """wrdata layout of complex vectors: frequency, then real and imaginary part of each."""
    names = ["frequency"]
    columns = [freq]
    for name, values in vectors.items():
        names += [name, name]
        columns += [values.real, values.imag]
    return names, columns


# A known amplifier in the loop-break bench

AMPLIFIER = {"a0": 3000.0, "fd": 25e3, "fz": 45e6, "fp": 120e6, "z_out": 180.0,
             "cin": 50e-15, "cdiff": 120e-15, "r_load": 300.0, "c_load": 2e-12}


def amplifier_gain(freq, a0=3000.0, fd=25e3, fz=45e6, fp=120e6):
    jf = 1j * freq
    return a0 / (1 + jf / fd) * (1 + jf / fz) / (1 + jf / fp)


def injection(freq, v_injected, i_injected, part=AMPLIFIER):
    """Node voltages and probe currents of one injection run, with the source at AC ground."""
    omega = 2 * np.pi * freq
    gain = amplifier_gain(freq, part["a0"], part["fd"], part["fz"], part["fp"])
    z_out = part["z_out"]
    z_load = part["r_load"] + 1 / (1j * omega * part["c_load"])
    share = 1j * omega * part["cdiff"] * 1e4 / (1 + 1j * omega * 1e4 * (part["cin"] + part["cdiff"]))
    probe = 1j * omega * part["cdiff"] * (1 - share)
    v_y = (v_injected * (1 + z_out / z_load) + z_out * i_injected) / (1 + z_out * probe + z_out / z_load + gain * (1 - share))
    v_x = v_y - v_injected
    return {"v(x)": v_x, "v(y)": v_y, "v(vin)": share * v_y, "i(vinj)": -probe * v_y, "i(vload)": v_x / z_load}


def closed_loop_input(freq, part=AMPLIFIER):
    """v(src) and v(vin) with 1 V on the source and the loop closed."""
    omega = 2 * np.pi * freq
    gain = amplifier_gain(freq, part["a0"], part["fd"], part["fz"], part["fp"])
    z_load = part["r_load"] + 1 / (1j * omega * part["c_load"])
    v_in = np.empty_like(freq, dtype=complex)
    for index, w in enumerate(omega):
        y_cin, y_cdiff = 1j * w * part["cin"], 1j * w * part["cdiff"]
        # unknowns v_x and v_in: the source node and the amplifier's output node
        matrix = np.array([
            [-y_cdiff, 1 / 1e4 + y_cin + y_cdiff],
            [1 + gain[index] + part["z_out"] * (1 / z_load[index] + y_cdiff), -gain[index] - part["z_out"] * y_cdiff],
        ])
        v_x, v_in[index] = np.linalg.solve(matrix, [1 / 1e4, 0])
    return np.ones_like(v_in), v_in


def expected_loop(freq, part=AMPLIFIER):
    """Loop gain with the return side's own load on the forward side."""
    omega = 2 * np.pi * freq
    gain = amplifier_gain(freq, part["a0"], part["fd"], part["fz"], part["fp"])
    z_load = part["r_load"] + 1 / (1j * omega * part["c_load"])
    share = 1j * omega * part["cdiff"] * 1e4 / (1 + 1j * omega * 1e4 * (part["cin"] + part["cdiff"]))
    z_return = 1 / (1j * omega * part["cdiff"] * (1 - share))
    z_both = z_load * z_return / (z_load + z_return)
    return gain * (1 - share) * z_both / (z_both + part["z_out"])


def crossing(gain_of):
    freq = np.logspace(5, 10, 400001)
    gain = gain_of(freq)
    index = np.nonzero(np.abs(gain) < 1)[0][0]
    return freq[index], 180 + math.degrees(np.unwrap(np.angle(gain))[index])


def write_loop_folder(folder, level, part=AMPLIFIER):
    freq = np.logspace(1, 10, 181)
    name = model_bench.level_name(level)
    for suffix, v_injected, i_injected in (("v", 1.0, 0.0), ("i", 0.0, 1.0)):
        names, columns = complex_columns(freq, injection(freq, v_injected, i_injected, part))
        write_table(folder / f"tr_loop_{name}_{suffix}.txt", names, columns)
    input_freq = np.logspace(5, 7, 21)
    v_src, v_in = closed_loop_input(input_freq, part)
    names, columns = complex_columns(input_freq, {"v(src)": v_src, "v(vin)": v_in})
    write_table(folder / f"tr_input_{name}.txt", names, columns)


@pytest.fixture
def loop_folder(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "LEVELS", (0.25,))
    monkeypatch.setattr(model_bench, "CARD_LEVEL", 0.25)
    write_loop_folder(tmp_path, 0.25)
    return tmp_path


def test_transistor_figures_recover_a_known_amplifier(loop_folder):
    figures = model_bench.transistor_figures(str(loop_folder), {"vos_p250": -1.5e-4})
    a0_db, ugb, pm = figures["levels"][0.25]
    expected_ugb, expected_pm = crossing(expected_loop)
    assert a0_db == pytest.approx(20 * math.log10(3000.0), abs=0.01)
    assert ugb == pytest.approx(expected_ugb, rel=0.01)
    assert pm == pytest.approx(expected_pm, abs=0.5)
    assert figures["rout"] == pytest.approx(180.0, rel=0.01)
    assert figures["fz"] == pytest.approx(45e6, rel=0.05)
    assert figures["cin"] == pytest.approx(50e-15, rel=0.05)
    assert figures["cdiff"] == pytest.approx(120e-15, rel=0.05)
    assert figures["vos"] == -1.5e-4


def test_transistor_figures_need_the_offset(loop_folder):
    with pytest.raises(model_bench.BenchError):
        model_bench.transistor_figures(str(loop_folder), {"vos_p100": 0.0})


def test_transistor_figures_fail_on_a_missing_run(loop_folder):
    os.remove(loop_folder / "tr_loop_p250_i.txt")
    with pytest.raises(mm.MeasureError):
        model_bench.transistor_figures(str(loop_folder), {"vos_p250": 0.0})


def test_transistor_figures_fail_on_a_garbled_run(loop_folder):
    with open(os.path.join(CASES, "model_loop_garbled.txt")) as handle:
        (loop_folder / "tr_loop_p250_v.txt").write_text(handle.read())
    with pytest.raises(mm.MeasureError):
        model_bench.transistor_figures(str(loop_folder), {"vos_p250": 0.0})


def test_transistor_figures_fail_on_a_reversed_loop(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "LEVELS", (0.25,))
    monkeypatch.setattr(model_bench, "CARD_LEVEL", 0.25)
    write_loop_folder(tmp_path, 0.25, dict(AMPLIFIER, a0=-3000.0))
    with pytest.raises((model_bench.BenchError, mm.MeasureError)):
        model_bench.transistor_figures(str(tmp_path), {"vos_p250": 0.0})


# Output impedance and gain

def test_amplifier_gain_separates_impedance_and_gain():
    freq = np.logspace(3, 9, 61)
    z_out = 150.0 + 2j * np.pi * freq * 1e-7
    gain = amplifier_gain(freq)
    runs = []
    for i_into, v_difference in ((0.3 + 0.1j, 1.0), (1.0, 0.02j)):
        runs.append((z_out * i_into - gain * v_difference, np.full_like(freq, v_difference, dtype=complex),
                     np.full_like(freq, i_into, dtype=complex)))
    found_z, found_gain = mm.amplifier_gain(*runs)
    assert np.allclose(found_z, z_out, rtol=1e-9)
    assert np.allclose(found_gain, gain, rtol=1e-9)


def test_output_impedance_fails_on_equal_runs():
    run = (np.ones(3, dtype=complex), np.ones(3, dtype=complex), np.ones(3, dtype=complex))
    with pytest.raises(mm.MeasureError):
        mm.output_impedance(run, run)


@pytest.mark.parametrize("fz, fp", [(40e6, 120e6), (80e6, 200e6)])
def test_lead_lag_finds_zero_and_pole(fz, fp):
    freq = np.logspace(5, 9, 81)
    gain = 70e6 / (1j * freq) * (1 + 1j * freq / fz) / (1 + 1j * freq / fp)
    gbw, found_zero, found_pole = mm.lead_lag(freq, gain, 1e6, 200e6)
    assert gbw == pytest.approx(70e6, rel=1e-6)
    assert found_zero == pytest.approx(fz, rel=1e-6)
    assert found_pole == pytest.approx(fp, rel=1e-6)


def test_lead_lag_fails_on_inverted_gain():
    freq = np.logspace(5, 9, 81)
    with pytest.raises(mm.MeasureError):
        mm.lead_lag(freq, -70e6 / (1j * freq), 1e6, 200e6)


def test_value_at_fails_outside_the_analysis():
    freq = np.logspace(3, 6, 31)
    with pytest.raises(mm.MeasureError):
        mm.value_at(freq, freq.astype(complex), 1e7)


def test_input_capacitance_of_an_rc():
    freq = np.logspace(5, 7, 21)
    v_in = 1 / (1 + 2j * np.pi * freq * 1e4 * 80e-15)
    assert mm.input_capacitance(freq, np.ones_like(v_in), v_in, 1e4, 1e6) == pytest.approx(80e-15, rel=1e-6)


def test_input_capacitance_fails_on_an_inductive_input():
    freq = np.logspace(5, 7, 21)
    v_in = 1 / (1 + 2j * np.pi * freq * 1e-5 / 1e4)
    v_in = np.conj(v_in)
    with pytest.raises(mm.MeasureError):
        mm.input_capacitance(freq, np.ones_like(v_in), v_in, 1e4, 1e6)


# Slew rate and settling of the step

def ramp_steps(rise_slope, fall_slope, rise_tau, fall_tau, low=0.1, high=0.4):
    """The bench's step: a ramp at each slope, then an exponential tail with its own time constant."""
    edge, period = model_bench.EDGE, model_bench.PERIOD
    time = np.linspace(0, edge + 2 * period, 84001)
    source = np.where((time > edge) & (time <= edge + period), high, low)
    sample = np.full_like(time, low)
    for start, before, after, slope, tau in ((edge, low, high, rise_slope, rise_tau),
                                            (edge + period, high, low, fall_slope, fall_tau)):
        knee = 0.9 * (after - before)
        ramp_time = abs(knee) / slope
        elapsed = time - start
        inside = (elapsed >= 0) & (elapsed < period)
        ramp = before + np.sign(after - before) * slope * elapsed
        tail = after - (after - before - knee) * np.exp(-(elapsed - ramp_time) / tau)
        sample = np.where(inside & (elapsed < ramp_time), ramp, sample)
        sample = np.where(inside & (elapsed >= ramp_time), tail, sample)
    return {"time": time, "v(src)": source, "v(vin)": source, "v(out)": sample, "v(cs)": sample}


def expected_settle(slope, tau, before, after):
    step = abs(after - before)
    return 0.9 * step / slope + tau * math.log(0.1 * step / (after * 1e-3))


@pytest.mark.parametrize("order", [0, 1])
def test_step_figures_keep_each_edge(order):
    slopes = (50e6, 100e6) if order == 0 else (100e6, 50e6)
    taus = (3e-9, 6e-9) if order == 0 else (6e-9, 3e-9)
    figures = model_bench.step_figures(ramp_steps(*slopes, *taus))
    assert figures["sr_rise"] == pytest.approx(slopes[0], rel=0.02)
    assert figures["sr_fall"] == pytest.approx(slopes[1], rel=0.02)
    assert figures["t_up"] == pytest.approx(expected_settle(slopes[0], taus[0], 0.1, 0.4), rel=0.01)
    assert figures["t_down"] == pytest.approx(expected_settle(slopes[1], taus[1], 0.4, 0.1), rel=0.01)


def test_slew_rate_fails_against_the_step():
    wave = ramp_steps(50e6, 50e6, 3e-9, 3e-9)
    edge, period = model_bench.EDGE, model_bench.PERIOD
    with pytest.raises(mm.MeasureError):
        mm.slew_rate(wave["time"], wave["v(out)"], edge, edge + period, rising=False)


def test_step_figures_fail_on_a_stuck_sample():
    wave = ramp_steps(50e6, 50e6, 3e-9, 3e-9)
    wave["v(cs)"] = np.full_like(wave["time"], 0.1)
    with pytest.raises(mm.MeasureError):
        model_bench.step_figures(wave)


# Agreement on each direction

def test_direction_errors_known_answer():
    errors, worst = mm.direction_errors({"up": 20e-9, "down": 25e-9}, {"up": 24e-9, "down": 26e-9})
    assert errors["up"] == pytest.approx(20.0, rel=1e-9)
    assert errors["down"] == pytest.approx(4.0, rel=1e-9)
    assert worst == "up"


def test_direction_errors_catch_a_factor_of_two():
    errors, worst = mm.direction_errors({"up": 20e-9, "down": 25e-9}, {"up": 40e-9, "down": 12.5e-9})
    assert errors == pytest.approx({"up": 100.0, "down": 50.0}, rel=1e-9)
    assert worst == "up"


def test_direction_errors_catch_swapped_directions():
    # the worse of each side agrees exactly, but each direction misses by 20 % or more
    errors, worst = mm.direction_errors({"up": 20e-9, "down": 25e-9}, {"up": 25e-9, "down": 20e-9})
    assert errors == pytest.approx({"up": 25.0, "down": 20.0}, rel=1e-9)
    assert worst == "up"


@pytest.mark.parametrize("order", [0, 1])
def test_direction_errors_pick_the_worse_in_both_orders(order):
    transistors = {"up": 20e-9, "down": 30e-9}
    model = {"up": 21e-9, "down": 36e-9}
    if order:
        transistors = {"down": transistors["up"], "up": transistors["down"]}
        model = {"down": model["up"], "up": model["down"]}
    errors, worst = mm.direction_errors(transistors, model)
    assert worst == ("down" if order == 0 else "up")
    assert errors[worst] == pytest.approx(20.0, rel=1e-9)
    assert errors["up" if worst == "down" else "down"] == pytest.approx(5.0, rel=1e-9)


@pytest.mark.parametrize("model", [{"up": 20e-9}, {"up": 20e-9, "down": float("nan")}, {"up": 20e-9, "down": 0.0},
                                   {"up": -1e-9, "down": 20e-9}, {"up": 20e-9, "down": None}, None])
def test_direction_errors_fail_on_missing_or_garbled_times(model):
    with pytest.raises(mm.MeasureError):
        mm.direction_errors({"up": 20e-9, "down": 25e-9}, model)
    with pytest.raises(mm.MeasureError):
        mm.direction_errors(model, {"up": 20e-9, "down": 25e-9})


def test_direction_errors_of_the_bench_steps():
    transistors = model_bench.step_figures(ramp_steps(60e6, 100e6, 3e-9, 6e-9))
    model = model_bench.step_figures(ramp_steps(60e6, 100e6, 6e-9, 6e-9))
    errors, worst = mm.direction_errors({"up": transistors["t_up"], "down": transistors["t_down"]},
                                        {"up": model["t_up"], "down": model["t_down"]})
    expected = expected_settle(60e6, 6e-9, 0.1, 0.4) / expected_settle(60e6, 3e-9, 0.1, 0.4) - 1
    assert worst == "up"
    assert errors["up"] == pytest.approx(100 * expected, rel=0.02)
    assert errors["down"] < 0.5


# Loop figures over levels

@pytest.mark.parametrize("order", [0, 1])
def test_worst_loop_in_both_orders(order):
    figures = {0.1: (77.0, 79e6, 74.0), 0.4: (90.0, 104e6, 67.0)}
    if order:
        figures = dict(reversed(list(figures.items())))
    worst = mm.worst_loop(figures)
    assert worst == [(77.0, 0.1), (79e6, 0.1), (67.0, 0.4)]


# Fit of the model's loop

def test_next_card_scales_crossover_and_shifts_margin():
    card = {"ugb": 100e6, "pm": 100.0, "fz": 45e6}
    updated = mm.next_card(card, (50e6, 60.0), (80e6, 66.0))
    assert updated["ugb"] == pytest.approx(160e6)
    assert updated["pm"] == pytest.approx(106.0)
    assert card["ugb"] == 100e6


def test_next_card_fails_beyond_the_zero():
    card = {"ugb": 100e6, "pm": 150.0, "fz": 45e6}
    with pytest.raises(mm.MeasureError):
        mm.next_card(card, (100e6, 60.0), (100e6, 90.0))


def test_format_card_needs_every_parameter():
    card = dict.fromkeys(mm.CARD_KEYS, 1.0)
    assert mm.format_card(card).startswith(".model kdm kd_driver\n+ a0_db=1\n")
    del card["rout"]
    with pytest.raises(mm.MeasureError):
        mm.format_card(card)
    card["rout"] = float("nan")
    with pytest.raises(mm.MeasureError):
        mm.format_card(card)


# Steps between codes

def code_waves(steps, taus, time):
    columns = []
    for (before, after), tau in zip(steps, taus):
        elapsed = np.clip(time - model_bench.CODE_EDGE, 0, None)
        columns.append(after + (before - after) * np.exp(-elapsed / tau))
    return columns


def test_code_errors_relative_to_final():
    time = np.linspace(0, model_bench.CODE_STOP, 42001)
    steps = [(0.1, 0.4), (0.4, 0.1)]
    columns = code_waves(steps, [5e-9, 5e-9], time)
    errors = mm.code_errors(time, columns, model_bench.CODE_EDGE, 50e-9, steps)
    assert errors[0] == pytest.approx(100 * 0.3 * math.exp(-10) / 0.4, rel=1e-3)
    assert errors[1] == pytest.approx(100 * 0.3 * math.exp(-10) / 0.1, rel=1e-3)


def test_code_errors_fail_on_a_step_the_wrong_way():
    time = np.linspace(0, model_bench.CODE_STOP, 42001)
    columns = code_waves([(0.4, 0.1)], [5e-9], time)
    with pytest.raises(mm.MeasureError):
        mm.code_errors(time, columns, model_bench.CODE_EDGE, 50e-9, [(0.1, 0.4)])


def test_code_errors_fail_on_a_count_mismatch():
    time = np.linspace(0, model_bench.CODE_STOP, 42001)
    columns = code_waves([(0.1, 0.4)], [5e-9], time)
    with pytest.raises(mm.MeasureError):
        mm.code_errors(time, columns, model_bench.CODE_EDGE, 50e-9, [(0.1, 0.4), (0.4, 0.1)])


@pytest.mark.parametrize("order", [0, 1])
def test_worst_code_in_both_orders(order):
    steps = [(0.1, 0.4), (0.4, 0.1), (0.2, 0.3)]
    errors = [0.02, 0.3, 0.15]
    if order:
        steps, errors = steps[::-1], errors[::-1]
    worst, step, above = mm.worst_code(steps, errors, 0.1)
    assert worst == 0.3
    assert step == (0.4, 0.1)
    assert above == 2


def test_worst_code_fails_without_errors():
    with pytest.raises(mm.MeasureError):
        mm.worst_code([], [], 0.1)


def test_ci_levels_are_a_subset_of_the_grid():
    full = model_bench.grid_levels(model_bench.GRID_LEVELS)
    subset = model_bench.ci_levels()
    assert len(subset) == 16
    assert subset[0] == pytest.approx(0.10) and subset[-1] == pytest.approx(0.40)
    assert all(level in full for level in subset)
    assert len(model_bench.grid_steps(subset)) == 240
    assert len(model_bench.grid_steps(full)) == 4032


# Waveforms and printed lines

def test_resample_starts_at_the_edge():
    time = np.linspace(0, 100e-9, 1001)
    grid, values = mm.resample(time, 2 * time, 20e-9, 30e-9, 1e-9)
    assert grid[0] == 0 and len(grid) == 11
    assert values[-1] == pytest.approx(60e-9)
    with pytest.raises(mm.MeasureError):
        mm.resample(time, time, 20e-9, 200e-9, 1e-9)


def test_printed_lines_must_parse():
    assert model_bench.printed("card: vos_p250 = -1.5e-4\nother\n") == {"vos_p250": -1.5e-4}
    with pytest.raises(model_bench.BenchError):
        model_bench.printed("card: vos_p250 = nan-ish\n")


def test_bench_fails_without_its_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model_bench.main([]) == 1


def test_card_reads_back():
    card = {key: 1.0 + index / 7 for index, key in enumerate(mm.CARD_KEYS)}
    found = mm.parse_card("* a title\n" + mm.format_card(card))
    assert found == pytest.approx(card, rel=1e-5)


@pytest.mark.parametrize("text", [".model kdm kd_driver\n+ a0_db=80\n", ".model kdm kd_driver\n+ a0_db=eighty\n", ""])
def test_card_fails_when_short_or_garbled(text):
    with pytest.raises(mm.MeasureError):
        mm.parse_card(text)


def test_fit_converges_on_a_coupled_loop():
    # a loop whose crossover and margin both move with each of the card's two parameters
    def loop(card):
        x = math.log(card["ugb"])
        return (math.exp(0.8 * x - 0.01 * card["pm"] + 3.0), 0.9 * card["pm"] - 4.0 * x + 60.0)

    target = (105e6, 66.0)
    card = {"ugb": 105e6, "pm": 100.0, "fz": 45e6}
    jacobian = np.eye(2)
    previous = None
    for run in range(12):
        measured = loop(card)
        if abs(measured[0] / target[0] - 1) < 1e-4 and abs(measured[1] - target[1]) < 1e-3:
            break
        if previous:
            jacobian = mm.update_jacobian(jacobian, previous[0], card, previous[1], measured)
        previous = (card, measured)
        card = mm.next_card(card, measured, target, jacobian)
    assert run < 11
    assert loop(card)[0] == pytest.approx(target[0], rel=1e-3)
