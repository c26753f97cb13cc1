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


@pytest.fixture
def loop_folder(tmp_path):
    write_loop_folder(tmp_path, 0.25)
    return tmp_path


def test_loop_levels_recover_a_known_amplifier(loop_folder):
    a0_db, ugb, pm = model_bench.loop_levels(str(loop_folder), "tr_loop", (0.25,))[0.25]
    expected_ugb, expected_pm = crossing(expected_loop)
    assert a0_db == pytest.approx(20 * math.log10(3000.0), abs=0.01)
    assert ugb == pytest.approx(expected_ugb, rel=0.01)
    assert pm == pytest.approx(expected_pm, abs=0.5)


def test_loop_levels_fail_on_a_missing_run(loop_folder):
    os.remove(loop_folder / "tr_loop_p250_i.txt")
    with pytest.raises(mm.MeasureError):
        model_bench.loop_levels(str(loop_folder), "tr_loop", (0.25,))


def test_loop_levels_fail_on_a_missing_level(loop_folder):
    with pytest.raises(mm.MeasureError):
        model_bench.loop_levels(str(loop_folder), "tr_loop", (0.25, 0.40))


def test_loop_levels_fail_on_a_garbled_run(loop_folder):
    with open(os.path.join(CASES, "model_loop_garbled.txt")) as handle:
        (loop_folder / "tr_loop_p250_v.txt").write_text(handle.read())
    with pytest.raises(mm.MeasureError):
        model_bench.loop_levels(str(loop_folder), "tr_loop", (0.25,))


def test_loop_levels_fail_on_a_reversed_loop(tmp_path):
    write_loop_folder(tmp_path, 0.25, dict(AMPLIFIER, a0=-3000.0))
    with pytest.raises((model_bench.BenchError, mm.MeasureError)):
        model_bench.loop_levels(str(tmp_path), "tr_loop", (0.25,))


# Output impedance and gain

def test_value_at_fails_outside_the_analysis():
    freq = np.logspace(3, 6, 31)
    with pytest.raises(mm.MeasureError):
        mm.value_at(freq, freq.astype(complex), 1e7)


# Slew rate and settling of the step

def ramp_steps(rise_slope, fall_slope, rise_tau, fall_tau, small_tau=2e-9):
    """Every step of the bench's schedule: a ramp at its slope, then an exponential tail."""
    schedule = model_bench.step_schedule()
    time = np.linspace(0, schedule[-1][4], 250001)
    sample = np.full_like(time, schedule[0][1])
    source = np.full_like(time, schedule[0][1])
    for name, before, after, start, end in schedule:
        rising = after > before
        if name in ("up", "down"):
            slope, tau = (rise_slope, rise_tau) if rising else (fall_slope, fall_tau)
        else:
            slope, tau = (rise_slope, small_tau) if rising else (fall_slope, small_tau)
        knee = 0.9 * (after - before)
        ramp_time = abs(knee) / slope
        elapsed = time - start
        inside = elapsed >= 0
        ramp = before + np.sign(after - before) * slope * elapsed
        tail = after - (after - before - knee) * np.exp(-(elapsed - ramp_time) / tau)
        sample = np.where(inside & (elapsed < ramp_time), ramp, sample)
        sample = np.where(inside & (elapsed >= ramp_time), tail, sample)
        source = np.where(inside, after, source)
    return {"time": time, "v(src)": source, "v(vin)": source, "v(out)": sample, "v(cs)": sample}


def expected_settle(slope, tau, before, after):
    step = abs(after - before)
    return 0.9 * step / slope + tau * math.log(0.1 * step / (after * 1e-3))


def test_schedule_holds_both_step_kinds():
    schedule = model_bench.step_schedule()
    named = {name: (before, after) for name, before, after, *_ in schedule if name}
    assert named["up"] == (0.10, 0.40) and named["down"] == (0.40, 0.10)
    assert named["small_up_p100"] == pytest.approx((0.10, 0.12))
    assert named["small_down_p250"] == pytest.approx((0.26, 0.24))
    assert named["small_up_p400"] == pytest.approx((0.38, 0.40))
    assert len(named) == 8
    for first, second in zip(schedule, schedule[1:]):
        assert first[4] == pytest.approx(second[3])
        assert first[2] == pytest.approx(second[1])


