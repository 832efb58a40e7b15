"""Output noise floor of the modulator, a .noise estimate weighted by the switching."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from proquad import runs, sideband
from proquad.record import RecordError, last_period, read_columns, record_path, report

BOLTZMANN = 1.380649e-23
LOAD_OHM = 100.0
FBB = 20e6
RECORD_SECONDS = 1 / FBB
# offsets from the LO, with the tags of the deck's file names
OFFSETS = {1e6: "1e6", 20e6: "20e6", 100e6: "100e6"}
HARMONICS = (1, 3, 5, 7)
HELD_STATES = (1, 2)
BOTH_ON_SHARE = 0.1
PATHS = ("i", "q")

CONFIG = "signoff/datasheet/noise.toml"
TABLE_LOS = (1.8e9, 0.6e9)
OUT = Path("build/noise")
DOC = Path("doc/noise.rst")
CODE_DOC = Path("doc/noise_trim.rst")

RECORD_COLUMNS = ("v(out_p)", "v(out_n)", "gate_i_p", "gate_i_n", "gate_q_p", "gate_q_n", "buffer_i", "buffer_q",
                  "quad_i_1", "quad_i_2", "quad_i_3", "quad_i_4",
                  "quad_q_1", "quad_q_2", "quad_q_3", "quad_q_4")

# noise sources that are not devices of their own
RESISTOR_PARTS = ("rbody", "rhead")
MOSFET_PREFIX = "msky130_fd_pr__"

LO_BLOCKS = ("xdut.xbalun.", "xdut.xqgen.", "xdut.xbufi.", "xdut.xbufq.")
FILTER_SIDE = ("xdut.xbalun.", "xdut.xqgen.", "rlo")
# the two limiting stages of each LO buffer, by device name
LIMITER_DEVICES = ("xm5", "xm6", "xs5", "xs6", "xr5", "xr6", "xcn5", "xcn6", "xc5", "xrg5")
GATE_BIAS = ("xdut.xmixi.xrgp", "xdut.xmixi.xrgn", "xdut.xmixq.xrgp", "xdut.xmixq.xrgn")
GROUPS = {
    "rlo": "lo",
    "rbip": "source_i", "rbin": "source_i", "rbqp": "source_q", "rbqn": "source_q",
    "rload": "load", "ribias": "bench", "rband": "bench", "xrchk": "check",
    "rhip": "hold", "rhin": "hold", "rhqp": "hold", "rhqn": "hold",
}
NOT_COUNTED = ("lo", "load", "hold", "check")
GROUP_TITLES = {
    "mixer_i": "I mixer", "mixer_q": "Q mixer", "out_buffer": "shared load and output buffer",
    "bias": "bias block", "source_i": "I baseband source, 2 x 50 ohm",
    "source_q": "Q baseband source, 2 x 50 ohm", "bench": "bench bias and band resistors",
    "other": "other",
}


class NoiseError(RecordError):
    """A noise run cannot be read or summed."""


# reading

def read_values(path):
    """The 'name = value' lines that ngspice's print writes."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error.strerror}") from error
    values = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        name, equals, value = line.partition(" = ")
        if not equals:
            raise NoiseError(f"{path} line {number}: no 'name = value'")
        try:
            values[name.strip()] = float(value)
        except ValueError as error:
            raise NoiseError(f"{path} line {number}: {value.strip()!r} is not a number") from error
    if not values:
        raise NoiseError(f"{path} is empty")
    return values


def instance_of(source):
    """Device instance of an ngspice noise vector name, without its part (rbody, .id, ...)."""
    body = source.removeprefix("onoise").lstrip("._")
    parts = body.split(".")
    if len(parts) > 1 and parts[0] in ("m", "r"):
        parts = parts[1:]
    if len(parts) > 1 and (parts[-1] in RESISTOR_PARTS or parts[-1].startswith(MOSFET_PREFIX)):
        parts = parts[:-1]
    return ".".join(parts)


