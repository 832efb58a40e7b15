import cmath
import math
import os

import numpy as np
import pytest

from proquad import fit, model_bench
from proquad.model import Modulator, Path
from proquad.record import RecordError

CASES = os.path.join(os.path.dirname(__file__), "cases")
FLO = 1.8e9
FBB = 20e6


def modulator(gain_ratio=1.0, phase_error=0.0, offsets=(0.0, 0.0), cubic=0.0, peak=1.0):
    return Modulator(Path(1.0, 30.0, offsets[0], cubic), Path(gain_ratio, 120.0 + phase_error, offsets[1], cubic), peak)


def ratio_db(tones, k):
    return 20 * math.log10(abs(tones[k]) / abs(tones[1]))


# first-order quadrature error, the specification's known answers

def test_gain_and_phase_pair_gives_minus_40():
    assert modulator(1.0116, 0.937).irr_dbc() == pytest.approx(-40.0, abs=0.05)


def test_two_degrees_alone_give_minus_35_2():
    assert modulator(1.0, 2.0).irr_dbc() == pytest.approx(-35.2, abs=0.05)


@pytest.mark.parametrize("gain_ratio, phase_error", [(1.0116, 0.937), (1.0, 2.0), (0.97, -3.0)])
def test_spectrum_agrees_with_the_closed_form(gain_ratio, phase_error):
    model = modulator(gain_ratio, phase_error)
    assert ratio_db(model.spectrum([1, -1]), -1) == pytest.approx(model.irr_dbc(), abs=0.01)


@pytest.mark.parametrize("offsets, attenuation", [
    ((0.005, 0.005), 43.0),
    ((0.0025, -0.0025), 49.0),
    ((0.0001, 0.0001), 77.0),
])
def test_offsets_give_known_lo_attenuation(offsets, attenuation):
    assert -modulator(offsets=offsets).lo_leakage_dbc() == pytest.approx(attenuation, abs=0.1)


@pytest.mark.parametrize("phase_error", [5.0, -5.0])
def test_lo_leakage_follows_the_phase_error_sign(phase_error):
    model = modulator(phase_error=phase_error, offsets=(0.01, 0.02))
    assert ratio_db(model.spectrum([0, 1]), 0) == pytest.approx(model.lo_leakage_dbc(), abs=0.01)


def test_offsets_scale_with_the_baseband_amplitude():
    assert modulator(offsets=(0.0015, 0.0015), peak=0.3).lo_leakage_dbc() == pytest.approx(-43.0, abs=0.1)


def test_cubic_gives_known_cim3():
    # x - 0.1 x^3 at 1 V: 0.025 at 3 fbb over 1 - 0.075 at fbb
    assert modulator(cubic=-0.1).cim3_dbc() == pytest.approx(20 * math.log10(0.025 / 0.925), abs=0.01)


def test_cim3_grows_40_db_a_decade_of_cubic_term():
    small = modulator(cubic=-0.001).cim3_dbc()
    large = modulator(cubic=-0.01).cim3_dbc()
    assert large - small == pytest.approx(20.0, abs=0.1)


# the fit, on records with a known answer

def chain_record(phase_error=0.7, balance_db=0.2):
    time = np.linspace(30e-9, 50e-9, 20001)
    lo = 2 * np.pi * FLO * time
    gate_q = 0.8 * 10 ** (balance_db / 20)
    return time, {
        "quad_i": 0.8 * np.cos(lo) + 0.1 * np.cos(3 * lo),
        "quad_q": gate_q * np.cos(lo + math.radians(90 + phase_error)),
        "buffer_i": 0.04 * np.cos(lo - 0.3),
        "buffer_q": 0.045 * np.cos(lo - 0.3 + math.pi / 2),
    }


def path_output(time, start, baseband, gain, cubic, lo_phase, offset, peak=0.3):
    x = peak * baseband + offset
    return gain * (x + cubic * x**3) * np.cos(2 * np.pi * FLO * (time - start) + lo_phase)