@pytest.mark.parametrize("order", [0, 1])
def test_step_figures_keep_each_edge(order):
    slopes = (50e6, 100e6) if order == 0 else (100e6, 50e6)
    taus = (3e-9, 6e-9) if order == 0 else (6e-9, 3e-9)
    figures = model_bench.step_figures(ramp_steps(*slopes, *taus))
    assert figures["sr_rise"] == pytest.approx(slopes[0], rel=0.02)
    assert figures["sr_fall"] == pytest.approx(slopes[1], rel=0.02)
    assert figures["t_up"] == pytest.approx(expected_settle(slopes[0], taus[0], 0.1, 0.4), rel=0.01)
    assert figures["t_down"] == pytest.approx(expected_settle(slopes[1], taus[1], 0.4, 0.1), rel=0.01)
    assert figures["t_small_up_p250"] == pytest.approx(expected_settle(slopes[0], 2e-9, 0.24, 0.26), rel=0.01)
    assert figures["t_small_down_p400"] == pytest.approx(expected_settle(slopes[1], 2e-9, 0.40, 0.38), rel=0.01)


def test_slew_rate_fails_against_the_step():
    wave = ramp_steps(50e6, 50e6, 3e-9, 3e-9)
    _, _, _, start, end = model_bench.step_schedule()[0]
    with pytest.raises(mm.MeasureError):
        mm.slew_rate(wave["time"], wave["v(out)"], start, end, rising=False)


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


# Model card

def test_format_card_needs_every_parameter():
    card = dict.fromkeys(mm.CARD_KEYS, 1.0)
    assert mm.format_card(card).startswith(".model kdm kd_driver\n+ gm1=1\n+ i1_up=1\n")
    del card["cc"]
    with pytest.raises(mm.MeasureError):
        mm.format_card(card)
    card["cc"] = float("nan")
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


def test_card_reads_its_own_model_only():
    card = {key: 1.0 + index / 7 for index, key in enumerate(mm.CARD_KEYS)}
    text = ".model other kd_other\n+ gm1=99\n* a title\n" + mm.format_card(card) + ".model nmos1 nmos\n+ vto=0.4\n"
    found = mm.parse_card(text)
    assert set(found) == set(mm.CARD_KEYS)
    assert found["gm1"] == 1.0
    assert found["cdiff"] == pytest.approx(1.0 + mm.CARD_KEYS.index("cdiff") / 7, rel=1e-5)


@pytest.mark.parametrize("text", [".model kdm kd_driver\n+ gm1=1e-3\n", ".model kdm kd_driver\n+ gm1=one\n", ""])
def test_card_fails_when_short_or_garbled(text):
    with pytest.raises(mm.MeasureError):
        mm.parse_card(text)


# Stage 1 from its block runs

def test_level_crossing_interpolates():
    x = np.linspace(0.3, 0.5, 21)
    assert mm.level_crossing(x, 4e-3 * (x - 0.4123)) == pytest.approx(0.4123, abs=1e-9)
    with pytest.raises(mm.MeasureError):
        mm.level_crossing(x, x + 1)


@pytest.mark.parametrize("up, down", [(120e-6, 80e-6), (80e-6, 120e-6)])
def test_current_limits_keep_each_way(up, down):
    vd = np.linspace(-0.3, 0.3, 301)
    current = np.where(vd > 0, down * np.tanh(5e-3 * vd / down), up * np.tanh(5e-3 * vd / up))
    assert mm.current_limits(vd, current) == pytest.approx((up, down), rel=1e-3)


