# Drawn cell generator
from pathlib import Path

import klayout.db as db
import pytest

from swingport import draw, rules, template

CASES = Path(__file__).parent / "cases" / "draw"
WIDTH = 40 * 480


@pytest.fixture(scope="module")
def geometry():
    return draw.Geometry(rules.load())


@pytest.fixture(scope="module")
def kit_resistors(tmp_path_factory):
    return draw.KitResistors(tmp_path_factory.mktemp("pcell"))


@pytest.fixture(scope="module")
def bias_cell(kit_resistors):
    schematic = Path(__file__).parent.parent / "cells" / "CML_BIAS.spice"
    return draw.draw(draw.read_netlist(schematic, "CML_BIAS"), resistors=kit_resistors)


def fewer_tracks(count):
    trimmed = draw.Geometry(rules.load())
    trimmed.tracks = trimmed.tracks[:count]
    return trimmed


def terminal(net, k, y, role="s"):
    return draw.Terminal(net, k, y, f"{net}@{k}", role)


def clear(routes, geometry):
    """No two routed nets come too near on Metal2 or Metal3."""
    nets = list(routes.values())
    return all(draw._clash(one, other, geometry) is None for one in nets for other in nets if one.net != other.net)


# Netlist reading
def test_draft_is_read():
    netlist = draw.read_netlist(CASES / "CML_BIAS_draft.spice")
    kinds = [device.kind for device in netlist.devices]
    print(f"draft: {len(kinds)} devices")
    assert netlist.name == "CML_BIAS"
    assert netlist.ports == ["IREF", "VBN", "VBP", "VDD", "VSS"]
    assert (kinds.count("nmos"), kinds.count("pmos"), kinds.count("rppd")) == (15, 7, 1)
    resistor = next(device for device in netlist.devices if device.kind == "rppd")
    assert (resistor.w, resistor.l, resistor.nets) == (500, 10000, ("VDD", "NREF", "VSS"))
    cap = next(device for device in netlist.devices if device.name == "XMC")
    assert (cap.w, cap.l, cap.count) == (500, 1000, 2)


def test_fingers_split_width(tmp_path):
    path = tmp_path / "fingers.spice"
    path.write_text(".subckt F A VDD VSS\nXN1 A A VSS VSS sg13_lv_nmos\n+ w=1u l=0.13u ng=2 m=3\n.ends F\n")
    device = draw.read_netlist(path).devices[0]
    print(f"fingers: {device.count} of {device.w} nm")
    assert (device.w, device.count) == (500, 6)


@pytest.mark.parametrize("word, value", [("0.5u", 0.5e-6), ("10e-6", 10e-6), ("2k", 2e3), ("1meg", 1e6),
                                         ("130n", 130e-9), ("3", 3.0)])
def test_spice_numbers(word, value):
    assert draw.spice_number(word) == pytest.approx(value)


def test_spice_number_refuses_words():
    with pytest.raises(ValueError, match="not a number"):
        draw.spice_number("half")


def test_param_names_are_read():
    devices = draw.read_netlist(CASES / "params.spice").devices
    print(f"params: {[(device.l, device.count) for device in devices]}")
    assert [(device.l, device.count) for device in devices] == [(1000, 3), (2000, 6)]


@pytest.mark.parametrize("case, message", [
    ("unknown_param.spice", r"unknown_param.spice:3: XN1 l: 'lgate' is neither a number nor a .param"),
    ("garbled_value.spice", r"garbled_value.spice:3: XN1 w: 'half' is neither a number nor a .param"),
    ("garbled_line.spice", r"garbled_line.spice:3: XN1 \(sg13_lv_nmos\) has 2 nodes, not 4"),
    ("unknown_model.spice", r"unknown_model.spice:3: XN1 uses model 'sg13_hv_nmos', which the drawer cannot draw"),
    ("no_ends.spice", r"\.subckt OPEN has no \.ends"),
    ("wrong_body.spice", r"XN1 has its body on B"),
    ("ideal.spice", r"ideal.spice:3: cannot draw 'R1'"),
    ("no_supply.spice", r"lacks the supply ports VSS"),
])
def test_bad_netlists_fail_clearly(case, message):
    print(f"reading {case}")
    with pytest.raises(draw.DrawError, match=message):
        draw.read_netlist(CASES / case)


