#!/usr/bin/env python3
"""kd_seq sequence checks"""

import argparse
import bisect
import dataclasses
import os
import re
import shutil
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CARD = os.path.join(ROOT, "model", "kd_typical.card")
INPUTS = ("clk", "rst_n", "pd_req", "trk_req")
OUTPUTS = ("pd", "trk", "trk_n", "rdy")
LOGIC_OUTPUTS = ("pd_l", "trk_l", "trk_n_l", "rdy")
ANALOG = ("src", "out", "cs")

HOLD_CLOCKS = 16
READY_CLOCKS = 16
READY_AFTER_REQUEST = 200e-9  # longest wait for RDY from the request that releases
OUTPUT_DELAY = 1e-9       # bridges, co-simulation and kit buffer between a clock edge and an output
UNKNOWN_TIME = 1e-9       # longest stay between 30 % and 70 % of DVDD
SETTLE_TRACK = 50e-9      # shortest track whose end is held to the input
SETTLE_ERROR = 1e-3
HOLD_START = 5e-9         # after the switch opens, past its charge injection
HOLD_MOVE = 50e-3         # source move that makes a hold worth judging
PARK_START = 100e-9       # the typical card parks OUT through its 30 ns bias state
PARK_LEVEL = 10e-3
HOLD_DRIFT = 0.5e-3

SCENARIOS = {
    "reset_power_up": "RST_N low from power-up",
    "reset_mid_track": "RST_N falling during a track",
    "release_after_reset": "RST_N rising with PD_REQ low",
    "release_early": "PD_REQ falling just before a clock edge",
    "release_late": "PD_REQ falling just after a clock edge",
    "ready": "RDY after a release",
    "ready_after_park": "RDY after a park that followed RDY",
    "ready_after_short_release": "RDY after a release that parked before its RDY",
    "track_while_parked": "TRK_REQ high while parked",
    "park_idle": "PD_REQ rising with no hold pending",
    "park_deferred_by_track": "PD_REQ rising during a track",
    "park_deferred_by_hold": "PD_REQ rising inside the hold after a track",
    "park_racing_track": "PD_REQ rising as a track starts",
    "request_shorter_than_hold": "PD_REQ pulse that ends before its park is due",
    "settle": "a track long enough to settle",
    "hold": "a hold with the source moving",
    "hold_through_park": "a hold across a park",
    "park_out": "OUT parked",
}


class BenchError(Exception):
    pass


@dataclasses.dataclass
class Failure:
    name: str
    time: float
    detail: str

    def __str__(self):
        where = f" at {self.time * 1e9:.1f} ns" if self.time is not None else ""
        return f"logic: FAIL {self.name}{where}: {self.detail}"


# Logic levels from waveforms

class Wave:
    """A logic signal as its level at the start and the times at which it changes."""

    def __init__(self, start, edges, end):
        self.start = start
        self.times = [time for time, _ in edges]
        self.levels = [level for _, level in edges]
        self.end = end

    @classmethod
    def from_samples(cls, time, volts, high):
        above = volts > 0.5 * high
        edges = []
        for index in np.nonzero(above[1:] != above[:-1])[0]:
            before, after = volts[index] - 0.5 * high, volts[index + 1] - 0.5 * high
            crossing = time[index] + (time[index + 1] - time[index]) * before / (before - after)
            edges.append((crossing, bool(above[index + 1])))
        return cls(bool(above[0]), edges, time[-1])

    def at(self, time):
        index = bisect.bisect_right(self.times, time)
        return self.levels[index - 1] if index else self.start

    def edges(self, level=None, after=-np.inf, before=np.inf):
        return [time for time, new in zip(self.times, self.levels)
                if after < time <= before and (level is None or new == level)]

    def next(self, level, after):
        found = self.edges(level, after)
        return found[0] if found else None

    def last(self, level, before):
        found = self.edges(level, before=before)
        return found[-1] if found else None

    def intervals(self, level, after=-np.inf):
        """(start, end) of each stretch at the level, clipped to start no earlier than after."""
        found, start = [], None if self.start != level else -np.inf
        for time, new in zip(self.times, self.levels):
            if new == level and start is None:
                start = time
            elif new != level and start is not None:
                found.append((start, time))
                start = None
        if start is not None:
            found.append((start, self.end))
        return [(max(start, after), end) for start, end in found if end > after]

    def high_somewhere(self, start, end):
        return self.at(start) or any(self.edges(True, start, end))

    def low_somewhere(self, start, end):
        return not self.at(start) or any(self.edges(False, start, end))