def test_current_limits_fail_on_a_short_or_unsteered_sweep():
    vd = np.linspace(-0.05, 0.05, 101)
    with pytest.raises(mm.MeasureError):
        mm.current_limits(vd, 100e-6 * np.tanh(vd / 0.01))
    vd = np.linspace(-0.3, 0.3, 301)
    with pytest.raises(mm.MeasureError):
        mm.current_limits(vd, 1e-3 * vd)
    with pytest.raises(mm.MeasureError):
        mm.current_limits(vd, -100e-6 * np.tanh(vd / 0.01))


def pair_response(freq, natural, quality, gain=-1e-3):
    ratio = freq / natural
    return gain / (1 - ratio ** 2 + 1j * ratio / quality)


@pytest.mark.parametrize("natural, quality", [(270e6, 0.9), (400e6, 0.5)])
def test_pole_pair_from_the_crossover(natural, quality):
    freq = np.logspace(1, 10, 181)
    gm, found_natural, found_quality = mm.pole_pair(freq, pair_response(freq, natural, quality), 100e6)
    assert gm == pytest.approx(1e-3, rel=1e-6)
    assert found_natural == pytest.approx(natural, rel=0.01)
    assert found_quality == pytest.approx(quality, rel=0.01)


def test_pole_pair_fails_on_a_single_pole_or_a_lead():
    freq = np.logspace(1, 10, 181)
    with pytest.raises(mm.MeasureError):
        mm.pole_pair(freq, 1e-3 / (1 + 1j * freq / 200e6), 100e6)
    with pytest.raises(mm.MeasureError):
        mm.pole_pair(freq, 1e-3 * (1 + 1j * freq / 200e6), 100e6)


@pytest.mark.parametrize("natural, quality, scale", [(270e6, 0.9, 1.0), (400e6, 0.5, 1.0), (300e6, 1.2, 1.1)])
def test_pole_pair_band_finds_a_pure_pair(natural, quality, scale):
    # a pure pair, scaled above its DC value from 1 MHz up as a low doublet would, is found whole
    freq = np.logspace(1, 10, 361)
    response = pair_response(freq, natural, quality) * np.where(freq > 1e6, scale, 1.0)
    found_scale, found_natural, found_quality, error = mm.pole_pair_band(freq, response, 100e6)
    assert found_quality == pytest.approx(quality, rel=0.02)
    assert found_natural == pytest.approx(natural, rel=0.02)
    assert found_scale == pytest.approx(scale, rel=0.01)
    assert error < 0.01


def test_pole_pair_band_keeps_the_crossover_where_the_point_fit_peaks():
    # a low doublet lifts the band by 4 %, which the point fit can only give as a higher quality factor
    freq = np.logspace(1, 10, 361)
    response = pair_response(freq, 300e6, 0.6) * np.where(freq > 1e6, 1.04, 1.0)
    point = mm.pole_pair(freq, response, 100e6)
    scale, natural, quality, _ = mm.pole_pair_band(freq, response, 100e6)
    model = scale * pair_response(freq, natural, quality)
    at = mm.value_at(freq, model, 100e6) / mm.value_at(freq, response, 100e6)
    assert abs(at) == pytest.approx(1.0, abs=1e-6)
    assert np.angle(at) == pytest.approx(0.0, abs=1e-6)
    assert quality == pytest.approx(0.6, rel=0.02)
    assert point[2] > 0.7


def test_pole_pair_band_fails_on_a_lead_or_a_short_band():
    freq = np.logspace(1, 10, 181)
    with pytest.raises(mm.MeasureError):
        mm.pole_pair_band(freq, 1e-3 * (1 + 1j * freq / 200e6), 100e6)
    sparse = np.array([1e1, 1e6, 1e8, 1e10])
    with pytest.raises(mm.MeasureError):
        mm.pole_pair_band(sparse, pair_response(sparse, 270e6, 0.9), 1e8)


