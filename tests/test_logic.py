"""Tests of the sequencer checks"""

import os
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import logic  # noqa: E402
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
HIGH = 1.2
PERIOD = 10e-9
DELAY = 0.3e-9
STEP = 0.05e-9


class Trace:
    """Logic levels and analog levels on a common time axis, built piece by piece."""

    def __init__(self, end):
        self.time = np.arange(0, end, STEP)
        self.signals = {name: np.zeros_like(self.time) for name in logic.INPUTS + logic.OUTPUTS + logic.ANALOG}
        clock = (np.floor(self.time / (PERIOD / 2)) % 2 == 0) & (self.time > 0)
        self.signals["clk"] = HIGH * clock

    def set(self, name, start, level):
        self.signals[name][self.time >= start] = HIGH * level if name not in logic.ANALOG else level

    def pulse(self, name, start, end):
        self.set(name, start, 1)
        self.set(name, end, 0)

    def checker(self):
        for name in ("pd", "trk", "trk_n", "rdy"):
            self.signals[{"pd": "pd_l", "trk": "trk_l", "trk_n": "trk_n_l", "rdy": "rdy"}[name]] = self.signals[name]
        return logic.Checker(self.time, dict(self.signals), HIGH, delay=1e-9)


def edge(clocks):
    """An output change one delay after a clock edge."""
    return clocks * PERIOD + DELAY


def sequencer(trace, rst_n, pd_req, trk_req, parked_level=0.0, defer=True, sync=2, hold=16, ready=16,
              clear_on_park=True):
    """A cycle model of kd_seq driving the outputs of a trace, with slips that a test can plant."""
    run, stages, count, settle, is_ready = False, [False] * sync, 0, 0, False
    edges = np.arange(PERIOD, trace.time[-1], PERIOD)
    state = []
    for time in edges:
        if not rst_n(time):
            run, stages, count, settle, is_ready = False, [False] * sync, 0, 0, False
            state.append((time, run, is_ready))
            continue
        request = not stages[-1]
        track = trk_req(time) and run
        hold_done = count == 0 and not trk_req(time)
        new_count = hold if track else max(count - 1, 0)
        new_run = True if not request else (False if (hold_done or not defer) else run)
        if not run:
            if clear_on_park:
                settle, is_ready = 0, False
        elif not is_ready:
            is_ready = settle == ready - 1
            settle += 1
        stages = [not pd_req(time)] + stages[:-1]
        count, run = new_count, new_run
        state.append((time, run, is_ready))

    # Turn the register states into waveforms
    for index, value in enumerate(trace.time):
        shifted = value - DELAY
        last = [entry for entry in state if entry[0] <= shifted]
        run_now, ready_now = (last[-1][1], last[-1][2]) if last else (False, False)
        if not rst_n(value - DELAY):
            run_now, ready_now = False, False
        tracking = run_now and trk_req(value - DELAY)
        trace.signals["pd"][index] = HIGH * (not run_now)
        trace.signals["trk"][index] = HIGH * tracking
        trace.signals["trk_n"][index] = HIGH * (not tracking)
        trace.signals["rdy"][index] = HIGH * (ready_now and run_now)
        trace.signals["out"][index] = parked_level if not run_now else trace.signals["src"][index]


def levels(trace, name):
    return lambda time: bool(np.interp(time, trace.time, trace.signals[name]) > HIGH / 2)


def standard_trace(**slips):
    """The bench's own sequence of requests, in miniature, with the sample following the source."""
    trace = Trace(1400e-9)
    trace.set("rst_n", 23.3e-9, 1)
    trace.set("pd_req", 0, 1)
    trace.set("pd_req", 100.5e-9, 0)
    trace.pulse("trk_req", 41e-9, 71e-9)
    trace.pulse("trk_req", 321e-9, 421e-9)
    trace.set("pd_req", 353.7e-9, 1)
    trace.set("pd_req", 609.5e-9, 0)
    trace.pulse("trk_req", 821e-9, 881e-9)
    trace.pulse("pd_req", 903.3e-9, 963.3e-9)
    trace.set("pd_req", 1100.4e-9, 1)
    trace.set("src", 0, 0.1)
    trace.set("src", 330e-9, 0.4)
    trace.set("src", 450e-9, 0.2)
    rst_n, pd_req, trk_req = (levels(trace, name) for name in ("rst_n", "pd_req", "trk_req"))
    sequencer(trace, rst_n, pd_req, trk_req, **slips)
    follow_sample(trace)
    return trace