def unknown_stretches(time, volts, high, longest=UNKNOWN_TIME):
    """Start times of stretches between 30 % and 70 % of the supply longer than longest."""
    middle = (volts > 0.3 * high) & (volts < 0.7 * high)
    found, start = [], None
    for index, inside in enumerate(middle):
        if inside and start is None:
            start = time[index]
        elif not inside and start is not None:
            if time[index] - start > longest:
                found.append(start)
            start = None
    if start is not None and time[-1] - start > longest:
        found.append(start)
    return found


def mismatches(first, second, start, end, invert=False):
    """(start, end) of the stretches in which two waves disagree (or agree, with invert)."""
    times = sorted({start, *first.edges(after=start, before=end), *second.edges(after=start, before=end)})
    found, opened = [], None
    for time in times + [end]:
        differ = (first.at(time) != second.at(time)) != invert if time < end else False
        if differ and opened is None:
            opened = time
        elif not differ and opened is not None:
            found.append((opened, time))
            opened = None
    return found


# Sequence checks

class Checker:
    def __init__(self, time, signals, high, delay=OUTPUT_DELAY):
        missing = [name for name in INPUTS + OUTPUTS + LOGIC_OUTPUTS + ANALOG if name not in signals]
        if missing:
            raise BenchError(f"no trace of {', '.join(missing)}")
        if len(time) < 100 or not np.all(np.diff(time) > 0):
            raise BenchError("the time axis is short or not increasing")
        self.time, self.signals, self.high, self.delay = time, signals, high, delay
        self.wave = {name: Wave.from_samples(time, signals[name], high) for name in INPUTS + OUTPUTS}
        rises = self.wave["clk"].edges(True)
        if len(rises) < 10:
            raise BenchError("the clock has fewer than 10 rising edges")
        self.period = float(np.median(np.diff(rises)))
        self.begin = min(edges[0] for edges in (self.wave[name].times for name in INPUTS) if edges) + delay
        self.end = time[-1]
        self.failures, self.covered, self.notes = [], set(), []

    def fail(self, name, time, detail):
        self.failures.append(Failure(name, time, detail))

    def judged(self, name, time, detail):
        self.covered.add(name)
        self.notes.append(f"logic: {name} at {time * 1e9:.1f} ns: {detail}")

    def clocks(self, span):
        return f"{span / self.period:.2f} clocks"

    def value(self, name, time):
        return float(np.interp(time, self.time, self.signals[name]))

    def run(self):
        for check in (self.unknown, self.reset, self.track, self.release, self.release_cause, self.ready,
                      self.park, self.park_cause, self.settle, self.hold, self.park_out):
            check()
        for name, words in SCENARIOS.items():
            if name not in self.covered:
                self.fail(f"coverage_{name}", None, f"the stimulus never gave {words}")
        return self.failures

    def unknown(self):
        for name in LOGIC_OUTPUTS:
            for start in unknown_stretches(self.time, self.signals[name], self.high):
                if start >= self.begin:
                    self.fail(f"unknown_{name}", start, f"{name.upper()} from the RTL stays between the logic levels")

    def reset(self):
        """While RST_N is low every output is parked, from one output delay after its fall."""
        wave, parked = self.wave, {"pd": True, "trk": False, "trk_n": True, "rdy": False}
        for start, end in wave["rst_n"].intervals(False, self.begin):
            if start == self.begin:
                self.judged("reset_power_up", start, f"held {(end - start) * 1e9:.1f} ns")
            else:
                start += self.delay
                if wave["trk"].at(start - 2 * self.delay):
                    self.judged("reset_mid_track", start - self.delay, f"held {(end - start) * 1e9:.1f} ns")
            for name, level in parked.items():
                moved = wave[name].edges(after=start, before=end)
                if wave[name].at(start) != level or moved:
                    self.fail(f"reset_{name}", moved[0] if moved and wave[name].at(start) == level else start,
                              f"{name.upper()} is not {int(level)} during reset")

    def track(self):
        """TRK follows TRK_REQ while released and stays low while parked. TRK_N is its complement."""
        wave = self.wave
        times = sorted(set(wave["trk_req"].times + wave["pd"].times))
        levels = [wave["trk_req"].at(time) and not wave["pd"].at(time) for time in times]
        expected = Wave(wave["trk_req"].start and not wave["pd"].start, list(zip(times, levels)), self.end)
        for start, end in mismatches(wave["trk"], expected, self.begin, self.end):
            if end - start > self.delay:
                self.fail("track", start, f"TRK differs from TRK_REQ and not PD for {(end - start) * 1e9:.1f} ns")
        for start, end in mismatches(wave["trk_n"], wave["trk"], self.begin, self.end, invert=True):
            if end - start > self.delay:
                self.fail("track_complement", start, f"TRK_N equals TRK for {(end - start) * 1e9:.1f} ns")
        for start, end in wave["trk_req"].intervals(True, self.begin):
            if wave["pd"].at(start) and wave["rst_n"].at(start) and not wave["pd"].edges(False, start, end):
                self.judged("track_while_parked", start, f"TRK_REQ high for {(end - start) * 1e9:.1f} ns")

    def release(self):
        """PD falls two to three clocks after PD_REQ falls, or after RST_N rises with PD_REQ low."""
        wave, period = self.wave, self.period
        starts = []
        for time in wave["pd_req"].edges(False, self.begin):
            if wave["pd"].at(time) and wave["rst_n"].at(time):
                starts.append((time, "PD_REQ falling"))
        for time in wave["rst_n"].edges(True, self.begin):
            if not wave["pd_req"].at(time):
                starts.append((time, "RST_N rising"))
        for time, cause in starts:
            window = 3 * period + self.delay
            if wave["pd_req"].edges(True, time, time + window) or wave["rst_n"].edges(False, time, time + window):
                continue
            fall = wave["pd"].next(False, time)
            if fall is None or fall - time > window:
                self.fail("release", time, f"PD did not fall within 3 clocks of {cause}")
            elif fall - time <= 2 * period:
                self.fail("release", time, f"PD fell {self.clocks(fall - time)} after {cause}, before the synchroniser's two")
            elif cause == "PD_REQ falling":
                phase = "release_late" if fall - time > 2.5 * period else "release_early"
                self.judged(phase, time, f"PD fell {self.clocks(fall - time)} later")
            else:
                self.judged("release_after_reset", time, f"PD fell {self.clocks(fall - time)} later")

    def release_cause(self):
        """PD falls only when the synchronised request is low."""
        wave = self.wave
        for fall in wave["pd"].edges(False, self.begin):
            sample = fall - 2 * self.period
            if not wave["rst_n"].at(fall - self.delay):
                self.fail("release_in_reset", fall, "PD fell while RST_N was low")
            elif not wave["pd_req"].low_somewhere(sample - self.delay, sample):
                self.fail("release_unrequested", fall, "PD fell although PD_REQ was high two clocks before")

    def release_request(self, fall):
        """The last PD_REQ fall, or RST_N rise with PD_REQ low, within 200 ns before a PD fall."""
        wave, first = self.wave, fall - READY_AFTER_REQUEST
        causes = [(time, "PD_REQ falling") for time in wave["pd_req"].edges(False, first, fall)]
        if not wave["pd_req"].at(fall):
            causes += [(time, "RST_N rising") for time in wave["rst_n"].edges(True, first, fall)]
        return max(causes) if causes else (None, None)

    def ready(self):
        """RDY rises 16 clocks after PD falls and within 200 ns of the request, and falls with PD."""
        wave, period = self.wave, self.period
        due = READY_CLOCKS * period
        falls = wave["pd"].edges(False, self.begin)
        for number, fall in enumerate(falls):
            rise = wave["rdy"].next(True, fall)
            parked = wave["pd"].next(True, fall)
            reset = wave["rst_n"].next(False, fall)
            stop = min(time for time in (parked, reset, self.end) if time is not None)
            if stop < fall + due + self.delay:
                if rise is not None and rise < stop:
                    self.fail("ready", rise, f"RDY rose {self.clocks(rise - fall)} after PD fell, expected {READY_CLOCKS}")
                continue

            # Time RDY from PD and from the request
            request, cause = self.release_request(fall)
            if rise is None or rise > stop:
                self.fail("ready", fall, f"RDY never rose after PD fell, expected {READY_CLOCKS} clocks")
                continue
            detail = f"RDY rose {self.clocks(rise - fall)} after PD fell"
            if request is None:
                self.fail("ready_after_request", rise, f"RDY rose more than {READY_AFTER_REQUEST * 1e9:.0f} ns "
                                                       "after the request that released the driver")
            elif rise - request > READY_AFTER_REQUEST:
                self.fail("ready_after_request", rise, f"RDY rose {(rise - request) * 1e9:.1f} ns after {cause}, "
                                                       f"more than {READY_AFTER_REQUEST * 1e9:.0f} ns")
            else:
                detail += f", {(rise - request) * 1e9:.1f} ns after {cause}"
            if abs(rise - fall - due) > self.delay:
                self.fail("ready", fall, f"RDY rose {self.clocks(rise - fall)} after PD fell, expected {READY_CLOCKS}")
                continue
            self.judged("ready", fall, detail)

            # Name the wake that follows an earlier release
            if number > 0:
                kind = "ready_after_park" if wave["rdy"].edges(True, falls[number - 1], fall) else "ready_after_short_release"
                self.judged(kind, fall, detail)
            drop = wave["rdy"].next(False, rise)
            if drop is not None and drop < stop - self.delay:
                self.fail("ready_dropped", drop, "RDY fell while the driver stayed released")
        for start, end in mismatches(wave["rdy"], wave["pd"], self.begin, self.end, invert=True):
            if end - start > self.delay and wave["rdy"].at(start):
                self.fail("ready_while_parked", start, f"RDY and PD both high for {(end - start) * 1e9:.1f} ns")

    def park(self):
        """A park request takes effect two to three clocks later, or 16 to 17 clocks after the track ends."""
        wave, period = self.wave, self.period
        for rise in wave["pd_req"].edges(True, self.begin):
            if wave["pd"].at(rise) or not wave["rst_n"].at(rise):
                continue
            parked = wave["pd"].next(True, rise)
            started = wave["trk"].next(True, rise)

            # Find the track that defers this request, if any
            if wave["trk"].at(rise):
                kind, track_end = "park_deferred_by_track", wave["trk"].next(False, rise)
            elif started is not None and started <= rise + 3 * period + self.delay and (parked is None or started < parked):
                kind, track_end = "park_racing_track", wave["trk"].next(False, started)
            else:
                track_end = wave["trk"].last(False, rise)
                pending = track_end is not None and track_end + HOLD_CLOCKS * period > rise
                kind = "park_deferred_by_hold" if pending else "park_idle"
            if kind in ("park_deferred_by_track", "park_racing_track") and track_end is None:
                continue
            due = rise + 3 * period
            if track_end is not None:
                due = max(due, track_end + (HOLD_CLOCKS + 1) * period)
            due += self.delay

            # Judge only requests that stay up, with no reset and no later track before the park is due
            withdrawn = wave["pd_req"].next(False, rise)
            if withdrawn is not None and withdrawn < due:
                if withdrawn < due - self.delay - period:
                    self.judged("request_shorter_than_hold", rise, f"withdrawn after {self.clocks(withdrawn - rise)}, "
                                f"park due after {self.clocks(due - rise)}")
                continue
            quiet = track_end if kind in ("park_deferred_by_track", "park_racing_track") else rise
            if wave["rst_n"].edges(False, rise, due) or wave["trk_req"].edges(True, quiet, due):
                continue
            if parked is None or parked > due:
                self.fail("park", rise, "PD did not rise when the request and the hold allowed")
                continue
            detail = f"PD rose {self.clocks(parked - rise)} later"
            if track_end is not None:
                detail += f", {self.clocks(parked - track_end)} after TRK fell"
            self.judged(kind, rise, detail)

    def park_cause(self):
        """PD rises only on a synchronised request, with TRK_REQ low and TRK low for the hold."""
        wave, period = self.wave, self.period
        for rise in wave["pd"].edges(True, self.begin):
            if wave["rst_n"].low_somewhere(rise - self.delay, rise):
                continue
            sample = rise - 2 * period
            track_end = wave["trk"].last(False, rise)
            if not wave["pd_req"].high_somewhere(sample - self.delay, sample):
                self.fail("park_unrequested", rise, "PD rose although PD_REQ was low two clocks before")
            if wave["trk_req"].at(rise - self.delay):
                self.fail("park_during_track", rise, "PD rose while TRK_REQ was high")
            if track_end is not None and rise - track_end < HOLD_CLOCKS * period:
                self.fail("park_inside_hold", rise, f"PD rose {self.clocks(rise - track_end)} after TRK fell, "
                                                    f"inside the {HOLD_CLOCKS}-clock hold")

    def settle(self):
        """CS is within 1 mV of the source at the end of every track of 50 ns or more."""
        for start, end in self.wave["trk"].intervals(True, self.begin):
            if end - start < SETTLE_TRACK or end >= self.end:
                continue
            probe = end - self.delay
            error = self.value("cs", probe) - self.value("src", probe)
            if abs(error) > SETTLE_ERROR:
                self.fail("settle", end, f"CS is {error * 1e3:.2f} mV from the source as the track ends")
            else:
                self.judged("settle", end, f"CS is {error * 1e3:.3f} mV from the source as the track ends")

    def hold(self):
        """CS moves by less than 0.5 mV from 5 ns after TRK falls until the next track starts."""
        wave = self.wave
        for start, end in wave["trk"].intervals(False, self.begin):
            if start <= self.begin:
                continue
            first, end = start + HOLD_START, end - self.delay
            if end - first < SETTLE_TRACK:
                continue
            inside = (self.time >= first) & (self.time <= end)
            drift = np.max(np.abs(self.signals["cs"][inside] - self.value("cs", first)))
            if drift > HOLD_DRIFT:
                self.fail("hold", start, f"CS moved {drift * 1e3:.2f} mV while held")
                continue
            moved = np.ptp(self.signals["src"][inside])
            detail = f"CS moved {drift * 1e3:.2f} mV with the source moving {moved * 1e3:.0f} mV"
            if moved >= HOLD_MOVE:
                self.judged("hold", start, detail)
            if wave["pd"].edges(True, first, end):
                self.judged("hold_through_park", start, detail)

    def park_out(self):
        """OUT stays within 10 mV of VSS from 100 ns after PD rises until PD falls."""
        for start, end in self.wave["pd"].intervals(True, self.begin):
            first = start + PARK_START
            if end - first < 10 * self.delay:
                continue
            inside = (self.time >= first) & (self.time <= end)
            highest = np.max(self.signals["out"][inside])
            if highest > PARK_LEVEL:
                self.fail("park_out", first, f"OUT reaches {highest * 1e3:.1f} mV while parked")
            else:
                self.judged("park_out", first, f"OUT at most {highest * 1e3:.2f} mV")