def test_pair_phase_point_of_a_known_pair():
    # at x = 1 the pair lags by exactly 90 deg, whatever its quality factor
    assert mm.pair_phase_point(math.pi / 2, 0.7) == pytest.approx(1.0, rel=1e-9)
    assert mm.pair_phase_point(math.pi / 4, 1.0) == pytest.approx((math.sqrt(5) - 1) / 2, rel=1e-9)
    with pytest.raises(mm.MeasureError):
        mm.pair_phase_point(-0.1, 1.0)


def test_replay_error_of_a_known_offset():
    time = np.linspace(0, 100e-9, 1001)
    current = 50e-6 * np.tanh(time / 10e-9)
    assert mm.replay_error(time, current, time, current + 2e-6, 100e-6) == pytest.approx(0.02, rel=1e-6)
    assert mm.replay_error(time, current, time, current - 4e-6, 100e-6) == pytest.approx(0.04, rel=1e-6)
    finer = np.linspace(0, 100e-9, 4001)
    assert mm.replay_error(time, current, finer, 50e-6 * np.tanh(finer / 10e-9), 100e-6) < 1e-3


def test_replay_error_fails_on_a_short_or_garbled_run():
    time = np.linspace(0, 100e-9, 1001)
    current = np.zeros_like(time)
    with pytest.raises(mm.MeasureError):
        mm.replay_error(time, current, time[:500], current[:500], 1e-4)
    with pytest.raises(mm.MeasureError):
        mm.replay_error(time, current, time, np.full_like(time, np.nan), 1e-4)
    with pytest.raises(mm.MeasureError):
        mm.replay_error(time, current, time, current, 0.0)


def test_output_admittance_of_r_and_c():
    freq = np.logspace(1, 9, 161)
    r, c = mm.output_admittance(freq, 1 / 2e6 + 2j * np.pi * freq * 90e-15, 10e6)
    assert r == pytest.approx(2e6, rel=1e-6)
    assert c == pytest.approx(90e-15, rel=1e-6)
    with pytest.raises(mm.MeasureError):
        mm.output_admittance(freq, -1 / 2e6 + 2j * np.pi * freq * 90e-15, 10e6)


# Stage 2 from its block runs

def test_fit_load_of_a_line():
    vout = np.linspace(0, 0.6, 61)
    ip2, gp2 = mm.fit_load(vout, 400e-6 - 50e-6 * vout, 0.0, 0.5)
    assert ip2 == pytest.approx(400e-6, rel=1e-9)
    assert gp2 == pytest.approx(50e-6, rel=1e-9)


UT = 25.85e-3


def device_grid(params):
    vg, vd = np.meshgrid(np.linspace(0.15, 0.65, 101), np.linspace(0, 0.6, 61))
    return vg.ravel(), vd.ravel(), mm.output_device(params, vg.ravel(), vd.ravel(), UT)


def load(level):
    return 400e-6 - 50e-6 * level


def test_device_locus_of_a_known_device():
    params = (130e-6, 0.31, 1.35, 1.2, 0.04)
    vg, vd, current = device_grid(params)
    for gate, level, at, gm, gds in mm.device_locus(vg, vd, current, load, (0.10, 0.25, 0.40)):
        assert mm.output_device(params, gate, level, UT) == pytest.approx(load(level), rel=1e-3)
        assert at == load(level)
        step = 1e-5
        exact_gm = (mm.output_device(params, gate + step, level, UT) - mm.output_device(params, gate - step, level, UT)) / (2 * step)
        exact_gds = (mm.output_device(params, gate, level + step, UT) - mm.output_device(params, gate, level - step, UT)) / (2 * step)
        assert gm == pytest.approx(exact_gm, rel=0.02)
        assert gds == pytest.approx(exact_gds, rel=0.05)


def test_device_locus_fails_off_the_grid():
    vg, vd, current = device_grid((130e-6, 0.31, 1.35, 1.2, 0.04))
    with pytest.raises(mm.MeasureError):
        mm.device_locus(vg, vd, current, load, (0.60,))


