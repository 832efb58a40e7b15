"""Two-stage RC polyphase filter with an RC-CR first stage, as drawn in qgen."""

import math
import re

import numpy as np

# res_high_po and cap_mim_m3_1 at their typical values
HEAD_OHM_UM = 345.8
HEAD_EXTRA_UM = 0.156
SHEET_OHM = 325.0
LENGTH_EXTRA_UM = 0.247
MIM_F_PER_UM2 = 2e-15
MIM_GROWTH_UM = 0.15
SEGMENT_WIDTH_UM = 1.41
SEGMENTS = 2

BAND_EDGE_HZ = 1.05e9

# Magic's extraction adds this much capacitance between the plates of a drawn MIM unit
# (4.6 to 4.9% on the qgen units), and the benches simulate the extraction.
DRAWN_PLATE_EXTRA = 0.047


def segment_ohm(width_um, length_um):
    return HEAD_OHM_UM / (width_um + HEAD_EXTRA_UM) + SHEET_OHM * (length_um + LENGTH_EXTRA_UM) / width_um


def drawn_farad(side_um, units):
    """Extracted capacitance of a stage capacitor built from square MIM units."""
    return units * MIM_F_PER_UM2 * (side_um + MIM_GROWTH_UM) ** 2 * (1 + DRAWN_PLATE_EXTRA)


def band_values(netlist_path):
    """Filter resistor and the two stage capacitors of each band, read from qgen."""
    with open(netlist_path) as handle:
        text = handle.read()
    params = {}
    for band, name in (("low", "xlow"), ("high", "xhigh")):
        match = re.search(rf"^{name}\s.*qgen_band\s+(.*)$", text, re.MULTILINE)
        if not match:
            raise ValueError(f"{netlist_path}: no {name} instance of qgen_band")
        params[band] = dict(re.findall(r"(\w+)=([0-9.eE+-]+)", match.group(1)))

    units = {}
    for stage, name in ((1, "xc10"), (2, "xc20")):
        match = re.search(rf"^{name}\s.*\sm=(\d+)", text, re.MULTILINE)
        if not match:
            raise ValueError(f"{netlist_path}: no unit count on {name} of qgen_band")
        units[stage] = int(match.group(1))

    values = {}
    for band, band_params in params.items():
        try:
            resistor = segment_ohm(SEGMENT_WIDTH_UM, float(band_params["rseg"])) / SEGMENTS
            first = drawn_farad(float(band_params["side1"]), units[1])
            second = drawn_farad(float(band_params["side2"]), units[2])
        except KeyError as error:
            raise ValueError(f"{netlist_path}: {band} band has no parameter {error}") from error
        values[band] = (resistor, first, second)
    return values


def band_of(flo):
    return "high" if flo >= BAND_EDGE_HZ else "low"


def responses(frequency, resistor, first, second):
    """Differential I and Q outputs for 1 V differential in, ideal drive, no load.

    Output n of a stage takes its resistor from input n and its capacitor from
    input n-1 (phases 0, 90, 180, 270). The first stage has lo_p on input 0,
    lo_n on input 180 and inputs 90 and 270 at ground.
    """
    omega = 2 * math.pi * frequency
    conductance = 1 / resistor
    # unknowns: b0..b3 then c0..c3
    matrix = np.zeros((8, 8), complex)
    current = np.zeros(8, complex)
    drive = {0: 0.5, 1: 0.0, 2: -0.5, 3: 0.0}
    for n in range(4):
        y1 = 1j * omega * first
        y2 = 1j * omega * second
        # stage 1 output b_n
        matrix[n, n] += conductance + y1 + conductance + y2
        current[n] += conductance * drive[n] + y1 * drive[(n - 1) % 4]
        # stage 2 resistor b_n to c_n, capacitor b_n to c_{n+1}
        matrix[n, 4 + n] -= conductance
        matrix[n, 4 + (n + 1) % 4] -= y2
        # stage 2 output c_n
        matrix[4 + n, 4 + n] += conductance + y2
        matrix[4 + n, n] -= conductance
        matrix[4 + n, (n - 1) % 4] -= y2
    voltage = np.linalg.solve(matrix, current)
    return voltage[4] - voltage[6], voltage[5] - voltage[7]