def read_spectrum(path):
    """Frequency, total output noise and each device's part (V^2/Hz) of one .noise point.

    A device's part is the sum of its own noise vectors (a kit resistor's body and head).
    The partial vectors of one noise source (thermal, 1overf, id, ...) are left out, because
    their sum is already the source's vector.
    """
    values = read_values(path)
    for name in ("frequency", "onoise_spectrum"):
        if name not in values:
            raise NoiseError(f"{path} has no {name}; was the run made with set sqrnoise and no save list?")
    names = {name for name in values if name.startswith("onoise") and name != "onoise_spectrum"}
    if not names:
        raise NoiseError(f"{path} holds no device contributions")

    devices = {}
    for name in names:
        if any(name[:cut] in names for cut in range(len(name)) if name[cut] in "._"):
            continue
        value = values[name]
        if not math.isfinite(value) or value < 0:
            raise NoiseError(f"{path}: {name} = {value}, a noise contribution must be finite and not negative")
        instance = instance_of(name)
        devices[instance] = devices.get(instance, 0.0) + value

    total = values["onoise_spectrum"]
    if not math.isfinite(total) or total <= 0:
        raise NoiseError(f"{path}: onoise_spectrum = {total}")
    if not math.isclose(sum(devices.values()), total, rel_tol=1e-3):
        raise NoiseError(f"{path}: the device parts sum to {sum(devices.values()):.4g}, not {total:.4g}")
    return values["frequency"], total, devices


def group_of(instance):
    if instance in GROUPS:
        return GROUPS[instance]
    if instance.startswith(LO_BLOCKS) or instance in GATE_BIAS:
        return "lo"
    for prefix, group in (("xdut.xmixi.", "mixer_i"), ("xdut.xmixq.", "mixer_q"),
                          ("xdut.xout.", "out_buffer"), ("xdut.xbias.", "bias")):
        if instance.startswith(prefix):
            return group
    return "other"


def path_of(group):
    """The mixer whose switching sets a group's weight, or None for the shared blocks."""
    return group[-1] if group in ("mixer_i", "mixer_q", "source_i", "source_q") else None


def is_quad(instance):
    return instance.split(".")[-1] in ("xq1", "xq2", "xq3", "xq4")


def is_limiter(instance):
    """Devices of the LO buffers' limiting stages, and the quad gate bias behind them."""
    return instance in GATE_BIAS or (instance.startswith(("xdut.xbufi.", "xdut.xbufq."))
                                     and instance.split(".")[-1].startswith(LIMITER_DEVICES))


def linear_gain(at_gate, at_input):
    """Small-signal gain from the buffer input to the quad gates at the LO off, from the
    devices in front of the buffer, whose noise reaches both nodes by one path."""
    gate = sum(value for name, value in at_gate.items() if name.startswith(FILTER_SIDE))
    source = sum(value for name, value in at_input.items() if name.startswith(FILTER_SIDE))
    if gate <= 0 or source <= 0:
        raise NoiseError("no noise from the balun and filter reaches the buffer input and the quad gates")
    return math.sqrt(gate / source)


def is_commutated(instance, group):
    """Noise that enters below the quads and is switched by them, so its flicker is moved to the LO."""
    return group in ("mixer_i", "mixer_q", "source_i", "source_q", "bias") and not is_quad(instance)


# switching

def switching(time, columns, flo):
    """Commutation figures of each mixer from the transient record.

    p(t) is the share of each baseband pair current that the quads steer to one output
    minus the share steered to the other, +1 or -1 when held and 0 at the crossing.
    """
    cycles = flo * RECORD_SECONDS
    if abs(cycles - round(cycles)) > 1e-6 * cycles:
        raise NoiseError(f"the {RECORD_SECONDS:.3g} s record holds no whole number of LO periods at {flo:.6g} Hz")
    figures = {}
    for path in PATHS:
        window, current = zip(*(last_period(time, columns[f"quad_{path}_{k}"], RECORD_SECONDS)
                                for k in (1, 2, 3, 4)))
        window = window[0]
        first, second, third, fourth = current
        if np.any(first + second <= 0) or np.any(third + fourth <= 0):
            raise NoiseError(f"the {path} quads carry no current")
        steer_p = (first - second) / (first + second)
        steer_n = (fourth - third) / (fourth + third)
        steer = (steer_p + steer_n) / 2
        both_on = np.minimum(np.minimum(first, second) / (first + second),
                             np.minimum(third, fourth) / (third + fourth)) > BOTH_ON_SHARE

        _, gate_p = last_period(time, columns[f"gate_{path}_p"], RECORD_SECONDS)
        _, gate_n = last_period(time, columns[f"gate_{path}_n"], RECORD_SECONDS)
        gate = gate_p - gate_n
        figures[path] = {
            "held_weight": float(np.mean(steer**2)),
            "coefficients": {m: complex(np.mean(steer * np.exp(-2j * np.pi * m * flo * window)))
                             for m in HARMONICS},
            "both_on_share": float(np.mean(both_on)),
            "slope": crossing_slope(window, gate),
            "input_slope": crossing_slope(window, last_period(time, columns[f"buffer_{path}"], RECORD_SECONDS)[1]),
        }
    return figures


