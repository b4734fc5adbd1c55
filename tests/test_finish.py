# Slice arraying and finishing
from pathlib import Path

import klayout.db as db
import pytest

from swingport import draw, finish, rules, slicenet, template
from swingport import slice as slicerun

CASES = Path(__file__).parent / "cases" / "slicenet"
PORTS = ["A", "A_N", "Y", "Y_N", "VBN", "VBP", "VDD", "VSS"]
BIAS = {"VBN": 1, "VBP": 2}


@pytest.fixture(scope="module")
def table():
    return rules.load()


@pytest.fixture(scope="module")
def kit(tmp_path_factory):
    return draw.KitResistors(tmp_path_factory.mktemp("pcell"))


@pytest.fixture(scope="module", params=["CML_BUF_1", "CML_BUF_2"])
def library_cell(request, tmp_path_factory, kit):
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
    output, info = finish.finish(cell, slice_dir=folder, gds_dir=folder, kit=kit)
    print(f"{cell}: {info['width_um']} um wide, strap rows {info['rows']}")
    layout = db.Layout()
    layout.read(str(output))
    info["slice_gds"] = folder / f"{cell}_slice.gds"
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
    for net, x in (("VBN", 480), ("VBP", 960)):
        box = pins[net]
        print(f"{net}: {box}")
        assert box.center().x == x
        assert (box.bottom, box.top) == (430, 3350)


def test_signal_pins_short_and_in_the_band(library_cell):
    cell, layout, info = library_cell
    pins = pin_boxes(layout, layout.cell(cell), "Metal2")
    for net in ("A", "A_N", "Y", "Y_N"):
        box = pins[net]
        print(f"{net}: {box}, strap row {info['rows'][net]}")
        assert box.bottom >= 430 and box.top <= 3350
        assert box.bottom <= info["rows"][net] - 145 and box.top >= info["rows"][net] + 145
        assert box.width() * box.height() >= 144000
        assert box.height() <= 730


def test_straps_on_the_metal3_grid_and_pairs_apart(library_cell):
    _, _, info = library_cell
    rows = info["rows"]
    assert all(row % 420 == 0 and 420 <= row <= 3360 for row in rows.values())
    for net in ("A", "A_N", "Y", "Y_N", "VBN", "VBP"):
        assert 840 <= rows[net] <= 2940
    for net in ("A", "Y"):
        assert abs(rows[net] - rows[net + "_N"]) > 420


def test_loads_stacked_right_of_the_slices_with_outputs_inwards(library_cell):
    _, _, info = library_cell
    loads = list(info["loads"].values())
    slices_right = max(x for x, _ in info["slices"]) + 4.98
    assert {load["output"] for load in loads} == {"Y", "Y_N"}
    assert loads[0]["x_um"] == loads[1]["x_um"] and loads[0]["output_x_um"] == loads[1]["output_x_um"]
    assert slices_right < loads[0]["output_x_um"] < loads[0]["x_um"] + 1.0


def test_true_and_complement_pins_adjacent(library_cell):
    cell, layout, _ = library_cell
    pins = pin_boxes(layout, layout.cell(cell), "Metal2")
    for net in ("A", "Y"):
        left, right = pins[net].center().x, pins[net + "_N"].center().x
        assert left % 480 == 0 and left >= 3 * 480
        assert right - left == 480


def test_every_port_labelled(library_cell):
    cell, layout, _ = library_cell
    top = layout.cell(cell)
    labelled = set(texts(layout, top, "Metal2.text")) | set(texts(layout, top, "Metal1.text"))
    assert labelled == set(PORTS)


def test_straps_reach_every_slice(library_cell, table):
    cell, layout, info = library_cell
    piece = finish.read_slice(info["slice_gds"], cell, table)
    via2 = db.Region(layout.cell(cell).begin_shapes_rec(template.layer(layout, "Via2"))).merged()
    centres = {(v.bbox().center().x, v.bbox().center().y) for v in via2.each()}
    for net, row in info["rows"].items():
        local = piece.pads[net.upper()][0]
        expected = {round(x * 1000) + (piece.width - local if mirrored else local) for x, mirrored in info["slices"]}
        if net in BIAS:
            expected.add(480 * BIAS[net])
        elif net in info["pin_tracks"]:
            expected.add(480 * info["pin_tracks"][net])
        expected |= {round(load["output_x_um"] * 1000) for load in info["loads"].values() if load["output"] == net}
        found = {x for x, y in centres if y == row}
        print(f"{net} on row {row}: Via2 at {sorted(found)}")
        assert found == expected