def test_fit_output_device_recovers_its_own_curve():
    params = (130e-6, 0.31, 1.35, 1.2, 0.04)
    vg, vd, current = device_grid(params)
    locus = mm.device_locus(vg, vd, current, load, (0.10, 0.25, 0.40))
    found, rms = mm.fit_output_device(vg, vd, current, 400e-6, UT, locus)
    assert rms < 5e-3
    assert found == pytest.approx(params, rel=0.02)


def test_fit_output_device_fails_on_a_curve_it_cannot_follow():
    params = (130e-6, 0.31, 1.35, 1.2, 0.04)
    vg, vd, current = device_grid(params)
    locus = mm.device_locus(vg, vd, current, load, (0.10, 0.25, 0.40))
    current = np.where((vg > 0.4) ^ (vd > 0.3), 300e-6, current)
    with pytest.raises(mm.MeasureError):
        mm.fit_output_device(vg, vd, current, 400e-6, UT, locus)


@pytest.mark.parametrize("cc, rz, cgd", [(1.79e-12, 1.6e3, 30e-15), (3.58e-12, 0.8e3, 60e-15)])
def test_miller_branch_splits_the_feedback(cc, rz, cgd):
    freq = np.logspace(6, 10, 81)
    omega = 2 * np.pi * freq
    feedback = 1j * omega * cgd + 1j * omega * cc / (1 + 1j * omega * rz * cc)
    assert mm.miller_branch(freq, feedback, 5e6, 2e9) == pytest.approx((cc, rz, cgd), rel=1e-6)


def test_miller_branch_fails_on_a_plain_capacitor():
    freq = np.logspace(6, 10, 81)
    with pytest.raises(mm.MeasureError):
        mm.miller_branch(freq, -2j * np.pi * freq * 1e-12, 5e6, 2e9)


def test_node_capacitance_fails_when_inductive():
    freq = np.logspace(6, 9, 31)
    assert mm.node_capacitance(freq, 2j * np.pi * freq * 80e-15, 10e6) == pytest.approx(80e-15, rel=1e-6)
    with pytest.raises(mm.MeasureError):
        mm.node_capacitance(freq, 1 / (2j * np.pi * freq * 1e-6), 10e6)


# Loop check and the steps' agreement

TRANSISTOR_LOOP = {0.10: (77.0, 79e6, 74.6), 0.25: (89.0, 104.7e6, 66.4), 0.40: (90.2, 104.3e6, 67.1)}


@pytest.mark.parametrize("order", [0, 1])
def test_loop_misses_name_each_level(order):
    model = {0.10: (77.0, 80e6, 76.9), 0.25: (89.0, 111e6, 67.0), 0.40: (90.0, 106e6, 70.5)}
    transistors = TRANSISTOR_LOOP
    if order:
        model = dict(reversed(list(model.items())))
        transistors = dict(reversed(list(transistors.items())))
    misses = dict(mm.loop_misses(transistors, model, 3.0, 0.05))
    assert set(misses) == {0.25, 0.40}
    assert "crossover" in misses[0.25] and "margin" not in misses[0.25]
    assert "margin" in misses[0.40] and "crossover" not in misses[0.40]


def test_loop_misses_fail_without_a_level():
    assert mm.loop_misses(TRANSISTOR_LOOP, dict(TRANSISTOR_LOOP)) == []
    model = dict(TRANSISTOR_LOOP)
    del model[0.10]
    assert mm.loop_misses(TRANSISTOR_LOOP, model) == [(0.10, "no loop of the model")]
    model[0.10] = (77.0, float("nan"), 74.6)
    assert [level for level, _ in mm.loop_misses(TRANSISTOR_LOOP, model)] == [0.10]
    with pytest.raises(mm.MeasureError):
        mm.loop_misses({}, model)