def crossing_slope(time, signal):
    """Mean magnitude of the slope (V/s) at the zero crossings of a uniformly sampled signal."""
    level = signal - signal.mean()
    index = np.nonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0]
    if len(index) < 4:
        raise NoiseError("the quad gates cross zero fewer than four times in the record")
    return float(np.mean(np.abs(level[index + 1] - level[index]) / (time[index + 1] - time[index])))


def aperture(coefficient, harmonic):
    """Edge aperture at the m-th harmonic: 1 for a square wave, less for slow edges.

    A square wave of +-1 has coefficients 2/(pi m) at odd m, so W_m = (pi m / 2) |c_m|.
    """
    return math.pi * harmonic / 2 * abs(coefficient)


def phase_noise(flo, slope, gate_noise, coefficients):
    """Carrier phase noise (rad^2/Hz, two-sided, so it equals L in 1/Hz) of one LO path.

    Gate noise v_n moves each zero crossing by v_n / slope. The crossings come twice a
    period with alternating sign, so gate noise near every odd harmonic m flo is sampled
    down to the offset, weighted by the edge aperture W_m:
        L = (2 pi flo / slope)^2 sum_m S_vn(m flo) W_m^2
    """
    return (2 * math.pi * flo / slope) ** 2 * sum(
        gate_noise[m] * aperture(coefficients[m], m) ** 2 for m in HARMONICS)


def dbm_per_hz(density, load_ohm=LOAD_OHM):
    """Power density in the load of a differential voltage density (V^2/Hz)."""
    if density <= 0:
        raise NoiseError(f"a noise density of {density} V^2/Hz has no dBm/Hz")
    return 10 * math.log10(density / load_ohm / 1e-3)


def power_sum_dbm(*levels):
    return 10 * math.log10(sum(10 ** (level / 10) for level in levels))


def weighted_states(held, crossing, held_weight):
    """Time average of a switched source: held for p^2 of the time, at the crossing for the rest."""
    return held_weight * held + (1 - held_weight) * crossing


def flicker_excess(baseband, white, to_output, fundamental):
    """Output density that baseband flicker adds near the LO.

    Commutation moves a baseband density S(offset) to flo + offset with |c_1|^2 and the
    white level S(flo + offset) with every harmonic, so the held-state spectrum at
    flo + offset counts the k = 1 term at the white level. This replaces it by S(offset).
    """
    return fundamental * (baseband - white) * to_output


# the sum

def load_spectra(folder, name):
    """Device parts of one analysis, averaged over the two held states when it has them."""
    if name.startswith("held_"):
        runs = [read_spectrum(folder / f"noise_held_{state}_{name[5:]}.txt") for state in HELD_STATES]
    else:
        runs = [read_spectrum(folder / f"noise_{name}.txt")]
    devices = {}
    for _, _, parts in runs:
        for instance, value in parts.items():
            devices[instance] = devices.get(instance, 0.0) + value / len(runs)
    return devices


