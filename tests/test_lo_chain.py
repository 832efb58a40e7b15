import math

import numpy as np
import pytest

from proquad import lo_chain
from proquad.record import RecordError

PERIOD = 20e-9


def chain(flo, skew=0.0, h3_dbc=-50.0, i_gain=0.8, q_gain=0.8, switch_drop=0.02, seed=3,
          buffer_i=0.06, buffer_q=0.065, q_offset=0.0):
    """Synthetic LO chain record: buffer inputs in quadrature, limited I and Q at the quad
    gates, Q leading by 90 + skew and limited after an offset (a duty-cycle error), and a
    switch that drops switch_drop volts at the 0.25 V crest."""
    rng = np.random.default_rng(seed)
    time = np.concatenate(([0.0], np.cumsum(rng.uniform(2e-12, 6e-12, 20000))))
    time = time[time <= 50e-9]
    phase = 2 * np.pi * flo * time
    h3 = 10 ** (h3_dbc / 20)
    squash = lambda x: np.tanh(4 * x) / np.tanh(4)
    crest = 0.25 * np.cos(phase)
    return time, {
        "lo_d": 0.6 * (np.cos(phase) + h3 * np.cos(3 * phase + 0.7)),
        "buffer_i": buffer_i * np.cos(phase - 0.4),
        "buffer_q": buffer_q * np.cos(phase - 0.4 + math.pi / 2),
        "quad_i": i_gain * squash(np.cos(phase)),
        "quad_q": q_gain * squash(np.cos(phase + math.radians(90 + skew)) + q_offset),
        "sw_low": switch_drop * np.maximum(crest, 0) / 0.25,
        "in_low": crest,
        "sw_high": switch_drop * np.maximum(crest, 0) / 0.25,
        "in_high": crest,
    }


@pytest.mark.parametrize("flo", [0.6e9, 1.05e9, 1.8e9])
def test_known_figures(flo):
    figures = lo_chain.measure(*chain(flo, skew=1.5, h3_dbc=-46.0), flo, PERIOD)
    assert figures["h3_filter_dbc"] == pytest.approx(-46.0, abs=0.1)
    assert figures["filter_swing_v"] == pytest.approx(0.6, rel=0.01)
    assert figures["skew_deg"] == pytest.approx(1.5, abs=0.05)
    assert figures["switch_drop_pct"] == pytest.approx(8.0, abs=0.1)


def test_skew_sign_follows_the_lead():
    ahead = lo_chain.measure(*chain(1.0e9, skew=2.0), 1.0e9, PERIOD)["skew_deg"]
    behind = lo_chain.measure(*chain(1.0e9, skew=-2.0), 1.0e9, PERIOD)["skew_deg"]
    assert ahead == pytest.approx(2.0, abs=0.05)
    assert behind == pytest.approx(-2.0, abs=0.05)


def test_swapped_paths_read_as_half_a_turn():
    skew = lo_chain.measure(*chain(1.8e9, skew=180.0), 1.8e9, PERIOD)["skew_deg"]
    assert abs(skew) == pytest.approx(180.0, abs=0.05)


@pytest.mark.parametrize("i_gain, q_gain", [(0.7, 0.9), (0.9, 0.7)])
def test_quad_swing_is_the_weaker_path(i_gain, q_gain):
    figures = lo_chain.measure(*chain(1.1e9, i_gain=i_gain, q_gain=q_gain), 1.1e9, PERIOD)
    # fundamental of the squashed cosine is a little above its crest
    fundamental = 4 / math.pi * 0.7
    assert 0.7 * 1.0 < figures["quad_swing_v"] < fundamental
    assert figures["quad_balance_db"] == pytest.approx(20 * math.log10(q_gain / i_gain), abs=0.01)


def test_record_without_crossings_fails():
    time, columns = chain(1.0e9)
    columns["quad_q"] = np.full_like(time, 0.3)
    with pytest.raises(RecordError, match="zero crossings"):
        lo_chain.measure(time, columns, 1.0e9, PERIOD)


def test_incoherent_record_fails():
    time, columns = chain(1.0e9)
    with pytest.raises(RecordError, match="not coherent"):
        lo_chain.measure(time, columns, 1.03e9, PERIOD)


def test_missing_record_fails_the_command(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_FLO", "1e9")
    assert lo_chain.main([]) == 1


def second_harmonic_window(flo, bend, shift=0.0):
    """Whole LO periods of cos + bend cos(2x), whose mean is zero and whose duty cycle is known."""
    time = np.arange(8192) * (PERIOD / 8192)
    phase = 2 * np.pi * flo * time + shift
    # above zero while cos x exceeds the root of 2 bend c^2 + c - bend
    root = (-1 + math.sqrt(1 + 8 * bend**2)) / (4 * bend)
    duty_error = 360 * (math.acos(root) / math.pi - 0.5)
    return np.cos(phase) + bend * np.cos(2 * phase), duty_error


@pytest.mark.parametrize("bend, expected", [(0.2, -21.45), (-0.1, 11.26)])
def test_known_duty_error(bend, expected):
    samples, duty_error = second_harmonic_window(1.8e9, bend)
    assert duty_error == pytest.approx(expected, abs=0.01)
    assert lo_chain.duty_error_deg(0.4 * samples + 0.9) == pytest.approx(duty_error, abs=0.02)


def test_worst_duty_error_in_both_orders():
    wide, wide_error = second_harmonic_window(1.8e9, -0.1, shift=math.pi / 2)
    narrow, narrow_error = second_harmonic_window(1.8e9, 0.2)
    assert abs(narrow_error) > abs(wide_error)
    assert lo_chain.worst_duty_error_deg(narrow, wide) == pytest.approx(narrow_error, abs=0.02)
    assert lo_chain.worst_duty_error_deg(wide, narrow) == pytest.approx(narrow_error, abs=0.02)


def test_duty_error_of_the_chain_record():
    figures = lo_chain.measure(*chain(1.8e9, skew=1.0), 1.8e9, PERIOD)
    assert figures["duty_error_deg"] == pytest.approx(0.0, abs=0.05)


def test_flat_quad_signal_has_no_duty_cycle():
    with pytest.raises(RecordError, match="never crosses"):
        lo_chain.duty_error_deg(np.full(8192, 0.7))


@pytest.mark.parametrize("buffer_i, buffer_q", [(0.04, 0.07), (0.07, 0.04)])
def test_buffer_input_is_the_weaker_path(buffer_i, buffer_q):
    figures = lo_chain.measure(*chain(1.8e9, buffer_i=buffer_i, buffer_q=buffer_q), 1.8e9, PERIOD)
    assert figures["buffer_in_v"] == pytest.approx(0.04, rel=0.01)


@pytest.mark.parametrize("skew", [-1.0, 2.0])
def test_duty_cycle_error_does_not_read_as_skew(skew):
    # an offset of 0.15 before limiting moves the two edges of Q 17 degrees apart
    figures = lo_chain.measure(*chain(1.8e9, skew=skew, q_offset=0.15), 1.8e9, PERIOD)
    assert abs(figures["duty_error_deg"]) > 10
    assert figures["skew_deg"] == pytest.approx(skew, abs=0.05)
