"""Tests of the waveform measurements"""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def write_table(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def exponential_steps(levels, taus, period=200e-9, first=20e-9, points=20000):
    """Source steps between levels and a first-order response with one tau per step."""
    time = np.linspace(0, first + period * (len(levels) - 1), points)
    source = np.full_like(time, levels[0])
    response = np.full_like(time, levels[0])
    for number in range(1, len(levels)):
        start = first + period * (number - 1)
        after = time >= start
        source[after] = levels[number]
        begin = levels[number - 1] if number == 1 else response[np.searchsorted(time, start) - 1]
        response[after] = levels[number] + (begin - levels[number]) * np.exp(-(time[after] - start) / taus[number - 1])
    return time, source, response


# Settling time

def test_settle_time_matches_exponential():
    tau = 4e-9
    time, source, response = exponential_steps([0.1, 0.4], [tau])
    settle, final = measure.settle_time(time, response, 20e-9, time[-1], 1e-3)
    expected = tau * math.log(0.3 / (0.4 * 1e-3))
    assert final == pytest.approx(0.4, rel=1e-6)
    assert settle == pytest.approx(expected, rel=0.01)


def test_settle_time_falling_step_uses_final_value_band():
    tau = 4e-9
    time, source, response = exponential_steps([0.4, 0.1], [tau])
    settle, final = measure.settle_time(time, response, 20e-9, time[-1], 1e-3)
    expected = tau * math.log(0.3 / (0.1 * 1e-3))
    assert settle == pytest.approx(expected, rel=0.01)


def test_settle_fails_when_stuck():
    time = np.linspace(0, 200e-9, 4001)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, np.full_like(time, 1.2), 20e-9, time[-1], 1e-3, change=0.3)


def test_settle_fails_when_stuck_with_no_sample_before_the_edge():
    time = np.linspace(20e-9, 200e-9, 4001)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, np.full_like(time, 1.2), 20e-9, time[-1], 1e-3, change=0.3)


def test_settle_fails_on_wrong_direction():
    tau = 4e-9
    time, source, response = exponential_steps([0.4, 0.1], [tau])
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, response, 20e-9, time[-1], 1e-3, change=0.3)


def test_settle_fails_when_not_settled():
    time, source, response = exponential_steps([0.1, 0.4], [200e-9])
    response = response + 1e-3 * np.sin(2 * np.pi * 1e8 * time)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, response, 20e-9, time[-1], 1e-3)


@pytest.mark.parametrize("taus", [(2e-9, 6e-9), (6e-9, 2e-9)])
def test_settle_command_takes_worst_in_both_orders(taus, tmp_path, monkeypatch, capsys):
    time, source, response = exponential_steps([0.1, 0.4, 0.1], list(taus))
    write_table(tmp_path / "settle.txt", ["time", "v(src)", "v(vin)", "v(cs)"], [time, source, source, response])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["settle", "--steps", "2"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    expected = 6e-9 * math.log(0.3 / (0.4e-3 if taus[0] == 6e-9 else 0.1e-3))
    assert float(printed["t_settle_ns"]) == pytest.approx(expected * 1e9, rel=0.01)


def test_settle_command_counts_steps(tmp_path, monkeypatch):
    time, source, response = exponential_steps([0.1, 0.4, 0.1], [2e-9, 2e-9])
    write_table(tmp_path / "settle.txt", ["time", "v(src)", "v(vin)", "v(cs)"], [time, source, source, response])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["settle", "--steps", "3"]) == 1


# Overshoot and input kick

def ringing_steps(levels, overshoots, kicks, period=200e-9, first=20e-9, points=40000):
    """Source steps, a sample that passes each final value by a set fraction and a line kicked past it."""
    time = np.linspace(0, first + period * (len(levels) - 1), points)
    source = np.full_like(time, levels[0])
    sample = np.full_like(time, levels[0])
    line = np.full_like(time, levels[0])
    zeta = 0.5
    omega = 2 * np.pi * 100e6
    damped = omega * math.sqrt(1 - zeta ** 2)
    for number in range(1, len(levels)):
        start = first + period * (number - 1)
        after = time >= start
        elapsed = time[after] - start
        step = levels[number] - levels[number - 1]
        source[after] = levels[number]
        # second-order response scaled so its first peak passes the final value by the given fraction
        natural = math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
        decay = np.exp(-zeta * omega * elapsed) * (np.cos(damped * elapsed) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(damped * elapsed))
        sample[after] = levels[number] - step * decay * overshoots[number - 1] / natural
        # a triangular kick of the line past the new source level, 2 ns wide
        pulse = np.clip(1 - np.abs(elapsed - 3e-9) / 1e-9, 0, None)
        line[after] = levels[number] + math.copysign(kicks[number - 1], step) * pulse
    return time, source, line, sample


