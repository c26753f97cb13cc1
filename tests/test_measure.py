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
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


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


def test_loop_gain_double_injection_recovers_loaded_gain():
    freq = np.logspace(0, 10, 101)
    amplifier = two_pole(freq, 3000.0, 20e3, 100e6)
    z_out = 500.0 + 0j
    z_in = 1.0 / (2j * np.pi * freq * 1e-12) + 2e3
    # voltage run: 1 V from x to y
    v_return = 1.0 / (1.0 + (amplifier * z_in + z_out) / z_in)
    v_forward = v_return - 1.0
    # current run: 1 A into x, probe shorted
    node = 1.0 / (1.0 / z_in + (1.0 + amplifier) / z_out)
    i_probe = -node / z_in
    gain = measure.loop_gain(v_return, v_forward, i_probe)
    assert np.allclose(gain, amplifier * z_in / (z_in + z_out), rtol=1e-9)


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
