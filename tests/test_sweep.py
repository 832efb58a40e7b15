import json
from pathlib import Path

import numpy as np
import pytest

from proquad import runs, sweep


def test_statistics_of_known_draws():
    values = [-40.0, -35.0, -30.0, -25.0]
    stats = sweep.statistics(values)
    assert stats["worst"] == -25.0
    assert stats["mean"] == pytest.approx(-32.5)
    assert stats["three_sigma"] == pytest.approx(-32.5 + 3 * np.std(values, ddof=1))
    # -30 itself holds the -30 dBc limit
    assert stats["yield_30"] == pytest.approx(0.75)
    assert stats["yield_28"] == pytest.approx(0.75)


def test_worst_draw_in_either_order():
    assert sweep.statistics([-50.0, -29.0])["worst"] == -29.0
    assert sweep.statistics([-29.0, -50.0])["worst"] == -29.0


def test_no_draws_fail():
    with pytest.raises(sweep.SweepError):
        sweep.statistics([])


def test_band_points_cover_both_bands_with_the_edge_twice():
    calls = dict(sweep.band_points("tt"))
    assert calls[0][0] == 0.6e9 and calls[0][-1] == 1.05e9
    assert calls[1][0] == 1.05e9 and calls[1][-1] == 1.8e9
    assert len(calls[0]) + len(calls[1]) == 26


def test_folder_names_follow_signoff_sim():
    point = sweep.Point("ss_hot", 1.8e9, 1, sample=7)
    assert sweep.folder_name(point) == "ss_hot_band_1.0_flo_1800000000.0_sample_7"
    assert sweep.folder_name(sweep.Point("tt", 0.65e9, 0)) == "tt_band_0.0_flo_650000000.0"


def write_point(tmp_path, point, text):
    folder = tmp_path / "spec" / sweep.BENCH / sweep.folder_name(point)
    folder.mkdir(parents=True)
    (folder / "model.json").write_text(text)


def test_point_figures_are_read(tmp_path):
    point = sweep.Point("tt", 0.6e9, 0)
    figures = {name: -40.0 for name in sweep.FIGURES}
    write_point(tmp_path, point, json.dumps(figures))
    assert sweep.read_point(tmp_path, point)["irr_dbc"] == -40.0


@pytest.mark.parametrize("text", ["{not json", json.dumps({"irr_dbc": -40.0}),
                                  json.dumps({name: "low" for name in sweep.FIGURES})])
def test_garbled_point_fails(tmp_path, text):
    point = sweep.Point("tt", 0.6e9, 0)
    write_point(tmp_path, point, text)
    with pytest.raises(sweep.SweepError):
        sweep.read_point(tmp_path, point)


def test_missing_point_is_listed_as_failed(tmp_path):
    points = sweep.collect(tmp_path, [sweep.Point("tt", 0.6e9, 0)])
    assert points[0].figures is None and "no figures" in points[0].failure
    document = sweep.sweep_document(["signoff sim ..."], points, ("abc1234", False))
    assert "failed" in document and "at commit abc1234." in document


def test_reuse_gives_the_command_and_runs_nothing(monkeypatch):
    monkeypatch.setattr(runs.subprocess, "run", lambda *arguments, **options: pytest.fail("signoff was run"))
    command = sweep.simulate(Path("build/sweep/tt_band_0"), "tt", [0.6e9, 0.65e9, 1.05e9], 0, 0, 8, reuse=True)
    assert command == ("signoff sim -j 8 --out build/sweep/tt_band_0 signoff/datasheet/model.toml model_fit "
                       "--corner tt --samples 0 --at flo=6e+08,6.5e+08,1.05e+09 --at band=0")
