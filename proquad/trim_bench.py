"""Trim bench: the LO leakage trim searched on the whole modulator for one corner and mismatch
sample, as a radio's calibration would, and the codes then held over LO and temperature."""

import argparse
import math
import os
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path as FilePath

from proquad import trim
from proquad.model_bench import SimulationError, compose, execute
from proquad.record import read_columns, report, window_phasors

SETTLE = 10e-9
GAP = 1.5e-9
WINDOW_LEAST = 1.6e-9
USB_FBB = 100e6
USB_SETTLE = 2.5e-9
SEARCH_LO = 1.8e9
HOLD_LO = 0.6e9
HOLD_TEMPERATURES = {"cold": -40.0, "hot": 85.0}
SCHEDULE_STEPS = 4
COLUMNS = ("v(out_p)", "v(out_n)")


def window_length(flo):
    """Whole LO periods, at least WINDOW_LEAST long."""
    return math.ceil(WINDOW_LEAST * flo - 1e-9) / flo


def window_starts(count, flo):
    """Start of each leakage window of a run. The codes change GAP before a window."""
    return [SETTLE + index * (window_length(flo) + GAP) for index in range(count)]


def baseband_start(count, flo):
    """Start of the baseband after the last leakage window. I starts a quarter period earlier,
    at the window's end."""
    return window_starts(count, flo)[-1] + window_length(flo) + 0.25 / USB_FBB


def schedule_parameters(schedule, flo):
    """Deck parameters for a code schedule of up to SCHEDULE_STEPS code pairs."""
    if not 1 <= len(schedule) <= SCHEDULE_STEPS:
        raise SimulationError(f"a leakage run takes 1 to {SCHEDULE_STEPS} code pairs, not {len(schedule)}")
    parameters = {}
    starts = window_starts(len(schedule), flo)
    for index in range(SCHEDULE_STEPS):
        code_i, code_q = schedule[min(index, len(schedule) - 1)]
        for name, code in (("code_i", code_i), ("code_q", code_q)):
            if abs(code) > trim.CODE_LIMIT or code != int(code):
                raise SimulationError(f"{name} {code} is outside the DAC's codes")
            parameters[name if index == 0 else f"{name}{index}"] = str(int(code))
        if index:
            # steps past the schedule's end keep its last codes, at switch times after the run
            switch = starts[index] - GAP if index < len(schedule) else float(index)
            parameters[f"code_t{index}"] = f"{switch:.6g}"
    return parameters


def with_stop(text, stop):
    """The deck with its transient run to stop seconds."""
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if re.match(r"\s*tran\s", line)]
    if len(found) != 1:
        raise SimulationError(f"the deck holds {len(found)} tran lines, expected one")
    step, _, start, largest = lines[found[0]].split()[1:5]
    lines[found[0]] = f"tran {step} {stop:.6g} {start} {largest}"
    return "\n".join(lines) + "\n"


def with_temperature(text, temperature):
    """The deck at another temperature. The last .temp line of a deck is the one that counts."""
    if temperature is None:
        return text
    head, marker, tail = text.rpartition("\n.end")
    if not marker:
        raise SimulationError("the deck has no .end line")
    return f"{head}\n.temp {temperature:g}{marker}{tail}"


def differential(record):
    time, columns = read_columns(record, COLUMNS)
    return time, columns[COLUMNS[0]] - columns[COLUMNS[1]]


