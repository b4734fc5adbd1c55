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


def gds_case(tmp_path, vbn=(0.14, 0.2, 0.34, 3.58), extra=(), width=2.88, name="CML_CASE"):
    import klayout.db as db
    from swingport import template

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    template.draw(layout, cell, width)
    template.pin(layout, cell, "Metal2", vbn, "VBN")
    template.pin(layout, cell, "Metal2", (0.62, 0.2, 0.82, 3.58), "VBP")
    template.pin(layout, cell, "Metal2", (1.1, 0.8, 1.3, 2.9), "A")
    template.pin(layout, cell, "Metal2", (1.58, 0.8, 1.78, 2.9), "A_N")
    for layer_name, box_um in extra:
        cell.shapes(template.layer(layout, layer_name)).insert(template.box(layout, *box_um))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def test_gds_case_passes(tmp_path):
    print("a layout that follows the conventions must pass")
    assert layoutscan.scan([gds_case(tmp_path)]) == []


@pytest.mark.parametrize("cell", CELLS)
def test_built_layouts(cell):
    print(f"scanning build/gds/{cell}.gds")
    assert layoutscan.scan([ROOT / "build" / "gds" / f"{cell}.gds"]) == []


def test_gds_bias_track_on_rail_fails(tmp_path):
    print("a VBN track run into the VDD rail through a Via1 must fail")
    path = gds_case(tmp_path, extra=(("Metal2", (0.14, 3.58, 0.34, 3.875)), ("Via1", (0.145, 3.685, 0.335, 3.875))))
    faults = layoutscan.scan([path])
    assert any("VBN track's Metal2 has a Via1 on a rail" in fault for fault in faults), faults
    assert any("VBN track's Metal2 reaches within" in fault for fault in faults), faults


def test_gds_bias_track_end_just_past_limit_fails(tmp_path):
    print("a VBN track whose Metal2 ends 0.104 um from the bottom edge must fail, 0.105 um must pass")
    assert layoutscan.scan([gds_case(tmp_path, extra=(("Metal2", (0.14, 0.105, 0.34, 0.2)),))]) == []
    faults = layoutscan.scan([gds_case(tmp_path, extra=(("Metal2", (0.14, 0.104, 0.34, 0.2)),))])
    assert any("VBN track's Metal2 reaches within" in fault for fault in faults), faults


def test_gds_bias_pin_off_track_fails(tmp_path):
    print("a VBN pin 1 nm off its track must fail")
    faults = layoutscan.scan([gds_case(tmp_path, vbn=(0.141, 0.2, 0.341, 3.58))])
    assert any("VBN is not a Metal2 pin on track 0" in fault for fault in faults), faults


def test_gds_width_off_site_fails(tmp_path):
    print("a boundary that is not a whole number of sites must fail")
    import klayout.db as db
    from swingport import template
    path = gds_case(tmp_path)
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell("CML_CASE")
    boundary = template.layer(layout, "Boundary")
    cell.shapes(boundary).clear()
    cell.shapes(boundary).insert(template.box(layout, 0, 0, 2.885, 3.78))
    layout.write(str(path))
    faults = layoutscan.scan([path])
    assert any("whole number" in fault for fault in faults), faults


def test_gds_missing_cell_fails(tmp_path):
    print("a layout without the cell its file names must fail")
    path = gds_case(tmp_path, name="CML_OTHER")
    renamed = tmp_path / "CML_CASE.gds"
    path.rename(renamed)
    with pytest.raises(layoutscan.ScanError, match="no cell CML_CASE"):
        layoutscan.scan([renamed])


def test_gds_garbled_file_fails(tmp_path):
    print("a garbled layout file must fail")
    path = tmp_path / "CML_CASE.gds"
    path.write_bytes(b"not a stream file")
    with pytest.raises(layoutscan.ScanError, match="cannot read"):
        layoutscan.scan([path])


def test_gds_missing_file_fails(tmp_path):
    print("a missing layout file must fail")
    with pytest.raises(layoutscan.ScanError, match="cannot read"):
        layoutscan.scan([tmp_path / "CML_CASE.gds"])