def test_slices_alternate_and_share_end_columns(library_cell):
    cell, _, info = library_cell
    slices = info["slices"]
    print(f"{cell}: slices at {slices}")
    assert len(slices) == slicenet.finger_count(cell)
    assert all(a[1] != b[1] for a, b in zip(slices, slices[1:]))
    assert info["shared_ends"] == {False: True, True: True}
    steps = {round((b[0] - a[0]) * 1000) for a, b in zip(slices, slices[1:])}
    assert steps == {4980 - 830}


def test_pin_order_puts_true_left():
    assert finish.pin_order(PORTS) == ["A", "A_N", "Y", "Y_N"]
    assert finish.pin_order(["Y_N", "A_N", "Y", "A", "VBN", "VBP", "VDD", "VSS"]) == ["Y", "Y_N", "A", "A_N"]


def with_rule(table, name, value):
    values = dict(table.values)
    values[name] = value
    return rules.Rules(values, "test table")


def test_strap_rows_on_the_metal3_grid(table):
    assert finish.strap_rows(table) == [420 * j for j in range(1, 9)]
    assert finish.pin_rows(table) == [420 * j for j in range(2, 8)]
    # Row 2 keeps its landing at 0.43 um up to an end cap of 0.315 um
    assert finish.pin_rows(with_rule(table, "V2.c1", 0.315))[0] == 840
    assert finish.pin_rows(with_rule(table, "V2.c1", 0.320))[0] == 1260
    assert finish.strap_rows(with_rule(table, "V2.c1", 0.220))[0] == 420
    assert finish.strap_rows(with_rule(table, "V2.c1", 0.225))[0] == 840


def test_partner_names_the_other_member():
    assert finish.partner("A") == "A_N" and finish.partner("A_N") == "A"
    assert finish.partner("Y_N") == "Y" and finish.partner("VBN") == "VBN_N"


def test_pair_straps_stay_off_adjacent_rows(table):
    pads = {"A": db.Box(380, 1800, 580, 2000), "A_N": db.Box(1340, 1800, 1540, 2000)}
    piece = finish.Slice("T", 4800, {"Metal2": db.Region(list(pads.values()))},
                         {net: (box.center().x, box.center().y, db.Polygon(box)) for net, box in pads.items()})
    rows = finish.assign_rows(piece, ["A", "A_N"], [1680, 2100, 2520], table)
    assert {rows["A"][0], rows["A_N"][0]} == {1680, 2520}
    with pytest.raises(finish.FinishError, match="no strap row assignment"):
        finish.assign_rows(piece, ["A", "A_N"], [1680, 2100], table)


def test_landing_moves_end_cap_off_the_edge(table):
    assert finish.landing(1200, 210, table) == db.Box(1055, 110, 1345, 355)
    assert finish.landing(1200, 3570, table) == db.Box(1055, 3425, 1345, 3670)
    assert finish.landing(1200, 1890, table) == db.Box(1100, 1745, 1300, 2035)
    assert finish.landing(1200, 420, table) == db.Box(1100, 275, 1300, 565)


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


def test_free_span_keeps_to_given_bounds(table):
    assert finish.free_span(480, db.Region(), (1000, 1200), table, (430, 3350)) == (430, 3350)
    assert finish.free_span(480, db.Region(), (400, 1200), table, (430, 3350)) is None


def test_pins_take_adjacent_free_tracks(table):
    rows = {"A": 1260, "A_N": 2100}
    blocked = db.Region(db.Box(1340, 105, 1540, 3675))
    pins = finish.place_pins(["A", "A_N"], rows, blocked, range(3, 8), {}, table)
    print(pins)
    assert pins["A_N"][0] == pins["A"][0] + 1
    assert 3 not in (pins["A"][0], pins["A_N"][0])
    wall = db.Region(db.Box(0, 105, 4000, 3675))
    assert finish.place_pins(["A", "A_N"], rows, wall, range(3, 8), {}, table) is None