def follow_sample(trace):
    """CS follows OUT while TRK is high and holds otherwise."""
    cs = trace.signals["cs"]
    held = 0.0
    for index in range(len(trace.time)):
        if trace.signals["trk"][index] > HIGH / 2:
            held = trace.signals["out"][index]
        cs[index] = held


def names(failures):
    return sorted({failure.name for failure in failures})


# Edges and levels

def test_wave_finds_edges_by_interpolation():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = logic.Wave.from_samples(time, np.array([0.0, 0.0, 1.2, 1.2]), HIGH)
    assert wave.times == [pytest.approx(1.5)]
    assert wave.at(1.4) is False and wave.at(1.6) is True


def test_wave_intervals_and_lookups():
    wave = logic.Wave(False, [(1.0, True), (3.0, False), (5.0, True)], 8.0)
    assert wave.intervals(True) == [(1.0, 3.0), (5.0, 8.0)]
    assert wave.intervals(False, after=2.0) == [(3.0, 5.0)]
    assert wave.next(True, 1.0) == 5.0
    assert wave.last(False, 4.0) == 3.0
    assert wave.high_somewhere(3.5, 4.5) is False
    assert wave.high_somewhere(4.5, 5.5) is True


def test_unknown_stretch_needs_its_length():
    time = np.arange(0, 10e-9, 0.1e-9)
    volts = np.where((time > 2e-9) & (time < 5e-9), 0.6, 0.0)
    assert len(logic.unknown_stretches(time, volts, HIGH)) == 1
    volts = np.where((time > 2e-9) & (time < 2.5e-9), 0.6, 0.0)
    assert logic.unknown_stretches(time, volts, HIGH) == []


# Whole sequences

def test_clean_sequence_passes():
    trace = standard_trace()
    checker = trace.checker()
    failures = [failure for failure in checker.run() if not failure.name.startswith("coverage")]
    assert failures == []
    assert checker.period == pytest.approx(PERIOD, rel=1e-3)
    assert {"release_late", "release_early", "ready", "park_deferred_by_track", "park_idle",
            "request_shorter_than_hold", "settle", "hold", "park_out", "reset_power_up"} <= checker.covered


def test_missing_sequences_fail_as_coverage():
    failures = names(standard_trace().checker().run())
    assert "coverage_reset_mid_track" in failures
    assert "coverage_park_racing_track" in failures


def test_park_without_deferral_fails():
    failures = names(standard_trace(defer=False).checker().run())
    assert "park_during_track" in failures


def test_hold_of_half_length_fails():
    assert "park_inside_hold" in names(standard_trace(hold=8).checker().run())


def test_hold_of_double_length_fails():
    assert "park" in names(standard_trace(hold=32).checker().run())


def test_ready_at_half_or_double_time_fails():
    assert "ready" in names(standard_trace(ready=8).checker().run())
    assert "ready" in names(standard_trace(ready=32).checker().run())


def test_ready_times_from_pd_and_request():
    checker = standard_trace().checker()
    checker.run()
    notes = [note for note in checker.notes if note.startswith("logic: ready at")]
    assert len(notes) == 2
    for note in notes:
        clocks, after = re.search(r"RDY rose ([\d.]+) clocks after PD fell, ([\d.]+) ns after PD_REQ falling", note).groups()
        assert float(clocks) == pytest.approx(16, abs=0.01)
        assert 180 < float(after) < 200


def test_ready_after_18_clocks_is_late_for_the_request():
    failures = names(standard_trace(ready=18).checker().run())
    assert "ready" in failures and "ready_after_request" in failures


def test_ready_from_a_slow_release_is_late_for_the_request():
    failures = names(standard_trace(sync=4).checker().run())
    assert "release" in failures and "ready_after_request" in failures
    assert "ready" not in failures


def test_ready_kept_through_a_park_fails():
    checker = standard_trace(clear_on_park=False).checker()
    failures = names(checker.run())
    assert "ready" in failures
    assert "ready_after_park" not in checker.covered