def estimate(folder, flo, temperature):
    """Every figure of one run folder."""
    folder = Path(folder)
    time, columns = read_columns(folder / "noise_record.txt", RECORD_COLUMNS)
    usb_dbm = sideband.measure(time, columns["v(out_p)"] - columns["v(out_n)"], flo, FBB)["usb_dbm"]
    switch = switching(time, columns, flo)

    figures = {"usb_dbm": usb_dbm}
    for path in PATHS:
        figures[f"held_weight_{path}"] = switch[path]["held_weight"]
        figures[f"fundamental_weight_{path}"] = abs(switch[path]["coefficients"][1]) ** 2
        figures[f"both_on_share_{path}"] = switch[path]["both_on_share"]
        figures[f"gate_slope_{path}_v_per_ns"] = switch[path]["slope"] * 1e-9

    # LO chain as carrier phase noise
    lo_parts = {}
    for path in PATHS:
        linear, limiter, every = {}, {}, {}
        for m in HARMONICS:
            parts = load_spectra(folder, f"crossing_gate_{path}_{m}")
            lo_parts[path, m] = parts
            lo = {name: value for name, value in parts.items() if group_of(name) == "lo"}
            limiter[m] = sum(value for name, value in lo.items() if is_limiter(name))
            linear[m] = sum(lo.values()) - limiter[m]
            every[m] = sum(lo.values())
        gain = linear_gain(load_spectra(folder, f"crossing_gate_{path}_1"),
                           load_spectra(folder, f"crossing_input_{path}"))
        coefficients = switch[path]["coefficients"]
        gate_slope = switch[path]["slope"]
        linear_slope = gain * switch[path]["input_slope"]
        lo_noise = (phase_noise(flo, linear_slope, linear, coefficients)
                    + phase_noise(flo, gate_slope, limiter, coefficients))
        figures[f"gate_noise_{path}_nv_rt_hz"] = math.sqrt(every[1]) * 1e9
        figures[f"linear_gain_{path}"] = gain
        figures[f"slope_gain_{path}"] = gate_slope / switch[path]["input_slope"]
        figures[f"phase_noise_{path}_dbc_hz"] = 10 * math.log10(lo_noise)
        figures[f"phase_noise_gate_slope_{path}_dbc_hz"] = 10 * math.log10(
            phase_noise(flo, gate_slope, every, coefficients))
    phase_noise_dbc = 10 * math.log10(np.mean([10 ** (figures[f"phase_noise_{path}_dbc_hz"] / 10)
                                               for path in PATHS]))
    figures["phase_noise_dbc_hz"] = phase_noise_dbc
    lo_dbm = usb_dbm + phase_noise_dbc

    # mixer chain, weighted by the switching, per offset
    groups = {}
    for offset, tag in OFFSETS.items():
        crossing = load_spectra(folder, f"crossing_out_{tag}")
        held = load_spectra(folder, f"held_out_{tag}")
        held_if = load_spectra(folder, f"held_if_{tag}")
        baseband = load_spectra(folder, f"held_baseband_{tag}")
        total, by_group, hold = 0.0, {}, 0.0
        for instance in sorted(set(crossing) | set(held)):
            group = group_of(instance)
            if group == "hold":
                hold += held.get(instance, 0.0)
            if group in NOT_COUNTED:
                continue
            path = path_of(group)
            weight = (switch[path]["held_weight"] if path else
                      np.mean([switch[p]["held_weight"] for p in PATHS]))
            value = weighted_states(held.get(instance, 0.0), crossing.get(instance, 0.0), weight)
            if is_commutated(instance, group) and held_if.get(instance, 0.0) > 0:
                fundamental = (abs(switch[path]["coefficients"][1]) ** 2 if path else
                               np.mean([abs(switch[p]["coefficients"][1]) ** 2 for p in PATHS]))
                value += flicker_excess(baseband.get(instance, 0.0), held_if[instance],
                                        held.get(instance, 0.0) / held_if[instance], fundamental)
            total += value
            by_group[group] = by_group.get(group, 0.0) + value
        mhz = f"{offset / 1e6:g}mhz"
        figures[f"chain_{mhz}_dbm_hz"] = dbm_per_hz(total)
        figures[f"lo_{mhz}_dbm_hz"] = lo_dbm
        figures[f"total_{mhz}_dbm_hz"] = power_sum_dbm(dbm_per_hz(total), lo_dbm)
        figures[f"hold_share_{mhz}"] = hold / total
        groups[offset] = by_group

    poly = poly_check(folder, temperature, groups, load_spectra(folder, "held_out_20e6"))
    figures.update(poly)
    return figures, groups, lo_parts


