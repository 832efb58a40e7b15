import math
import pathlib

import numpy as np
import pytest

from proquad import settling
from proquad.record import RecordError

CASES = pathlib.Path(__file__).parent / "cases"
FLO = 1.8e9
FBB = 20e6


def uniform(stop, step=5e-12):
    return np.arange(0.0, stop + step / 2, step)


def tone(time, amplitude, frequency, phase=0.0):
    return amplitude * np.cos(2 * np.pi * frequency * time + phase)


def record(time, usb, lsb, cim3):
    """Output with time-dependent complex amplitudes (functions of time) of the three tones."""
    signal = np.zeros_like(time)
    for amplitude, frequency in ((usb, FLO + FBB), (lsb, FLO - FBB), (cim3, FLO - 3 * FBB)):
        value = amplitude(time)
        signal += np.abs(value) * np.cos(2 * np.pi * frequency * time + np.angle(value))
    return signal


def step_at(when, before, after):
    return lambda time: np.where(time < when, before, after)


def test_window_reads_a_tone_referred_to_time_zero():
    time = uniform(200e-9)
    signal = tone(time, 0.3, FLO + FBB, 0.7)
    for start in (20e-9, 97e-9, 140e-9):
        phasor = settling.window(time, signal, {"usb": FLO + FBB}, start, 1 / FBB)["usb"]
        assert abs(phasor) == pytest.approx(0.3, rel=1e-3)
        assert np.angle(phasor) == pytest.approx(0.7, abs=1e-3)


def test_image_change_of_known_size():
    # the image phasor moves by 1e-3 of the wanted sideband: -60 dBc
    time = uniform(480e-9)
    usb = 0.2
    lsb = step_at(200e-9, usb * 10 ** (-45 / 20), usb * 10 ** (-45 / 20) + usb * 1e-3 * 1j)
    signal = record(time, lambda t: usb + 0 * t, lsb, lambda t: usb * 0.01 + 0 * t)
    figures = settling.settling(time, signal, FLO, FBB, 30e-9, 430e-9)
    assert figures["image_change_dbc"] == pytest.approx(-60.0, abs=0.05)
    assert figures["cim3_change_dbc"] < -150
    assert figures["usb_change_db"] == pytest.approx(0.0, abs=1e-4)


def test_cim3_and_usb_changes_of_known_size():
    time = uniform(480e-9)
    usb = step_at(250e-9, 0.2 * 10 ** (0.1 / 20), 0.2)
    cim3 = step_at(250e-9, 0.01 + 0.2 * 10 ** (-70 / 20), 0.01)
    signal = record(time, usb, lambda t: 0 * t + 1e-5, cim3)
    figures = settling.settling(time, signal, FLO, FBB, 30e-9, 430e-9)
    assert figures["usb_change_db"] == pytest.approx(0.1, abs=1e-3)
    assert figures["cim3_change_dbc"] == pytest.approx(-70.0, abs=0.05)


def test_usb_change_is_a_size_whichever_way_it_moves():
    time = uniform(480e-9)
    for early in (0.2 * 10 ** (0.2 / 20), 0.2 * 10 ** (-0.2 / 20)):
        signal = record(time, step_at(250e-9, early, 0.2), lambda t: 0 * t, lambda t: 0 * t)
        assert settling.settling(time, signal, FLO, FBB, 30e-9, 430e-9)["usb_change_db"] == pytest.approx(0.2, abs=1e-3)


def test_late_record_must_be_400_ns_after_the_early_one():
    time = uniform(480e-9)
    signal = record(time, lambda t: 0.2 + 0 * t, lambda t: 0 * t, lambda t: 0 * t)
    with pytest.raises(RecordError, match="under 400 ns"):
        settling.settling(time, signal, FLO, FBB, 30e-9, 330e-9)


def test_window_outside_the_record_fails():
    time = uniform(300e-9)
    signal = record(time, lambda t: 0.2 + 0 * t, lambda t: 0 * t, lambda t: 0 * t)
    with pytest.raises(RecordError, match="does not hold"):
        settling.settling(time, signal, FLO, FBB, 30e-9, 430e-9)


def exponential_turn_on(enable, tau, stop):
    """The wanted sideband rises as 1 - exp(-t/tau) after enable; the image stays small."""
    time = uniform(stop, 10e-12)
    usb = lambda t: 0.2 * np.where(t > enable, 1 - np.exp(-np.clip(t - enable, 0, None) / tau), 0)
    return time, record(time, usb, lambda t: 1e-6 + 0 * t, lambda t: 0 * t)


