# Row and pin convention scan tests
from pathlib import Path

import pytest

from swingport import layoutscan

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "layoutscan" / "buffer.lef"
CELLS = ("CML_BIAS", "CML_BUF_1", "CML_BUF_2")


def variant(tmp_path, old, new):
    text = CASE.read_text()
    assert old in text, f"case text {old!r} not found"
    path = tmp_path / "variant.lef"
    path.write_text(text.replace(old, new))
    return path


def faults_of(path):
    return layoutscan.scan([path])


def test_case_passes():
    print("the convention case must pass")
    assert faults_of(CASE) == []


@pytest.mark.parametrize("cell", CELLS)
def test_committed_abstracts(cell):
    print(f"scanning lef/{cell}.lef")
    assert faults_of(ROOT / "lef" / f"{cell}.lef") == []


@pytest.mark.parametrize("old, new, expected", [
    ("SIZE 2.88 BY 3.78", "SIZE 2.88 BY 3.781", "height"),
    ("SIZE 2.88 BY 3.78", "SIZE 2.881 BY 3.78", "whole number"),
    ("SITE CoreSite", "SITE OtherSite", "site"),
    ("RECT 0.14 0.2 0.34 3.58", "RECT 0.141 0.2 0.341 3.58", "VBN is not a Metal2 pin on track 0"),
    ("RECT 0.62 0.2 0.82 3.58", "RECT 0.14 0.2 0.34 3.58", "VBP is not a Metal2 pin on track 1"),
    ("RECT 0.14 0.2 0.34 3.58", "RECT 0.14 0.104 0.34 3.58", "VBN pin reaches"),
    ("RECT 0.62 0.2 0.82 3.58", "RECT 0.62 0.2 0.82 3.676", "VBP pin reaches"),
])
def test_each_limit_fails_just_past(tmp_path, old, new, expected):
    print(f"a case just past the limit must fail: {expected}")
    faults = faults_of(variant(tmp_path, old, new))
    assert any(expected in fault for fault in faults), faults


def test_limits_hold_at_the_edge(tmp_path):
    print("bias pin ends exactly 0.105 um inside the edges must pass")
    path = variant(tmp_path, "RECT 0.14 0.2 0.34 3.58", "RECT 0.14 0.105 0.34 3.675")
    assert faults_of(path) == []


def test_complement_order_matters(tmp_path):
    print("the complement left of the true pin must fail, the true pin left of it must pass")
    swapped = CASE.read_text()
    swapped = swapped.replace("RECT 1.1 0.8 1.3 2.9", "RECT @A_N@").replace("RECT 1.58 0.8 1.78 2.9", "RECT 1.1 0.8 1.3 2.9")
    swapped = swapped.replace("RECT @A_N@", "RECT 1.58 0.8 1.78 2.9")
    path = tmp_path / "swapped.lef"
    path.write_text(swapped)
    assert any("A_N is not on the track right of A" in fault for fault in faults_of(path))
    assert faults_of(CASE) == []


def test_complement_two_tracks_away_fails(tmp_path):
    print("a complement two tracks to the right must fail")
    path = variant(tmp_path, "RECT 1.58 0.8 1.78 2.9", "RECT 2.06 0.8 2.26 2.9")
    assert any("A_N is not on the track right of A" in fault for fault in faults_of(path))


def test_garbled_rect_fails(tmp_path):
    print("a garbled RECT must fail")
    with pytest.raises(layoutscan.ScanError, match="unreadable RECT"):
        faults_of(variant(tmp_path, "RECT 1 1 1.2 2 ;", "RECT 1 1 1.2 ;"))


def test_garbled_number_fails(tmp_path):
    print("a garbled number must fail")
    with pytest.raises(layoutscan.ScanError, match="not a number"):
        faults_of(variant(tmp_path, "SIZE 2.88 BY 3.78", "SIZE 2.8x8 BY 3.78"))


def test_unknown_statement_fails(tmp_path):
    print("an unknown statement must fail")
    with pytest.raises(layoutscan.ScanError, match="unexpected"):
        faults_of(variant(tmp_path, "  SYMMETRY X Y ;", "  SYMMETRY X Y ;\n  FOO BAR ;"))


def test_missing_file_fails(tmp_path):
    print("a missing file must fail")
    with pytest.raises(layoutscan.ScanError, match="cannot read"):
        faults_of(tmp_path / "none.lef")


def test_empty_file_fails(tmp_path):
    print("a file with no macro must fail")
    path = tmp_path / "empty.lef"
    path.write_text("VERSION 5.8 ;\nEND LIBRARY\n")
    with pytest.raises(layoutscan.ScanError, match="no MACRO"):
        faults_of(path)


def test_command_line_exit_codes(tmp_path, capsys):
    print("the command exits 0 on a clean file, 1 on a fault and 2 on an unreadable one")
    assert layoutscan.main([str(CASE)]) == 0
    assert layoutscan.main([str(variant(tmp_path, "SITE CoreSite", "SITE OtherSite"))]) == 1
    assert layoutscan.main([str(tmp_path / "none.lef")]) == 2