def test_missing_netlist_fails_clearly(tmp_path):
    with pytest.raises(draw.DrawError, match="cannot read netlist .*absent.spice"):
        draw.read_netlist(tmp_path / "absent.spice")


def test_missing_subcircuit_fails_clearly():
    with pytest.raises(draw.DrawError, match="no .subckt CML_NONE"):
        draw.read_netlist(CASES / "amplifier.spice", "CML_NONE")


def test_too_wide_finger_fails_clearly():
    netlist = draw.read_netlist(CASES / "wide_finger.spice")
    with pytest.raises(draw.DrawError, match="w 2 um does not fit"):
        draw.draw(netlist)


# Pins
def test_bias_pins_take_the_first_tracks(geometry):
    netlist = draw.Netlist("CML_BIAS", ["IREF", "VBN", "VBP", "VDD", "VSS"], [])
    found = draw.pin_tracks(netlist)
    xs = {net: geometry.track_x(k) for net, k in found.items()}
    print(f"pin x: {xs}")
    assert found == {"VBN": 0, "VBP": 1, "IREF": 2}
    assert xs == {"VBN": 480, "VBP": 960, "IREF": 1440}
    assert all(xs[net] == round(template.pin_x(k) * 1000) for net, k in template.BIAS_PIN_TRACKS.items())


def test_drawer_grid_starts_one_track_in(geometry):
    # Track 0 of the drawer is the template's track 1, a site clear of the left edge
    assert geometry.track_x(0) == 480 and geometry.track_x(1) - geometry.track_x(0) == geometry.site == 480


def test_other_pins_keep_port_order():
    netlist = draw.read_netlist(CASES / "amplifier.spice")
    assert draw.pin_tracks(netlist) == {"INP": 0, "INN": 1, "OUT": 2, "BIAS": 3}


@pytest.mark.parametrize("ports, expected", [
    (["A_N", "B", "A", "VBN"], {"VBN": 0, "B": 1, "A": 2, "A_N": 3}),
    (["A", "VBP", "A_N"], {"VBP": 1, "A": 2, "A_N": 3}),
    (["C", "VBP", "A", "A_N"], {"VBP": 1, "C": 0, "A": 2, "A_N": 3}),
])
def test_complement_pin_sits_right_of_its_true_pin(ports, expected):
    netlist = draw.Netlist("PAIRS", ports + ["VDD", "VSS"], [])
    assert draw.pin_tracks(netlist) == expected


# Pin band and Metal3 rows
def test_metal3_rows_lie_on_the_tech_grid(geometry):
    print(f"Metal3 rows {geometry.rows} at {geometry.tracks} nm")
    assert geometry.rows == list(range(1, 9))
    assert geometry.tracks == [420 * j for j in range(1, 9)]
    assert geometry.tracks == [round(template.metal3_y(j) * 1000) for j in geometry.rows]


def test_pin_nets_keep_to_rows_two_to_seven(geometry):
    pinned = [geometry.rows[index] for index in geometry.strap_tracks(True)]
    inner = [geometry.rows[index] for index in geometry.strap_tracks(False)]
    print(f"rows for pin nets {pinned}, for inner nets {inner}")
    assert pinned == [2, 3, 4, 5, 6, 7] and inner == list(range(1, 9))


def test_pin_band_comes_from_the_template(geometry):
    assert geometry.pin_band == (430, 3350)
    assert geometry.pin_band == tuple(round(y * 1000) for y in template.PIN_BAND_UM)


@pytest.mark.parametrize("net, ys, expected", [
    # A bias pin runs the whole band
    ("VBN", [1680], (430, 3350)),
    ("VBP", [], (430, 3350)),
    # The landing of a Via2 on row 4, grown evenly to the least Metal2 area of 0.72 um
    ("IREF", [1680], (1680 - 360, 1680 + 360)),
    ("IREF", [840], (840 - 360, 840 + 360)),
    ("IREF", [2940], (2940 - 360, 2940 + 360)),
    # Beside the band's edge the pin grows on the side that has room
    ("IREF", [575], (430, 430 + 720)),
    ("IREF", [3205], (3350 - 720, 3350)),
    # Via1s on the pin track: from the lowest landing to the highest, already over the least area
    ("IREF", [1000, 1500], (1000 - 145, 1500 + 145)),
])
def test_pin_span(geometry, net, ys, expected):
    found = geometry.pin_span(net, ys)
    print(f"{net} around {ys}: {found}")
    assert found == expected
    assert found[1] - found[0] >= geometry.m2_min_length


