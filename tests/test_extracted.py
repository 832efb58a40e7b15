from pathlib import Path

import pytest

from proquad import extracted

CASES = Path(__file__).parent / "cases" / "extracted"


def instances(text):
    return [line.split() for line in text.splitlines() if line[:1] == "X"]


def test_swapped_fingers_merge_with_mean_areas():
    merged = extracted.merge((CASES / "fingers.spice").read_text())
    short = [fields for fields in instances(merged) if "l=0.15" in fields]
    assert len(short) == 1
    fields = short[0]
    assert fields[1:5] == ["a", "g", "b", "vss"]
    assert "m=3" in fields and "mult=3" in fields
    # X0 has as=1.6 on b, X1 is swapped so its 0.8 on a is its drain side
    assert "ad=0.8" in fields
    assert "as=1.06667" in fields
    assert "ps=6.66667" in fields


def test_other_lengths_resistors_capacitors_kept():
    text = (CASES / "fingers.spice").read_text()
    merged = extracted.merge(text)
    assert any("l=0.25" in fields and "m=1" in fields for fields in instances(merged))
    assert "X3 a b sky130_fd_pr__cap_mim_m3_1 l=10 w=10" in merged
    assert "X4 a g vss sky130_fd_pr__res_high_po_0p35 l=20" in merged
    assert extracted.counts(text) == extracted.counts(merged) == (4, 2)


def test_swap_order_does_not_matter():
    text = (CASES / "fingers.spice").read_text()
    lines = text.splitlines()
    swapped = "\n".join(lines[:2] + [lines[3], lines[2]] + lines[4:])
    first = [fields for fields in instances(extracted.merge(text)) if "l=0.15" in fields][0]
    second = [fields for fields in instances(extracted.merge(swapped)) if "l=0.15" in fields][0]
    assert sorted(first[5:]) == sorted(second[5:])


def test_garbled_parameter_fails():
    with pytest.raises(extracted.NetlistError):
        extracted.merge((CASES / "garbled.spice").read_text())


def test_missing_file_and_no_subcircuit_fail(tmp_path):
    assert extracted.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    with pytest.raises(extracted.NetlistError):
        extracted.merge("X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=1\n")


def test_scale_suffixes():
    assert extracted.spice_number("1.27318k") == pytest.approx(1273.18)
    assert extracted.spice_number("0.58") == 0.58
    assert extracted.spice_number("2meg") == 2e6
    assert extracted.spice_number("3f") == pytest.approx(3e-15)
    with pytest.raises(ValueError):
        extracted.spice_number("1.2x")
