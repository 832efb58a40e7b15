import math

import numpy as np
import pytest

from proquad import trim_dac
from proquad.record import RecordError

CODES = np.arange(-63, 64, dtype=float)


def sweep(step_v=0.15e-3, gain=-0.02, offset=0.003, errors=None):
    """Common-source difference of a DAC whose step is step_v at the input, through a gain
    from input volts to the measured difference, with an offset and per-code errors in steps."""
    codes = CODES.copy()
    if errors:
        codes = codes + np.array([errors.get(int(code), 0.0) for code in CODES])
    dac = offset + gain * step_v * codes
    step = offset + gain * np.array([-1e-3, 0.0, 1e-3])
    return CODES, dac, step


def test_referred_gives_each_code_in_input_volts():
    offsets = trim_dac.referred(*sweep())
    assert offsets[-1] == pytest.approx(63 * 0.15e-3)
    assert offsets[0] == pytest.approx(-63 * 0.15e-3)
    assert offsets[63] == 0.0


def test_a_dac_of_the_wrong_sign_reads_a_negative_range():
    codes, dac, step = sweep()
    figures = trim_dac.path_figures(trim_dac.referred(codes, -dac, step))
    assert figures["range_mv"] < 0
    assert figures["step_min_share"] < 0


def test_half_step_leakage_of_a_known_step():
    paths = {"i": sweep(step_v=0.15e-3), "q": sweep(step_v=0.12e-3)}
    figures = trim_dac.measure(paths)
    assert figures["step_max_mv"] == pytest.approx(0.15)
    # half of 0.15 mV in both paths against 300 mV: 20 log10(sqrt(2) 0.075 / 300)
    assert figures["half_step_dbc"] == pytest.approx(20 * math.log10(math.sqrt(2) * 0.075 / 300), abs=1e-6)


@pytest.mark.parametrize("order", [("i", "q"), ("q", "i")])
def test_worst_path_is_picked_in_either_order(order):
    wide, narrow = sweep(step_v=0.15e-3), sweep(step_v=0.11e-3, errors={10: -1.2})
    paths = {order[0]: wide, order[1]: narrow}
    figures = trim_dac.measure(paths)
    assert figures["range_mv"] == pytest.approx(63 * 0.11, rel=1e-6)
    # code 10 falls 1.2 steps short, so the step into it is -0.2 and the one out of it 2.2
    assert figures["step_max_mv"] == pytest.approx(2.2 * 0.11)
    assert figures["step_min_share"] < 0
    assert figures[f"step_min_share_{order[1]}"] < 0 < figures[f"step_min_share_{order[0]}"]


def test_sweeps_that_cannot_be_read_fail():
    codes, dac, step = sweep()
    with pytest.raises(RecordError):
        trim_dac.referred(codes[:-1], dac[:-1], step)
    with pytest.raises(RecordError):
        trim_dac.referred(codes, dac, step[:2])
    with pytest.raises(RecordError):
        trim_dac.referred(codes, dac, np.zeros(3))
    with pytest.raises(RecordError):
        trim_dac.measure({"i": sweep()})


def test_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert trim_dac.main([]) == 1