@pytest.mark.parametrize("outside, inside", [(574, 575), (3206, 3205)])
def test_pin_span_outside_the_band_fails(geometry, outside, inside):
    print(f"a landing at {inside} nm gives {geometry.pin_span('IREF', [inside])}; one at {outside} nm must fail")
    with pytest.raises(draw.RoutingError, match="does not fit the pin band"):
        geometry.pin_span("IREF", [outside])


# Track assignment
def test_net_with_one_terminal_gets_no_wire(geometry):
    routes = draw.route([terminal("A", 5, 730)], {}, geometry, WIDTH)
    found = routes["A"]
    assert (found.track, found.risers, found.vias1, found.vias2, found.metal3) == (None, {}, [], [], [])


def test_port_with_no_terminal_gets_its_pin_only(geometry):
    found = draw.route([], {"VBN": 0}, geometry, WIDTH)["VBN"]
    assert found.track is None and found.metal3 == []
    assert found.risers == {0: geometry.pin_band}


@pytest.mark.parametrize("y", [250, 3530])
def test_pin_net_takes_no_row_outside_the_band(geometry, y):
    found = draw.route([terminal("IREF", 6, y)], {"IREF": 2}, geometry, WIDTH)["IREF"]
    low, high = found.risers[2]
    print(f"terminal at {y} nm: IREF on row {geometry.rows[found.track]}, pin {low} to {high} nm")
    assert geometry.rows[found.track] == (2 if y < 1000 else 7)
    assert geometry.pin_band[0] <= low and high <= geometry.pin_band[1]


@pytest.mark.parametrize("order", [1, -1])
def test_complement_straps_skip_a_row(order):
    terminals = [terminal("A", 3, 1300), terminal("A", 7, 1300),
                 terminal("A_N", 4, 1300), terminal("A_N", 8, 1300)][::order]
    routes = draw.route(terminals, {}, fewer_tracks(3), WIDTH)
    print(f"A on {routes['A'].track}, A_N on {routes['A_N'].track}")
    assert abs(routes["A"].track - routes["A_N"].track) == 2
    with pytest.raises(draw.RoutingError):
        draw.route(terminals, {}, fewer_tracks(2), WIDTH)


def test_unpaired_nets_may_take_next_rows():
    terminals = [terminal("A", 3, 1300), terminal("A", 7, 1300), terminal("B", 4, 1300), terminal("B", 8, 1300)]
    routes = draw.route(terminals, {}, fewer_tracks(2), WIDTH)
    assert {routes["A"].track, routes["B"].track} == {0, 1}


def test_two_terminals_on_one_metal2_track_need_no_metal3(geometry):
    found = draw.route([terminal("A", 5, 730), terminal("A", 5, 3050)], {}, geometry, WIDTH)["A"]
    assert found.track is None and found.metal3 == []
    low, high = found.risers[5]
    assert low <= 730 - geometry.m2_reach and high >= 3050 + geometry.m2_reach


@pytest.mark.parametrize("order", [1, -1])
def test_overlapping_nets_take_different_tracks(geometry, order):
    terminals = [terminal("A", 3, 730), terminal("A", 7, 730), terminal("B", 5, 730), terminal("B", 9, 730)][::order]
    routes = draw.route(terminals, {}, geometry, WIDTH)
    print(f"A on {routes['A'].track}, B on {routes['B'].track}")
    assert routes["A"].track != routes["B"].track
    assert clear(routes, geometry)


