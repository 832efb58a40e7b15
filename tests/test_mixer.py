import numpy as np
import pytest

from proquad import mixer
from proquad.record import RecordError

FBB = 20e6


def record(indices=(0.55, 0.55, 0.55, 0.55), margins=(0.2, 0.2, 0.2, 0.2), seed=5):
    """Pair currents of 1.85 mA with a baseband swing and a 2 x LO ripple, and Vds - Vdsat
    dipping to the given margin once per baseband period."""
    rng = np.random.default_rng(seed)
    time = np.concatenate(([30e-9], 30e-9 + np.cumsum(rng.uniform(2e-12, 6e-12, 20000))))
    time = time[time <= 80e-9]
    base = 2 * np.pi * FBB * time
    columns = {}
    for pair, index, margin in zip(mixer.PAIRS, indices, margins):
        columns[f"id_{pair}"] = 1.85e-3 * (1 + index * np.cos(base) + 0.05 * np.cos(2 * np.pi * 3.6e9 * time))
        columns[f"vdsat_{pair}"] = np.full_like(time, 0.12)
        columns[f"vds_{pair}"] = 0.12 + margin + 0.1 * (1 + np.cos(base))
    return time, columns


def test_known_index_and_margin():
    figures = mixer.measure(*record(), FBB)
    assert figures["mod_index"] == pytest.approx(0.55, abs=0.005)
    assert figures["sat_margin_v"] == pytest.approx(0.2, abs=0.002)


@pytest.mark.parametrize("indices", [(0.4, 0.6, 0.5, 0.5), (0.6, 0.4, 0.5, 0.5), (0.5, 0.5, 0.4, 0.6)])
def test_worst_index_is_the_largest(indices):
    assert mixer.measure(*record(indices=indices), FBB)["mod_index"] == pytest.approx(0.6, abs=0.005)


@pytest.mark.parametrize("margins", [(0.3, -0.05, 0.2, 0.2), (-0.05, 0.3, 0.2, 0.2), (0.2, 0.2, 0.3, -0.05)])
def test_least_margin_is_the_smallest(margins):
    assert mixer.measure(*record(margins=margins), FBB)["sat_margin_v"] == pytest.approx(-0.05, abs=0.002)


def test_dead_pair_fails():
    time, columns = record()
    columns["id_q_n"] = np.zeros_like(time)
    with pytest.raises(RecordError, match="no current"):
        mixer.measure(time, columns, FBB)


def test_record_without_pair_columns_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "mixer.txt").write_text("time v(out_p) v(out_n)\n0 1 1\n1e-9 1 1\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert mixer.main([]) == 1
    assert "no column" in capsys.readouterr().err
