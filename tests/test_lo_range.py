import math
import shutil
from pathlib import Path

import pytest
import sideband_cases
from sideband_cases import FLO

from proquad import lo_range
from proquad.lo_range import Point, Verdict

import fake_signoff

CASE = Path(__file__).parent / "cases" / "lo_range_run"
RUN = "spec/sideband/tt_flo_1800000000.0_lo_open_1.261"
GOOD = {"irr_dbc": -50.0, "cim3_dbc": -45.0, "usb_dbm": -8.0, "power_mw": 74.0, "lo_leakage_dbc": -55.0}


def point(corner="tt", flo=FLO, level=0, **figures):
    return Point(corner, flo, level, figures=dict(GOOD, **figures))


def holding(levels, corner="tt", flo=FLO):
    return {(corner, flo, level): point(corner, flo, level) for level in levels}


def run_folder(tmp_path):
    """The committed run at +6 dBm."""
    return sideband_cases.run_folder(CASE, RUN, tmp_path)


# level conversion

def test_lo_open_of_a_level():
    assert lo_range.lo_open(0) == pytest.approx(0.632)
    assert lo_range.lo_open(6) == pytest.approx(1.261, abs=5e-4)
    assert lo_range.lo_open(-6) == pytest.approx(0.3168, abs=5e-4)
    assert lo_range.deck_value(6) == "1.261"


# reading a run

def test_known_figures_of_a_run(tmp_path):
    figures = lo_range.collect("tt", FLO, 6, run_folder(tmp_path)).figures
    assert figures["irr_dbc"] == pytest.approx(-40.0, abs=0.05)
    # 0.2 V peak into 100 ohm is 0.2 mW
    assert figures["usb_dbm"] == pytest.approx(10 * math.log10(0.2), abs=0.05)
    assert figures["power_mw"] == pytest.approx(73.55124)


def test_run_at_another_level_fails(tmp_path):
    point = lo_range.collect("tt", FLO, 0, run_folder(tmp_path))
    assert point.figures is None
    assert "does not set lo_open=0.632" in point.failure


@pytest.mark.parametrize("edit", ["record", "power", "power twice", "schematic", "second run"])
def test_broken_run_fails(tmp_path, edit):
    folder = run_folder(tmp_path)
    log = folder / RUN / "run.log"
    if edit == "record":
        (folder / RUN / "sideband.txt").unlink()
    elif edit == "power":
        log.write_text(log.read_text().replace("power_mw", "power"))
    elif edit == "power twice":
        log.write_text(log.read_text() + "power_mw = 7.0e+01\n")
    elif edit == "schematic":
        (folder / "netlists" / "qgen.spice").write_text("* qgen schematic\n")
    else:
        shutil.copytree(folder / RUN, folder / "spec" / "sideband" / "tt_flo_6e8")
    point = lo_range.collect("tt", FLO, 6, folder)
    assert point.figures is None and point.failure


def test_command_of_a_point(tmp_path, monkeypatch):
    monkeypatch.setattr(lo_range, "OUT", tmp_path)
    commands = fake_signoff.recording(monkeypatch, 1, "SIGNOFF ERROR: a crash\n")
    point = lo_range.simulate("ss_hot", 0.6e9, -4)
    folder = tmp_path / "ss_hot_0.6GHz_-4dBm"
    assert commands == [["signoff", "sim", "-j", "1", "--out", str(folder), "signoff/proquad.toml", "sideband",
                         "--corner", "ss_hot", "--samples", "0", "--at", "flo=6e+08", "--at", "lo_open=0.39877"]]
    assert (folder / "signoff.log").read_text().startswith(" ".join(commands[0]) + "\n")
    assert point.figures is None and lo_range.judge(point).state == "failed"


def test_missing_run_fails(tmp_path):
    point = lo_range.collect("tt", FLO, 6, tmp_path / "absent")
    assert point.failure == f"{tmp_path / 'absent'} holds 0 sideband runs, not one"
    assert lo_range.judge(point).state == "failed"


# verdicts

def test_each_row_can_miss():
    assert lo_range.judge(point()).state == "holds"
    assert lo_range.judge(point(irr_dbc=-29.9)).reasons == ["irr_dbc -29.90"]
    assert lo_range.judge(point(cim3_dbc=-34.9)).state == "misses"
    assert lo_range.judge(point(usb_dbm=-10.1)).state == "misses"
    assert lo_range.judge(point(power_mw=80.1)).state == "misses"


def test_power_is_judged_at_tt_only_and_leakage_never():
    assert lo_range.judge(point("ss_hot", power_mw=95.0)).state == "holds"
    assert lo_range.judge(point(lo_leakage_dbc=-10.0)).state == "holds"


def test_failed_or_absent_point_is_never_a_pass():
    assert lo_range.judge(Point("tt", FLO, 0, failure="crash")).state == "failed"
    assert lo_range.judge(None).state == "failed"


# ranges

def test_range_that_holds_only_in_the_middle():
    points = holding(lo_range.LEVELS_DBM)
    points["tt", FLO, -6] = point(level=-6, usb_dbm=-11.0)
    points["tt", FLO, 4] = point(level=4, irr_dbc=-28.0)
    points["tt", FLO, 6] = point(level=6, irr_dbc=-25.0)
    (span,) = lo_range.corner_range(points, "tt", FLO)
    assert (span.low, span.high, span.decided) == (-4, 2, True)
    assert span.below.reasons == ["usb_dbm -11.00"]
    assert span.above.reasons == ["irr_dbc -28.00"]