def test_overshoot_rising_and_falling():
    time, source, line, sample = ringing_steps([0.1, 0.4, 0.1], [0.02, 0.05], [0.01, 0.03])
    rise = measure.overshoot(time, sample, 20e-9, 220e-9, 0.4, True)
    fall = measure.overshoot(time, sample, 220e-9, time[-1], 0.1, False)
    assert rise == pytest.approx(0.02 * 0.3, rel=0.02)
    assert fall == pytest.approx(0.05 * 0.3, rel=0.02)


def test_overshoot_is_zero_for_a_monotonic_step():
    time, source, response = exponential_steps([0.1, 0.4], [4e-9])
    assert measure.overshoot(time, response, 20e-9, time[-1], 0.4, True) == 0.0


def test_overshoot_fails_on_empty_window():
    time = np.linspace(0, 100e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.overshoot(time, time, 50e-9, 55e-9, 0.1, True)


@pytest.mark.parametrize("order", [0, 1])
def test_settle_command_reports_overshoot_and_kick(order, tmp_path, monkeypatch, capsys):
    overshoots = [0.01, 0.04] if order == 0 else [0.04, 0.01]
    kicks = [0.052, 0.02] if order == 0 else [0.02, 0.052]
    time, source, line, sample = ringing_steps([0.1, 0.4, 0.1], overshoots, kicks)
    write_table(tmp_path / "settle.txt", ["time", "v(src)", "v(vin)", "v(cs)"], [time, source, line, sample])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["settle", "--steps", "2"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["os_0p10_0p40_mv"]) == pytest.approx(overshoots[0] * 300, rel=0.02)
    assert float(printed["os_0p40_0p10_mv"]) == pytest.approx(overshoots[1] * 300, rel=0.02)
    assert float(printed["kick_0p10_0p40_mv"]) == pytest.approx(kicks[0] * 1e3, rel=0.01)
    assert float(printed["kick_0p40_0p10_mv"]) == pytest.approx(kicks[1] * 1e3, rel=0.01)
    assert float(printed["overshoot_mv"]) == pytest.approx(12.0, rel=0.02)
    assert float(printed["kick_mv"]) == pytest.approx(52.0, rel=0.01)


def test_kick_against_the_step_is_not_counted(tmp_path, monkeypatch, capsys):
    time, source, line, sample = ringing_steps([0.1, 0.4], [0.02], [0.03])
    lagging = np.where(time > 20e-9, 2 * source - line, line)
    write_table(tmp_path / "settle.txt", ["time", "v(src)", "v(vin)", "v(cs)"], [time, source, lagging, sample])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["settle", "--steps", "1"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["kick_mv"]) == 0.0


def test_settle_command_needs_the_line(tmp_path, monkeypatch):
    time, source, line, sample = ringing_steps([0.1, 0.4], [0.02], [0.03])
    write_table(tmp_path / "settle.txt", ["time", "v(src)", "v(cs)"], [time, source, sample])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["settle", "--steps", "1"]) == 1


# Wake time

def test_wake_starts_at_falling_request(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 400e-9, 8001)
    request = np.where(time < 50e-9, 1.2, 0.0)
    sample = np.where(time < 80e-9, 0.4, 0.1 + 0.3 * np.exp(-(time - 80e-9) / 10e-9))
    source = np.full_like(time, 0.1)
    names = ["time", "v(pd_req)", "v(cs)", "v(src)"]
    write_table(tmp_path / "down.txt", names, [time, request, sample, source])
    rising = np.where(time < 50e-9, 0.0, 1.2)
    write_table(tmp_path / "rise.txt", names, [time, rising, sample, source])
    write_table(tmp_path / "stuck.txt", names, [time, request, np.full_like(time, 0.4), source])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["wake", "down.txt"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    expected = 30e-9 + 10e-9 * math.log(0.3 / (0.1 * 1e-2))
    assert float(printed["t_wake_ns"]) == pytest.approx(expected * 1e9, rel=0.01)
    assert measure.main(["wake", "rise.txt"]) == 1
    assert measure.main(["wake", "stuck.txt"]) == 1


# Loop gain

def two_pole(freq, a0, p1, p2):
    s = 2j * np.pi * freq
    return a0 / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))


