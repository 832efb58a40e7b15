import pytest

from proquad import trim_bench
from proquad.model_bench import SimulationError


def test_windows_hold_whole_lo_periods():
    for flo in (0.6e9, 1.0e9, 1.8e9):
        periods = trim_bench.window_length(flo) * flo
        assert periods == pytest.approx(round(periods))
        assert trim_bench.window_length(flo) >= trim_bench.WINDOW_LEAST


def test_schedule_switches_the_codes_before_each_window():
    parameters = trim_bench.schedule_parameters([(0, 0), (16, 0), (0, -16)], 1.8e9)
    starts = trim_bench.window_starts(3, 1.8e9)
    assert parameters["code_i"] == "0" and parameters["code_i1"] == "16" and parameters["code_q2"] == "-16"
    assert float(parameters["code_t1"]) == pytest.approx(starts[1] - trim_bench.GAP, rel=1e-5)
    assert float(parameters["code_t2"]) == pytest.approx(starts[2] - trim_bench.GAP, rel=1e-5)
    # the unused step keeps the last codes and switches after the run, later than the others
    assert parameters["code_i3"] == "0" and parameters["code_q3"] == "-16"
    assert float(parameters["code_t3"]) > float(parameters["code_t2"])


def test_one_code_pair_never_switches_in_time():
    parameters = trim_bench.schedule_parameters([(5, -7)], 0.6e9)
    times = [float(parameters[f"code_t{index}"]) for index in (1, 2, 3)]
    assert times == sorted(times) and times[0] >= 1.0
    assert parameters["code_i2"] == "5" and parameters["code_q3"] == "-7"


@pytest.mark.parametrize("schedule", [[], [(0, 0)] * 5, [(64, 0)], [(0, -64)], [(1.5, 0)]])
def test_schedules_outside_the_dac_fail(schedule):
    with pytest.raises(SimulationError):
        trim_bench.schedule_parameters(schedule, 1.8e9)


def test_stop_and_temperature_edits():
    deck = "title\n.control\ntran 2p 40n 9n 8p\nwrdata x v(a)\n.endc\n.end\n"
    stopped = trim_bench.with_stop(deck, 23.5e-9)
    assert "tran 2p 2.35e-08 9n 8p" in stopped
    cold = trim_bench.with_temperature(stopped, -40.0)
    assert cold.rstrip().endswith(".temp -40\n.end")
    assert trim_bench.with_temperature(deck, None) == deck
    with pytest.raises(SimulationError):
        trim_bench.with_stop(deck.replace("tran 2p", "tran 2p 1n 0 1p\ntran 2p"), 1e-9)
    with pytest.raises(SimulationError):
        trim_bench.with_temperature("title\nr1 a 0 1k\n", 85.0)


def test_baseband_starts_after_the_last_window():
    for count in (1, 4):
        end = trim_bench.window_starts(count, 0.6e9)[-1] + trim_bench.window_length(0.6e9)
        # I starts a quarter baseband period before bb_start, at the window's end
        assert trim_bench.baseband_start(count, 0.6e9) - 0.25 / trim_bench.USB_FBB == pytest.approx(end)
