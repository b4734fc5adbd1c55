# Slice arraying and finishing
from pathlib import Path

import klayout.db as db
import pytest

from swingport import finish, rules, slicenet, template
from swingport import slice as slicerun

CASES = Path(__file__).parent / "cases" / "slicenet"
PORTS = ["A", "A_N", "Y", "Y_N", "VBN", "VBP", "VDD", "VSS"]


@pytest.fixture(scope="module")
def table():
    return rules.load()


@pytest.fixture(scope="module", params=["CML_BUF_1", "CML_BUF_2"])
def library_cell(request, tmp_path_factory):
    """A cell of the library built from its schematic and committed placement."""
    cell = request.param
    folder = tmp_path_factory.mktemp(cell)
    slicenet.build(cell, output_dir=folder)
    placements = folder / "placements"
    placements.mkdir()
    placement = slicerun.placement_path(cell)
    assert placement.exists(), f"{placement} is not committed"
    (placements / placement.name).write_text(placement.read_text())
    slicerun.run(cell, netlist_dir=folder, placements=placements)
    output, info = finish.finish(cell, slice_dir=folder, gds_dir=folder)
    print(f"{cell}: {info['width_um']} um wide, strap rows {info['rows']}")
    layout = db.Layout()
    layout.read(str(output))
    return cell, layout, info


def texts(layout, cell, name):
    found = {}
    for shape in cell.shapes(template.layer(layout, name)).each():
        if shape.is_text():
            found[shape.text.string] = shape.text.trans.disp
    return found


def pin_boxes(layout, cell, name):
    boxes = {}
    labels = texts(layout, cell, name + ".text")
    for polygon in db.Region(cell.shapes(template.layer(layout, name + ".pin"))).each():
        for net, point in labels.items():
            if polygon.inside(db.Point(point.x, point.y)):
                boxes[net] = polygon.bbox()
    return boxes


def test_width_is_whole_sites(library_cell):
    cell, layout, info = library_cell
    top = layout.cell(cell)
    boundary = db.Region(top.shapes(template.layer(layout, "Boundary"))).bbox()
    assert boundary == db.Box(0, 0, round(info["width_um"] * 1000), 3780)
    assert boundary.width() % 480 == 0


def test_bias_pins_on_first_tracks(library_cell):
    cell, layout, _ = library_cell
    pins = pin_boxes(layout, layout.cell(cell), "Metal2")
    for net, x in (("VBN", 240), ("VBP", 720)):
        box = pins[net]
        print(f"{net}: {box}")
        assert box.center().x == x
        assert box.bottom >= 105 and box.top <= 3780 - 105


def test_true_and_complement_pins_adjacent(library_cell):
    cell, layout, _ = library_cell
    pins = pin_boxes(layout, layout.cell(cell), "Metal2")
    for net in ("A", "Y"):
        left, right = pins[net].center().x, pins[net + "_N"].center().x
        assert (left - 240) % 480 == 0
        assert right - left == 480


def test_every_port_labelled(library_cell):
    cell, layout, _ = library_cell
    top = layout.cell(cell)
    labelled = set(texts(layout, top, "Metal2.text")) | set(texts(layout, top, "Metal1.text"))
    assert labelled == set(PORTS)


def test_straps_reach_every_slice(library_cell):
    cell, layout, info = library_cell
    nf = slicenet.finger_count(cell)
    via2 = db.Region(layout.cell(cell).begin_shapes_rec(template.layer(layout, "Via2")))
    for net, row in info["rows"].items():
        count = sum(1 for v in via2.each() if v.bbox().center().y == row)
        extra = 1 if net in PORTS else 0
        assert count == nf + extra, f"{net} on row {row}: {count} Via2"


def test_pin_order_puts_true_left():
    assert finish.pin_order(PORTS) == ["A", "A_N", "Y", "Y_N"]
    assert finish.pin_order(["Y_N", "A_N", "Y", "A", "VBN", "VBP", "VDD", "VSS"]) == ["Y", "Y_N", "A", "A_N"]


def with_rule(table, name, value):
    values = dict(table.values)
    values[name] = value
    return rules.Rules(values, "test table")


def test_strap_rows_near_edges(table):
    assert finish.strap_rows(table) == [210 + 420 * k for k in range(9)]
    assert finish.strap_rows(with_rule(table, "V2.c", 0.010))[0] == 210
    assert finish.strap_rows(with_rule(table, "V2.c", 0.015))[0] == 630


def test_landing_moves_end_cap_off_the_edge(table):
    assert finish.landing(1200, 210, table) == db.Box(1055, 110, 1345, 355)
    assert finish.landing(1200, 3570, table) == db.Box(1055, 3425, 1345, 3670)
    assert finish.landing(1200, 1890, table) == db.Box(1100, 1745, 1300, 2035)


def test_strap_keeps_off_the_sides(table):
    region = finish.strap([240, 4000], 1050, 4800, table)
    assert region.bbox() == db.Box(140, 905, 4145, 1195)
    inner = finish.strap([720, 4000], 1050, 4800, table)
    assert inner.bbox() == db.Box(575, 950, 4145, 1150)


