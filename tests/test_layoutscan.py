# Row and pin convention scan tests
from pathlib import Path

import pytest

from swingport import layoutscan, lef, template

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "layoutscan" / "buffer.lef"
CELLS = ("CML_BIAS", "CML_BUF_1", "CML_BUF_2")


def variant(tmp_path, old, new, *more):
    text = CASE.read_text()
    pairs = [(old, new)] + list(zip(more[::2], more[1::2]))
    for before, after in pairs:
        assert text.count(before) == 1, f"case text {before!r} not found once"
        text = text.replace(before, after)
    path = tmp_path / "variant.lef"
    path.write_text(text)
    return path


def faults_of(path):
    return layoutscan.scan([path])


def test_case_passes():
    print("the convention case must pass")
    assert faults_of(CASE) == []


def test_limits_come_from_the_template():
    assert template.BIAS_PIN_TRACKS == {"VBN": 1, "VBP": 2}
    assert template.PIN_BAND_UM == (0.43, 3.35) and template.METAL2_PITCH_UM == 0.48


@pytest.mark.parametrize("cell", CELLS)
def test_committed_abstracts(cell):
    print(f"scanning lef/{cell}.lef")
    assert faults_of(ROOT / "lef" / f"{cell}.lef") == []


VBN = "RECT 0.38 0.43 0.58 3.35"
VBP = "RECT 0.86 0.43 1.06 3.35"
A = "RECT 1.34 0.8 1.54 2.9"
A_N = "RECT 1.82 0.8 2.02 2.9"
OBS2 = "RECT 2.3 0.8 2.5 2.9"


@pytest.mark.parametrize("old, new, expected", [
    ("SIZE 2.88 BY 3.78", "SIZE 2.88 BY 3.781", "height"),
    ("SIZE 2.88 BY 3.78", "SIZE 2.881 BY 3.78", "whole number"),
    ("SITE CoreSite", "SITE OtherSite", "site"),
    # Tracks
    (VBN, "RECT 0.381 0.43 0.581 3.35", "VBN is not a Metal2 pin on track 1"),
    (VBN, "RECT 0.381 0.43 0.581 3.35", "VBN has Metal2 at x 0.481 um, off the 0.48 um tracks"),
    (VBP, VBN, "VBP is not a Metal2 pin on track 2"),
    (A, "RECT 1.341 0.8 1.541 2.9", "A has Metal2 at x 1.441 um, off the 0.48 um tracks"),
    (A, "RECT -0.1 0.8 0.1 2.9", "A has Metal2 on track 0, at or past the cell's left edge"),
    (A_N, "RECT 2.78 0.8 2.98 2.9", "A_N has Metal2 on track 6, at or past the cell's right edge"),
    # Pin band
    (VBN, "RECT 0.38 0.425 0.58 3.35", "VBN pin reaches outside the pin band"),
    (VBP, "RECT 0.86 0.43 1.06 3.355", "VBP pin reaches outside the pin band"),
    (A, "RECT 1.34 0.425 1.54 2.9", "A pin reaches outside the pin band"),
    ("RECT 0.335 2 2.2 2.2", "RECT 0.335 3.2 2.2 3.4", "VBN pin reaches outside the pin band 0.43 to 3.35 um (Metal3"),
    (VBN, "RECT 0.38 0.435 0.58 3.35", "VBN does not run the pin band"),
    (VBP, "RECT 0.86 0.43 1.06 3.345", "VBP does not run the pin band"),
    # Obstructions beside pins
    (OBS2, "RECT 2.02 0.8 2.22 2.9", "OBS on Metal2 at 2.02 0.8 2.22 2.9 touches pin A_N"),
    (OBS2, "RECT 1.9 0.3 2.1 0.8", "OBS on Metal2 at 1.9 0.3 2.1 0.8 touches pin A_N"),
    (OBS2, "RECT 2.02 2.9 2.22 3.1", "touches pin A_N"),
    (OBS2, "RECT 1.5 1 1.7 1.2", "touches pin A"),
    ("RECT 2.3 2.42 2.6 2.62", "RECT 2.2 2.2 2.6 2.62", "OBS on Metal3 at 2.2 2.2 2.6 2.62 touches pin VBN"),
    # A strap's remainder must carry on the pin's strap exactly, not widen or overlap it
    ("RECT 2.3 2.42 2.6 2.62", "RECT 2.2 2 2.6 2.205", "OBS on Metal3 at 2.2 2 2.6 2.205 touches pin VBN"),
    ("RECT 2.3 2.42 2.6 2.62", "RECT 2.195 2 2.6 2.2", "OBS on Metal3 at 2.195 2 2.6 2.2 touches pin VBN"),
])
def test_each_limit_fails_just_past(tmp_path, old, new, expected):
    print(f"a case just past the limit must fail: {expected}")
    faults = faults_of(variant(tmp_path, old, new))
    assert any(expected in fault for fault in faults), faults


@pytest.mark.parametrize("old, new", [
    (A, "RECT 1.34 0.43 1.54 3.35"),
    (OBS2, "RECT 2.025 0.8 2.225 2.9"),
    (OBS2, "RECT 1.545 0.8 1.815 2.9"),
    ("RECT 2.3 2.42 2.6 2.62", "RECT 2.2 2.205 2.6 2.62"),
    # The strap of VBN carried on past its reach as an obstruction
    ("RECT 2.3 2.42 2.6 2.62", "RECT 2.2 2 2.6 2.2"),
    # A Metal1 obstruction under a Metal2 pin and one against a rail
    ("RECT 1 1 1.2 2", "RECT 1.3 1 1.6 2"),
    ("RECT 1 1 1.2 2", "RECT 1 0.22 1.2 2"),
])
def test_limits_hold_at_the_edge(tmp_path, old, new):
    print(f"{new} is inside the limits and must pass")
    assert faults_of(variant(tmp_path, old, new)) == []