@pytest.mark.parametrize("order", [0, 1])
def test_loop_deviation_keeps_the_sign_of_the_level_furthest_apart(order):
    # 0.25 V: +6 % and +0.6 deg (1.2 tolerances), 0.40 V: +1.6 % and -3.9 deg (1.3 tolerances)
    model = {0.10: (77.0, 79.79e6, 75.4), 0.25: (89.0, 110.982e6, 67.0), 0.40: (90.0, 105.9688e6, 63.2)}
    transistors = TRANSISTOR_LOOP
    if order:
        model = dict(reversed(list(model.items())))
        transistors = dict(reversed(list(transistors.items())))
    level, ugb_dev, pm_dev = mm.loop_deviation(transistors, model, 3.0, 0.05)
    assert level == 0.40
    assert ugb_dev == pytest.approx(1.6, abs=1e-3)
    assert pm_dev == pytest.approx(-3.9, abs=1e-9)


def test_loop_deviation_of_a_low_crossover():
    model = {level: (a0, ugb / 2, pm) for level, (a0, ugb, pm) in TRANSISTOR_LOOP.items()}
    assert mm.loop_deviation(TRANSISTOR_LOOP, model)[1:] == pytest.approx((-50.0, 0.0))


def test_loop_deviation_fails_without_a_level_or_on_nan():
    model = dict(TRANSISTOR_LOOP)
    del model[0.40]
    with pytest.raises(mm.MeasureError):
        mm.loop_deviation(TRANSISTOR_LOOP, model)
    model[0.40] = (90.2, 104.3e6, float("nan"))
    with pytest.raises(mm.MeasureError):
        mm.loop_deviation(TRANSISTOR_LOOP, model)
    with pytest.raises(mm.MeasureError):
        mm.loop_deviation({}, TRANSISTOR_LOOP)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_step_error_in_both_orders(order):
    transistors = {"small_up_p250": 10e-9, "small_down_p100": 16e-9}
    model = {"small_up_p250": 12e-9, "small_down_p100": 8e-9}
    if order:
        transistors = dict(reversed(list(transistors.items())))
        model = dict(reversed(list(model.items())))
    error, name = mm.worst_step_error(transistors, model)
    assert name == "small_down_p100"
    assert error == pytest.approx(50.0, rel=1e-9)


@pytest.mark.parametrize("model", [{"small_up_p250": 12e-9}, {"small_up_p250": float("nan"), "small_down_p100": 8e-9},
                                   {"small_up_p250": 0.0, "small_down_p100": 8e-9}])
def test_worst_step_error_fails_on_missing_or_garbled_times(model):
    with pytest.raises(mm.MeasureError):
        mm.worst_step_error({"small_up_p250": 10e-9, "small_down_p100": 16e-9}, model)


# Blocks taken apart from kd_opamp

def test_stage_blocks_split_the_amplifier():
    first = model_bench.stage_one_subckt().splitlines()
    second = model_bench.stage_two_subckt().splitlines()
    names = [[line.split()[0] for line in block[1:-1]] for block in (first, second)]
    assert first[0] == ".subckt kd_stage1_block VDD VSS INP INN O1 IREF PD"
    assert "XS1" in names[0] and "XBST" in names[0] and "XS2" not in names[0] and "XCWOUT" not in names[0]
    assert "XS2" in names[1] and "XS1" not in names[1] and "XCWO1" not in names[1] and "XCWOUT" in names[1]
    assert "XB" in names[0] and "XB" in names[1]


def test_input_lead_of_a_leading_capacitor():
    freq = np.logspace(6, 9, 31)
    omega = 2 * np.pi * freq
    capacitance, lead = mm.input_lead(freq, 1j * omega * 190e-15 * (1 + 1j * omega * 100e-12), 100e6)
    assert capacitance == pytest.approx(190e-15, rel=1e-3)
    assert lead == pytest.approx(100e-12, rel=1e-3)
    with pytest.raises(mm.MeasureError):
        mm.input_lead(freq, 1j * omega * 190e-15 / (1 + 1j * omega * 100e-12), 100e6)


