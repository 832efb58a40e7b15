import numpy as np
import pytest

from proquad import cosim
from proquad.record import RecordError

VDD = 1.8
UNIT = 1.0e-6


def test_codes_in_sign_and_magnitude():
    assert cosim.code_byte(63) == 0x3F
    assert cosim.code_byte(-63) == 0x7F
    assert cosim.code_byte(-32) == 0x60
    assert cosim.code_byte(1) == 0x01
    assert cosim.code_byte(0) == 0x00
    for bad in (64, -64, 1.5):
        with pytest.raises(RecordError):
            cosim.code_byte(bad)


def test_frames_write_both_codes_and_read_one_back():
    words, checks = cosim.frames()
    assert words[0] == (0x003F, None)
    assert words[1] == (0x017F, None)
    assert checks == [2, 4, 6, 8, 11]
    reads = [(word, expected) for word, expected in words if expected is not None]
    assert reads == [(0x8000, 0x60)]


def test_committed_stimulus_is_the_generator_output():
    assert cosim.STIMULUS.read_text() == cosim.stimulus_text()


def test_sdi_holds_each_bit_across_its_rising_edge():
    shapes = cosim.waveforms()
    words, _ = cosim.frames()
    for index in (0, 8):
        start = cosim.frame_start(index)
        for bit in range(16):
            edge = start + bit * cosim.PERIOD + cosim.PERIOD / 2
            level = [value for time, value in shapes["sdi"] if time <= edge][-1]
            assert level == (words[index][0] >> (15 - bit)) & 1


def record(unit=UNIT, swap_q=False, sdo_byte=0x60):
    """A record in which every step draws exactly its code's units, sampled finely."""
    time = np.arange(0.0, cosim.judge_times()[-1] + 0.5e-6, 1e-9)
    columns = {name: np.zeros_like(time) for name in cosim.COLUMNS}
    edges = cosim.judge_times()
    for step, (code_i, code_q) in enumerate(cosim.STEPS):
        start = edges[step] - 100e-9
        active = time >= start
        if step + 1 < len(edges):
            active &= time < edges[step + 1] - 100e-9
        if swap_q:
            code_q = -code_q
        for name, code in (("ip", code_i), ("in", code_i), ("qp", code_q), ("qn", code_q)):
            columns[f"i_{name}"][active] = unit * cosim.expected_units(code, name[1])
    _, times = cosim.read_back()
    for bit, when in enumerate(times):
        near = np.abs(time - when) < 5e-9
        columns["v(sdo)"][near] = VDD * ((sdo_byte >> (7 - bit)) & 1)
    return time, columns


def test_a_register_and_dacs_that_follow_the_frames_pass():
    figures = cosim.judge(*record(), VDD)
    assert figures["failures"] == 0
    assert figures["checks"] == 4 * len(cosim.STEPS) + 8
    assert figures["unit_ua"] == pytest.approx(1.0)
    assert figures["full_scale_i_ua"] == pytest.approx(63.0)


def test_a_crossed_sign_and_a_wrong_read_back_fail():
    # both Q lines miss at every step but the zero one
    assert cosim.judge(*record(swap_q=True), VDD)["failures"] == 2 * (len(cosim.STEPS) - 1)
    assert cosim.judge(*record(sdo_byte=0x06), VDD)["failures"] == 4


def test_bits_in_reverse_order_fail():
    time, columns = record()
    # +1 reads as +32 and -32 as -1 when the bus is reversed
    edges = cosim.judge_times()
    at_step = [np.abs(time - edges[step]).argmin() for step in (2, 3)]
    columns["i_ip"][at_step[0]] = 32 * UNIT
    columns["i_in"][at_step[1]] = 1 * UNIT
    assert cosim.judge(time, columns, VDD)["failures"] == 2


def test_no_current_at_full_code_cannot_be_judged():
    with pytest.raises(RecordError):
        cosim.judge(*record(unit=0.0), VDD)
