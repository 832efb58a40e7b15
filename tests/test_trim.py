import math

import numpy as np
import pytest

from proquad import trim
from proquad.record import RecordError

FLO = 1.8e9


class Plant:
    """Leakage linear in the codes, with the DAC's own step errors where given, and a count of
    the runs that the search asks for."""

    def __init__(self, offset, slope_i, slope_q, usb=0.2, errors=None):
        self.offset = offset
        self.slope_i = slope_i
        self.slope_q = slope_q
        self.usb = usb
        self.errors = errors or {}
        self.leakage_runs = 0
        self.sideband_runs = 0

    def leakage(self, codes):
        code_i, code_q = codes
        return (self.offset + self.slope_i * (code_i + self.errors.get(("i", code_i), 0.0))
                + self.slope_q * (code_q + self.errors.get(("q", code_q), 0.0)))

    def leakage_run(self, schedule):
        self.leakage_runs += 1
        return [self.leakage(codes) for codes in schedule], self.usb, len(schedule)

    def sideband_run(self, codes):
        self.sideband_runs += 1
        return self.leakage(codes)


def test_leakage_phasor_of_a_known_tone():
    time = np.arange(0, 40e-9, 2e-12)
    signal = 1e-3 * np.cos(2 * np.pi * FLO * time + 0.4) + 0.2 * np.cos(2 * np.pi * 2 * FLO * time)
    phasor = trim.leakage_phasor(time, signal, FLO, 30e-9, 5e-9)
    assert abs(phasor) == pytest.approx(1e-3, rel=1e-3)
    assert np.angle(phasor) == pytest.approx(0.4, abs=2e-3)


def test_leakage_phasor_needs_its_window_in_the_record():
    time = np.arange(0, 32e-9, 2e-12)
    with pytest.raises(RecordError):
        trim.leakage_phasor(time, np.zeros_like(time), FLO, 30e-9, 5e-9)


def test_dbc_of_known_ratio_and_zero_usb():
    assert trim.dbc(2e-4, 0.2) == pytest.approx(-60.0)
    with pytest.raises(RecordError):
        trim.dbc(1e-4, 0.0)


def test_probes_step_away_from_the_range_end():
    assert trim.probes((0, 0)) == [(0, 0), (16, 0), (0, 16)]
    assert trim.probes((60, -60)) == [(60, -60), (44, -60), (60, -44)]


def test_newton_step_cancels_a_known_leakage():
    # the Q code moves the leakage 90 degrees from the I code, as in the modulator
    slope_i, slope_q = 1e-5 * np.exp(0.3j), 1.2e-5 * np.exp(0.3j + 1.6j)
    leakage = -(10 * slope_i - 20 * slope_q)
    delta = trim.newton_step(leakage, slope_i, slope_q)
    assert delta == pytest.approx([10.0, -20.0], abs=1e-9)


def test_newton_step_refuses_parallel_slopes():
    with pytest.raises(RecordError):
        trim.newton_step(1e-4 + 0j, 1e-5 + 1e-5j, 2e-5 + 2e-5j)


def test_codes_are_rounded_and_held_in_range():
    slope = 1e-5 + 0j
    assert trim.next_codes((0, 0), -100.4 * slope - 3.6j * slope, slope, 1j * slope) == (63, 4)
    assert trim.next_codes((0, 0), 100.4 * slope, slope, 1j * slope) == (-63, 0)


def test_search_nulls_a_linear_leakage_in_few_runs():
    # untrimmed -40 dBc of a 0.2 V wanted sideband, 0.15 mV of input a step
    slope_i = 0.2 * 0.15e-3 / 0.3 * np.exp(0.7j)
    slope_q = 0.2 * 0.15e-3 / 0.3 * np.exp(0.7j - 1.5j)
    offset = -(23.3 * slope_i - 41.8 * slope_q)
    plant = Plant(offset, slope_i, slope_q)
    result = trim.search(plant.leakage_run, plant.sideband_run)
    assert result.codes == (23, -42)
    assert result.before_dbc() == pytest.approx(20 * math.log10(abs(offset) / 0.2), abs=1e-9)
    assert result.after_dbc() < -70
    # three probe runs, then one judged run
    assert plant.leakage_runs == 1
    assert result.runs == 3 + plant.sideband_runs <= 5