@pytest.mark.parametrize("capacitance, lead", [(190e-15, 60e-12), (380e-15, 30e-12)])
def test_input_lead_band_of_a_leading_capacitor(capacitance, lead):
    freq = np.logspace(1, 10, 181)
    omega = 2 * np.pi * freq
    fitted, fitted_lead = mm.input_lead_band(freq, 1j * omega * capacitance * (1 + 1j * omega * lead), 100e6, 200e6)
    assert fitted == pytest.approx(capacitance, rel=1e-9)
    assert fitted_lead == pytest.approx(lead, rel=1e-9)


def test_input_lead_band_takes_the_whole_band():
    # A capacitance that grows from 190 fF at 100 MHz to 209 fF at 200 MHz: the band fit lies between
    # the values at the ends, where a fit at one end would give that end's value.
    freq = np.logspace(1, 10, 181)
    omega = 2 * np.pi * freq
    capacitance = 190e-15 * (1 + 0.1 * (freq - 100e6) / 100e6)
    fitted, _ = mm.input_lead_band(freq, 1j * omega * capacitance * (1 + 1j * omega * 50e-12), 100e6, 200e6)
    assert 192e-15 < fitted < 207e-15


def test_input_lead_band_fails_on_a_lag_or_a_bad_band():
    freq = np.logspace(1, 10, 181)
    omega = 2 * np.pi * freq
    with pytest.raises(mm.MeasureError, match="lags"):
        mm.input_lead_band(freq, 1j * omega * 190e-15 / (1 + 1j * omega * 100e-12), 100e6, 200e6)
    admittance = 1j * omega * 190e-15
    with pytest.raises(mm.MeasureError, match="outside"):
        mm.input_lead_band(freq, admittance, 5e9, 20e9)
    with pytest.raises(mm.MeasureError, match="empty"):
        mm.input_lead_band(freq, admittance, 200e6, 100e6)
    with pytest.raises(mm.MeasureError, match="three points"):
        mm.input_lead_band(freq, admittance, 100e6, 105e6)
    with pytest.raises(mm.MeasureError, match="length"):
        mm.input_lead_band(freq[:-1], admittance, 100e6, 200e6)


def test_node_capacitance_band_known_answer_and_failures():
    freq = np.logspace(1, 10, 181)
    omega = 2 * np.pi * freq
    assert mm.node_capacitance_band(freq, 1j * omega * 130e-15, 100e6, 200e6) == pytest.approx(130e-15, rel=1e-9)
    assert mm.node_capacitance_band(freq, 2j * omega * 130e-15, 100e6, 200e6) == pytest.approx(260e-15, rel=1e-9)
    with pytest.raises(mm.MeasureError, match="not capacitive"):
        mm.node_capacitance_band(freq, 1 / (1j * omega * 1e-6), 100e6, 200e6)
    garbled = 1j * omega * 130e-15
    garbled[np.argmin(abs(freq - 150e6))] = np.nan
    with pytest.raises(mm.MeasureError, match="not capacitive"):
        mm.node_capacitance_band(freq, garbled, 100e6, 200e6)


# Stage 1 at other input levels

def stage_one_run(freq, gm, cin, cdiff, lead=100e-12):
    """AC run of stage 1 with INP driven: i(vo1), i(vinp) and i(vinn) of a known pair."""
    omega = 2j * np.pi * freq
    return {"i(vo1)": -gm / (1 + 1j * freq / 300e6) + 0j * freq,
            "i(vinp)": -omega * (cin + cdiff) * (1 + omega * lead),
            "i(vinn)": omega * cdiff}


def test_level_ratios_known_answer():
    freq = np.logspace(1, 10, 181)
    base = stage_one_run(freq, 1.083e-3, 60e-15, 135e-15)
    other = stage_one_run(freq, 1.039e-3, 57e-15, 129e-15)
    ratios = mm.level_ratios(freq, base, other, 117e6)
    assert ratios["gm1"] == pytest.approx(1.039 / 1.083, rel=1e-6)
    assert ratios["cin"] == pytest.approx(57 / 60, rel=1e-6)
    assert ratios["cdiff"] == pytest.approx(129 / 135, rel=1e-6)
    swapped = mm.level_ratios(freq, other, base, 117e6)
    assert swapped["gm1"] == pytest.approx(1.083 / 1.039, rel=1e-6)