def test_loop_figures_two_pole():
    freq = np.logspace(0, 10, 2001)
    a0, p1, p2 = 3000.0, 20e3, 100e6
    figures = measure.loop_figures(freq, two_pole(freq, a0, p1, p2))
    # unity crossing of the analytic response
    omega = np.logspace(6, 10, 200001)
    magnitude = np.abs(two_pole(omega, a0, p1, p2))
    ugb = omega[np.argmin(np.abs(magnitude - 1))]
    pm = 180 - math.degrees(math.atan(ugb / p1) + math.atan(ugb / p2))
    assert figures[0] == pytest.approx(20 * math.log10(a0), abs=0.01)
    assert figures[1] == pytest.approx(ugb, rel=0.01)
    assert figures[2] == pytest.approx(pm, abs=0.5)


def double_injection(amplifier, freq):
    """Both injection runs of a loop with 500 Ohm out of the amplifier and 2 kOhm plus 1 pF into it."""
    z_out = 500.0 + 0j
    z_in = 1.0 / (2j * np.pi * freq * 1e-12) + 2e3

    # voltage run: 1 V from x to y
    v_return = 1.0 / (1.0 + (amplifier * z_in + z_out) / z_in)
    v_forward = v_return - 1.0

    # current run: 1 A into x, probe shorted
    node = 1.0 / (1.0 / z_in + (1.0 + amplifier) / z_out)
    i_probe = -node / z_in
    return v_return, v_forward, i_probe, amplifier * z_in / (z_in + z_out)


def test_loop_gain_double_injection_recovers_loaded_gain():
    freq = np.logspace(0, 10, 101)
    v_return, v_forward, i_probe, expected = double_injection(two_pole(freq, 3000.0, 20e3, 100e6), freq)
    gain = measure.loop_gain(v_return, v_forward, i_probe)
    assert np.allclose(gain, expected, rtol=1e-9)


def test_loop_figures_needs_crossing():
    freq = np.logspace(0, 3, 10)
    with pytest.raises(measure.MeasureError):
        measure.loop_figures(freq, np.full(10, 100.0 + 0j))


# Bad input

def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(tmp_path / "absent.txt"))


@pytest.mark.parametrize("name", ["measure_garbled.txt", "measure_short_row.txt"])
def test_garbled_file_fails(name):
    with pytest.raises(measure.MeasureError):
        measure.read_table(os.path.join(CASES, name))


def test_missing_column_fails(tmp_path, monkeypatch):
    time, source, response = exponential_steps([0.1, 0.4], [2e-9])
    write_table(tmp_path / "settle.txt", ["time", "v(in)", "v(vin)", "v(cs)"], [time, source, source, response])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["settle", "--steps", "1"]) == 1


# Loop command on double-injection files

def write_loop_runs(folder, name, amplifier, freq):
    """Write NAME_v.txt and NAME_i.txt as the deck would for a loaded amplifier."""
    v_return, v_forward, i_probe, expected = double_injection(amplifier, freq)
    write_table(folder / f"{name}_v.txt", ["frequency", "fwd", "fwd", "ret", "ret"],
                [freq, v_forward.real, v_forward.imag, v_return.real, v_return.imag])
    write_table(folder / f"{name}_i.txt", ["frequency", "probe", "probe"], [freq, i_probe.real, i_probe.imag])
    return expected


def analytic_crossing(gain_of):
    """Unity crossing and phase margin of a loop gain, on a fine grid."""
    freq = np.logspace(5, 10, 500001)
    gain = gain_of(freq)
    index = np.nonzero(np.abs(gain) < 1)[0][0]
    return freq[index], 180 + math.degrees(np.unwrap(np.angle(gain))[index])


LOOP_ARGS = ["--ret", "ret", "--fwd", "fwd", "--probe", "probe"]


def booster(p2):
    return lambda freq: two_pole(freq, 15.0, 12e6, p2)


def main_loop(p1):
    return lambda freq: two_pole(freq, 3000.0, p1, 400e6)