def test_pins_keep_their_straps_short(table):
    # A strap running from 3.0 to 3.5 um takes the pins at 3.36 and 3.84 um, not the leftmost free pair
    rows = {"A": 1260, "A_N": 2100}
    spans = {"A": (3000, 3500), "A_N": (3000, 3500)}
    pins = finish.place_pins(["A", "A_N"], rows, db.Region(), range(3, 12), spans, table)
    assert (pins["A"][0], pins["A_N"][0]) == (6, 7)
    spans = {"A": (3000, 3900), "A_N": (4400, 4500)}
    pins = finish.place_pins(["A", "A_N"], rows, db.Region(), range(3, 12), spans, table)
    assert (pins["A"][0], pins["A_N"][0]) == (8, 9)


def test_pin_span_is_the_landing_grown_to_the_area_rule(table):
    # A landing is 290 nm; the area rule needs 720 nm at 200 nm wide, grown evenly
    assert finish.pin_span(1440, 1680, db.Region(), table) == (1320, 2040)
    above = db.Region(db.Box(1340, 2040 + 210, 1540, 3000))
    assert finish.pin_span(1440, 1680, above, table) == (1320, 2040)
    closer = db.Region(db.Box(1340, 2035 + 210, 1540, 3000))
    assert finish.pin_span(1440, 1680, closer, table) == (1315, 2035)

    # The band stops a pin at 0.43 um
    assert finish.pin_span(1440, 840, db.Region(), table) == (480, 1200)
    boxed = db.Region([db.Box(1340, 1195 + 210, 1540, 3000)])
    assert finish.pin_span(1440, 840, boxed, table) == (475, 1195)
    walled = db.Region([db.Box(1340, 1145 + 210, 1540, 3000)])
    assert finish.pin_span(1440, 840, walled, table) is None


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


def test_keep_is_half_the_spacing(table):
    assert finish.keep(table, "Activ") == 105
    assert finish.keep(table, "Metal1") == 90
    assert finish.keep(table, "Via1") == 110
    assert finish.keep(with_rule(table, "M2.b", 0.215), "Metal2") == 110


def unit_with(*boxes, layer="Metal1"):
    return {layer: db.Region([db.Box(*box) for box in boxes]).merged()}


def test_shared_column_needs_mirror_closed_shapes(table):
    # Right end column of a 4980 nm slice at 4565 nm
    assert finish.shares_end(unit_with((4430, 500, 4700, 800)), 4980, 4565, table)
    assert not finish.shares_end(unit_with((4435, 500, 4700, 800)), 4980, 4565, table)
    # Left end column at 415 nm, crossing towards the outside
    assert finish.shares_end(unit_with((130, 500, 700, 800)), 4980, 415, table)
    assert not finish.shares_end(unit_with((130, 500, 695, 800)), 4980, 415, table)


def test_shared_column_keeps_other_shapes_away(table):
    # A shape 90 nm short of the column meets its mirror image at M1.b
    pad = (4415, 500, 4715, 800)
    assert finish.shares_end(unit_with(pad, (4000, 1000, 4475, 1300)), 4980, 4565, table)
    assert not finish.shares_end(unit_with(pad, (4000, 1000, 4480, 1300)), 4980, 4565, table)
    assert finish.shares_end(unit_with((4000, 1000, 4460, 1300), layer="Metal2"), 4980, 4565, table)
    assert not finish.shares_end(unit_with((4000, 1000, 4465, 1300), layer="Metal2"), 4980, 4565, table)
    assert finish.shares_end(unit_with((505, 1000, 900, 1300)), 4980, 415, table)
    assert not finish.shares_end(unit_with((500, 1000, 900, 1300)), 4980, 415, table)


def test_shared_column_refuses_a_notch(table):
    # A pad on the column with an arm on its top that ends short of the column;
    # the arm and its mirror image face each other across a notch
    pad = (4415, 500, 4715, 800)
    assert finish.shares_end(unit_with(pad, (4000, 800, 4475, 1000)), 4980, 4565, table)
    assert not finish.shares_end(unit_with(pad, (4000, 800, 4480, 1000)), 4980, 4565, table)


