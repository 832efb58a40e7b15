"""Model parameters from the block benches: the LO at the quad gates from the LO chain, and the
conversion gain, LO phase, cubic term and offset of each mixer path from the mixer bench."""

import cmath
import math
from dataclasses import dataclass

import numpy as np

from proquad.model import Modulator, Path
from proquad.record import RecordError, tone_phasors


@dataclass
class Chain:
    """Fundamental phasors at the quad gates and at the buffer inputs."""
    gate_i: complex
    gate_q: complex
    buffer_i: complex
    buffer_q: complex

    @property
    def phase_error_deg(self):
        return math.degrees(cmath.phase(self.gate_q / self.gate_i)) - 90.0

    @property
    def balance_db(self):
        return 20 * math.log10(abs(self.gate_q) / abs(self.gate_i))


@dataclass
class Single:
    """One mixer path: gain, cubic term, LO phase at the output and against its quad gates, and
    the LO tone at the output for the offset solution."""
    gain: float
    cubic: complex
    lo_phase_rad: float
    mixer_phase_deg: float
    leakage: complex


def chain_from_record(time, columns, flo, period):
    def phasor(name):
        return tone_phasors(time, columns[name], {"lo": flo}, period)["lo"]

    chain = Chain(phasor("quad_i"), phasor("quad_q"), phasor("buffer_i"), phasor("buffer_q"))
    if min(abs(chain.gate_i), abs(chain.gate_q), abs(chain.buffer_i), abs(chain.buffer_q)) <= 0:
        raise RecordError("no LO at the quad gates or at the buffer inputs")
    return chain


TONES = {"usb": 1, "lsb": -1, "usb3": 3, "lsb3": -3, "lo": 0}


def output_tones(time, output, flo, fbb):
    """Complex tones of the output at flo + k fbb over the last baseband period."""
    return tone_phasors(time, output, {name: flo + k * fbb for name, k in TONES.items()}, 1.0 / fbb)


def split_paths(wanted_upper, wanted_lower):
    """Each path's own tones from two runs whose Q baseband has opposite signs: I's part is
    the half sum and Q's the half difference, the LO tone being common to both."""
    path_i, path_q = {}, {}
    for name in TONES:
        if name == "lo":
            path_i[name] = path_q[name] = (wanted_upper[name] + wanted_lower[name]) / 2
        else:
            path_i[name] = (wanted_upper[name] + wanted_lower[name]) / 2
            path_q[name] = (wanted_upper[name] - wanted_lower[name]) / 2
    return path_i, path_q


def single_from_tones(tones, gate_phasor, baseband_peak, baseband_phase_rad):
    """Path figures from its tones when its baseband is A cos(wb t + b).

    The path gives G (x + c x^3) on an LO of phase p, with c complex for the AM-PM of the third
    order term. Per sideband that is G A (1 + 3 c A^2 / 4) / 2 at flo +- fbb and G c A^3 / 8 at
    flo +- 3 fbb, so the third over the fundamental, k = (c A^2 / 4) / (1 + 3 c A^2 / 4), gives
    c = 4 k / ((1 - 3 k) A^2), G = 2 F |1 - 3 k| / A and p = p_F + arg(1 - 3 k), where F and p_F
    are the fundamental's size and phase.
    """
    if min(abs(tones["usb"]), abs(tones["lsb"]), abs(gate_phasor)) <= 0:
        raise RecordError("no sideband or no LO in the mixer record")

    # the two sidebands give the baseband phase to within pi; the source's phase picks the branch
    half = cmath.phase(tones["usb"] / tones["lsb"]) / 2
    branch = round((baseband_phase_rad - half) / math.pi)
    baseband = half + branch * math.pi
    fundamental_phase = cmath.phase(tones["usb"]) - baseband

    fundamental = (abs(tones["usb"]) + abs(tones["lsb"])) / 2
    third = (tones["usb3"] * cmath.exp(-1j * (fundamental_phase + 3 * baseband))
             + tones["lsb3"] * cmath.exp(-1j * (fundamental_phase - 3 * baseband))) / 2
    ratio = third / fundamental
    gain = 2 * fundamental * abs(1 - 3 * ratio) / baseband_peak
    cubic = 4 * ratio / ((1 - 3 * ratio) * baseband_peak**2)
    lo_phase = fundamental_phase + cmath.phase(1 - 3 * ratio)
    mixer_phase = math.degrees(lo_phase - cmath.phase(gate_phasor))
    return Single(gain, cubic, lo_phase, mixer_phase, tones["lo"])


def offsets(single_i, single_q):
    """Baseband offsets of I and Q from the LO at the output, whose I part lies along the I path's
    LO phase and Q part along Q's. Both runs carry both offsets, so their mean is solved."""
    leakage = (single_i.leakage + single_q.leakage) / 2
    basis = np.array([
        [single_i.gain * math.cos(single_i.lo_phase_rad), single_q.gain * math.cos(single_q.lo_phase_rad)],
        [single_i.gain * math.sin(single_i.lo_phase_rad), single_q.gain * math.sin(single_q.lo_phase_rad)],
    ])
    if abs(np.linalg.det(basis)) < 1e-6 * single_i.gain * single_q.gain:
        raise RecordError("the I and Q paths' LO phases are not apart, so their offsets cannot be told apart")
    offset_i, offset_q = np.linalg.solve(basis, [leakage.real, leakage.imag])
    return offset_i, offset_q


def wrap_deg(angle):
    return (angle + 180.0) % 360.0 - 180.0


def modulator(chain, single_i, single_q, baseband_peak):
    """The model at one corner and LO: the chain's LO phase at each quad gate plus the path's own
    phase from gate to output, the gain of each path at the LO level the chain delivers."""
    offset_i, offset_q = offsets(single_i, single_q)
    # the mixer phases are known to within 360 degrees, and I and Q must agree
    mixer_q = single_i.mixer_phase_deg + wrap_deg(single_q.mixer_phase_deg - single_i.mixer_phase_deg)
    phase_i = math.degrees(cmath.phase(chain.gate_i)) + single_i.mixer_phase_deg
    phase_q = phase_i + 90.0 + chain.phase_error_deg + (mixer_q - single_i.mixer_phase_deg)
    return Modulator(
        Path(single_i.gain, phase_i, offset_i, single_i.cubic),
        Path(single_q.gain, phase_q, offset_q, single_q.cubic),
        baseband_peak,
    )
