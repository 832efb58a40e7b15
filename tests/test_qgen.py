import math
import pathlib

import numpy as np
import pytest

from proquad import qgen
from proquad.record import RecordError, read_columns

CASES = pathlib.Path(__file__).parent / "cases"
PERIOD = 20e-9


def outputs(flo, error_deg=0.0, i_peak=0.3, q_peak=0.3, squash=0.0, seed=5):
    """Generator outputs on uneven time steps, Q leading I by 90 degrees plus error_deg.
    squash > 0 bends both into a softly limited shape with odd harmonics."""
    rng = np.random.default_rng(seed)
    time = np.concatenate(([0.0], np.cumsum(rng.uniform(2e-12, 6e-12, 20000))))
    time = time[time <= 50e-9]
    time = np.append(time, 50e-9)
    phase = 2 * np.pi * flo * time + 0.4

    def shape(x):
        return np.tanh(squash * x) / np.tanh(squash) if squash else x

    return time, {
        "li_d": i_peak * shape(np.cos(phase)),
        "lq_d": q_peak * shape(np.cos(phase + math.radians(90 + error_deg))),
    }


@pytest.mark.parametrize("flo", [0.6e9, 1.0e9, 1.1e9, 1.8e9])
def test_two_degrees_give_the_known_rejection(flo):
    figures = qgen.measure(*outputs(flo, error_deg=2.0), flo, PERIOD)
    assert figures["phase_irr_dbc"] == pytest.approx(-35.16, abs=0.02)
    assert figures["phase_error_deg"] == pytest.approx(2.0, abs=0.005)


def test_error_sign_follows_the_lead():
    behind = qgen.measure(*outputs(1.8e9, error_deg=-2.0), 1.8e9, PERIOD)
    assert behind["phase_error_deg"] == pytest.approx(-2.0, abs=0.005)
    assert behind["phase_irr_dbc"] == pytest.approx(-35.16, abs=0.02)


def test_twice_the_error_costs_six_db():
    figures = qgen.measure(*outputs(0.6e9, error_deg=4.0), 0.6e9, PERIOD)
    assert figures["phase_irr_dbc"] == pytest.approx(20 * math.log10(math.tan(math.radians(2.0))), abs=0.02)


@pytest.mark.parametrize("i_peak, q_peak", [(0.2, 0.35), (0.35, 0.2)])
def test_amplitude_and_harmonics_are_ignored(i_peak, q_peak):
    figures = qgen.measure(*outputs(1.1e9, 1.0, i_peak, q_peak, squash=3.0), 1.1e9, PERIOD)
    assert figures["phase_error_deg"] == pytest.approx(1.0, abs=0.005)
    assert figures["phase_irr_dbc"] == pytest.approx(20 * math.log10(math.tan(math.radians(0.5))), abs=0.02)


def test_swapped_outputs_fail_the_limit():
    time, columns = outputs(1.0e9, error_deg=2.0)
    swapped = {"li_d": columns["lq_d"], "lq_d": columns["li_d"]}
    figures = qgen.measure(time, swapped, 1.0e9, PERIOD)
    assert figures["phase_error_deg"] == pytest.approx(178.0, abs=0.01)
    assert figures["phase_irr_dbc"] > 30


def test_record_file_round_trip(tmp_path, monkeypatch, capsys):
    time, columns = outputs(1.8e9, error_deg=2.0)
    path = tmp_path / "qgen.txt"
    with open(path, "w") as handle:
        handle.write("time li_d lq_d\n")
        for row in zip(time, columns["li_d"], columns["lq_d"]):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_FLO", "1.8e9")
    assert qgen.main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["phase_irr_dbc"]) == pytest.approx(-35.16, abs=0.02)


def test_incoherent_record_fails():
    with pytest.raises(RecordError, match="not coherent"):
        qgen.measure(*outputs(1.0e9), 1.03e9, PERIOD)


def test_short_record_fails():
    time, columns = outputs(1.0e9)
    keep = time > 40e-9
    with pytest.raises(RecordError, match="shorter than one period"):
        qgen.measure(time[keep], {name: value[keep] for name, value in columns.items()}, 1.0e9, PERIOD)


def test_garbled_record_fails():
    with pytest.raises(RecordError, match="line 4"):
        read_columns(CASES / "qgen_garbled_record.txt", qgen.COLUMNS)


def test_record_of_another_bench_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    monkeypatch.setenv("SIGNOFF_FLO", "1e9")
    assert qgen.main(["--record", "garbled_record.txt"]) == 1


def test_missing_record_fails_the_command(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_FLO", "1e9")
    assert qgen.main([]) == 1
