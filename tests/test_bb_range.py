import math
import shutil
from pathlib import Path

import pytest
import sideband_cases
from sideband_cases import FLO

from proquad import bb_range
from proquad.bb_range import Point

CASE = Path(__file__).parent / "cases" / "bb_range" / "run"
RUN = "spec/sideband/tt_bb_cm_1.23_flo_1800000000.0"
GOOD = {"irr_dbc": -50.0, "cim3_dbc": -42.0, "usb_dbm": -7.8, "lo_leakage_dbc": -55.0}


def point(corner="tt", flo=FLO, name="bb_cm", value=1.13, **figures):
    return Point(corner, flo, name, value, figures=dict(GOOD, **figures))


def every_point(edits=()):
    points = {job: point(*job) for job in bb_range.every_job()}
    points.update({edit.key: edit for edit in edits})
    return points


def run_folder(tmp_path):
    """The committed run at bb_cm = 1.23 V."""
    return sideband_cases.run_folder(CASE, RUN, tmp_path)


# settings

def test_swept_values():
    assert bb_range.SWEEPS["bb_cm"] == (1.03, 1.08, 1.13, 1.18, 1.23)
    assert [bb_range.deck_value(value) for value in bb_range.SWEEPS["bb_cm"]] == [
        "1.03", "1.08", "1.13", "1.18", "1.23"]
    assert bb_range.setting("bb_peak", 0.25) == "bb_peak 0.25 V (500 mV peak differential)"
    assert len(bb_range.every_job()) == 90
    assert bb_range.folder_of("ss_hot", 0.6e9, "bb_peak", 0.1) == bb_range.OUT / "ss_hot_0.6GHz_bb_peak_0.1"


# reading a run

def test_known_figures_of_a_run(tmp_path):
    point = bb_range.collect("tt", FLO, "bb_cm", 1.23, run_folder(tmp_path))
    assert point.failure is None
    assert point.figures["irr_dbc"] == pytest.approx(-40.0, abs=0.05)
    # 0.2 V peak into 100 ohm is 0.2 mW
    assert point.figures["usb_dbm"] == pytest.approx(10 * math.log10(0.2), abs=0.05)


@pytest.mark.parametrize("name, value, message", [
    ("bb_cm", 1.18, "does not set bb_cm=1.18"),
    ("bb_peak", 0.25, "does not set bb_peak=0.25"),
])
def test_deck_that_did_not_get_the_point_fails(tmp_path, name, value, message):
    point = bb_range.collect("tt", FLO, name, value, run_folder(tmp_path))
    assert point.figures is None
    assert message in point.failure


def test_deck_with_its_default_alone_fails(tmp_path):
    folder = run_folder(tmp_path)
    deck = folder / RUN / "run.sp"
    deck.write_text(deck.read_text().replace(".param bb_cm=1.23\n", ""))
    point = bb_range.collect("tt", FLO, "bb_cm", 1.23, folder)
    assert "does not set bb_cm=1.23" in point.failure


def test_run_at_another_lo_fails(tmp_path):
    point = bb_range.collect("tt", 0.6e9, "bb_cm", 1.23, run_folder(tmp_path))
    assert "does not set flo=6e+08" in point.failure


@pytest.mark.parametrize("edit", ["no record", "garbled record", "short record", "no log", "log cut short",
                                  "not measured", "signoff error", "schematic", "second run"])
def test_broken_run_fails(tmp_path, edit):
    folder = run_folder(tmp_path)
    record, log, table = folder / RUN / "sideband.txt", folder / "signoff.log", folder / "spec" / "table.md"
    if edit == "no record":
        record.unlink()
    elif edit == "garbled record":
        record.write_text("time v(out_p) v(out_n)\n0 0.65 nan\n1e-9 0.65 0.65\n")
    elif edit == "short record":
        record.write_text("\n".join(record.read_text().splitlines()[:4000]) + "\n")
    elif edit == "no log":
        log.unlink()
    elif edit == "log cut short":
        log.write_text("\n".join(log.read_text().splitlines()[:-1]) + "\n")
    elif edit == "not measured":
        table.write_text(table.read_text().replace("met on the schematic |", "not measured |", 1))
    elif edit == "signoff error":
        log.write_text(log.read_text().replace("exit status 0", "exit status 2"))
    elif edit == "schematic":
        (folder / "netlists" / "qgen.spice").write_text("* qgen schematic\n")
    else:
        shutil.copytree(folder / RUN, folder / "spec" / "sideband" / "tt_bb_cm_1.23_flo_600000000.0")
    point = bb_range.collect("tt", FLO, "bb_cm", 1.23, folder)
    assert point.figures is None and point.failure
    assert bb_range.state(point) == "failed"


