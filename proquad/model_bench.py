"""Model bench: the LO chain and the mixer paths at one corner and LO, the model fitted to them,
and the whole modulator's sideband deck at the same LO to compare with."""

import argparse
import cmath
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path as FilePath

from proquad import fit, lo_chain, sideband
from proquad.record import RecordError, read_columns, report, tone_phasors

ROOT = FilePath(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
TOP = ROOT / "circuits" / "proquad.spice"
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"

BASEBANDS = (20e6, 25e6)
BASEBAND_PEAK = 0.3
CHAIN_PERIOD = 20e-9


class SimulationError(RecordError):
    """A deck did not run to its end, so it has no record to measure."""


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def seconds(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)s?", text.lower())
    if not match:
        raise SimulationError(f"cannot read the time {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def settled(line, settle, largest=None):
    """The deck's transient line with its record moved to start at settle seconds, and the shift.
    largest, in seconds, replaces the deck's largest time step."""
    step, stop, start, deck_largest = line.split()[1:5]
    shift = settle - seconds(start)
    largest = deck_largest if largest is None else f"{largest:.6g}"
    return f"tran {step} {seconds(stop) + shift:.6g} {settle:.6g} {largest}", shift


def shifted(line, shift):
    """A measure line with its at, from and to times moved by shift seconds."""
    return re.sub(r"\b(at|from|to)=(\S+)", lambda match: f"{match.group(1)}={seconds(match.group(2)) + shift:.6g}",
                  line)


def compose(deck, header, netlist, overrides, settle=None, largest=None):
    """A bench deck with the corner's header and cells in place of the project's top level,
    its copies of block schematics dropped for the cells, its other includes made absolute, the given parameters set last and, with settle, its
    record and measures taken later and its largest step set to largest where given."""
    lines = []
    shift = None
    for line in (BENCHES / deck).read_text().splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if settle is not None and re.match(r"\s*tran\s", line):
            line, shift = settled(line, settle, largest)
            lines.append(line)
        elif shift is not None and re.match(r"\s*meas\s", line):
            lines.append(shifted(line, shift))
        elif match and match.group(1).endswith("circuits/proquad.spice"):
            lines += [f".include {header}", f".include {netlist}", f".include {TOP}"]
        elif match and (BENCHES / match.group(1)).resolve().parent == TOP.parent:
            continue
        elif match:
            lines.append(f".include {(BENCHES / match.group(1)).resolve()}")
        elif line.strip().lower() == ".end":
            lines += [f".param {name}={value}" for name, value in overrides.items()]
            lines.append(line)
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def simulate(folder, deck, record, header, netlist, overrides, settle=None, largest=None):
    """Runs one deck in its own folder and returns the path of its record."""
    return execute(folder, compose(deck, header, netlist, overrides, settle, largest), record, deck)


def execute(folder, text, record, label):
    """Runs a composed deck in its own folder and returns the path of its record."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    output = (folder / "run.log").read_text(errors="replace")
    errors = [line for line in output.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
    if done.returncode != 0 or errors or not (folder / record).is_file():
        reason = errors[0] if errors else f"exit code {done.returncode}, record {record} missing or not written"
        raise SimulationError(f"{label} in {folder}: {reason}")
    return folder / record


def baseband_frequency(flo):
    """20 MHz where the LO is a whole multiple of it, else 25 MHz, so that one baseband period
    holds whole periods of every tone (0.65 GHz needs 25 MHz)."""
    for fbb in BASEBANDS:
        if abs(flo / fbb - round(flo / fbb)) < 1e-6:
            return fbb
    raise SimulationError(f"no baseband of {BASEBANDS} fits a whole number of times into {flo:g} Hz")


def mixer_run(record, flo, fbb):
    """Output tones and quad gate phasors of a mixer run, and the baseband phase at the start
    of its last period."""
    time, columns = read_columns(record, ["v(out_p)", "v(out_n)", "gate_i", "gate_q"])
    output = columns["v(out_p)"] - columns["v(out_n)"]
    gates = {path: tone_phasors(time, columns[f"gate_{path}"], {"lo": flo}, 1.0 / fbb)["lo"] for path in ("i", "q")}
    start = time[-1] - 1.0 / fbb
    return fit.output_tones(time, output, flo, fbb), gates, 2 * math.pi * fbb * start


def paths(upper_record, lower_record, flo, fbb):
    """Both paths from the runs with the upper and the lower sideband wanted. I is driven by
    cos(wb t) and Q by sin(wb t) or its negative."""
    upper, gates, phase = mixer_run(upper_record, flo, fbb)
    lower, _, _ = mixer_run(lower_record, flo, fbb)
    tones_i, tones_q = fit.split_paths(upper, lower)
    return (fit.single_from_tones(tones_i, gates["i"], BASEBAND_PEAK, phase),
            fit.single_from_tones(tones_q, gates["q"], BASEBAND_PEAK, phase - math.pi / 2))


def run(work, header, netlist, flo, compare=True, settle=None, band=None, largest=None):
    """Block benches, fit and (with compare) the sideband deck; returns the printed figures."""
    fbb = baseband_frequency(flo)
    base = {"flo": repr(flo)}
    if band is not None:
        base["band"] = band

    def bench(name, deck, record, overrides):
        return simulate(work / name, deck, record, header, netlist, overrides, settle, largest)

    # Each deck runs in its own folder on one ngspice thread. The sideband deck runs beside the
    # LO chain, and the two mixer runs beside each other once the chain has set their drive,
    # so the bench takes about half the wall time.
    with ThreadPoolExecutor(max_workers=2) as pool:
        if compare:
            sideband_run = pool.submit(bench, "sideband", "sideband.sp", "sideband.txt", dict(base, fbb=f"{fbb:g}"))
        record = bench("lo_chain", "lo_chain.sp", "lo_chain.txt", base)
        time, columns = read_columns(record, lo_chain.COLUMNS)
        chain = fit.chain_from_record(time, columns, flo, CHAIN_PERIOD)

        # The buffers see the LO size that the chain delivers to them, at an exact 90 degrees. The
        # chain's phase at the buffer inputs is left out, because the bench's drive does not rebuild
        # the gate waveforms that follow from it, and their phase error is the chain's to give.
        drive = dict(base, fbb=f"{fbb:g}", lo_weak=f"{abs(chain.buffer_i):.6g}",
                     lo_step_db=f"{20 * math.log10(abs(chain.buffer_q) / abs(chain.buffer_i)):.6g}")
        lower_run = pool.submit(bench, "mixer_lower", "mixer.sp", "mixer.txt", dict(drive, bb_q=-1))
        upper = bench("mixer_upper", "mixer.sp", "mixer.txt", dict(drive, bb_q=1))
        single_i, single_q = paths(upper, lower_run.result(), flo, fbb)
        record = sideband_run.result() if compare else None

    model = fit.modulator(chain, single_i, single_q, BASEBAND_PEAK)
    figures = model.figures()
    figures.update({
        "fbb_mhz": fbb / 1e6,
        "chain_phase_error_deg": chain.phase_error_deg,
        "chain_balance_db": chain.balance_db,
        "mixer_phase_error_deg": fit.wrap_deg(single_q.mixer_phase_deg - single_i.mixer_phase_deg),
        "gain_i": single_i.gain,
        "gain_q": single_q.gain,
        "cubic_i": abs(single_i.cubic),
        "cubic_q": abs(single_q.cubic),
        "cubic_i_deg": math.degrees(cmath.phase(single_i.cubic)),
        "cubic_q_deg": math.degrees(cmath.phase(single_q.cubic)),
        "offset_i_mv": 1e3 * model.i.offset,
        "offset_q_mv": 1e3 * model.q.offset,
    })
    if compare:
        transistors = sideband.measure(*sideband.read_record(record), flo, fbb)
        figures["transistor_irr_dbc"] = transistors["irr_dbc"]
        figures["irr_error_db"] = abs(model.irr_dbc() - transistors["irr_dbc"])
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--no-compare", action="store_true", help="fit only, without the sideband deck")
    parser.add_argument("--settle", type=float, default=None,
                        help="settling time before every record, seconds (default: each deck's own)")
    parser.add_argument("--largest-step", type=float, default=None,
                        help="largest time step of every deck with --settle, seconds (default: each deck's own)")
    args = parser.parse_args(argv)
    try:
        environment = {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("dir", "header", "netlist", "flo")}
    except KeyError as error:
        parser.error(f"{error.args[0]} is not set: the model bench runs under signoff")
    work = FilePath(environment["dir"])

    def figures():
        result = run(work, environment["header"], environment["netlist"], float(environment["flo"]),
                     compare=not args.no_compare, settle=args.settle, band=os.environ.get("SIGNOFF_BAND"),
                     largest=args.largest_step)
        # the sweep and the mismatch draws read the figures from here
        (work / "model.json").write_text(json.dumps(result, indent=1) + "\n")
        return result

    return report("model", figures)


if __name__ == "__main__":
    sys.exit(main())
