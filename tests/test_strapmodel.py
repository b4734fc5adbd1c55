# Strap model tests
from pathlib import Path

import klayout.db as db
import pytest

from swingport import draw, rules, strapmodel, template

CASES = Path(__file__).parent / "cases" / "wiring"

# Round figures for the budget formula, in fF and fF/um
MODEL = {
    ("metal3_fill_bank", "per_um"): 0.4, ("metal3_fill_bank", "end"): 0.01,
    ("metal3_fill", "per_um"): 0.07, ("metal3_fill", "end"): 0.005,
    ("metal3_bare_pair", "per_um"): 0.24, ("metal3_bare", "per_um"): 0.065,
    ("metal2_pair", "per_um"): 0.2, ("metal2_pair", "end"): 0.007,
    ("metal2_pin", "per_um"): 0.073, ("via2_landing", "lump"): 0.06,
}


@pytest.fixture(scope="module")
def table():
    return rules.load()


# Reading Magic's netlists

def test_capacitances_of_a_strap_pair_over_fill():
    caps = strapmodel.Capacitances(strapmodel.read_capacitors((CASES / "magic_pair.spice").read_text(), "pair"),
                                   ["a", "b", "c"], "pair")
    print(f"a {caps.total('a'):.3f} fF, b {caps.total('b'):.3f} fF, coupling {caps.between('a', 'b'):.3f} fF")
    assert caps.total("a") == pytest.approx(2.21 + 0.02 + 0.03 + 0.40)
    assert caps.total("b") == pytest.approx(2.21 + 0.01 + 0.41)
    assert caps.between("b", "a") == pytest.approx(2.21)
    assert caps.to_fill("a") == pytest.approx(0.05)
    assert caps.to_fill("b") == pytest.approx(0.01)


@pytest.mark.parametrize("name", ["magic_garbled.spice", "magic_resistor.spice"])
def test_an_unreadable_magic_netlist_fails(name):
    print(f"{name} must be refused")
    with pytest.raises(strapmodel.ModelError):
        strapmodel.read_capacitors((CASES / name).read_text(), name)


def test_a_node_that_is_neither_drawn_nor_the_substrate_fails():
    capacitors = strapmodel.read_capacitors((CASES / "magic_stray.spice").read_text(), "stray")
    print("two undrawn nodes, sub and other, must be refused")
    with pytest.raises(strapmodel.ModelError):
        strapmodel.Capacitances(capacitors, ["a", "b"], "stray")


def test_an_empty_magic_netlist_fails():
    print("a netlist with no capacitor must be refused")
    with pytest.raises(strapmodel.ModelError):
        strapmodel.read_capacitors("* nothing\n.end\n", "empty")


# Fitting

def test_line_fit_recovers_per_um_and_end():
    lengths = (10.0, 20.0, 40.0)
    values = [0.07 * length + 2 * 0.006 for length in lengths]
    per_um, end, check = strapmodel.fit("line", lengths, values)
    print(f"{per_um:.4f} fF/um, {end:.4f} fF per end")
    assert per_um == pytest.approx(0.07) and end == pytest.approx(0.006) and check == pytest.approx(0.07)


def test_a_line_whose_long_lengths_differ_fails():
    lengths = (10.0, 20.0, 40.0)
    values = [0.07 * 10 + 0.012, 0.07 * 20 + 0.012, 0.07 * 20 + 0.0736 * 20 + 0.012]
    print("0.0736 fF/um between 20 and 40 um against 0.07 fF/um must fail, 0.0734 must pass")
    with pytest.raises(strapmodel.ModelError):
        strapmodel.fit("line", lengths, values)
    values[2] = 0.07 * 20 + 0.0734 * 20 + 0.012
    strapmodel.fit("line", lengths, values)


@pytest.mark.parametrize("value, agrees", [(1.049, True), (1.051, False), (0.951, True), (0.949, False),
                                           (2.0, False), (0.5, False)])
def test_agreement_within_five_percent_either_way(value, agrees):
    print(f"{value} against 1.0")
    assert strapmodel.agrees(value, 1.0, 0.05) == agrees


