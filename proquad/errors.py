"""First-order quadrature error model (Tiiliharju, Integration of Broadband
Direct-Conversion Quadrature Modulators, section 2.2.1)."""

import math


def _db20(ratio):
    return 20.0 * math.log10(ratio)


def image_rejection_dbc(gain_ratio, phase_deg):
    """Lower over upper sideband, from the I/Q gain ratio and the LO phase error (2.7)."""
    if gain_ratio <= 0:
        raise ValueError(f"gain ratio must be positive, got {gain_ratio}")
    cos_phi = math.cos(math.radians(phase_deg))
    lower = gain_ratio**2 - 2 * gain_ratio * cos_phi + 1
    upper = gain_ratio**2 + 2 * gain_ratio * cos_phi + 1
    if lower <= 0:
        return -math.inf
    if upper <= 0:
        return math.inf
    return 10.0 * math.log10(lower / upper)


def lo_rejection_dbc(offset_i, offset_q, gain_i=1.0, gain_q=1.0,
                     gain_c=1.0, gain_s=1.0, phase_deg=0.0):
    """LO over upper sideband from the baseband offsets (2.10).

    The sign of the sin(theta) cross term follows the expansion (2.10). The printed
    LO rejection formula (2.11) carries the opposite sign, which moves the known
    answers of Figure 2.5 by under 0.2 dB.
    """
    theta = math.radians(phase_deg)
    lo_cos = offset_i * gain_c + offset_q * gain_s * math.sin(theta)
    lo_sin = offset_q * gain_s * math.cos(theta)
    lo = math.hypot(lo_cos, lo_sin)
    i_path = gain_i * gain_c
    q_path = gain_q * gain_s
    usb = 0.5 * math.sqrt(i_path**2 + 2 * i_path * q_path * math.cos(theta) + q_path**2)
    if lo == 0:
        return -math.inf
    return _db20(lo / usb)


def phase_error_for_irr_deg(irr_dbc):
    """Phase error alone (equal gains) that gives this image rejection."""
    ratio = 10 ** (irr_dbc / 10.0)
    cos_phi = (1 - ratio) / (1 + ratio)
    return math.degrees(math.acos(cos_phi))
