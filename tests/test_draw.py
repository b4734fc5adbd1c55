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
def test_bias_pins_take_the_first_tracks():
    netlist = draw.Netlist("CML_BIAS", ["IREF", "VBN", "VBP", "VDD", "VSS"], [])
    assert draw.pin_tracks(netlist) == {"VBN": 0, "VBP": 1, "IREF": 2}


def test_other_pins_keep_port_order():
    netlist = draw.read_netlist(CASES / "amplifier.spice")
    assert draw.pin_tracks(netlist) == {"INP": 0, "INN": 1, "OUT": 2, "BIAS": 3}


# Track assignment
def test_net_with_one_terminal_gets_no_wire(geometry):
    routes = draw.route([terminal("A", 5, 730)], {}, geometry, WIDTH)
    found = routes["A"]
    assert (found.track, found.risers, found.vias1, found.vias2, found.metal3) == (None, {}, [], [], [])


def test_port_with_no_terminal_gets_its_pin_only(geometry):
    found = draw.route([], {"VBN": 0}, geometry, WIDTH)["VBN"]
    assert found.track is None and found.metal3 == []
    assert found.risers == {0: (geometry.edge, geometry.height - geometry.edge)}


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
    found = draw.route([terminal("A", 4, 730)], {"A": 0}, geometry, WIDTH)["A"]
    left = min(box[0] for box in found.metal3)
    print(f"Metal3 starts {left} nm from the left side")
    assert left >= geometry.edge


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
    assert tap.start == result.plan.sites - 1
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


def test_schematic_is_drawn(kit_resistors):
    schematic = Path(__file__).parent.parent / "cells" / "CML_BIAS.spice"
    netlist = draw.read_netlist(schematic, "CML_BIAS")
    result = draw.draw(netlist, resistors=kit_resistors)
    print(f"CML_BIAS: {result.width_um:.2f} um wide, pMOS row shifted {result.plan.shift} sites")
    assert set(labels(result, "Metal2")) == {"VBN", "VBP", "IREF"}


# Drawing
def shapes(result, name):
    return db.Region(result.cell.begin_shapes_rec(template.layer(result.layout, name)))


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
    assert labels(result, "Metal2") == {"INP": 240, "INN": 720, "OUT": 1200, "BIAS": 1680}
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
    assert labels(result, "Metal2") == {"VBN": 240, "VBP": 720, "IREF": 1200}
    assert all(found.track is not None or len({k for k in found.risers}) <= 1 for found in result.routes.values())