def read_trace(path):
    names, data = measure.read_table(path)
    time = measure.column(names, data, "time")
    signals = {}
    for name in INPUTS + OUTPUTS + LOGIC_OUTPUTS + ANALOG:
        signals[name] = measure.column(names, data, f"v({name})")
    return time, signals


# Reset test output

def reset_failures(text):
    """The failure count of the Icarus reset test, checked against its own lines."""
    listed, summary = [], None
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        if line.startswith("reset: FAIL "):
            listed.append(line)
            continue
        match = re.fullmatch(r"reset: (\d+) checks, (\d+) failures", line.strip())
        if not match or summary is not None:
            raise BenchError(f"reset test line {number} not understood: {line.strip()}")
        summary = int(match[1]), int(match[2])
    if summary is None:
        raise BenchError("the reset test printed no summary")
    checks, failures = summary
    if failures != len(listed):
        raise BenchError(f"the reset test counts {failures} failures and lists {len(listed)}")
    if checks < 100:
        raise BenchError(f"the reset test made only {checks} checks")
    return listed


# Simulation

ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                   r"unable to open|could not|cannot|undefined", re.I)


def simulate(folder, model, netlist, card=CARD):
    """Compile the RTL, run the deck and the reset tests in the folder, and return their outputs."""
    for tool in ("iverilog", "vvp", "ngspice", "yosys"):
        if not shutil.which(tool):
            raise BenchError(f"{tool} is missing")
    if not os.path.isfile(model):
        raise BenchError(f"no driver model {model}; run make model")
    if not os.path.isfile(netlist):
        raise BenchError(f"no synthesised netlist {netlist}; run make rtl")
    cells = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")
    if not os.path.isfile(os.path.join(cells, "sg13g2_stdcell.v")):
        raise BenchError(f"no kit cell models in {cells}")
    for name in ("header.spice", "cells.spice"):
        if not os.path.isfile(os.path.join(folder, name)):
            raise BenchError(f"no {name} in {folder}")
    if not os.path.isfile(card):
        raise BenchError(f"no driver card {card}; the model bench's card at tt belongs there")

    # Compile the sequencer alone for co-simulation, and with the reset testbench
    rtl = os.path.join(ROOT, "rtl", "kd_seq.sv")
    with open(os.path.join(folder, "timescale.f"), "w") as handle:
        handle.write("+timescale+1ns/1ps\n")
    run(["iverilog", "-g2012", "-c", "timescale.f", "-o", "kd_seq.vvp", rtl], folder, "iverilog.log")
    run(["iverilog", "-g2012", "-o", "kd_seq_reset.vvp", os.path.join(ROOT, "benches", "kd_seq_reset.sv"), rtl],
        folder, "iverilog_reset.log")

    # Write the synthesised netlist as Verilog and compile it with the kit's cell models
    run(["yosys", "-q", "-p", f"read_json {os.path.abspath(netlist)}; write_verilog -noattr kd_seq_gates.v"], folder, "yosys.log")
    run(["iverilog", "-g2012", "-o", "kd_seq_reset_gates.vvp", os.path.join(ROOT, "benches", "kd_seq_reset.sv"), "kd_seq_gates.v",
         os.path.join(cells, "sg13g2_stdcell.v"), os.path.join(cells, "sg13g2_udp.v")], folder, "iverilog_gates.log")

    # Run the reset test on the RTL and on the kit cells
    print("logic: reset test in Icarus, RTL and synthesised netlist", flush=True)
    reset = {"RTL": run(["vvp", "-n", "kd_seq_reset.vvp"], folder, "reset.log"),
             "netlist": run(["vvp", "-n", "kd_seq_reset_gates.vvp"], folder, "reset_gates.log")}

    # Run the sequence in ngspice around the driver model and the sampler
    print("logic: sequence in ngspice with the RTL in Icarus", flush=True)
    if os.path.lexists(os.path.join(folder, "kd_driver.osdi")):
        os.remove(os.path.join(folder, "kd_driver.osdi"))
    os.symlink(os.path.abspath(model), os.path.join(folder, "kd_driver.osdi"))
    shutil.copy(os.path.join(ROOT, "benches", "logic.sp"), os.path.join(folder, "logic.sp"))
    shutil.copy(card, os.path.join(folder, "kd_typical.card"))
    log = run(["ngspice", "-b", "logic.sp"], folder, "logic.log")
    errors = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if errors:
        raise BenchError(f"ngspice: {errors[0]}")
    if "logic: simulation done" not in log:
        raise BenchError("ngspice did not finish the deck")
    return reset, os.path.join(folder, "logic.txt")