# Hand calculation

def test_kit_wire_values_come_from_the_nominal_section():
    area, perimeter = strapmodel.kit_wire_values(2, CASES / "extract.tech")
    print(f"Metal2: {area} aF/um2, {perimeter} aF/um")
    assert (area, perimeter) == (20.0, 30.0)
    assert strapmodel.kit_wire_values(3, CASES / "extract.tech") == (10.0, 25.0)
    assert strapmodel.hand_line(20.0, 30.0, 0.2) == pytest.approx((20.0 * 0.2 + 2 * 30.0) / 1000)


def test_an_unreadable_kit_value_fails():
    print("defaultperimeter thirty must be refused")
    with pytest.raises(strapmodel.ModelError):
        strapmodel.kit_wire_values(2, CASES / "extract_garbled.tech")
    with pytest.raises(strapmodel.ModelError):
        strapmodel.kit_wire_values(4, CASES / "extract.tech")


def test_magic_extraction_against_the_kit_values(table, tmp_path):
    pitch = strapmodel.fill_pitch(0.17)
    base = strapmodel.base_length(pitch)
    lengths = (base, 2 * base, 4 * base)
    pin, fill = strapmodel.STRUCTURES[0], strapmodel.STRUCTURES[4]
    drawings = [strapmodel.draw_structure(pin, length, table, pitch) for length in lengths]
    drawings.append(strapmodel.draw_structure(fill, base, table, pitch))
    gds = strapmodel.write_gds(drawings, tmp_path / "structures.gds")
    found = strapmodel.extract(gds, [drawing.name for drawing in drawings], tmp_path / "magic")

    # Fit the lone Metal2 line and hold it against the kit's values
    totals = [strapmodel.Capacitances(found[f"metal2_pin_{length}"], ["a"], "pin").total("a") for length in lengths]
    per_um, end, _ = strapmodel.fit("metal2_pin", [length / 1000 for length in lengths], totals)
    area, perimeter = strapmodel.kit_wire_values(2)
    expected = strapmodel.hand_line(area, perimeter, table.um("M2.a"))
    print(f"Metal2 alone: {per_um:.5f} fF/um extracted, {expected:.5f} fF/um from the kit's values, {end:.5f} fF per end")
    assert strapmodel.agrees(per_um, expected, strapmodel.HAND_AGREEMENT)
    assert not strapmodel.agrees(2 * per_um, expected, strapmodel.HAND_AGREEMENT)
    assert end > 0

    # Find the fill under a strap
    caps = strapmodel.Capacitances(found[f"metal3_fill_{base}"], ["a"], "fill")
    print(f"Metal3 over fill: {caps.total('a'):.4f} fF, {caps.to_fill('a'):.4f} fF of it to {len(caps.fills)} lines")
    assert len(caps.fills) > base // pitch
    assert 0 < caps.to_fill("a") < caps.total("a")


def test_a_cell_missing_from_the_gds_fails(table, tmp_path):
    pitch = strapmodel.fill_pitch(0.17)
    gds = strapmodel.write_gds([strapmodel.draw_structure(strapmodel.STRUCTURES[0], pitch, table, pitch)],
                               tmp_path / "one.gds")
    print("extracting a cell that the GDS lacks must fail")
    with pytest.raises(strapmodel.ModelError, match="no cell nocell"):
        strapmodel.extract(gds, ["nocell"], tmp_path / "magic")


def test_a_missing_magic_start_up_file_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    print("a PDK_ROOT without the kit must stop the extraction")
    with pytest.raises(strapmodel.ModelError):
        strapmodel.magic_rc()


# Geometry

def test_fill_pitch_gives_the_density():
    pitch = strapmodel.fill_pitch(0.17)
    print(f"fill pitch {pitch} nm for 17%")
    assert pitch % 5 == 0
    assert strapmodel.nm(strapmodel.FILL_LINE_UM) / pitch == pytest.approx(0.17, rel=0.01)
    assert strapmodel.base_length(pitch) % pitch == 0
    for density in (0.0, 1.0, -0.1):
        with pytest.raises(strapmodel.ModelError):
            strapmodel.fill_pitch(density)


