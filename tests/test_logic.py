import pathlib

import pytest

from proquad import logic
from proquad.logic import LogicError

CASES = pathlib.Path(__file__).parent / "cases" / "logic"


def read(name):
    return (CASES / name).read_text()


def test_summary_gives_its_counts():
    counts = logic.parse_summary(read("trim_register_tb.log"), "trim_register_tb")
    assert counts == {"frames": 2210, "checks": 357385, "failures": 0, "unknown_outputs": 0}


def test_summaries_add_up():
    summaries = {
        "trim_register_tb": logic.parse_summary(read("trim_register_tb.log"), "trim_register_tb"),
        "trim_register_reset_tb": logic.parse_summary(read("trim_register_reset_tb.log"),
                                                      "trim_register_reset_tb"),
    }
    figures = logic.combine(summaries)
    assert figures["failures"] == 2
    assert figures["checks"] == 357885
    assert figures["unknown_outputs"] == 1
    assert figures["reset_checks"] == 500


def test_truncated_output_fails():
    with pytest.raises(LogicError, match="no summary"):
        logic.parse_summary(read("truncated.log"), "trim_register_tb")


def test_garbled_summary_fails():
    with pytest.raises(LogicError, match="lacks"):
        logic.parse_summary(read("garbled.log"), "trim_register_tb")


@pytest.mark.parametrize("text, reason", [
    ("SUMMARY top=trim_register_tb checks=12 failures=x unknown_outputs=0\n", "unreadable"),
    ("SUMMARY top=trim_register_tb checks=0 failures=0 unknown_outputs=0\n", "no checks"),
    ("SUMMARY top=trim_register_tb checks=5 failures=0 failures=1 unknown_outputs=0\n", "twice"),
    ("SUMMARY top=trim_register_tb checks=5 failures=0 unknown_outputs=0\n" * 2, "2 summary lines"),
])
def test_doubtful_summary_fails(text, reason):
    with pytest.raises(LogicError, match=reason):
        logic.parse_summary(text, "trim_register_tb")


def test_summary_of_another_top_is_not_taken():
    with pytest.raises(LogicError, match="no summary"):
        logic.parse_summary(read("trim_register_reset_tb.log"), "trim_register_tb")


def test_missing_simulator_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic.shutil, "which", lambda tool: None)
    assert logic.main([]) == 1
    assert "not on the path" in capsys.readouterr().err


def test_missing_source_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "RTL", tmp_path / "nothing.sv")
    assert logic.main([]) == 1
    assert "is missing" in capsys.readouterr().err


def test_compile_error_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "RTL", CASES / "broken_register.sv")
    assert logic.main([]) == 1
    assert "exited with" in capsys.readouterr().err