def run(command, folder, log):
    done = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(os.path.join(folder, log), "w") as handle:
        handle.write(done.stdout)
    if done.returncode != 0:
        raise BenchError(f"{command[0]} exited with {done.returncode}; see {os.path.join(folder, log)}")
    return done.stdout


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--dvdd", type=float, default=float(os.environ.get("SIGNOFF_DVDD", "nan")))
    parser.add_argument("--model", default=os.path.join(ROOT, "build", "model", "kd_driver.osdi"))
    parser.add_argument("--netlist", default=os.path.join(ROOT, "build", "rtl", "kd_seq.json"))
    parser.add_argument("--card", default=CARD)
    args = parser.parse_args()
    if not args.dir or not np.isfinite(args.dvdd):
        raise BenchError("give --dir and --dvdd, or run through signoff sim")

    reset, table = simulate(os.path.abspath(args.dir), args.model, args.netlist, args.card)
    time, signals = read_trace(table)
    checker = Checker(time, signals, args.dvdd)
    failures = checker.run()
    print(f"logic: clock period {checker.period * 1e9:.2f} ns")
    for note in checker.notes:
        print(note)

    listed = []
    for view, text in reset.items():
        listed += [f"{line} ({view})" for line in reset_failures(text)]
    for line in listed + [str(failure) for failure in failures]:
        print(line)
    print(f"logic: {len(failures)} sequence failures, {len(listed)} reset failures")
    print(f"failures = {len(failures) + len(listed)}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(f"logic: cannot judge: {error}")
        sys.exit(1)
