import math
from pathlib import Path

import numpy as np
import pytest

from proquad import noise

import fake_signoff

CASES = Path(__file__).parent / "cases"
ROOM = 27.0


def kelvin(celsius):
    return celsius + 273.15


def test_matched_resistor_gives_kt():
    # 4kTR of a 100 ohm source splits in half across the 100 ohm load: kT, -173.8 dBm/Hz at 27 C
    density = 4 * noise.BOLTZMANN * kelvin(ROOM) * 100 / 4
    assert noise.dbm_per_hz(density) == pytest.approx(-173.83, abs=0.01)
    assert noise.dbm_per_hz(2 * density) == pytest.approx(-170.82, abs=0.01)


def test_no_density_fails():
    with pytest.raises(noise.NoiseError):
        noise.dbm_per_hz(0.0)


def test_weighted_states_in_both_orders():
    assert noise.weighted_states(4e-18, 1e-18, 0.75) == pytest.approx(3.25e-18)
    assert noise.weighted_states(1e-18, 4e-18, 0.75) == pytest.approx(1.75e-18)


def test_power_sum():
    assert noise.power_sum_dbm(-150.0, -150.0) == pytest.approx(-146.99, abs=0.01)
    assert noise.power_sum_dbm(-150.0, -170.0) == pytest.approx(-149.957, abs=0.001)


def test_phase_noise_of_a_square_wave_edge():
    # W_1 = 1 for a square wave, and the higher harmonics carry no gate noise
    coefficients = {m: 2 / (math.pi * m) for m in noise.HARMONICS}
    gate_noise = {1: 1e-16, 3: 0.0, 5: 0.0, 7: 0.0}
    phase = noise.phase_noise(1e9, 1e10, gate_noise, coefficients)
    assert 10 * math.log10(phase) == pytest.approx(-164.04, abs=0.01)
    assert -8.0 + 10 * math.log10(phase) == pytest.approx(-172.04, abs=0.01)


def test_phase_noise_counts_odd_harmonics_by_aperture():
    coefficients = {1: 2 / math.pi, 3: 1 / (3 * math.pi), 5: 0.0, 7: 0.0}
    gate_noise = {1: 1e-16, 3: 1e-16, 5: 1e-16, 7: 1e-16}
    expected = (2 * math.pi * 1e9 / 1e10) ** 2 * 1e-16 * (1 + 0.25)
    assert noise.phase_noise(1e9, 1e10, gate_noise, coefficients) == pytest.approx(expected)


def test_flicker_excess():
    assert noise.flicker_excess(3e-16, 1e-16, 0.5, 0.405) == pytest.approx(0.405 * 2e-16 * 0.5)
    assert noise.flicker_excess(1e-16, 3e-16, 0.5, 0.405) == pytest.approx(-0.405 * 2e-16 * 0.5)


def test_read_spectrum_sums_each_device_once():
    frequency, total, devices = noise.read_spectrum(CASES / "noise_spectrum.txt")
    assert frequency == pytest.approx(1.82e9)
    assert total == pytest.approx(1e-15)
    assert devices == {
        "xdut.xmixi.xq1": pytest.approx(2e-16),
        "xdut.xout.xrlp1": pytest.approx(4e-16),
        "rbip": pytest.approx(4e-16),
    }


@pytest.mark.parametrize("case", ["noise_negative.txt", "noise_nan.txt", "noise_garbled.txt",
                                  "noise_no_total.txt", "noise_truncated.txt", "noise_absent.txt"])
def test_bad_spectrum_fails(case):
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(CASES / case)


def test_groups():
    assert noise.group_of("xdut.xbufi.xm1p") == "lo"
    assert noise.group_of("xdut.xmixi.xrgp") == "lo"
    assert noise.group_of("rlo") == "lo"
    assert noise.group_of("xdut.xmixq.xbp") == "mixer_q"
    assert noise.group_of("rbin") == "source_i"
    assert noise.group_of("xdut.xout.xrlp1") == "out_buffer"
    assert noise.is_commutated("xdut.xmixi.xbp", "mixer_i")
    assert not noise.is_commutated("xdut.xmixi.xq2", "mixer_i")
    assert noise.is_limiter("xdut.xbufq.xm6n") and not noise.is_limiter("xdut.xbufq.xm1n")


def switching_record(flo, steer):
    time = np.arange(0, 80e-9, 2e-12)
    phase = 2 * np.pi * flo * time
    p = steer(np.cos(phase))
    columns = {"gate_i_p": 1.7 + 0.4 * np.cos(phase), "gate_i_n": 1.7 - 0.4 * np.cos(phase),
               "buffer_i": 0.03 * np.cos(phase)}
    for path in ("i", "q"):
        columns.setdefault(f"gate_{path}_p", columns["gate_i_p"])
        columns.setdefault(f"gate_{path}_n", columns["gate_i_n"])
        columns.setdefault(f"buffer_{path}", columns["buffer_i"])
        columns[f"quad_{path}_1"] = 1e-3 * (1 + p) / 2
        columns[f"quad_{path}_2"] = 1e-3 * (1 - p) / 2
        columns[f"quad_{path}_3"] = 2e-3 * (1 - p) / 2
        columns[f"quad_{path}_4"] = 2e-3 * (1 + p) / 2
    return time, columns


def test_switching_of_a_square_wave():
    flo = 1.8e9
    figures = noise.switching(*switching_record(flo, np.sign), flo)["i"]
    assert figures["held_weight"] == pytest.approx(1.0, abs=0.01)
    assert abs(figures["coefficients"][1]) ** 2 == pytest.approx((2 / math.pi) ** 2, rel=1e-2)
    assert noise.aperture(figures["coefficients"][3], 3) == pytest.approx(1.0, abs=0.02)
    assert figures["slope"] == pytest.approx(0.8 * 2 * math.pi * flo, rel=1e-2)
    assert figures["input_slope"] == pytest.approx(0.03 * 2 * math.pi * flo, rel=1e-2)


def test_switching_of_a_linear_pair():
    flo = 0.6e9
    figures = noise.switching(*switching_record(flo, lambda x: x), flo)["q"]
    assert figures["held_weight"] == pytest.approx(0.5, abs=1e-3)
    assert abs(figures["coefficients"][1]) ** 2 == pytest.approx(0.25, rel=1e-3)
    assert figures["both_on_share"] == pytest.approx(1 - 2 * math.acos(0.8) / math.pi, abs=0.01)


def test_switching_needs_whole_periods():
    with pytest.raises(noise.NoiseError):
        noise.switching(*switching_record(1.81e9, np.sign), 1.81e9)


def test_table_run_without_a_result_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(noise, "OUT", tmp_path)
    commands = fake_signoff.recording(monkeypatch, 0)
    with pytest.raises(noise.NoiseError, match="failed"):
        noise.simulate(1.8e9)
    assert commands == [["signoff", "sim", "-j", "1", "--out", str(tmp_path / "tt_1.8GHz"),
                         "signoff/datasheet/noise.toml", "noise", "--corner", "tt", "--samples", "0",
                         "--at", "flo=1.8e+09"]]