def test_search_corrects_wrong_slopes_and_dac_steps():
    slope_i = 1e-5 * np.exp(0.2j)
    slope_q = 1e-5 * np.exp(0.2j + 1.57j)
    offset = -(30.2 * slope_i + 12.4 * slope_q)
    # the 16 codes of the probes read 15 percent long, so the first step lands short
    errors = {("i", 16): 2.4, ("q", 16): 2.4, ("i", 31): 0.6}
    plant = Plant(offset, slope_i, slope_q, errors=errors)
    result = trim.search(plant.leakage_run, plant.sideband_run, target_dbc=-200)
    assert result.codes == (30, 12)
    assert result.runs <= trim.RUN_LIMIT


def test_search_stops_at_the_run_limit():
    calls = []

    def leakage_run(schedule):
        return [1e-4 * (1 + codes[0]) + 1e-4j * (1 + codes[1]) for codes in schedule], 0.2, 1

    def sideband_run(codes):
        calls.append(codes)
        # a plant that keeps moving away from the model's answer
        return 1e-4 * (7 + len(calls)) + 1e-4j * (-3 - len(calls))

    result = trim.search(leakage_run, sideband_run, run_limit=4)
    assert result.runs == 4
    assert len(calls) == 3


def test_search_keeps_the_best_of_its_records_in_either_order():
    first = trim.Search(start=(0, 0), usb=0.2, trials=[((1, 2), 2e-5 + 0j), ((3, 4), 6e-5 + 0j)])
    second = trim.Search(start=(0, 0), usb=0.2, trials=[((3, 4), 6e-5 + 0j), ((1, 2), 2e-5 + 0j)])
    assert first.codes == second.codes == (1, 2)
    assert first.after_dbc() == pytest.approx(-80.0)


@pytest.mark.parametrize("bit0", [1.04, 0.96])
@pytest.mark.parametrize("fraction", [0.47, 0.53])
def test_search_stops_where_bit_0_makes_two_codes_alternate(bit0, fraction):
    # the offset sits near half a step, so Newton would swap between two neighbouring codes
    slope = 1e-5 * np.exp(0.9j)

    class Bit0(Plant):
        def leakage(self, codes):
            code_i, code_q = codes
            weight = code_i - (1 - bit0) * math.copysign(abs(code_i) % 2, code_i)
            return self.offset + self.slope_i * weight + self.slope_q * code_q

    plant = Bit0(-fraction * slope, slope, 1j * slope)
    result = trim.search(plant.leakage_run, plant.sideband_run)
    assert plant.sideband_runs <= 3
    assert result.codes in ((0, 0), (1, 0))
    assert result.after_dbc() == pytest.approx(trim.dbc(min(abs(plant.leakage((0, 0))), abs(plant.leakage((1, 0)))), 0.2))


def test_search_run_limit_below_the_records_it_needs_is_kept():
    slope = 1e-5 * np.exp(0.9j)
    plant = Plant(-(20.4 * slope + 7.2j * slope), slope * 1.3, 1j * slope * 0.8)
    result = trim.search(plant.leakage_run, plant.sideband_run, run_limit=4)
    assert result.runs == 4
    assert plant.sideband_runs == 1


def test_search_stops_at_its_target():
    slope = 1e-4 * np.exp(0.3j)
    plant = Plant(-(20.0 * slope + 10.0j * slope), slope, 1j * slope)
    # the probes read 10 percent long, so the first step lands 2 codes short in I
    plant.errors = {("i", 16): 1.6}
    stopped = trim.search(plant.leakage_run, plant.sideband_run, target_dbc=-60)
    assert stopped.runs == 4 and stopped.codes == (18, 10)
    assert stopped.after_dbc() == pytest.approx(20 * math.log10(2 * 1e-4 / 0.2), abs=1e-6)
    further = trim.search(plant.leakage_run, plant.sideband_run, target_dbc=-70)
    assert further.codes == (20, 10) and further.runs == 5
