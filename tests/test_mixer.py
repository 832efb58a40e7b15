import numpy as np
import pytest

from proquad import mixer
from proquad.record import RecordError

FBB = 20e6
FLO = 1.8e9


def record(indices=(0.55, 0.55, 0.55, 0.55), margins=(0.2, 0.2, 0.2, 0.2), usb=0.15,
           gates=(0.8, 0.8), quads=(0.1, 0.1), sinks=(0.15, 0.15, 0.15, 0.15), seed=5):
    """Pair currents of 1.85 mA with a baseband swing and a 2 x LO ripple, Vds - Vdsat
    dipping to the given margin once per baseband period, an upper sideband at the
    output with its image 30 dB down, quad gates in quadrature, quad margins that are
    least at the LO zero crossings, and sink margins that dip once per baseband period."""
    rng = np.random.default_rng(seed)
    time = np.concatenate(([30e-9], 30e-9 + np.cumsum(rng.uniform(2e-12, 6e-12, 20000))))
    time = time[time <= 80e-9]
    base = 2 * np.pi * FBB * time
    lo = 2 * np.pi * FLO * time
    columns = {
        "v(out_p)": 0.65 + usb / 2 * np.cos(2 * np.pi * (FLO + FBB) * time)
        + 0.0024 * np.cos(2 * np.pi * (FLO - FBB) * time),
        "v(out_n)": 0.65 - usb / 2 * np.cos(2 * np.pi * (FLO + FBB) * time),
        "gate_i": gates[0] * np.cos(lo),
        "gate_q": gates[1] * np.sin(lo),
    }
    for pair, index, margin, sink in zip(mixer.PAIRS, indices, margins, sinks):
        columns[f"id_{pair}"] = 1.85e-3 * (1 + index * np.cos(base) + 0.05 * np.cos(2 * np.pi * 3.6e9 * time))
        columns[f"pair_{pair}"] = margin + 0.1 * (1 + np.cos(base))
        columns[f"sink_{pair}"] = sink + 0.05 * (1 - np.cos(base))
    for path, least, gate in zip(mixer.PATHS, quads, ("gate_i", "gate_q")):
        for quad in mixer.QUADS:
            columns[f"quad_{path}_{quad}"] = least + 0.3 * np.abs(columns[gate]) + 0.01 * quad
    return time, columns


def test_known_figures():
    figures = mixer.measure(*record(), FLO, FBB, 0.3)
    assert figures["mod_index"] == pytest.approx(0.55, abs=0.005)
    assert figures["sat_margin_v"] == pytest.approx(0.2, abs=0.002)
    assert figures["sink_margin_v"] == pytest.approx(0.15, abs=0.002)
    assert figures["quad_margin_v"] == pytest.approx(0.11, abs=0.002)
    assert figures["quad_swing_v"] == pytest.approx(0.8, abs=0.002)
    assert figures["compression_db"] == pytest.approx(0.0, abs=0.002)
    # 0.15 V of sideband for 0.3 V of baseband
    assert figures["conversion_gain_db"] == pytest.approx(-6.02, abs=0.02)


def test_conversion_gain_doubles_with_the_sideband():
    small = mixer.measure(*record(usb=0.1), FLO, FBB, 0.3)["conversion_gain_db"]
    large = mixer.measure(*record(usb=0.2), FLO, FBB, 0.3)["conversion_gain_db"]
    assert large - small == pytest.approx(6.02, abs=0.02)


def test_compression_is_q_over_i():
    # 0.67 dB more on Q than on I, then the reverse
    step = 10 ** (0.67 / 20)
    assert mixer.measure(*record(gates=(0.8, 0.8 * step)), FLO, FBB, 0.3)["compression_db"] == pytest.approx(0.67, abs=0.002)
    assert mixer.measure(*record(gates=(0.8 * step, 0.8)), FLO, FBB, 0.3)["compression_db"] == pytest.approx(-0.67, abs=0.002)


@pytest.mark.parametrize("gates", [(0.4, 0.8), (0.8, 0.4)])
def test_quad_swing_is_the_weaker_path(gates):
    assert mixer.measure(*record(gates=gates), FLO, FBB, 0.3)["quad_swing_v"] == pytest.approx(0.4, abs=0.002)


@pytest.mark.parametrize("indices", [(0.4, 0.6, 0.5, 0.5), (0.6, 0.4, 0.5, 0.5), (0.5, 0.5, 0.4, 0.6)])
def test_worst_index_is_the_largest(indices):
    assert mixer.measure(*record(indices=indices), FLO, FBB, 0.3)["mod_index"] == pytest.approx(0.6, abs=0.005)


@pytest.mark.parametrize("margins", [(0.3, -0.05, 0.2, 0.2), (-0.05, 0.3, 0.2, 0.2), (0.2, 0.2, 0.3, -0.05)])
def test_least_margin_is_the_smallest(margins):
    assert mixer.measure(*record(margins=margins), FLO, FBB, 0.3)["sat_margin_v"] == pytest.approx(-0.05, abs=0.002)


@pytest.mark.parametrize("sinks", [(0.2, 0.02, 0.2, 0.2), (0.02, 0.2, 0.2, 0.2), (0.2, 0.2, 0.2, 0.02)])
def test_least_sink_margin_is_the_smallest(sinks):
    assert mixer.measure(*record(sinks=sinks), FLO, FBB, 0.3)["sink_margin_v"] == pytest.approx(0.02, abs=0.002)


@pytest.mark.parametrize("quads", [(0.1, -0.03), (-0.03, 0.1)])
def test_quad_margin_is_taken_at_the_zero_crossing(quads):
    # the quad margin is 0.3 V higher at the LO crest, so only the crossing can give -0.02
    assert mixer.measure(*record(quads=quads), FLO, FBB, 0.3)["quad_margin_v"] == pytest.approx(-0.02, abs=0.002)


def test_dead_pair_fails():
    time, columns = record()
    columns["id_q_n"] = np.zeros_like(time)
    with pytest.raises(RecordError, match="no current"):
        mixer.measure(time, columns, FLO, FBB, 0.3)


def test_missing_lo_fails():
    time, columns = record()
    columns["gate_q"] = np.full_like(time, 0.5)
    with pytest.raises(RecordError, match="LO"):
        mixer.measure(time, columns, FLO, FBB, 0.3)


def test_record_without_pair_columns_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "mixer.txt").write_text("time v(out_p) v(out_n)\n0 1 1\n1e-9 1 1\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_FLO", "1.8e9")
    assert mixer.main([]) == 1
    assert "no column" in capsys.readouterr().err