def test_wake_after_a_park_with_ready_is_covered():
    checker = standard_trace().checker()
    checker.run()
    assert "ready_after_park" in checker.covered


def test_single_synchroniser_flop_fails():
    failures = names(standard_trace(sync=1).checker().run())
    assert "release" in failures


def test_swapped_track_outputs_fail():
    trace = standard_trace()
    trace.signals["trk"], trace.signals["trk_n"] = trace.signals["trk_n"].copy(), trace.signals["trk"].copy()
    failures = names(trace.checker().run())
    assert "track" in failures


def test_output_stuck_between_levels_fails():
    trace = standard_trace()
    trace.signals["rdy"][(trace.time > 500e-9) & (trace.time < 510e-9)] = 0.55
    assert "unknown_rdy" in names(trace.checker().run())


def test_late_reset_response_fails():
    trace = Trace(400e-9)
    trace.set("rst_n", 0, 1)
    trace.set("rst_n", 303e-9, 0)
    trace.set("pd_req", 0, 0)
    rst_n, pd_req, trk_req = (levels(trace, name) for name in ("rst_n", "pd_req", "trk_req"))
    sequencer(trace, lambda time: time < 310e-9, pd_req, trk_req)
    failures = names(trace.checker().run())
    assert "reset_pd" in failures and "reset_rdy" in failures


def test_sample_off_by_two_millivolts_fails():
    trace = standard_trace()
    trace.signals["cs"] += np.where(trace.signals["trk"] > HIGH / 2, 2e-3, 0)
    assert "settle" in names(trace.checker().run())


def test_sample_that_follows_the_source_in_hold_fails():
    trace = standard_trace()
    trace.signals["cs"] = trace.signals["src"].copy()
    assert "hold" in names(trace.checker().run())


def test_driver_not_parked_fails():
    trace = standard_trace()
    trace.signals["out"] = trace.signals["src"].copy()
    assert "park_out" in names(trace.checker().run())


# Inputs that must stop the bench

def test_missing_trace_fails():
    trace = standard_trace()
    signals = dict(trace.signals)
    del signals["cs"]
    with pytest.raises(logic.BenchError):
        logic.Checker(trace.time, signals, HIGH)


def test_stopped_clock_fails():
    trace = standard_trace()
    trace.signals["clk"][:] = 0
    with pytest.raises(logic.BenchError):
        trace.checker()


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "logic.txt"
    path.write_text(" time v(clk)\n 0 0\n 1e-9 nonsense\n 2e-9 0\n")
    with pytest.raises(measure.MeasureError):
        logic.read_trace(str(path))


def test_table_without_a_trace_fails(tmp_path):
    path = tmp_path / "logic.txt"
    path.write_text(" time v(clk)\n 0 0\n 1e-9 1.2\n 2e-9 0\n")
    with pytest.raises(measure.MeasureError):
        logic.read_trace(str(path))


# Reset test output

def test_reset_output_with_failures_is_counted():
    text = open(os.path.join(CASES, "logic_reset_fail.txt")).read()
    assert len(logic.reset_failures(text)) == 2


def test_reset_output_clean():
    assert logic.reset_failures("reset: 142 checks, 0 failures\n") == []


@pytest.mark.parametrize("text", [
    "",
    "reset: 142 checks, 1 failures\n",
    "reset: 12 checks, 0 failures\n",
    "reset: 142 checks, 0 failures\nreset: 142 checks, 0 failures\n",
    "VCD info: dumpfile opened\nreset: 142 checks, 0 failures\n",
])
def test_reset_output_garbled_or_short_fails(text):
    with pytest.raises(logic.BenchError):
        logic.reset_failures(text)


# Bench inputs

def test_missing_driver_card_fails(tmp_path):
    for name in ("header.spice", "cells.spice", "kd_driver.osdi", "kd_seq.json"):
        (tmp_path / name).write_text("")
    with pytest.raises(logic.BenchError, match="no driver card"):
        logic.simulate(str(tmp_path), str(tmp_path / "kd_driver.osdi"), str(tmp_path / "kd_seq.json"),
                       card=str(tmp_path / "kd_typical.card"))