def mixer_runs(i=(0.62, -0.27, 1.1, 0.002), q=(0.60, -0.25, 1.1 + math.pi / 2 + 0.01, -0.001)):
    """Runs with the upper and the lower sideband wanted. Each path is (gain, cubic, LO phase,
    offset); I is driven by cos and Q by sin or its negative, phase 0.5 at the last period's start."""
    time = np.linspace(30e-9, 80e-9, 40001)
    start = time[-1] - 1 / FBB
    angle = 2 * np.pi * FBB * (time - start) + 0.5
    upper = path_output(time, start, np.cos(angle), *i) + path_output(time, start, np.sin(angle), *q)
    lower = path_output(time, start, np.cos(angle), *i) + path_output(time, start, -np.sin(angle), *q)
    return fit.output_tones(time, upper, FLO, FBB), fit.output_tones(time, lower, FLO, FBB)


def fitted_paths(i=(0.62, -0.27, 1.1, 0.002), q=(0.60, -0.25, 1.1 + math.pi / 2 + 0.01, -0.001), gate_i=0.4):
    tones_i, tones_q = fit.split_paths(*mixer_runs(i, q))
    gates = cmath.exp(1j * gate_i), cmath.exp(1j * (gate_i + math.pi / 2))
    return (fit.single_from_tones(tones_i, gates[0], 0.3, 0.5),
            fit.single_from_tones(tones_q, gates[1], 0.3, 0.5 - math.pi / 2))


def test_chain_returns_its_phase_error_and_balance():
    chain = fit.chain_from_record(*chain_record(), FLO, 20e-9)
    assert chain.phase_error_deg == pytest.approx(0.7, abs=1e-3)
    assert chain.balance_db == pytest.approx(0.2, abs=1e-3)
    assert 20 * math.log10(abs(chain.buffer_q) / abs(chain.buffer_i)) == pytest.approx(1.02, abs=0.01)


def test_chain_phase_error_turns_sign_with_the_lead():
    chain = fit.chain_from_record(*chain_record(phase_error=-0.7), FLO, 20e-9)
    assert chain.phase_error_deg == pytest.approx(-0.7, abs=1e-3)


def test_each_path_returns_its_gain_cubic_and_phase():
    path_i, path_q = fitted_paths(i=(0.62, -0.27, 1.1, 0.0), q=(0.60, -0.25, 1.1 + math.pi / 2 + 0.01, 0.0))
    assert path_i.gain == pytest.approx(0.62, rel=1e-3)
    assert path_q.gain == pytest.approx(0.60, rel=1e-3)
    assert path_i.cubic == pytest.approx(-0.27, rel=1e-2)
    assert path_q.cubic == pytest.approx(-0.25, rel=1e-2)
    assert path_i.lo_phase_rad == pytest.approx(1.1, abs=1e-4)
    assert path_i.mixer_phase_deg == pytest.approx(math.degrees(1.1 - 0.4), abs=1e-2)
    assert path_q.mixer_phase_deg - path_i.mixer_phase_deg == pytest.approx(math.degrees(0.01), abs=1e-2)


def test_swapped_runs_turn_the_q_path_over():
    upper, lower = mixer_runs()
    _, tones_q = fit.split_paths(upper, lower)
    _, turned = fit.split_paths(lower, upper)
    assert turned["usb"] == pytest.approx(-tones_q["usb"])


def test_baseband_branch_is_picked_by_the_source_phase():
    tones_i, _ = fit.split_paths(*mixer_runs())
    near = fit.single_from_tones(tones_i, 1.0, 0.3, 0.5 + 0.4)
    far = fit.single_from_tones(tones_i, 1.0, 0.3, 0.5 + math.pi - 0.4)
    assert near.lo_phase_rad == pytest.approx(1.1, abs=1e-3)
    assert cmath.exp(1j * (far.lo_phase_rad - 1.1)) == pytest.approx(-1.0, abs=1e-3)