def test_missing_folder_fails(tmp_path):
    point = bb_range.collect("tt", FLO, "bb_cm", 1.23, tmp_path / "absent")
    assert point.failure == f"no run folder {tmp_path / 'absent'}"


# verdicts and worst values

def test_each_limit_can_miss():
    assert bb_range.state(point()) == "holds"
    assert [figure.name for figure in bb_range.missed(point(irr_dbc=-29.9))] == ["irr_dbc"]
    assert bb_range.state(point(cim3_dbc=-34.9)) == "misses"
    assert bb_range.state(point(usb_dbm=-10.1)) == "misses"
    assert bb_range.state(point(lo_leakage_dbc=-10.0)) == "holds"


def test_failed_or_absent_point_is_never_a_pass():
    assert bb_range.state(Point("tt", FLO, "bb_cm", 1.13, failure="crash")) == "failed"
    assert bb_range.state(None) == "failed"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_unequal_values_in_both_orders(order):
    values = [("ss_hot", -31.0, -40.0, -9.5), ("ff_cold", -45.0, -36.0, -7.0)][::order]
    points = {(corner, FLO, "bb_peak", 0.2): point(corner, FLO, "bb_peak", 0.2, irr_dbc=irr, cim3_dbc=cim3, usb_dbm=usb)
              for corner, irr, cim3, usb in values}
    by_name = {figure.name: figure for figure in bb_range.FIGURES}
    ss_hot, ff_cold = points["ss_hot", FLO, "bb_peak", 0.2], points["ff_cold", FLO, "bb_peak", 0.2]
    assert bb_range.worst(points, by_name["irr_dbc"], "bb_peak", 0.2) == (-31.0, ss_hot)
    assert bb_range.worst(points, by_name["cim3_dbc"], "bb_peak", 0.2) == (-36.0, ff_cold)
    assert bb_range.worst(points, by_name["usb_dbm"], "bb_peak", 0.2) == (-9.5, ss_hot)
    assert bb_range.worst(points, by_name["irr_dbc"], "bb_peak", 0.25) == (None, None)


def test_worst_leaves_failed_points_out():
    points = {("tt", FLO, "bb_cm", 1.03): point(value=1.03, irr_dbc=-35.0),
              ("ss_hot", FLO, "bb_cm", 1.03): Point("ss_hot", FLO, "bb_cm", 1.03, failure="crash")}
    irr = bb_range.FIGURES[0]
    assert bb_range.worst(points, irr, "bb_cm", 1.03)[0] == -35.0


# table

def test_table_of_known_figures():
    points = every_point([
        point("ss_hot", 1.8e9, "bb_peak", 0.1, usb_dbm=-11.25),
        point("ff_cold", 0.6e9, "bb_peak", 0.25, cim3_dbc=-33.5),
        Point("ss_cold", 0.6e9, "bb_cm", 1.23, failure="ngspice stopped"),
    ])
    del points["tt", 1.8e9, "bb_cm", 1.03]
    text = bb_range.render(points, "python3 -m proquad.bb_range", "abc1234", True)
    lines = text.splitlines()
    assert lines[0] == (".. Generated by python3 -m proquad.bb_range, from runs started at commit abc1234 "
                        "with uncommitted changes.")

    missed = lines[lines.index("Missed points"):lines.index("Failed points")]
    assert [line for line in missed if line.startswith("- ")] == [
        "- ss_hot at 1.8 GHz, bb_peak 0.1 V (200 mV peak differential): ``usb_dbm`` -11.25 dBm, at least -10 dBm",
        "- ff_cold at 0.6 GHz, bb_peak 0.25 V (500 mV peak differential): ``cim3_dbc`` -33.50 dBc, at most -35 dBc",
    ]
    failed = lines[lines.index("Failed points"):]
    assert [line for line in failed if line.startswith("- ")] == [
        "- tt at 1.8 GHz, bb_cm 1.03 V: not run",
        "- ss_cold at 0.6 GHz, bb_cm 1.23 V: ngspice stopped",
    ]
    assert "     - **-11.25**" in lines and "     - **-33.50**" in lines

    # the summary counts a failed or absent run as failed, never as holding
    row = lines.index("   * - bb_cm 1.23 V")
    assert lines[row + 1:row + 4] == ["     - 9", "     - 0", "     - 1"]
    row = lines.index("   * - bb_peak 0.1 V (200 mV peak differential)")
    assert lines[row + 1:row + 4] == ["     - 9", "     - 1", "     - 0"]
    assert lines[row + 6] == "     - -11.25 (ss_hot at 1.8 GHz)"


def test_table_of_a_clean_run():
    text = bb_range.render(every_point(), "python3 -m proquad.bb_range --reuse", "abc1234", False)
    lines = text.splitlines()
    assert "with no uncommitted changes" in lines[0]
    assert lines[lines.index("Missed points") + 3] == "None."
    assert text.rstrip().endswith("None.")