def poly_check(folder, temperature, groups, held):
    """The kit's res_high_po must make 4kTR, and every poly device in the held state must add noise."""
    spectrum = read_values(folder / "noise_check.txt")
    resistance = read_values(folder / "noise_check_op.txt")["v(check)"] / 100e-6
    if "onoise_spectrum" not in spectrum:
        raise NoiseError("the poly check has no onoise_spectrum")
    expected = 4 * BOLTZMANN * (temperature + 273.15) * resistance
    poly = read_poly_names(folder / "noise_held_1_out_20e6.txt")
    silent = [name for name in poly if held.get(name, 0.0) <= 0]
    load = sum(value for name, value in held.items() if name.startswith(("xdut.xout.xrlp", "xdut.xout.xrln")))
    return {
        "poly_check_ohm": resistance,
        "poly_check_ratio": spectrum["onoise_spectrum"] / expected,
        "poly_devices": len(poly),
        "poly_devices_silent": len(silent),
        "load_resistor_20mhz_dbm_hz": dbm_per_hz(load),
    }


def read_poly_names(path):
    """Instances of the kit's res_high_po: those with a body and a head noise vector."""
    values = read_values(path)
    return sorted({instance_of(name) for name in values if name.endswith(".rbody")} - {"xrchk"})


# command lines

def temperature_of(given):
    if given is not None:
        return given
    if "SIGNOFF_TEMP" not in os.environ:
        raise NoiseError("no --temp and no SIGNOFF_TEMP")
    return float(os.environ["SIGNOFF_TEMP"])


def post(args):
    try:
        flo = args.flo if args.flo is not None else float(os.environ["SIGNOFF_FLO"])
    except KeyError:
        print("noise: no --flo and no SIGNOFF_FLO", file=sys.stderr)
        return 1
    return report("noise", lambda: estimate(Path(record_path(args.dir)), flo, temperature_of(args.temp))[0])


def simulate(flo, code=0):
    folder = OUT / (f"tt_{flo / 1e9:g}GHz" + (f"_code{code}" if code else ""))
    at = [("flo", flo)] + ([("code_i", code), ("code_q", code)] if code else [])
    call = runs.simulate(CONFIG, "noise", folder, "tt", at=at)
    found = sorted((folder / "spec" / "noise").glob("tt_*"))
    if call.status != 0 or len(found) != 1:
        raise NoiseError(f"signoff sim at {flo:g} Hz failed, see {call.log}")
    return call.command, found[0]


def table(args):
    doc = CODE_DOC if args.code else DOC
    commit, dirty = runs.revision(doc)
    done = runs.pool(simulate, [(flo, args.code) for flo in TABLE_LOS], args.jobs)
    results = {}
    for flo, (command, folder) in zip(TABLE_LOS, done):
        results[flo] = (*estimate(folder, flo, temperature_of(27.0)), " ".join(command))
    doc.write_text(render(results, commit, dirty, args.code))
    print(f"wrote {doc}")
    return 0


def list_table(header, lines):
    text = [".. list-table::", "   :header-rows: 1", ""]
    for line in [header, *lines]:
        text += [f"   * - {line[0]}", *(f"     - {cell}" for cell in line[1:])]
    return text + [""]


