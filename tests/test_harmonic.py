import cmath
import math
import pathlib

import numpy as np
import pytest

from proquad import harmonic, polyphase

ROOT = pathlib.Path(__file__).parent.parent
CASES = pathlib.Path(__file__).parent / "cases"
QGEN = ROOT / "circuits" / "qgen.spice"
TEST_LOS = (0.6e9, 1.0e9, 1.1e9, 1.8e9)


@pytest.fixture(scope="module")
def values():
    return polyphase.band_values(QGEN)


def test_committed_include_is_current(values):
    committed = (ROOT / "benches" / "lo_harmonic.inc").read_text()
    assert committed == harmonic.include_text(values, "circuits/qgen.spice")


def test_relative_harmonic_of_a_single_low_pass():
    # RC low-pass at its pole: H(w) = 1/(1+j), H(3w) = 1/(1+3j)
    relative = harmonic.relative_harmonic(1 / (1 + 1j), 1 / (1 + 3j))
    assert abs(relative) == pytest.approx(1 / math.sqrt(5), rel=1e-9)
    assert math.degrees(cmath.phase(relative)) == pytest.approx(-math.degrees(math.atan(3)) + 135, abs=1e-9)


@pytest.mark.parametrize("flo", TEST_LOS)
def test_filter_keeps_exact_quadrature(values, flo):
    i_out, q_out = polyphase.responses(flo, *values[polyphase.band_of(flo)])
    assert math.degrees(cmath.phase(q_out / i_out)) == pytest.approx(90.0, abs=1e-6)
    assert abs(20 * math.log10(abs(q_out / i_out))) < 1.0


@pytest.mark.parametrize("flo", TEST_LOS)
def test_worst_phase_is_the_largest_skew(values, flo):
    worst = harmonic.worst_phase_deg(flo, values)
    peak = harmonic.skew_deg(flo, values, -50, worst)
    sweep = [harmonic.skew_deg(flo, values, -50, phase) for phase in np.arange(0, 360, 1.0)]
    assert peak >= max(sweep) - 1e-9
    assert harmonic.skew_deg(flo, values, -50, worst + 180) == pytest.approx(-peak)
    assert harmonic.skew_deg(flo, values, -50, worst + 90) == pytest.approx(0, abs=1e-9)


def test_skew_scales_with_harmonic_level(values):
    worst = harmonic.worst_phase_deg(0.6e9, values)
    high = harmonic.skew_deg(0.6e9, values, -30, worst)
    low = harmonic.skew_deg(0.6e9, values, -50, worst)
    assert high / low == pytest.approx(10.0, rel=1e-9)
    # a -30 dBc harmonic costs several degrees, -50 dBc fits the 0.5 degree line
    assert 3.0 < high < 5.0
    assert low < 0.5


def test_swapped_paths_swap_the_worst_phase(values, monkeypatch):
    flo = 0.6e9
    forward = harmonic.worst_phase_deg(flo, values)
    original = polyphase.responses
    monkeypatch.setattr(polyphase, "responses", lambda f, *band: original(f, *band)[::-1])
    backward = harmonic.worst_phase_deg(flo, values)
    assert (backward - forward) % 360 == pytest.approx(180.0, abs=1e-6)


def test_spice_phase_form():
    assert harmonic.spice_sine_phase_deg(180.0) == pytest.approx(0.0)
    assert harmonic.spice_sine_phase_deg(90.0) == pytest.approx(270.0)


def test_qgen_without_a_band_fails():
    with pytest.raises(ValueError, match="xhigh"):
        polyphase.band_values(CASES / "qgen_one_band.spice")


def test_missing_qgen_fails(tmp_path):
    with pytest.raises(OSError):
        polyphase.band_values(tmp_path / "qgen.spice")