def with_value(table, name, value):
    values = dict(table.values)
    values[name] = value
    return rules.Rules(values, "test table")


def test_signal_pin_is_its_landing_grown_to_the_area_rule(table):
    print(f"pin length {strapmodel.pin_length(table):g} um")
    assert strapmodel.pin_length(table) == pytest.approx(0.72)
    assert strapmodel.pin_length(with_value(table, "M2.d", 0.05)) == pytest.approx(0.19 + 2 * 0.05)


def write_slice(path, metal1_box, outline=True):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("X_slice")
    if outline:
        cell.shapes(layout.layer(235, 200)).insert(db.Box(0, 0, 4980, 3780))
    cell.shapes(template.layer(layout, "Metal1")).insert(db.Box(*metal1_box))
    layout.write(str(path))


def test_slice_width_and_density_over_the_pin_band(tmp_path):
    write_slice(tmp_path / "X_slice.gds", (0, 0, 498, 3780))
    width, density = strapmodel.slice_figures("X", tmp_path)
    print(f"{width} um wide, Metal1 density {density:.3f}")
    assert width == pytest.approx(4.98)
    assert density == pytest.approx(0.1)


def test_a_missing_slice_or_outline_fails(tmp_path):
    print("no slice, and a slice with no outline, must be refused")
    with pytest.raises(strapmodel.ModelError):
        strapmodel.slice_figures("X", tmp_path)
    write_slice(tmp_path / "X_slice.gds", (0, 0, 498, 3780), outline=False)
    with pytest.raises(strapmodel.ModelError):
        strapmodel.slice_figures("X", tmp_path)


# Budgets

def test_input_budget_by_hand():
    strap, landings, ceiling, floor = strapmodel.budget(MODEL, "input", 2, 5.0, 1.13)
    print(f"input: {ceiling:.4f} fF with neighbours, {floor:.4f} fF alone")
    assert (strap, landings) == (10.0, 2)
    assert ceiling == pytest.approx(10 * 0.4 + 2 * 0.01 + 2 * 0.06 + 1.13 * 0.2 + 2 * 0.007)
    assert floor == pytest.approx(10 * 0.07 + 2 * 0.005 + 2 * 0.06 + 1.13 * 0.2 + 2 * 0.007)


def test_output_budget_adds_its_load_end():
    _, _, base, base_floor = strapmodel.budget(MODEL, "input", 2, 5.0, 1.13)
    _, landings, ceiling, floor = strapmodel.budget(MODEL, "output", 2, 5.0, 1.13, load_um=0.96,
                                                    metal2_run_um=1.97)
    print(f"output: {ceiling:.4f} fF with neighbours, {floor:.4f} fF alone")
    assert landings == 3
    assert ceiling - base == pytest.approx(0.06 + 0.96 * 0.24 + 1.97 * 0.073)
    assert floor - base_floor == pytest.approx(0.06 + 0.96 * 0.065 + 1.97 * 0.073)


def test_bias_budget_adds_its_run_to_the_slices():
    _, _, base, _ = strapmodel.budget(MODEL, "input", 2, 5.0, 2.92)
    _, landings, ceiling, _ = strapmodel.budget(MODEL, "bias", 2, 5.0, 2.92, run_um=21.6)
    print(f"bias: {ceiling:.4f} fF with neighbours")
    assert landings == 2
    assert ceiling - base == pytest.approx(21.6 * 0.24)


def test_resistor_slot_of_cml_buf_1(table, tmp_path):
    slot, output, run = strapmodel.resistor_geometry("CML_BUF_1", table, draw.KitResistors(tmp_path))
    print(f"slot {slot} um, output end {output} um in, longest load run {run} um")
    assert 20.13 < slot < 20.13 + 4
    assert 0 < output < 2

    # The lower lane sits at 0.97 um and its farthest row is 1.68 um; the upper at 2.29 um and 2.94 um
    assert run == pytest.approx(0.71)