def test_offsets_are_solved_on_each_paths_lo_phase():
    path_i, path_q = fitted_paths(i=(0.62, 0.0, 1.1, 0.002), q=(0.60, 0.0, 2.7, -0.001))
    assert fit.offsets(path_i, path_q) == pytest.approx((0.002, -0.001), rel=1e-3)
    assert fit.offsets(path_q, path_i) == pytest.approx((-0.001, 0.002), rel=1e-3)


def test_fitted_model_carries_chain_and_mixer_phase():
    chain = fit.chain_from_record(*chain_record(phase_error=0.7, balance_db=0.0), FLO, 20e-9)
    path_i, path_q = fitted_paths(i=(0.62, 0.0, 1.1, 0.0), q=(0.62, 0.0, 1.1 + math.pi / 2 + 0.01, 0.0))
    model = fit.modulator(chain, path_i, path_q, 0.3)
    assert model.phase_error_deg == pytest.approx(0.7 + math.degrees(0.01), abs=1e-3)
    assert model.gain_ratio == pytest.approx(1.0, abs=1e-4)


def test_the_model_rebuilds_the_runs_image():
    # with ideal gates, the model of the upper run's paths gives that run's own image rejection
    upper, lower = mixer_runs(i=(0.62, 0.0, 1.1, 0.0), q=(0.61, 0.0, 1.1 + math.pi / 2 + 0.02, 0.0))
    chain = fit.chain_from_record(*chain_record(phase_error=0.0, balance_db=0.0), FLO, 20e-9)
    path_i, path_q = fitted_paths(i=(0.62, 0.0, 1.1, 0.0), q=(0.61, 0.0, 1.1 + math.pi / 2 + 0.02, 0.0))
    model = fit.modulator(chain, path_i, path_q, 0.3)
    measured = 20 * math.log10(abs(upper["lsb"]) / abs(upper["usb"]))
    assert model.irr_dbc() == pytest.approx(measured, abs=0.05)


def test_equal_lo_phases_cannot_give_offsets():
    path_i, _ = fitted_paths()
    with pytest.raises(RecordError):
        fit.offsets(path_i, path_i)


# missing and garbled records

def test_a_silent_chain_fails():
    time, columns = chain_record()
    columns["quad_q"] = np.zeros_like(time)
    with pytest.raises(RecordError):
        fit.chain_from_record(time, columns, FLO, 20e-9)


def test_a_record_without_sidebands_fails():
    silent = {name: 0j for name in fit.TONES}
    with pytest.raises(RecordError):
        fit.single_from_tones(silent, 1.0, 0.3, 0.5)


@pytest.mark.parametrize("name", ["garbled_record.txt", "truncated_record.txt", "headerless_record.txt",
                                  "no_such_record.txt"])
def test_bad_mixer_records_fail(name):
    with pytest.raises(RecordError):
        model_bench.mixer_run(os.path.join(CASES, name), FLO, FBB)