def test_slices_overlap_only_where_they_share(table):
    shared = unit_with((4430, 500, 4700, 800), (130, 500, 700, 800))
    placed, ends = finish.place_slices(shared, 4980, 3, False, 830, 300, table)
    assert ends == {False: True, True: True}
    assert placed == [(300, False), (4450, True), (8600, False)]
    right_open = unit_with((4435, 500, 4700, 800), (130, 500, 700, 800))
    placed, ends = finish.place_slices(right_open, 4980, 3, False, 830, 300, table)
    assert ends == {False: False, True: True}
    assert placed == [(300, False), (5280, True), (9430, False)]
    placed, _ = finish.place_slices(right_open, 4980, 3, True, 830, 300, table)
    assert placed == [(300, True), (4450, False), (9430, True)]


def test_first_slice_clears_the_bias_tracks(table):
    unit = unit_with((0, 1000, 400, 1200), layer="Metal2")
    bias = db.Region([db.Box(140, 105, 340, 3675), db.Box(620, 105, 820, 3675)])
    assert finish.first_offset(unit, bias, table) == 820 + 210
    assert finish.first_offset(unit, bias.moved(5, 0), table) == 820 + 210 + 5
    above = unit_with((0, 3675 + 210, 400, 4100), layer="Metal2")
    assert finish.first_offset(above, bias, table) == 105
    assert finish.first_offset({"Metal2": above["Metal2"].moved(0, -5)}, bias, table) == 820 + 210
    assert finish.first_offset(above, bias, table, origin=22080) == 22080 + 105


def test_excluded_rows_are_left_out(table):
    piece = piece_with_neighbour(2000)
    everything = finish.row_assignments(piece, ["P"], [630, 1890, 3150], table)
    assert [a["P"][0] for a in everything] == [1890, 3150, 630]
    reversed_rows = finish.row_assignments(piece, ["P"], [3150, 1890, 630], table)
    assert [a["P"][0] for a in reversed_rows] == [1890, 3150, 630]
    fewer = finish.row_assignments(piece, ["P"], [630, 1890, 3150], table, excluded={"P": {1890}})
    assert [a["P"][0] for a in fewer] == [3150, 630]
    with pytest.raises(finish.FinishError, match="no strap row assignment"):
        finish.row_assignments(piece, ["P"], [1890], table, excluded={"P": {1890}})


def test_slice_rails_are_left_to_the_template(tmp_path, table):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("T_slice")
    top.shapes(layout.layer(235, 200)).insert(db.Box(0, 0, 4980, 3780))
    top.shapes(layout.layer(8, 0)).insert(db.Box(0, -220, 4980, 220))
    top.shapes(layout.layer(8, 0)).insert(db.Box(4485, 220, 4645, 480))
    top.shapes(layout.layer(10, 0)).insert(db.Box(380, 730, 580, 930))
    top.shapes(layout.layer(10, 25)).insert(db.Text("A", db.Trans(db.Vector(480, 830))))
    path = tmp_path / "T_slice.gds"
    layout.write(str(path))
    piece = finish.read_slice(path, "T", table)
    assert [str(p.bbox()) for p in piece.shapes["Metal1"].each()] == ["(4485,220;4645,480)"]


def test_slice_off_the_gate_pitch_fails(tmp_path, table):
    with pytest.raises(finish.FinishError, match="not a whole number of 830 nm gate pitches"):
        finish.build("T", 2, slice_gds(tmp_path), ["A", "A_N", "VBN", "VBP", "VDD", "VSS"], table, 830)


def test_best_plan_is_narrowest_then_shortest_in_either_order():
    wide = {"width": 10080, "strap_length": 100, "name": "wide"}
    narrow = {"width": 9600, "strap_length": 900, "name": "narrow"}
    assert finish.best_plan([wide, narrow])["name"] == "narrow"
    assert finish.best_plan([narrow, wide])["name"] == "narrow"
    short = {"width": 9600, "strap_length": 800, "name": "short"}
    assert finish.best_plan([narrow, short])["name"] == "short"
    assert finish.best_plan([short, narrow])["name"] == "short"
    twin = {"width": 9600, "strap_length": 800, "name": "twin"}
    assert finish.best_plan([short, twin])["name"] == "short"