class Modulator:
    """The whole modulator at one corner and sample, run through the corner's header."""

    def __init__(self, work, header, netlist):
        self.work = work
        self.header = header
        self.netlist = netlist
        self.runs = 0
        self.lock = threading.Lock()

    def folder(self, flo, temperature):
        with self.lock:
            self.runs += 1
            number = self.runs
        where = f"{flo / 1e9:g}ghz" + ("" if temperature is None else f"_{temperature:g}c")
        return self.work / f"run{number:02d}_{where}"

    def run(self, flo, schedule, usb=False, temperature=None):
        """Leakage phasor at each code pair of the schedule, baseband at its common mode, and with
        usb the wanted sideband's amplitude from a window of the baseband started after them."""
        overrides = dict(schedule_parameters(schedule, flo), flo=repr(flo), fbb=f"{USB_FBB:g}")
        starts = window_starts(len(schedule), flo)
        stop = starts[-1] + window_length(flo)
        if usb:
            overrides["bb_start"] = f"{baseband_start(len(schedule), flo):.6g}"
            stop = baseband_start(len(schedule), flo) + USB_SETTLE + 1 / USB_FBB
        text = with_temperature(with_stop(compose("trim.sp", self.header, self.netlist, overrides), stop),
                                temperature)
        record = execute(self.folder(flo, temperature), text, "trim.txt", "trim.sp")
        time, signal = differential(record)
        phasors = [trim.leakage_phasor(time, signal, flo, start, window_length(flo)) for start in starts]
        if not usb:
            return phasors, None
        tones = window_phasors(time, signal, {"usb": flo + USB_FBB}, stop - 1 / USB_FBB, 1 / USB_FBB)
        return phasors, abs(tones["usb"])

    def probe_run(self, flo, schedule, temperature=None):
        """Each code pair of the schedule in a run of its own, the first with the wanted sideband.
        A DAC that switches during a record overshoots for hundreds of nanoseconds, because its
        sinks' channel charge kicks their gate filter, so every code is set from the start."""
        first, usb = self.run(flo, schedule[:1], usb=True, temperature=temperature)
        phasors = first + [self.judge_run(flo, codes) for codes in schedule[1:]]
        return phasors, usb, len(schedule)

    def judge_run(self, flo, codes):
        return self.run(flo, [codes])[0][0]


def run(work, header, netlist):
    """Searches at the top of the band, holds those codes at the bottom and at both temperature
    ends, and searches again at the bottom; returns the printed figures."""
    modulator = Modulator(work, header, netlist)
    top = trim.search(lambda schedule: modulator.probe_run(SEARCH_LO, schedule),
                      lambda codes: modulator.judge_run(SEARCH_LO, codes))
    held = top.codes

    # The temperature runs go beside the search at the bottom of the band, one thread each.
    untrimmed = []

    def bottom_probe(schedule):
        phasors, usb, runs = modulator.probe_run(HOLD_LO, schedule + [(0, 0)])
        untrimmed.append(phasors[-1])
        return phasors[:-1], usb, runs

    with ThreadPoolExecutor(max_workers=2) as pool:
        temperature_runs = {name: pool.submit(modulator.probe_run, SEARCH_LO, [held], temperature)
                            for name, temperature in HOLD_TEMPERATURES.items()}
        bottom = trim.search(bottom_probe, lambda codes: modulator.judge_run(HOLD_LO, codes), start=held)
        held_temperatures = {name: future.result() for name, future in temperature_runs.items()}

    figures = {
        "before_18_dbc": top.before_dbc(),
        "after_18_dbc": top.after_dbc(),
        "code_i_18": top.codes[0],
        "code_q_18": top.codes[1],
        "runs_18": top.runs,
        "before_06_dbc": trim.dbc(untrimmed[0], bottom.usb),
        "after_06_dbc": bottom.after_dbc(),
        "code_i_06": bottom.codes[0],
        "code_q_06": bottom.codes[1],
        "runs_06": bottom.runs,
        "hold_06_dbc": bottom.before_dbc(),
    }
    for name, (phasors, usb, _) in held_temperatures.items():
        figures[f"hold_{name}_dbc"] = trim.dbc(phasors[0], usb)
    figures["trimmed_dbc"] = max(figures["after_18_dbc"], figures["after_06_dbc"])
    figures["hold_dbc"] = max(figures["hold_06_dbc"], figures["hold_cold_dbc"], figures["hold_hot_dbc"])
    figures["search_runs"] = max(top.runs, bottom.runs)
    figures["simulator_runs"] = modulator.runs
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        environment = {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("dir", "header", "netlist")}
    except KeyError as error:
        parser.error(f"{error.args[0]} is not set: the trim bench runs under signoff")
    return report("trim", lambda: run(FilePath(environment["dir"]), environment["header"], environment["netlist"]))


if __name__ == "__main__":
    sys.exit(main())