def loaded(gain_of):
    """The loop gain that the double injection sees, with the load of write_loop_runs."""
    return lambda freq: gain_of(freq) * (1 / (2j * np.pi * freq * 1e-12) + 2e3) / (1 / (2j * np.pi * freq * 1e-12) + 2.5e3)


def test_loop_command_prefix_and_ratio(tmp_path, monkeypatch, capsys):
    freq = np.logspace(1, 10, 181)
    write_loop_runs(tmp_path, "boost", booster(300e6)(freq), freq)
    write_loop_runs(tmp_path, "main", main_loop(25e3)(freq), freq)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["loop", "boost", *LOOP_ARGS, "--prefix", "boost_", "--reference", "main"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    ugb, pm = analytic_crossing(loaded(booster(300e6)))
    main_ugb, _ = analytic_crossing(loaded(main_loop(25e3)))
    assert float(printed["boost_a0_db"]) == pytest.approx(20 * math.log10(15.0), abs=0.01)
    assert float(printed["boost_ugb_mhz"]) == pytest.approx(ugb / 1e6, rel=0.01)
    assert float(printed["boost_pm_deg"]) == pytest.approx(pm, abs=0.5)
    assert float(printed["ugb_main_mhz"]) == pytest.approx(main_ugb / 1e6, rel=0.01)
    assert float(printed["boost_ugb_ratio"]) == pytest.approx(ugb / main_ugb, rel=0.02)
    assert "ugb_mhz" not in printed


@pytest.mark.parametrize("order", [0, 1])
def test_loop_command_takes_worst_in_both_orders(order, tmp_path, monkeypatch, capsys):
    freq = np.logspace(1, 10, 181)
    poles = [150e6, 600e6] if order == 0 else [600e6, 150e6]
    references = [20e3, 40e3] if order == 0 else [40e3, 20e3]
    for number in range(2):
        write_loop_runs(tmp_path, f"boost{number}", booster(poles[number])(freq), freq)
        write_loop_runs(tmp_path, f"main{number}", main_loop(references[number])(freq), freq)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["loop", "boost0", "boost1", *LOOP_ARGS, "--prefix", "boost_",
                         "--reference", "main0", "main1"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())

    # the 150 MHz pole gives the least margin and crossover, the 40 kHz main pole the fastest main loop
    slow_ugb, slow_pm = analytic_crossing(loaded(booster(150e6)))
    ratios = [analytic_crossing(loaded(booster(poles[number])))[0]
              / analytic_crossing(loaded(main_loop(references[number])))[0] for number in range(2)]
    assert float(printed["boost_pm_deg"]) == pytest.approx(slow_pm, abs=0.5)
    assert float(printed["boost_ugb_mhz"]) == pytest.approx(slow_ugb / 1e6, rel=0.01)
    assert float(printed["boost_ugb_ratio"]) == pytest.approx(min(ratios), rel=0.02)
    assert abs(ratios[0] - ratios[1]) > 0.2 * min(ratios)


def test_loop_figures_fails_on_reversed_loop():
    freq = np.logspace(1, 10, 181)
    with pytest.raises(measure.MeasureError):
        measure.loop_figures(freq, -two_pole(freq, 15.0, 12e6, 300e6))


def test_loop_command_fails_on_reversed_loop(tmp_path, monkeypatch):
    freq = np.logspace(1, 10, 181)
    write_loop_runs(tmp_path, "boost", -booster(300e6)(freq), freq)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["loop", "boost", *LOOP_ARGS]) == 1


@pytest.mark.parametrize("damage", ["no_current_run", "no_reference", "garbled", "count"])
def test_loop_command_fails_on_bad_input(damage, tmp_path, monkeypatch):
    freq = np.logspace(1, 10, 181)
    write_loop_runs(tmp_path, "boost", booster(300e6)(freq), freq)
    write_loop_runs(tmp_path, "main", main_loop(25e3)(freq), freq)
    references = ["main"]
    if damage == "no_current_run":
        os.remove(tmp_path / "boost_i.txt")
    elif damage == "no_reference":
        os.remove(tmp_path / "main_v.txt")
    elif damage == "garbled":
        text = (tmp_path / "main_i.txt").read_text().splitlines()
        text[40] = text[40].replace("e", "x", 1)
        (tmp_path / "main_i.txt").write_text("\n".join(text) + "\n")
    else:
        references = ["main", "main"]
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["loop", "boost", *LOOP_ARGS, "--reference", *references]) == 1