# Load resistors
POLY_RES = (128, 0)
RAIL_VDD = db.Box(0, 3560, 10 ** 6, 4000)


def test_load_resistors_are_drawn(library_cell):
    cell, layout, info = library_cell
    top = layout.cell(cell)
    _, _, resistors = slicenet.read_cell(finish.CELLS / f"{cell}.spice", cell)
    bodies = sorted((p.bbox() for p in db.Region(top.begin_shapes_rec(layout.layer(*POLY_RES))).each()),
                    key=lambda box: box.left)
    print(f"{cell}: resistor bodies {[str(b) for b in bodies]}, loads {info['loads']}")
    assert [(b.width(), b.height()) for b in bodies] == [(round(r.l_um * 1000), round(r.w_um * 1000))
                                                       for r in resistors]
    assert {name: load["l_um"] for name, load in info["loads"].items()} == {r.name: r.l_um for r in resistors}

    # The bodies lie one above the other right of the slices, the lower in the resistor band
    width = round(info["width_um"] * 1000)
    slices_right = max(round(x * 1000) for x, _ in info["slices"]) + 4980
    lower, upper = sorted(bodies, key=lambda box: box.bottom)
    assert 490 <= lower.bottom and lower.top <= 1450
    assert upper.bottom - lower.top >= 420 + 2 * 200 and upper.top < 3390
    for body in bodies:
        assert slices_right < body.left and body.right < width
    assert (lower.left, lower.right) == (upper.left, upper.right)


def test_pmos_implant_and_well_cleared_over_the_loads(library_cell):
    cell, layout, info = library_cell
    top = layout.cell(cell)
    region = lambda name: db.Region(top.begin_shapes_rec(template.layer(layout, name))).merged()
    bodies = db.Region(top.begin_shapes_rec(layout.layer(*POLY_RES)))
    upper = max(bodies.each(), key=lambda polygon: polygon.bbox().bottom).bbox()
    assert (region("NWell") & db.Region(upper)).is_empty()
    well = region("NWell") & db.Region(db.Box(upper.left, 0, upper.right, 5000))
    assert well.bbox().bottom == 3390 and well.bbox().top == 4170


def test_load_ends_reach_rail_and_strap(library_cell):
    cell, layout, info = library_cell
    top = layout.cell(cell)
    region = lambda name: db.Region(top.begin_shapes_rec(template.layer(layout, name))).merged()
    metal1, metal2, via1, via2 = region("Metal1"), region("Metal2"), region("Via1"), region("Via2")
    rail = db.Region(RAIL_VDD)
    bodies = [p.bbox() for p in db.Region(top.begin_shapes_rec(layout.layer(*POLY_RES))).each()]
    outputs = []
    for body in bodies:
        y = body.center().y
        heads = [db.Box(body.left - 290, y - 10, body.left - 270, y + 10),
                 db.Box(body.right + 270, y - 10, body.right + 290, y + 10)]
        pieces = [metal1.interacting(db.Region(head)) for head in heads]
        on_rail = [not piece.interacting(rail).is_empty() for piece in pieces]
        print(f"body at y {y}: heads on the VDD rail {on_rail}")
        assert on_rail == [False, True]

        # Follow the output end through Via1, Metal2 and Via2 to the one strap row it reaches
        end = pieces[0]
        run = metal2.interacting(via1.interacting(end))
        rows = {v.bbox().center().y for v in via2.interacting(run).each()}
        owners = [net for net, row in info["rows"].items() if row in rows and net in ("Y", "Y_N")]
        assert len(rows) == 1 and len(owners) == 1
        outputs.append(owners[0])
    assert sorted(outputs) == ["Y", "Y_N"]


def fake_kit(w, l):
    heads = [db.Box(-150, -230, 150, 230), db.Box(l + 410, -230, l + 710, 230)]
    return draw.ResistorShape({(8, 0): db.Region(heads), (14, 0): db.Region(db.Box(-330, -430, l + 890, 430))})