def piece_with_neighbour(left_edge):
    pad = db.Polygon(db.Box(380, 1800, 580, 2000))
    metal2 = db.Region(pad) + db.Region(db.Box(left_edge, 1000, left_edge + 200, 1200))
    return finish.Slice("T", 4800, {"Metal2": metal2}, {"P": (480, 1900, pad)})


def test_run_clears_other_metal_by_m2b(table):
    rows = finish.assign_rows(piece_with_neighbour(790), ["P"], [630], table)
    assert rows["P"][0] == 630
    with pytest.raises(finish.FinishError, match="no strap row assignment"):
        finish.assign_rows(piece_with_neighbour(785), ["P"], [630], table)


def test_shortest_runs_win(table):
    rows = finish.assign_rows(piece_with_neighbour(2000), ["P"], [630, 1890, 3150], table)
    assert rows["P"][0] == 1890


def test_more_nets_than_rows_fails(table):
    pad = db.Polygon(db.Box(380, 1800, 580, 2000))
    other = db.Polygon(db.Box(1340, 1800, 1540, 2000))
    piece = finish.Slice("T", 4800, {"Metal2": db.Region(pad) + db.Region(other)},
                         {"P": (480, 1900, pad), "Q": (1440, 1900, other)})
    with pytest.raises(finish.FinishError, match=r"2 nets, 1 rows"):
        finish.assign_rows(piece, ["P", "Q"], [1890], table)


def test_missing_slice_fails(tmp_path, table):
    with pytest.raises(finish.FinishError, match="run lclayout first"):
        finish.read_slice(tmp_path / "CML_BUF_1_slice.gds", "CML_BUF_1", table)


def slice_gds(tmp_path, outline=True, label_at=(480, 830)):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("T_slice")
    if outline:
        top.shapes(layout.layer(235, 200)).insert(db.Box(0, 0, 4800, 3780))
    top.shapes(layout.layer(10, 0)).insert(db.Box(380, 730, 580, 930))
    top.shapes(layout.layer(10, 25)).insert(db.Text("A", db.Trans(db.Vector(*label_at))))
    path = tmp_path / "T_slice.gds"
    layout.write(str(path))
    return path


def test_slice_without_outline_fails(tmp_path, table):
    with pytest.raises(finish.FinishError, match="expected one slice outline"):
        finish.read_slice(slice_gds(tmp_path, outline=False), "T", table)


def test_label_off_metal_fails(tmp_path, table):
    with pytest.raises(finish.FinishError, match="label A at .* is not on exactly one Metal2 shape"):
        finish.read_slice(slice_gds(tmp_path, label_at=(2000, 2000)), "T", table)


def test_good_slice_reads(tmp_path, table):
    piece = finish.read_slice(slice_gds(tmp_path), "T", table)
    assert piece.width == 4800
    assert set(piece.pads) == {"A"}


def test_fallback_list(tmp_path, capsys):
    output = tmp_path / "fallback.txt"
    assert finish.main(["--fallback-list", str(output), "--fallback", "CML_X=it holds a resistor"]) == 0
    assert output.read_text().splitlines()[1:] == ["CML_X: it holds a resistor"]
    assert finish.main(["--fallback-list", str(output), "--fallback", "CML_X="]) == 1
    assert "needs CELL=REASON" in capsys.readouterr().err


def test_free_span_stops_m2b_short_of_metal(table):
    above = db.Region(db.Box(380, 2000, 580, 2200))
    assert finish.free_span(480, above, (1000, 1200), table) == (105, 1790)
    assert finish.free_span(480, above, (1000, 1795), table) is None
    assert finish.free_span(480, above, (1900, 2100), table) is None


def test_free_span_side_clearance(table):
    clear = db.Region(db.Box(790, 1000, 990, 1200))
    close = db.Region(db.Box(785, 1000, 985, 1200))
    assert finish.free_span(480, clear, (1000, 1200), table) == (105, 3675)
    assert finish.free_span(480, close, (1000, 1200), table) is None


def test_pins_take_adjacent_free_tracks(table):
    rows = {"A": 1050, "A_N": 1470}
    blocked = db.Region(db.Box(1100, 105, 1300, 3675))
    pins = finish.place_pins(["A", "A_N"], rows, blocked, range(2, 6), table)
    print(pins)
    assert pins["A_N"][0] == pins["A"][0] + 1
    assert 2 not in (pins["A"][0], pins["A_N"][0])
    wall = db.Region(db.Box(0, 105, 3000, 3675))
    assert finish.place_pins(["A", "A_N"], rows, wall, range(2, 6), table) is None


def test_runs_on_one_track_keep_apart(table):
    low = db.Polygon(db.Box(380, 1100, 580, 1300))
    high = db.Polygon(db.Box(380, 2480, 580, 2680))
    piece = finish.Slice("T", 4800, {"Metal2": db.Region(low) + db.Region(high)},
                         {"P": (480, 1200, low), "Q": (480, 2580, high)})
    rows = finish.assign_rows(piece, ["P", "Q"], [1050, 1890, 2310, 3150], table)
    print(rows)
    spans = sorted((run.bbox().bottom, run.bbox().top) for _, run in rows.values())
    assert spans[1][0] - spans[0][1] >= 210
    with pytest.raises(finish.FinishError, match="no strap row assignment"):
        finish.assign_rows(piece, ["P", "Q"], [1890, 2310], table)