def test_bench_needs_signoff_environment(monkeypatch):
    for name in ("DIR", "HEADER", "NETLIST", "FLO"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    with pytest.raises(SystemExit):
        model_bench.main([])


def test_compose_puts_the_corner_in_place_of_the_top_level():
    deck = model_bench.compose("mixer.sp", "/run/header.spice", "/run/cells.spice", {"flo": "6e8", "bb_q": -1})
    lines = deck.splitlines()
    assert lines.index(".include /run/header.spice") < lines.index(".include /run/cells.spice")
    assert not any("../circuits" in line for line in lines)
    assert not any(line.endswith(("bias.spice", "lo_buffer.spice", "out_buffer.spice")) for line in lines)
    assert sum(line.endswith("circuits/proquad.spice") for line in lines) == 1
    assert lines[-3:] == [".param flo=6e8", ".param bb_q=-1", ".end"]


def test_settle_moves_the_record_and_its_measures():
    deck = model_bench.compose("mixer.sp", "/run/header.spice", "/run/cells.spice", {}, settle=230e-9)
    lines = deck.splitlines()
    assert "tran 2p 2.8e-07 2.3e-07 4p" in lines


def test_largest_step_replaces_the_decks_own():
    deck = model_bench.compose("mixer.sp", "/run/header.spice", "/run/cells.spice", {}, settle=230e-9,
                               largest=8e-12)
    assert "tran 2p 2.8e-07 2.3e-07 8e-12" in deck.splitlines()
    deck = model_bench.compose("sideband.sp", "/run/header.spice", "/run/cells.spice", {}, settle=230e-9)
    assert any(line.endswith("from=2.3e-07 to=2.8e-07") for line in deck.splitlines())


def test_a_garbled_time_fails():
    with pytest.raises(model_bench.SimulationError):
        model_bench.seconds("30x")


def test_upper_sideband_power_into_the_load():
    # 1 V peak differential into 100 ohm is 5 mW, 7.0 dBm
    assert modulator(peak=1.0).usb_dbm() == pytest.approx(6.99, abs=0.01)
    assert modulator(peak=0.5).usb_dbm() == pytest.approx(6.99 - 6.02, abs=0.01)


def record_of(model, q_sign, phase=0.5):
    """The output of a model over one baseband period, I driven by cos and Q by q_sign sin."""
    time = np.linspace(30e-9, 80e-9, 40001)
    start = time[-1] - 1 / FBB
    angle = 2 * np.pi * FBB * (time - start) + phase
    envelope = (model.i.baseband(model.baseband_peak * np.cos(angle)) * np.exp(1j * math.radians(model.i.phase_deg))
                + model.q.baseband(q_sign * model.baseband_peak * np.sin(angle))
                * np.exp(1j * math.radians(model.q.phase_deg)))
    return time, np.real(envelope * np.exp(2j * np.pi * FLO * (time - start)))


def test_fit_returns_a_models_complex_cubic_and_its_cim3():
    truth = Modulator(Path(0.62, 40.0, 0.0, -0.3 + 0.2j), Path(0.61, 130.4, 0.0, -0.25 - 0.1j), 0.3)
    upper = fit.output_tones(*record_of(truth, 1), FLO, FBB)
    lower = fit.output_tones(*record_of(truth, -1), FLO, FBB)
    tones_i, tones_q = fit.split_paths(upper, lower)
    path_i = fit.single_from_tones(tones_i, cmath.exp(1j * math.radians(10.0)), 0.3, 0.5)
    path_q = fit.single_from_tones(tones_q, cmath.exp(1j * math.radians(100.0)), 0.3, 0.5 - math.pi / 2)
    assert path_i.cubic == pytest.approx(-0.3 + 0.2j, abs=1e-3)
    assert path_q.cubic == pytest.approx(-0.25 - 0.1j, abs=1e-3)
    assert path_i.gain == pytest.approx(0.62, rel=1e-4)
    assert math.degrees(path_q.lo_phase_rad - path_i.lo_phase_rad) == pytest.approx(90.4, abs=1e-3)
    measured = 20 * math.log10(abs(upper["lsb3"]) / abs(upper["usb"]))
    chain = fit.chain_from_record(*chain_record(phase_error=0.0, balance_db=0.0), FLO, 20e-9)
    assert fit.modulator(chain, path_i, path_q, 0.3).cim3_dbc() == pytest.approx(measured, abs=0.05)


@pytest.mark.parametrize("flo, fbb", [(1.8e9, 20e6), (0.6e9, 20e6), (0.65e9, 25e6), (1.05e9, 25e6), (1.1e9, 20e6)])
def test_baseband_fits_whole_periods(flo, fbb):
    assert model_bench.baseband_frequency(flo) == fbb


def test_an_lo_off_both_grids_fails():
    with pytest.raises(model_bench.SimulationError):
        model_bench.baseband_frequency(0.61e9)