@pytest.mark.parametrize("order", [1, -1])
def test_apart_nets_share_the_cheapest_track(geometry, order):
    terminals = [terminal("A", 3, 730), terminal("A", 5, 730), terminal("B", 8, 730), terminal("B", 10, 730)][::order]
    routes = draw.route(terminals, {}, geometry, WIDTH)
    nearest = min(range(len(geometry.tracks)), key=lambda index: abs(geometry.tracks[index] - 730))
    assert routes["A"].track == routes["B"].track == nearest


def test_nets_end_to_end_on_next_tracks_do_not_share(geometry):
    # Their Metal3 ends would be 0.19 um apart, just under the 0.21 um space
    terminals = [terminal("A", 3, 730), terminal("A", 5, 730), terminal("B", 6, 730), terminal("B", 8, 730)]
    routes = draw.route(terminals, {}, geometry, WIDTH)
    gap = routes["B"].span[0] - routes["A"].span[1]
    print(f"end gap {gap} nm")
    assert gap < geometry.m3_space
    assert routes["A"].track != routes["B"].track


def test_lower_and_upper_risers_on_one_metal2_track_stay_apart(geometry):
    terminals = [terminal("A", 5, 730), terminal("A", 9, 730), terminal("B", 5, 3050), terminal("B", 9, 3050)]
    routes = draw.route(terminals, {}, geometry, WIDTH)
    lower, upper = routes["A"].risers[5], routes["B"].risers[5]
    print(f"risers on track 5: A {lower}, B {upper}")
    assert upper[0] - lower[1] >= geometry.m2_space
    assert clear(routes, geometry)


def test_metal3_at_the_cell_side_turns_its_end_cap(geometry):
    # A cell ending half a site right of the last Via2, which plan() never makes, turns the right end cap
    width = geometry.track_x(4) + 240
    found = draw.route([terminal("A", 0, 730), terminal("A", 4, 730)], {}, geometry, width)["A"]
    right = max(box[2] for box in found.metal3)
    print(f"Metal3 ends {width - right} nm from the right side")
    assert width - right >= geometry.edge and len(found.metal3) == 2


def test_strap_runs_from_its_leftmost_to_its_rightmost_via2(geometry):
    found = draw.route([terminal("A", 3, 730), terminal("A", 9, 730), terminal("A", 6, 3050)], {"A": 1},
                       geometry, WIDTH)["A"]
    xs = [geometry.track_x(k) for k, _ in found.vias2]
    assert found.span == (min(xs) - geometry.m3_reach, max(xs) + geometry.m3_reach)
    assert [box[0::2] for box in found.metal3] == [found.span]


@pytest.mark.parametrize("order", [1, -1])
def test_tracks_run_out(geometry, order):
    count = len(geometry.tracks) + 1
    terminals = [terminal(f"N{n}", k, 730) for n in range(count) for k in (2 + n, 30 + n)][::order]
    with pytest.raises(draw.RoutingError, match=f"the {count - 1} Metal3 tracks do not hold nets .* cross Metal2 track 10"):
        draw.route(terminals, {}, geometry, WIDTH)


def test_just_enough_tracks(geometry):
    count = len(geometry.tracks)
    terminals = [terminal(f"N{n}", k, 730) for n in range(count) for k in (2 + n, 30 + n)]
    routes = draw.route(terminals, {}, geometry, WIDTH)
    assert sorted(found.track for found in routes.values()) == list(range(count))
    assert clear(routes, geometry)


# Placement
@pytest.mark.parametrize("order", [1, -1])
def test_crowding_counts_the_busiest_track(order):
    terminals = [terminal("A", 3, 730), terminal("A", 7, 730), terminal("B", 5, 730), terminal("B", 9, 730),
                 terminal("C", 12, 730), terminal("C", 14, 730), terminal("VDD", 4, 1200, "g")][::order]
    found = draw.Plan(16, [], {"VBN": 0}, terminals, [], 0, [])
    # VBN's pin alone spans nothing; A and B overlap on tracks 5 to 7
    assert draw.crowding(found) == (2, 1, 4 + 4 + 2 + 16)


def test_series_devices_share_metal1():
    netlist = draw.read_netlist(CASES / "stack.spice")
    result = draw.draw(netlist)
    print(f"stack: {result.plan.sites} sites, bridges on {[one.net for one in result.plan.bridges]}")
    assert "MID" in [one.net for one in result.plan.bridges]
    assert result.routes["MID"].track is None and result.routes["MID"].risers == {}


