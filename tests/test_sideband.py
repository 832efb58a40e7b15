import math
import pathlib

import numpy as np
import pytest

from proquad import sideband
from proquad.sideband import RecordError, measure, read_record

CASES = pathlib.Path(__file__).parent / "cases"
FBB = 20e6


def synthetic(flo, tones, settle=30e-9, record=50e-9, seed=7):
    """Differential output with the given peak amplitudes, on uneven time steps."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(2e-12, 6e-12, size=int((settle + record) / 3e-12) + 100)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= settle + record]
    time = np.append(time, settle + record)
    signal = np.zeros_like(time)
    frequencies = {"usb": flo + FBB, "lsb": flo - FBB, "lo": flo, "cim3": flo - 3 * FBB}
    for name, (amplitude, phase) in tones.items():
        signal += amplitude * np.cos(2 * np.pi * frequencies[name] * time + phase)
    return time, signal


def write_record(path, time, signal, common=1.1):
    with open(path, "w") as handle:
        handle.write("time v(out_p) v(out_n)\n")
        for t, v in zip(time, signal):
            handle.write(f"{t:.9e} {common + v / 2:.9e} {common - v / 2:.9e}\n")


TONES = {
    "usb": (0.2, 0.3),
    "lsb": (0.2 * 10 ** (-35 / 20), 1.1),
    "lo": (0.2 * 10 ** (-40 / 20), -0.4),
    "cim3": (0.2 * 10 ** (-45 / 20), 2.0),
}


@pytest.mark.parametrize("flo", [0.6e9, 1.0e9, 1.1e9, 1.8e9])
def test_known_sideband_figures(flo):
    figures = measure(*synthetic(flo, TONES), flo, FBB)
    assert figures["irr_dbc"] == pytest.approx(-35.0, abs=0.1)
    assert figures["lo_leakage_dbc"] == pytest.approx(-40.0, abs=0.1)
    assert figures["cim3_dbc"] == pytest.approx(-45.0, abs=0.1)
    # 0.2 V peak into 100 ohm is 0.2 mW
    assert figures["usb_dbm"] == pytest.approx(10 * math.log10(0.2), abs=0.05)


def test_swapped_sidebands_flip_the_sign():
    swapped = dict(TONES, usb=TONES["lsb"], lsb=TONES["usb"])
    figures = measure(*synthetic(1.8e9, swapped), 1.8e9, FBB)
    assert figures["irr_dbc"] == pytest.approx(35.0, abs=0.1)


def test_record_file_round_trip(tmp_path):
    path = tmp_path / "sideband.txt"
    write_record(path, *synthetic(1.0e9, TONES))
    time, signal = read_record(path)
    figures = measure(time, signal, 1.0e9, FBB)
    assert figures["irr_dbc"] == pytest.approx(-35.0, abs=0.1)


def test_command_prints_figures(tmp_path, monkeypatch, capsys):
    write_record(tmp_path / "sideband.txt", *synthetic(1.1e9, TONES))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_FLO", "1.1e9")
    assert sideband.main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["irr_dbc"]) == pytest.approx(-35.0, abs=0.1)
    assert set(printed) == {"irr_dbc", "lo_leakage_dbc", "cim3_dbc", "usb_dbm"}


@pytest.mark.parametrize("case", ["garbled_record.txt", "truncated_record.txt", "headerless_record.txt"])
def test_bad_record_fails(case):
    with pytest.raises(RecordError):
        time, signal = read_record(CASES / case)
        measure(time, signal, 1.0e9, FBB)


def test_bad_record_fails_the_command(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    monkeypatch.setenv("SIGNOFF_FLO", "1.0e9")
    assert sideband.main(["--record", "garbled_record.txt"]) == 1
    assert "line 4" in capsys.readouterr().err


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError, match="cannot read"):
        read_record(tmp_path / "absent.txt")


def test_short_record_fails():
    time, signal = synthetic(1.0e9, TONES, settle=0.0, record=30e-9)
    with pytest.raises(RecordError, match="shorter than one period"):
        measure(time, signal, 1.0e9, FBB)


def test_incoherent_lo_fails():
    time, signal = synthetic(1.0e9, TONES)
    with pytest.raises(RecordError, match="not coherent"):
        measure(time, signal, 1.013e9, FBB)


def test_missing_lo_frequency_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_FLO", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        sideband.main([])