def render(results, commit, dirty, code=0):
    """doc/noise.rst from the figures of each LO, or doc/noise_trim.rst with both DAC codes at code."""
    state = "with uncommitted changes" if dirty else "with no uncommitted changes"
    los = list(results)
    figures = {flo: results[flo][0] for flo in los}
    groups = {flo: results[flo][1] for flo in los}
    heading = [f"LO {flo / 1e9:g} GHz" for flo in los]

    def row(title, name, digits=1, scale=1.0):
        return [title, *(f"{figures[flo][name] * scale:.{digits}f}" for flo in los)]

    text = [
        f".. Generated by python3 -m proquad.noise --table{f' --code {code}' if code else ''} at commit {commit}, {state}.",
        ".. Edit proquad/noise.py or benches/noise.sp and regenerate, never this file.",
        "",
        *(["Output noise floor", "==================", ""] if not code else
          [f"Output noise floor with the trim DACs at code {code}", "=" * (44 + len(str(code))), "",
           f"Both DAC codes are at {code}, so each DAC sinks {abs(code)} units on one side. The",
           "figures compare with the same table at zero code.", ""]),
        "These are .noise estimates at tt (1.8 V, 27 C) of the schematic with the extracted",
        "quadrature generator, made by ``signoff sim`` on ``signoff/datasheet/noise.toml``, the",
        "``noise`` bench. They are datasheet figures and no sign-off row. ngspice has no periodic",
        "noise analysis, so the switching is handled by hand as described below, together with",
        "what the estimate leaves out.",
        "",
        "Results",
        "-------",
        "",
        "Noise density in dBm/Hz into the 100 ohm differential load, 0 dBm LO, baseband sources of",
        "50 ohm a side biased at their common mode, at an offset from the LO. The 100 ohm load's",
        "own noise is not counted.",
        "",
    ]
    lines = []
    for offset in OFFSETS:
        mhz = f"{offset / 1e6:g}mhz"
        lines.append([f"{offset / 1e6:g} MHz, mixer chain", *(f"{figures[flo][f'chain_{mhz}_dbm_hz']:.1f}" for flo in los)])
        lines.append([f"{offset / 1e6:g} MHz, LO chain as phase noise", *(f"{figures[flo][f'lo_{mhz}_dbm_hz']:.1f}" for flo in los)])
        lines.append([f"**{offset / 1e6:g} MHz, total**", *(f"**{figures[flo][f'total_{mhz}_dbm_hz']:.1f}**" for flo in los)])
    text += list_table(["part", *heading], lines)

    text += ["The mixer chain at 20 MHz from the LO, by block (dBm/Hz):", ""]
    names = sorted({name for flo in los for name in groups[flo][20e6]}, key=lambda name: list(GROUP_TITLES).index(name))
    text += list_table(["block", *heading],
                       [[GROUP_TITLES[name], *(f"{dbm_per_hz(groups[flo][20e6][name]):.1f}"
                                               if groups[flo][20e6].get(name, 0) > 0 else "0" for flo in los)]
                        for name in names])

    text += ["Switching and LO figures from the same runs:", ""]
    text += list_table(["figure", *heading], [
        row("upper sideband (dBm)", "usb_dbm", 2),
        row("held weight <p^2>, I", "held_weight_i", 3),
        row("held weight <p^2>, Q", "held_weight_q", 3),
        row("fundamental weight abs(c1)^2, I", "fundamental_weight_i", 3),
        row("share of the period with both quads on (over 10%), I", "both_on_share_i", 3),
        row("quad gate slope at the crossing, I (V/ns)", "gate_slope_i_v_per_ns", 1),
        row("quad gate noise at the LO off, I (nV/rtHz)", "gate_noise_i_nv_rt_hz", 0),
        row("small-signal gain, buffer input to quad gates, I", "linear_gain_i", 0),
        row("slope gain, buffer input to quad gates, I", "slope_gain_i", 1),
        row("phase noise, I and Q mean (dBc/Hz)", "phase_noise_dbc_hz", 1),
        row("phase noise on the gate slope alone, I (dBc/Hz)", "phase_noise_gate_slope_i_dbc_hz", 1),
    ])

    text += [
        "Method",
        "------",
        "",
        "One deck (``benches/noise.sp``) runs the whole modulator. A transient with the LO and the",
        "20 MHz baseband tones gives the upper sideband power, the quad gate waveforms and the quad",
        "drain currents over one 50 ns record. Then ``.noise`` runs at fixed operating points:",
        "",
        "- LO off. Every quad gate sits at qbias, so both quads of each pair carry half the current.",
        "  This is the state at the LO crossing, for the mixers and for the LO chain.",
        "- Held. The quad gates are pulled to the crest and trough levels of the transient through",
        "  310 ohm bench resistors (the last buffer stage's load), one state with each polarity.",
        "",
        "From the drain currents we form the steering p(t) = (i1 - i2) / (i1 + i2) of each quad",
        "pair, +1 or -1 when held and 0 at the crossing. A white source below the quads is",
        "multiplied by p(t), so its density at the output is <p^2> times its held-state density,",
        "whatever harmonic it is folded from. Every device therefore counts <p^2> of its held-state",
        "part and 1 - <p^2> of its LO-off part. This replaces a plain split into held time and",
        "transition time, which needs an arbitrary threshold for 'both on'. Baseband flicker is",
        "moved to the LO by the fundamental alone, so for the devices below the quads the k = 1",
        "term is taken from a held-state run at the offset itself (at the IF nodes, scaled to the",
        "output by each device's own IF-to-output ratio at flo plus the offset).",
        "",
        "The LO chain's noise is not counted in the mixer chain. It moves the quad crossings by",
        "v_n over the gate slope and reaches the output as phase noise of the carrier, so its part",
        "is the upper sideband power plus L. The crossings come twice a period with alternating",
        "sign, so gate noise near every odd harmonic is sampled down to the offset:",
        "",
        ".. code-block:: text",
        "",
        "   L = (2 pi flo / slope)^2 * sum over m = 1, 3, 5, 7 of S_vn(m flo) * W_m^2",
        "",
        "where W_m = (pi m / 2) abs(c_m) is the edge aperture taken from p(t), 1 for a square wave.",
        "S_vn comes from ``.noise`` at the LO off. Note that the six-stage buffer has far more",
        "small-signal gain at the LO off than it shows on the LO's edges, because its last two",
        "stages limit (see the two gains above). Gate noise over the real gate slope would then",
        "count the noise of the linear stages many times over (the row 'on the gate slope alone').",
        "We therefore divide the noise of the balun, the filter and the first four buffer stages by",
        "the slope the gates would have if the chain stayed linear (small-signal gain times the",
        "slope at the buffer input), which is the same as taking jitter at the limiter's input.",
        "The limiting stages' own noise and the quad gate bias resistors are taken over the real",
        "gate slope. S_vn is taken at the harmonics themselves, so L comes out the same at every",
        "offset. The gates are AC-coupled, so buffer flicker near the LO is not expected to matter.",
        "",
        "Checks",
        "------",
        "",
        "The kit's res_high_po is a subcircuit of two ngspice resistors (body and head), and both",
        "make thermal noise. One segment of the shared load alone on a bench current gives",
        "the following against 4kTR at 27 C. In the held state every res_high_po device of the",
        "modulator adds noise at the output, except the drawn generator's dummy segments, which",
        "have both ends and the body on vss in its extraction.",
        "",
    ]
    text += list_table(["check", *heading], [
        row("check segment (ohm)", "poly_check_ohm", 1),
        row(".noise over 4kTR", "poly_check_ratio", 4),
        row("res_high_po devices", "poly_devices", 0),
        row("of which add no noise at the output", "poly_devices_silent", 0),
        row("shared load resistors at the output (dBm/Hz)", "load_resistor_20mhz_dbm_hz", 1),
    ])
    text += [
        "The kit gives the poly resistors no flicker noise. Every contribution was read and none",
        "is negative or not a number (the post fails otherwise).",
        "",
        "Left out",
        "--------",
        "",
        "- Other corners, mismatch and the extracted blocks other than the quadrature generator.",
        "- Noise of the quads' own flicker, and the correlation between held-state and LO-off",
        "  parts of one device. The white baseband level above flo is taken as flat out to the",
        "  folded harmonics.",
        "- Noise on the supply and on the bench bias current, and the LO generator's own phase",
        "  noise. Its 50 ohm source resistance is counted in the LO chain.",
        "",
        "Runs:",
        "",
    ]
    text += [f"- ``{results[flo][3]}``" for flo in los]
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default="", help="run folder, default $SIGNOFF_DIR")
    parser.add_argument("--flo", type=float, default=None, help="LO frequency, default $SIGNOFF_FLO")
    parser.add_argument("--temp", type=float, default=None, help="temperature in C, default $SIGNOFF_TEMP")
    parser.add_argument("--table", action="store_true",
                        help="run the noise bench at tt, 1.8 and 0.6 GHz, and write doc/noise.rst")
    parser.add_argument("--jobs", type=runs.job_count, default=2, help="simulations at once, with --table")
    parser.add_argument("--code", type=int, default=0, choices=range(-63, 64), metavar="CODE",
                        help="both trim DAC codes, with --table (writes doc/noise_trim.rst)")
    args = parser.parse_args(argv)
    try:
        return table(args) if args.table else post(args)
    except RecordError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
