import math

import pytest

from proquad.errors import image_rejection_dbc, lo_rejection_dbc, phase_error_for_irr_deg

# Figure 2.5 conditions of the first-order error model
GAIN_C = 1.0116
THETA = 0.937


def test_gain_and_phase_error_give_minus_40():
    assert image_rejection_dbc(GAIN_C, THETA) == pytest.approx(-40.0, abs=0.05)


def test_two_degrees_alone_give_minus_35_2():
    assert image_rejection_dbc(1.0, 2.0) == pytest.approx(-35.2, abs=0.05)


def test_image_rejection_is_even_in_phase_and_reciprocal_in_gain():
    assert image_rejection_dbc(1.02, 1.5) == pytest.approx(image_rejection_dbc(1.02, -1.5))
    assert image_rejection_dbc(1.02, 1.5) == pytest.approx(image_rejection_dbc(1 / 1.02, 1.5))


def test_perfect_quadrature_rejects_completely():
    assert image_rejection_dbc(1.0, 0.0) == -math.inf


def test_gain_ratio_must_be_positive():
    with pytest.raises(ValueError):
        image_rejection_dbc(0.0, 1.0)


@pytest.mark.parametrize("offset_i, offset_q, attenuation", [
    (0.005, 0.005, 43.0),
    (0.0025, -0.0025, 49.0),
    (0.0001, 0.0001, 77.0),
])
def test_lo_attenuation_known_answers(offset_i, offset_q, attenuation):
    rejection = lo_rejection_dbc(offset_i, offset_q, gain_c=GAIN_C, phase_deg=THETA)
    assert -rejection == pytest.approx(attenuation, abs=0.2)


def test_lo_rejection_doubles_with_offset():
    small = lo_rejection_dbc(0.002, 0.001)
    large = lo_rejection_dbc(0.004, 0.002)
    assert large - small == pytest.approx(6.02, abs=0.01)


def test_phase_for_irr_inverts_the_model():
    assert phase_error_for_irr_deg(-35.16) == pytest.approx(2.0, abs=0.01)
    assert phase_error_for_irr_deg(-30.0) == pytest.approx(3.62, abs=0.01)


def test_opposite_quadrature_passes_only_the_image():
    assert image_rejection_dbc(1.0, 180.0) == math.inf
    assert image_rejection_dbc(1.01, 179.0) == pytest.approx(39.96, abs=0.01)