def test_supply_gate_ties_to_its_rail():
    result = draw.draw(draw.read_netlist(CASES / "tie.spice"))
    assert [(one.net, one.role) for one in result.plan.links] == [("VDD", "g")]
    assert not any(slot.kind == "tap" for slot in result.plan.slots)


def test_covered_supply_gate_goes_through_a_tap():
    result = draw.draw(draw.read_netlist(CASES / "tie_under_pmos.spice"))
    print(f"tie under pMOS: {result.plan.sites} sites")
    assert result.plan.links == []
    tap = next(slot for slot in result.plan.slots if slot.kind == "tap")
    assert tap.start == result.plan.sites - 2
    assert result.routes["VDD"].track is not None


def test_crowded_cell_widens():
    netlist = draw.read_netlist(CASES / "crowded.spice")
    geometry = fewer_tracks(3)
    rows, first = draw.arrange(netlist, geometry, draw._rows(netlist, geometry, None))
    unshifted = draw.plan(netlist, geometry, rows, first).sites
    with pytest.raises(draw.RoutingError, match="no routing found with the pMOS row shifted by"):
        draw.find_plan(netlist, geometry, None, widest=1)
    found, routes, attempts = draw.find_plan(netlist, geometry, None)
    print(f"crowded: {unshifted} sites before, {found.sites} after {attempts} attempts")
    assert found.sites > unshifted and attempts > 1
    assert clear(routes, geometry)


def test_crowded_cell_is_narrower_with_all_tracks():
    netlist = draw.read_netlist(CASES / "crowded.spice")
    wide, _, _ = draw.find_plan(netlist, fewer_tracks(3), None)
    found, routes, _ = draw.find_plan(netlist, draw.Geometry(rules.load()), None)
    print(f"crowded: {found.sites} sites on every track, {wide.sites} on three")
    assert found.sites < wide.sites


def test_schematic_is_drawn(bias_cell):
    result = bias_cell
    print(f"CML_BIAS: {result.width_um:.2f} um wide, pMOS row shifted {result.plan.shift} sites")
    assert labels(result, "Metal2") == {"VBN": 480, "VBP": 960, "IREF": 1440}


def test_schematic_pins_keep_to_the_band(bias_cell):
    geometry = bias_cell.geometry
    pins = pin_boxes(bias_cell)
    print(f"CML_BIAS pins: {pins}")
    assert pins["VBN"][1::2] == pins["VBP"][1::2] == geometry.pin_band
    low, high = pins["IREF"][1::2]
    assert geometry.pin_band[0] <= low and high <= geometry.pin_band[1]

    # IREF is the landing of its Via2, grown to the least Metal2 area
    strap_y = geometry.tracks[bias_cell.routes["IREF"].track]
    assert geometry.pin_span("IREF", [strap_y]) == (low, high)
    assert low <= strap_y - geometry.m2_reach and high >= strap_y + geometry.m2_reach
    assert high - low == geometry.m2_min_length