def test_turn_on_of_a_known_exponential():
    # A window starting at s reads the mean of 1 - exp(-t/tau) over the next 50 ns, within
    # 0.1 dB (1.16%) once tau/50ns * exp(-s/tau) * (1 - exp(-50ns/tau)) <= 0.0116. With a tau
    # three times the window, what the moving envelope spreads into the image bin stays
    # under the image limit, so the wanted sideband decides.
    enable, tau = 300e-9, 150e-9
    time, signal = exponential_turn_on(enable, tau, 1.8e-6)
    period = 1 / FBB
    expected = tau * math.log(tau / period * (1 - math.exp(-period / tau)) / (1 - 10 ** (-0.1 / 20)))
    found = settling.turn_on(time, signal, FLO, FBB, enable, step=1e-9)
    assert found == pytest.approx(expected, abs=1.5e-9)


def test_turn_on_takes_the_last_disturbance_whatever_comes_first():
    enable = 100e-9
    time = uniform(900e-9, 10e-12)
    for first, second in ((200e-9, 400e-9), (400e-9, 200e-9)):
        bumps = [(first, 0.02), (second, 0.05)]

        def usb(t):
            value = np.where(t > enable, 0.2, 0.0)
            for when, size in bumps:
                value = value + np.where((t > when) & (t < when + 5e-9), 0.2 * size, 0)
            return value

        signal = record(time, usb, lambda t: 1e-6 + 0 * t, lambda t: 0 * t)
        found = settling.turn_on(time, signal, FLO, FBB, enable, step=5e-9)
        # the window must start after the later bump has passed
        assert 400e-9 - enable < found <= 405e-9 - enable + 1e-12


def test_turn_on_counts_an_image_that_moves():
    enable = 100e-9
    time = uniform(900e-9, 10e-12)
    lsb = step_at(500e-9, 0.2 * 10 ** (-50 / 20), 0.2 * 10 ** (-50 / 20) * 1.5)
    signal = record(time, step_at(enable, 0.0, 0.2), lsb, lambda t: 0 * t)
    found = settling.turn_on(time, signal, FLO, FBB, enable, step=5e-9)
    # A window reads the mean of the image over it. The step of half the image (-56 dBc) is
    # within -66 dBc once under 0.316 of the window holds the old image, from 484.2 ns on.
    assert found == pytest.approx(485e-9 - enable, abs=1e-12)


def test_turn_on_of_a_record_still_moving_at_its_end_fails():
    enable, tau = 300e-9, 200e-9
    time, signal = exponential_turn_on(enable, tau, 1.0e-6)
    with pytest.raises(RecordError, match="still moves"):
        settling.turn_on(time, signal, FLO, FBB, enable)


def test_turn_on_of_a_record_too_short_fails():
    time, signal = exponential_turn_on(300e-9, 10e-9, 500e-9)
    with pytest.raises(RecordError, match="too short"):
        settling.turn_on(time, signal, FLO, FBB, 300e-9)


@pytest.mark.parametrize("name", ["truncated_record.txt", "garbled_record.txt", "headerless_record.txt"])
def test_bad_records_fail(name, capsys):
    status = settling.main(["--record", str(CASES / name), "--flo", "1.8e9", "--early", "30e-9", "--late", "430e-9"])
    assert status == 1
    assert "settling:" in capsys.readouterr().err


def test_missing_record_fails(tmp_path, capsys):
    status = settling.main(["--record", str(tmp_path / "none.txt"), "--flo", "1.8e9", "--enable", "300e-9"])
    assert status == 1
    assert "cannot read" in capsys.readouterr().err


def test_turn_on_with_the_output_already_on_fails():
    # en never reached the macro: the wanted sideband is there from the start
    time = uniform(1.0e-6, 10e-12)
    signal = record(time, lambda t: 0.2 + 0 * t, lambda t: 1e-6 + 0 * t, lambda t: 0 * t)
    with pytest.raises(RecordError, match="before en rises"):
        settling.turn_on(time, signal, FLO, FBB, 300e-9)


def test_turn_on_needs_a_period_before_en():
    time, signal = exponential_turn_on(30e-9, 10e-9, 1.0e-6)
    with pytest.raises(RecordError, match="before en rises"):
        settling.turn_on(time, signal, FLO, FBB, 30e-9)