def test_level_ratios_fail_on_a_factor_of_three_or_a_bad_run():
    freq = np.logspace(1, 10, 181)
    base = stage_one_run(freq, 1.0e-3, 60e-15, 135e-15)
    with pytest.raises(mm.MeasureError):
        mm.level_ratios(freq, base, stage_one_run(freq, 3.0e-3, 60e-15, 135e-15), 100e6)
    with pytest.raises(mm.MeasureError):
        mm.level_ratios(freq, base, stage_one_run(freq, 1.0e-3, 60e-15, -135e-15), 100e6)
    with pytest.raises(mm.MeasureError):
        mm.level_ratios(freq, base, base, 20e9)


def linear_return(begin, slew):
    """A current held until 10 ns, then falling linearly to zero at slew, with a 2 ns tail at zero."""
    time = np.linspace(0, 40e-9, 4001)
    fall = abs(begin) / slew
    level = np.clip(1 - (time - 10e-9) / fall, 0, 1)
    return time, begin * np.where(time < 10e-9, 1.0, level)


@pytest.mark.parametrize("begin", [60e-6, -80e-6])
def test_return_slew_of_a_linear_fall(begin):
    time, current = linear_return(begin, 30e3)
    assert mm.return_slew(time, current, 10e-9, 40e-9) == pytest.approx(30e3, rel=1e-3)


def test_return_slew_tells_a_factor_of_two():
    time, current = linear_return(60e-6, 30e3)
    _, faster = linear_return(60e-6, 60e3)
    slow = mm.return_slew(time, current, 10e-9, 40e-9)
    fast = mm.return_slew(time, faster, 10e-9, 40e-9)
    assert fast / slow == pytest.approx(2.0, rel=1e-3)


def test_return_slew_fails_on_a_current_that_stays_or_grows():
    time = np.linspace(0, 40e-9, 4001)
    with pytest.raises(mm.MeasureError):
        mm.return_slew(time, np.full_like(time, 50e-6), 10e-9, 40e-9)
    with pytest.raises(mm.MeasureError):
        mm.return_slew(time, 50e-6 * (1 + time / 40e-9), 10e-9, 40e-9)
    with pytest.raises(mm.MeasureError):
        mm.return_slew(time, np.zeros_like(time), 10e-9, 40e-9)
    with pytest.raises(mm.MeasureError):
        mm.return_slew(time[:5], np.full(5, 50e-6), 10e-9, 40e-9)


def test_stage_one_return_reads_each_side(tmp_path):
    second = model_bench.PAIR_START + model_bench.RETURN_HOLD
    time = np.linspace(0, second + model_bench.RETURN_HOLD, 24001)
    drawn = np.zeros_like(time)
    rise_end, fall_end = 10e-9, second + 5e-9
    drawn += np.where(time >= rise_end, np.clip(1 - (time - rise_end) * 30e3 / 60e-6, 0, 1), 1) * 60e-6 * (time < second)
    drawn -= np.where(time >= fall_end, np.clip(1 - (time - fall_end) * 60e3 / 90e-6, 0, 1), 1) * 90e-6 * (time >= second)
    write_table(tmp_path / "s1_return.txt", ["time", "i(vo1)"], [time, -drawn])
    found = model_bench.stage_one_return(str(tmp_path), "s1_return.txt", rise_end, fall_end)
    assert found["sr1_return_dn"] == pytest.approx(30e3, rel=1e-2)
    assert found["sr1_return_up"] == pytest.approx(60e3, rel=1e-2)


def test_stage_one_return_fails_without_its_run(tmp_path):
    with pytest.raises(mm.MeasureError):
        model_bench.stage_one_return(str(tmp_path), "s1_return.txt", 10e-9, 70e-9)