def resistor(name, plus="VDD", minus="Y", bulk="VSS", l_um=16.1, bends=0):
    return slicenet.Resistor(name, "rppd", plus, minus, bulk, 0.5, l_um, bends)


def test_loads_face_the_slices(table):
    geometry = draw.Geometry(table)
    lanes = finish.load_sides("T", [resistor("XRY"), resistor("XRYN", minus="Y_N")], {"Y", "Y_N"})
    assert lanes["lower"][1] == "Y" and lanes["upper"][1] == "Y_N"
    lower = finish.load_slot(*lanes["lower"], 40, geometry, fake_kit)
    upper = finish.load_slot(*lanes["upper"], 40, geometry, fake_kit)
    print([(load.output, load.supply_track, load.output_track, load.slot.start) for load in (lower, upper)])
    for load in (lower, upper):
        assert load.output_track < load.supply_track
        assert load.slot.start == 40

    # The slot of a 16.1 um body: heads on tracks 1 and 36 of the slot, 38 sites in all,
    # counted from half a site left of the slot's first track
    assert (lower.output_track - 40, lower.supply_track - 40, lower.slot.sites) == (1, 36, 38)
    assert finish.slot_end(lower.slot, geometry) == geometry.track_x(40) - 240 + 38 * 480


def test_lanes_clear_each_other_and_the_tie_well(table):
    geometry = draw.Geometry(table)
    shape = fake_kit(500, 16100)
    lanes = finish.lane_y(geometry, shape, table)
    height = shape.extent.height()
    assert lanes["lower"] == 970
    assert lanes["upper"] - lanes["lower"] - height == 420
    assert lanes["upper"] - lanes["lower"] - height == max(table.nm(r) for r in ("pSD.b", "EXTB.b", "EXTB.c", "Sal.b"))
    assert finish.nwell_floor(table) == 3630 - 240
    assert finish.lane_y(geometry, shape, with_rule(table, "Sal.b", 0.5))["upper"] == lanes["upper"] + 80


@pytest.mark.parametrize("item, message", [
    (resistor("XR", plus="Y", minus="Y_N"), "XR joins Y and Y_N over VSS"),
    (resistor("XR", minus="VDD"), "XR joins VDD and VDD"),
    (resistor("XR", bulk="VDD"), "XR joins VDD and Y over VDD"),
    (resistor("XR", minus="TAIL2"), "XR ends on TAIL2, which has no strap"),
    (resistor("XR", l_um=16.1234), "off the 5 nm grid"),
])
def test_bad_load_fails(table, item, message):
    with pytest.raises((finish.FinishError, draw.DrawError), match=message):
        finish.load_sides("T", [item, resistor("XRN", minus="Y_N")], {"Y", "Y_N"})


def test_bent_load_fails(table):
    lanes = finish.load_sides("T", [resistor("XR", bends=1), resistor("XRN", minus="Y_N")], {"Y", "Y_N"})
    with pytest.raises(draw.DrawError, match="bent rppd"):
        finish.load_slot(*lanes["lower"], 0, draw.Geometry(table), fake_kit)


def test_two_loads_on_one_output_fail(table):
    with pytest.raises(finish.FinishError, match="XRA and XRB both load the true output"):
        finish.load_sides("T", [resistor("XRA"), resistor("XRB")], {"Y"})


def test_a_single_load_fails(table):
    with pytest.raises(finish.FinishError, match="loads come in pairs"):
        finish.load_sides("T", [resistor("XRA")], {"Y"})


def test_load_resistors_are_listed_as_drawn():
    assert any(line.startswith("the load rppd resistors") for line in finish.DRAWN_BY_KLAYOUT)


def test_missing_kit_fails_and_writes_nothing(library_cell, tmp_path, monkeypatch, capsys):
    cell, _, info = library_cell
    monkeypatch.delenv("PDK_ROOT", raising=False)
    folder = info["slice_gds"].parent
    code = finish.main([cell, "--slice-dir", str(folder), "--gds-dir", str(tmp_path / "gds"),
                        "--pcell-dir", str(tmp_path / "pcell")])
    error = capsys.readouterr().err
    print(error)
    assert code == 1
    assert "PDK_ROOT is not set" in error
    assert not (tmp_path / "gds" / f"{cell}.gds").exists()