def test_range_over_the_whole_sweep():
    (span,) = lo_range.corner_range(holding(lo_range.LEVELS_DBM), "tt", FLO)
    assert (span.low, span.high, span.below, span.above) == (-6, 6, None, None)
    assert span.decided


def test_failed_point_leaves_the_range_undecided():
    points = holding(lo_range.LEVELS_DBM)
    points["tt", FLO, 4] = Point("tt", FLO, 4, failure="ngspice stopped")
    low, high = lo_range.corner_range(points, "tt", FLO)
    assert (low.low, low.high, low.decided) == (-6, 2, False)
    assert (high.low, high.high, high.decided) == (6, 6, False)
    assert low.above.state == "failed"


def test_missing_point_leaves_the_range_undecided():
    points = holding([level for level in lo_range.LEVELS_DBM if level != -6])
    (span,) = lo_range.corner_range(points, "tt", FLO)
    assert (span.low, span.high, span.decided) == (-4, 6, False)
    assert span.below.reasons == ["not run"]


def test_nothing_holds():
    points = {("tt", FLO, level): point(level=level, cim3_dbc=-30.0) for level in lo_range.LEVELS_DBM}
    assert lo_range.corner_range(points, "tt", FLO) == []


def test_spans_of_made_up_verdicts():
    verdicts = {level: Verdict("holds") for level in (1, 2, 4)}
    verdicts[3] = Verdict("misses", ["cim3_dbc -34.00"])
    found = lo_range.spans(verdicts, levels=(1, 2, 3, 4, 5))
    assert [(span.low, span.high, span.decided) for span in found] == [(1, 2, True), (4, 4, False)]


# every corner and LO at once

def every_point(level_edits=None):
    points = {}
    for corner in lo_range.CORNERS:
        for flo in lo_range.FLOS:
            points.update(holding(lo_range.LEVELS_DBM, corner, flo))
    points.update(level_edits or {})
    return points


def test_one_miss_anywhere_narrows_the_overall_range():
    points = every_point({("ff_hot", 1.8e9, -6): point("ff_hot", 1.8e9, -6, usb_dbm=-10.5)})
    (span,) = lo_range.overall_range(points)
    assert (span.low, span.high, span.decided) == (-4, 6, True)
    assert span.below.reasons == ["ff_hot at 1.8 GHz: usb_dbm -10.50"]


def test_a_miss_decides_a_level_over_a_failure():
    points = every_point({
        ("ss_cold", 0.6e9, 6): Point("ss_cold", 0.6e9, 6, failure="crash"),
        ("tt", 1.8e9, 6): point("tt", 1.8e9, 6, power_mw=81.0),
    })
    assert lo_range.combine(points, 6).state == "misses"
    del points["tt", 1.8e9, 6]
    assert lo_range.combine(points, 6).state == "failed"
    (span,) = lo_range.overall_range(points)
    assert (span.low, span.high, span.decided) == (-6, 4, False)


# worst values

@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_unequal_values_in_both_orders(order):
    values = [("ss_hot", -31.0, -9.5), ("ff_cold", -45.0, -7.0)][::order]
    points = {(corner, FLO, 0): point(corner, irr_dbc=irr, usb_dbm=usb) for corner, irr, usb in values}
    by_name = {figure.name: figure for figure in lo_range.FIGURES}
    assert lo_range.worst(points, by_name["irr_dbc"], 0) == (-31.0, points["ss_hot", FLO, 0])
    assert lo_range.worst(points, by_name["usb_dbm"], 0) == (-9.5, points["ss_hot", FLO, 0])


def test_power_worst_looks_at_tt_only():
    points = {("tt", FLO, 0): point(power_mw=74.0), ("ff_cold", FLO, 0): point("ff_cold", power_mw=91.0)}
    power = next(figure for figure in lo_range.FIGURES if figure.name == "power_mw")
    assert lo_range.worst(points, power, 0)[0] == 74.0
    assert lo_range.worst(points, power, 2) == (None, None)


# table

def test_table_lists_failed_and_absent_points():
    points = every_point({("ss_hot", 0.6e9, -2): Point("ss_hot", 0.6e9, -2, failure="ngspice stopped")})
    del points["ff_cold", 1.8e9, 6]
    text = lo_range.render(points, "python3 -m proquad.lo_range", "abc1234", True)
    lines = text.splitlines()
    assert lines[0] == (".. Generated by python3 -m proquad.lo_range, from runs started at commit abc1234 "
                        "with uncommitted changes.")
    assert "schematic with the extracted quadrature generator" in lines[1]
    assert "- ss_hot at 0.6 GHz, -2 dBm: ngspice stopped" in lines
    assert "- ff_cold at 1.8 GHz, +6 dBm: not run" in lines
    assert "Every row holds" not in text
    assert "None." not in text


def test_table_of_a_clean_sweep():
    text = lo_range.render(every_point(), "python3 -m proquad.lo_range --reuse", "abc1234", False)
    assert "with no uncommitted changes" in text.splitlines()[0]
    assert "Every row holds at every corner and both LOs from -6 to +6 dBm of LO." in text
    assert text.rstrip().endswith("None.")


def test_corner_with_every_run_failed_is_undecided():
    points = every_point({("ff_hot", 0.6e9, level): Point("ff_hot", 0.6e9, level, failure="crash")
                          for level in lo_range.LEVELS_DBM})
    lines = lo_range.render(points, "python3 -m proquad.lo_range", "abc1234", False).splitlines()
    row = lines.index("   * - ff_hot", lines.index("Range"))
    assert lines[row + 1:row + 3] == ["     - 0.6", "     - undecided at 7 of 7 levels"]
    assert "Levels at which every row holds at every corner and both LOs (dBm): undecided at 7 of 7 levels." in lines