def test_schematic_straps_lie_on_the_rows(bias_cell):
    geometry = bias_cell.geometry
    metal3 = shapes(bias_cell, "Metal3").merged()
    ys = sorted({box.center().y for box in (polygon.bbox() for polygon in metal3.each())})
    print(f"CML_BIAS Metal3 rows at {ys} nm")
    assert ys and all(y % 420 == 0 and y // 420 in geometry.rows for y in ys)
    for net in bias_cell.plan.pins:
        found = bias_cell.routes[net]
        assert found.track is None or geometry.rows[found.track] in range(2, 8), net


def test_schematic_keeps_metal2_off_the_edge_tracks(bias_cell):
    geometry = bias_cell.geometry
    width = bias_cell.plan.sites * geometry.site
    metal2, metal3 = shapes(bias_cell, "Metal2").merged(), shapes(bias_cell, "Metal3").merged()
    box2, box3 = metal2.bbox(), metal3.bbox()
    xs = {box.center().x for box in (polygon.bbox() for polygon in metal2.each()) if box.width() == 2 * geometry.m2_half}
    print(f"CML_BIAS {width} nm wide: Metal2 {box2}, Metal3 {box3}")
    assert box2.left >= geometry.site - geometry.m2_half and box2.right <= width - geometry.site + geometry.m2_half
    assert all(x % geometry.site == 0 and 0 < x < width for x in xs)
    for found in (box2, box3):
        assert found.left >= geometry.edge and found.right <= width - geometry.edge
        assert found.bottom >= geometry.edge and found.top <= geometry.height - geometry.edge


# Drawing
def shapes(result, name):
    return db.Region(result.cell.begin_shapes_rec(template.layer(result.layout, name)))


def pin_boxes(result):
    found = {}
    pins = shapes(result, "Metal2.pin").merged()
    for net, x in labels(result, "Metal2").items():
        box = next(polygon.bbox() for polygon in pins.each() if polygon.bbox().left < x < polygon.bbox().right)
        found[net] = (box.left, box.bottom, box.right, box.top)
    return found


def labels(result, name):
    found = {}
    iterator = result.cell.begin_shapes_rec(template.layer(result.layout, name + ".text"))
    while not iterator.at_end():
        text = iterator.shape().text
        found[text.string] = text.x
        iterator.next()
    return found


def test_amplifier_is_drawn():
    result = draw.draw(draw.read_netlist(CASES / "amplifier.spice"))
    print(f"amplifier: {result.width_um:.2f} um wide")
    assert result.plan.sites * 480 == round(result.width_um * 1000)
    gates = shapes(result, "Activ") & shapes(result, "GatPoly")
    assert gates.count() == 6
    assert labels(result, "Metal2") == {"INP": 480, "INN": 960, "OUT": 1440, "BIAS": 1920}
    assert set(labels(result, "Metal1")) == {"VDD", "VSS"}


def test_resistor_needs_a_source():
    netlist = draw.read_netlist(CASES / "CML_BIAS_draft.spice")
    with pytest.raises(draw.DrawError, match="holds an rppd"):
        draw.draw(netlist)


def test_missing_klayout_fails_clearly(tmp_path):
    resistors = draw.KitResistors(tmp_path, klayout=str(tmp_path / "no-klayout"))
    with pytest.raises(draw.DrawError, match="cannot run .*no-klayout"):
        resistors(500, 10000)


def test_kit_rppd_lies_flat(kit_resistors):
    shape = kit_resistors(500, 10000)
    print(f"rppd: heads {shape.span} nm apart, {shape.extent.width()} by {shape.extent.height()} nm")
    assert shape.span == 10000 + 560
    assert shape.extent.height() == 900
    assert (8, 2) not in shape.regions


def test_draft_is_drawn_with_kit_rppd(kit_resistors):
    netlist = draw.read_netlist(CASES / "CML_BIAS_draft.spice")
    result = draw.draw(netlist, resistors=kit_resistors)
    fingers = sum(device.count for device in netlist.devices if device.kind != "rppd")
    print(f"draft: {result.width_um:.2f} um wide after {result.attempts} attempts")
    assert (shapes(result, "Activ") & shapes(result, "GatPoly")).count() == fingers
    assert not db.Region(result.cell.begin_shapes_rec(result.layout.layer(128, 0))).is_empty()
    assert labels(result, "Metal2") == {"VBN": 480, "VBP": 960, "IREF": 1440}
    assert all(found.track is not None or len({k for k in found.risers}) <= 1 for found in result.routes.values())


@pytest.mark.parametrize("bottom, top, low, high, expected", [
    (1535, 1825, 430, 3350, (1320, 2040)),
    # Short of room above, the rest comes from below, and the other way round
    (1535, 1825, 430, 1830, (1110, 1830)),
    (1535, 1825, 1530, 3350, (1530, 2250)),
    # Just enough room in all, and 5 nm too little
    (1535, 1825, 1320, 2040, (1320, 2040)),
    (1535, 1825, 1325, 2040, None),
    # Already long enough
    (800, 1600, 430, 3350, (800, 1600)),
])
def test_grow_evenly(bottom, top, low, high, expected):
    assert draw.grow_evenly(bottom, top, 720, low, high) == expected
