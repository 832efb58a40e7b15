import math

import numpy as np
import pytest

from proquad import lo_chain
from proquad.record import RecordError

PERIOD = 20e-9


def chain(flo, skew=0.0, h3_dbc=-50.0, i_gain=0.8, q_gain=0.8, switch_drop=0.02, seed=3):
    """Synthetic LO chain record: limited I and Q at the quad gates, Q leading by 90 + skew,
    and a switch that drops switch_drop volts at the 0.25 V crest."""
    rng = np.random.default_rng(seed)
    time = np.concatenate(([0.0], np.cumsum(rng.uniform(2e-12, 6e-12, 20000))))
    time = time[time <= 50e-9]
    phase = 2 * np.pi * flo * time
    h3 = 10 ** (h3_dbc / 20)
    squash = lambda x: np.tanh(4 * x) / np.tanh(4)
    crest = 0.25 * np.cos(phase)
    return time, {
        "lo_d": 0.6 * (np.cos(phase) + h3 * np.cos(3 * phase + 0.7)),
        "quad_i": i_gain * squash(np.cos(phase)),
        "quad_q": q_gain * squash(np.cos(phase + math.radians(90 + skew))),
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
