"""Behavioural model of the modulator: first-order quadrature error, baseband offsets and cubic
baseband terms of each path (Tiiliharju, Integration of Broadband Direct-Conversion Quadrature
Modulators, section 2.2.1)."""

import math
from dataclasses import dataclass

import numpy as np

from proquad.errors import image_rejection_dbc, lo_rejection_dbc

# baseband samples a period for the spectrum; enough for the fifth order of (x + offset)^3 terms
SPECTRUM_POINTS = 64
LOAD_OHM = 100.0


@dataclass
class Path:
    """One mixer path: baseband x becomes gain * (u + cubic * u^3), u = x + offset, on an LO of
    phase phase_deg at the output. A complex cubic term carries the path's AM-PM."""
    gain: float
    phase_deg: float
    offset: float = 0.0
    cubic: complex = 0.0

    def baseband(self, x):
        u = x + self.offset
        return self.gain * (u + self.cubic * u**3)


@dataclass
class Modulator:
    """I and Q paths driven by A cos(wb t) and A sin(wb t). Q's LO leads I's by 90 degrees plus
    the phase error, so the upper sideband is wanted."""
    i: Path
    q: Path
    baseband_peak: float

    @property
    def gain_ratio(self):
        return self.q.gain / self.i.gain

    @property
    def phase_error_deg(self):
        return self.q.phase_deg - self.i.phase_deg - 90.0

    def irr_dbc(self):
        return image_rejection_dbc(self.gain_ratio, self.phase_error_deg)

    def lo_leakage_dbc(self):
        """LO over the upper sideband, offsets relative to the baseband amplitude.

        The expansion (2.10) counts the phase error positive where Q's LO lags, so ours goes in
        with its sign turned.
        """
        return lo_rejection_dbc(self.i.offset / self.baseband_peak, self.q.offset / self.baseband_peak,
                                gain_c=self.i.gain, gain_s=self.q.gain, phase_deg=-self.phase_error_deg)

    def cim3_dbc(self):
        """Counter-intermodulation at LO - 3 fbb over the upper sideband, from the cubic terms.

        A cos(wb t) through x + c x^3 gives (A + 3 c A^3 / 4) at wb and c A^3 / 4 at 3 wb, and
        the quadrature paths put the third harmonic into the lower side, so with matched paths
        CIM3 = |c A^2 / 4| / |1 + 3 c A^2 / 4|.
        """
        tones = self.spectrum([1, -3])
        return 20 * math.log10(max(abs(tones[-3]), 1e-30) / abs(tones[1]))

    def envelope(self, points=SPECTRUM_POINTS):
        """Complex envelope z over one baseband period; the output is Re(z exp(j wlo t))."""
        angle = 2 * np.pi * np.arange(points) / points
        x_i = self.baseband_peak * np.cos(angle)
        x_q = self.baseband_peak * np.sin(angle)
        lo_i = np.exp(1j * math.radians(self.i.phase_deg))
        lo_q = np.exp(1j * math.radians(self.q.phase_deg))
        return self.i.baseband(x_i) * lo_i + self.q.baseband(x_q) * lo_q

    def spectrum(self, offsets):
        """Complex peak amplitude of the output tone at flo + k fbb for each k in offsets."""
        coefficients = np.fft.fft(self.envelope()) / SPECTRUM_POINTS
        return {k: coefficients[k % SPECTRUM_POINTS] for k in offsets}

    def usb_dbm(self):
        """Upper sideband into the load, the gains being output peak volts per baseband peak volt."""
        usb = abs(self.spectrum([1])[1])
        return 10 * math.log10(usb**2 / (2 * LOAD_OHM) / 1e-3)

    def figures(self):
        return {
            "irr_dbc": self.irr_dbc(),
            "usb_dbm": self.usb_dbm(),
            "lo_leakage_dbc": self.lo_leakage_dbc(),
            "cim3_dbc": self.cim3_dbc(),
            "gain_ratio_db": 20 * math.log10(self.gain_ratio),
            "phase_error_deg": self.phase_error_deg,
        }