def test_pins_on_the_last_inner_track_pass(tmp_path):
    print("A and A_N on tracks 4 and 5 of a six-site cell must pass")
    path = variant(tmp_path, A, "RECT 1.82 1 2.02 2.9", A_N, "RECT 2.3 1 2.5 2.9", OBS2, "RECT 1.34 0.8 1.54 2.9")
    assert faults_of(path) == []


def test_complement_order_matters(tmp_path):
    print("the complement left of the true pin must fail, the true pin left of it must pass")
    swapped = CASE.read_text().replace(A, "RECT @A_N@").replace(A_N, A).replace("RECT @A_N@", A_N)
    path = tmp_path / "swapped.lef"
    path.write_text(swapped)
    assert any("A_N is not on the track right of A" in fault for fault in faults_of(path))
    assert faults_of(CASE) == []


def test_complement_two_tracks_away_fails(tmp_path):
    print("a complement two tracks to the right must fail")
    path = variant(tmp_path, A_N, "RECT 2.3 0.8 2.5 2.9")
    assert any("A_N is not on the track right of A" in fault for fault in faults_of(path))


def test_signal_pin_without_metal2_fails(tmp_path):
    print("a signal pin with only Metal3 must fail")
    path = variant(tmp_path, "      LAYER Metal2 ;\n        " + A, "      LAYER Metal3 ;\n        " + A)
    assert any("A has no Metal2 pin" in fault for fault in faults_of(path))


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


def test_missing_size_fails(tmp_path):
    print("a macro with no SIZE must fail")
    with pytest.raises(layoutscan.ScanError, match="has no SIZE"):
        faults_of(variant(tmp_path, "  SIZE 2.88 BY 3.78 ;\n", ""))


def test_command_line_exit_codes(tmp_path, capsys):
    print("the command exits 0 on a clean file, 1 on a fault and 2 on an unreadable one")
    assert layoutscan.main([str(CASE)]) == 0
    assert layoutscan.main([str(variant(tmp_path, "SITE CoreSite", "SITE OtherSite"))]) == 1
    assert layoutscan.main([str(tmp_path / "none.lef")]) == 2


def gds_case(tmp_path, vbn=(0.38, 0.43, 0.58, 3.35), a=(1.34, 0.8, 1.54, 2.9), extra=(), width=2.88, name="CML_CASE"):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    template.draw(layout, cell, width)
    template.pin(layout, cell, "Metal2", vbn, "VBN")
    template.pin(layout, cell, "Metal2", (0.86, 0.43, 1.06, 3.35), "VBP")
    template.pin(layout, cell, "Metal2", a, "A")
    template.pin(layout, cell, "Metal2", (1.82, 0.8, 2.02, 2.9), "A_N")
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


def test_built_bias_abstract(tmp_path):
    print("the abstract written from build/gds/CML_BIAS.gds must pass")
    path = tmp_path / "CML_BIAS.lef"
    lef.write(ROOT / "build" / "gds" / "CML_BIAS.gds", "CML_BIAS", path, ROOT / "cells" / "CML_BIAS.spice")
    assert faults_of(path) == []


def test_gds_bias_track_on_rail_fails(tmp_path):
    print("a VBN track run into the VDD rail through a Via1 must fail")
    path = gds_case(tmp_path, extra=(("Metal2", (0.38, 3.35, 0.58, 3.875)), ("Via1", (0.385, 3.685, 0.575, 3.875))))
    faults = layoutscan.scan([path])
    assert any("the VBN track's Metal2 has a Via1 on a rail" in fault for fault in faults), faults
    assert any("the VBN track's Metal2 reaches outside the pin band" in fault for fault in faults), faults


@pytest.mark.parametrize("net", ["VBN", "A"])
def test_gds_track_end_just_past_the_band_fails(tmp_path, net):
    print(f"Metal2 joined to {net} that ends at 0.425 um must fail, at 0.43 um must pass")
    x = {"VBN": 0.38, "A": 1.34}[net]
    assert layoutscan.scan([gds_case(tmp_path, extra=(("Metal2", (x, 0.43, x + 0.2, 0.9)),))]) == []
    faults = layoutscan.scan([gds_case(tmp_path, extra=(("Metal2", (x, 0.425, x + 0.2, 0.9)),))])
    assert any(f"the {net} track's Metal2 reaches outside the pin band" in fault for fault in faults), faults


def test_gds_bias_pin_off_track_fails(tmp_path):
    print("a VBN pin 1 nm off its track must fail")
    faults = layoutscan.scan([gds_case(tmp_path, vbn=(0.381, 0.43, 0.581, 3.35))])
    assert any("VBN is not a Metal2 pin on track 1" in fault for fault in faults), faults


def test_gds_pin_on_the_edge_track_fails(tmp_path):
    print("a pin on the track at the cell's right edge must fail")
    faults = layoutscan.scan([gds_case(tmp_path, a=(1.82, 0.8, 2.02, 2.9), width=1.92)])
    assert any("A has Metal2 on track 4, at or past the cell's right edge" in fault for fault in faults), faults


def test_gds_width_off_site_fails(tmp_path):
    print("a boundary that is not a whole number of sites must fail")
    import klayout.db as db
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
