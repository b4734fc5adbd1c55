# Wiring table tests
import math
from pathlib import Path

import pytest

from swingport import sim, study, wiring

CASES = Path(__file__).parent / "cases" / "wiring"
SCHEMATIC = CASES / "CML_BUF_1.spice"
WIRED = CASES / "CML_BUF_1_wired.spice"
PINS = ["A", "A_N", "Y", "Y_N", "VBN", "VBP"]

# Each pin's Cw sum in the hand-written netlist, in fF
HAND_SUMS = {"A": 3.0, "A_N": 3.4, "Y": 1.6, "Y_N": 1.35, "VBN": 1.0, "VBP": 0.6}
HAND_TOTAL = 9.75
ROOMY_BUDGETS = {("CML_BUF_1", pin): 10.0 for pin in PINS}


# Netlist reading

def test_reads_every_cw_line_in_femtofarads():
    netlist = wiring.read_netlist(WIRED, "CML_BUF_1")
    print(f"{len(netlist.capacitors)} Cw lines, ports {' '.join(netlist.ports)}")
    assert netlist.ports == PINS + ["VDD", "VSS"]
    assert len(netlist.capacitors) == 9
    assert ("A", "A_N", pytest.approx(1.0)) in netlist.capacitors
    sums = wiring.node_sums(netlist.capacitors)
    for pin, value in HAND_SUMS.items():
        assert sums[pin] == pytest.approx(value), pin
    assert wiring.total_wiring(netlist.capacitors) == pytest.approx(HAND_TOTAL)
    assert wiring.coupling(netlist.capacitors, "A_N", "A") == pytest.approx(1.0)
    assert wiring.coupling(netlist.capacitors, "Y", "VBN") == pytest.approx(0.1)
    assert wiring.coupling(netlist.capacitors, "Y", "VBP") == 0


@pytest.mark.parametrize("name", ["CML_BUF_1_missing.spice", "CML_BUF_1_empty.spice", "CML_BUF_1_no_ends.spice",
                                  "CML_BUF_1_bad_value.spice", "CML_BUF_1_short_cw.spice",
                                  "CML_BUF_1_plain_c.spice", "CML_BUF_1_negative.spice",
                                  "CML_BUF_1_bare_mos.spice", "CML_BUF_1_unwired.spice"])
def test_a_missing_empty_or_garbled_netlist_fails(name):
    print(f"{name} must be refused")
    with pytest.raises(wiring.WiringError):
        wiring.read_netlist(CASES / name, "CML_BUF_1")


def test_a_netlist_without_the_cell_fails():
    print("a netlist read for another cell must be refused")
    with pytest.raises(wiring.WiringError):
        wiring.read_netlist(WIRED, "CML_BUF_2")


@pytest.mark.parametrize("name", ["CML_BUF_1_missing_pin.spice", "CML_BUF_1_port_order.spice"])
def test_a_missing_pin_or_another_port_order_fails(name):
    schematic = wiring.read_netlist(SCHEMATIC, "CML_BUF_1", extracted=False)
    extracted = wiring.read_netlist(CASES / name, "CML_BUF_1")
    print(f"{name}: ports {' '.join(extracted.ports)}")
    with pytest.raises(wiring.WiringError):
        wiring.check_ports(schematic, extracted, wiring.pins_of(schematic.ports))


def test_devices_alone_keep_every_device_and_drop_every_cw_line():
    netlist = wiring.read_netlist(WIRED, "CML_BUF_1")
    text = wiring.without_wiring(netlist)
    print("the devices-only netlist")
    assert not [line for line in text.splitlines() if line.startswith("Cw")]
    assert text.count("sg13_lv_") == 12 and text.count("rppd") == 2


def test_pairs_put_each_pin_beside_its_complement():
    print("pairs of A A_N Y Y_N VBN VBP and of IREF VBN VBP")
    assert wiring.pairs_of(PINS) == [("A", "A_N"), ("Y", "Y_N")]
    assert wiring.pairs_of(["IREF", "VBN", "VBP"]) == []


# Targets

@pytest.mark.parametrize("a, b, misses", [(1.0, 0.81, False), (1.0, 0.79, True), (0.81, 1.0, False),
                                          (0.79, 1.0, True), (0.0, 0.0, False)])
def test_pairs_within_twenty_percent_in_either_order(a, b, misses):
    found = wiring.pair_misses("node wiring", {"A": a, "A_N": b}, [("A", "A_N")])
    print(f"A {a} fF, A_N {b} fF: {found or 'no miss'}")
    assert bool(found) == misses
    assert wiring.spread(a, b) == wiring.spread(b, a)


@pytest.mark.parametrize("a, b, shown", [(1.2, 0.6, "2.00"), (0.6, 1.2, "0.50"), (0.5, 0.0, "n/a")])
def test_ratio_of_true_to_complement_in_either_order(a, b, shown):
    print(f"{a} over {b}: {wiring.ratio_text(a, b)}")
    assert wiring.ratio_text(a, b) == shown


@pytest.mark.parametrize("total, nf, misses", [(7.04, 2, False), (7.06, 2, True), (14.08, 4, False),
                                               (14.12, 4, True)])
def test_total_wiring_against_seven_femtofarads_per_two_fingers(total, nf, misses):
    found = wiring.total_miss("CML_BUF_1", total, nf)
    print(f"{total} fF over {nf} fingers: {found or 'no miss'}")
    assert bool(found) == misses


def test_only_cml_buf_1_has_the_total_target():
    print("CML_BUF_2 and CML_BIAS carry no total target")
    assert wiring.total_miss("CML_BUF_2", 20.0, 4) == []
    assert wiring.total_miss("CML_BIAS", 200.0, 2) == []


@pytest.mark.parametrize("value, misses", [(4.49, False), (4.51, True)])
def test_pin_wiring_against_its_budget(value, misses):
    budgets = wiring.read_budgets(CASES / "pin_budget.csv")
    found = wiring.budget_misses("CML_BUF_1", {"A": value, "A_N": 1.0}, budgets)
    print(f"A {value} fF against 4.5 fF: {found or 'no miss'}")
    assert bool(found) == misses


@pytest.mark.parametrize("name", ["pin_budget_garbled.csv", "pin_budget_unsigned.csv", "pin_budget_missing.csv"])
def test_an_unreadable_budget_table_fails(name):
    print(f"{name} must be refused")
    with pytest.raises(wiring.WiringError):
        wiring.read_budgets(CASES / name)


@pytest.mark.parametrize("simulated, misses", [(2.75, False), (2.65, True), (3.25, False), (3.35, True)])
def test_the_two_wiring_figures_agree_within_ten_percent(simulated, misses):
    found = wiring.agreement_misses({"A": simulated}, {"A": 3.0})
    print(f"simulated {simulated} fF against a Cw sum of 3.0 fF: {found or 'no miss'}")
    assert bool(found) == misses


def test_a_wrong_sign_or_a_factor_of_two_shows_in_the_agreement():
    print("-3.0, 1.5 and 6.0 fF against 3.0 fF")
    for simulated in (-3.0, 1.5, 6.0):
        assert wiring.agreement_misses({"A": simulated}, {"A": 3.0})


# Hand calculation

def test_kit_oxide_reads_thickness_overlap_and_corner_factor():
    permittivity, oxide, overlap_oxide, overlap = wiring.kit_oxide(CASES / "kit")
    print(f"eps {permittivity}, toxo {oxide:g} m, toxovo {overlap_oxide:g} m, lov {overlap:g} m")
    assert permittivity == pytest.approx(4.0)
    assert oxide == pytest.approx(2.0e-9 * 1.1)
    assert overlap_oxide == pytest.approx(2.5e-9)
    assert overlap == pytest.approx(3.0e-8)


def test_kit_oxide_fails_on_an_unreadable_parameter():
    print("toxovo = thick must be refused")
    with pytest.raises(wiring.WiringError):
        wiring.kit_oxide(CASES / "kit_garbled")
    with pytest.raises(wiring.WiringError):
        wiring.kit_oxide(CASES / "kit", corner="mos_nokit")


def test_gate_capacitance_by_hand():
    # Two fingers of 0.5 x 0.13 um: 2/3 of the channel's oxide plus two overlaps each
    oxide = 4.0 * 8.8541878128e-12 / 2.2e-9           # F/m2
    overlap = 4.0 * 8.8541878128e-12 * 3.0e-8 / 2.5e-9  # F/m
    expected = 2 * (2 / 3 * 0.5e-6 * 0.13e-6 * oxide + 2 * 0.5e-6 * overlap) * 1e15
    value = wiring.gate_capacitance(0.5, 0.13, 2, 4.0, 2.2e-9, 2.5e-9, 3.0e-8)
    print(f"{value:.4f} fF against {expected:.4f} fF")
    assert value == pytest.approx(expected, rel=1e-9)
    assert value == pytest.approx(2.2452, abs=1e-3)


def test_the_hand_devices_of_vbn_are_the_tail_fingers():
    w, l, count = wiring.hand_devices(SCHEMATIC, "CML_BUF_1", "VBN")
    print(f"VBN drives {count} fingers of {w} x {l} um")
    assert (w, l, count) == (pytest.approx(0.5), pytest.approx(0.13), 2)
    with pytest.raises(wiring.WiringError):
        wiring.hand_devices(SCHEMATIC, "CML_BUF_1", "IREF")


def hand_table(ratio):
    hand = {"pin": "VBN", "w_um": 0.5, "l_um": 0.13, "count": 2, "hand_ff": 2.0, "simulated_ff": 2.0 * ratio,
            "ratio": ratio}
    values = {pin: 1.0 for pin in PINS}
    return wiring.Table("CML_BUF_1", PINS, values, values, values, {pin: 0.0 for pin in PINS},
                        {pin: {other: 0.0 for other in wiring.COUPLED_TO} for pin in ("A", "A_N", "Y", "Y_N")},
                        1.0, 2, {}, hand, ["a", "b"], 1e6, [{}])


@pytest.mark.parametrize("ratio, fails", [(1.24, False), (0.76, False), (1.26, True), (0.74, True),
                                          (2.0, True), (0.5, True)])
def test_the_hand_calculation_catches_a_factor_of_two(ratio, fails):
    print(f"simulated over hand {ratio}: {'fails' if fails else 'passes'}")
    if fails:
        with pytest.raises(wiring.WiringError):
            wiring.judge(hand_table(ratio))
    else:
        wiring.judge(hand_table(ratio))


# Simulation of the hand-written netlist

@pytest.fixture(scope="module")
def wired(tmp_path_factory):
    sim.kit_root()
    table = wiring.measure_cell("CML_BUF_1", WIRED, SCHEMATIC, tmp_path_factory.mktemp("wired"),
                                budgets=ROOMY_BUDGETS)
    for pin in table.pins:
        print(f"{pin}: schematic {table.schematic[pin]:.4f} fF, wiring {table.wiring(pin):.4f} fF, "
              f"Cw {table.summed[pin]:.4f} fF")
    return table


def test_simulated_wiring_equals_the_hand_sums(wired):
    print("every pin's wiring against its hand-written Cw sum, within 2%")
    for pin, value in HAND_SUMS.items():
        assert wired.summed[pin] == pytest.approx(value)
        assert wired.wiring(pin) == pytest.approx(value, rel=0.02), pin
        assert wired.simulated_wiring(pin) == pytest.approx(value, rel=0.02), pin
        assert abs(wired.device_part(pin)) < 0.01, pin
    assert not wiring.agreement_misses({pin: wired.wiring(pin) for pin in PINS}, wired.summed)


def test_schematic_vbn_against_the_hand_calculation(wired):
    hand = wired.hand
    print(f"VBN: {hand['simulated_ff']:.3f} fF simulated, {hand['hand_ff']:.3f} fF from the gate formula")
    assert abs(hand["ratio"] - 1) <= wiring.HAND_AGREEMENT


def test_the_hand_written_netlist_misses_only_its_total(wired):
    print("\n".join(wired.misses))
    assert len(wired.misses) == 1 and "9.75 fF" in wired.misses[0]
    assert wired.notes == []


def test_the_document_names_its_generator_and_netlists(wired):
    text = wiring.document(wired, "python -m swingport.wiring CML_BUF_1")
    first = text.splitlines()[0]
    print(first)
    assert first.startswith(".. Written by swingport/wiring.py (python -m swingport.wiring CML_BUF_1) from ")
    assert "CML_BUF_1_wired.spice" in first and "CML_BUF_1.spice" in first
    assert "9.750" in text and "Misses" in text


def test_a_missing_budget_fails(tmp_path):
    print("a buffer with no budget rows must be refused")
    with pytest.raises(wiring.WiringError):
        wiring.measure_cell("CML_BUF_1", WIRED, SCHEMATIC, tmp_path, budgets={})


def test_a_simulation_that_does_not_run_fails(tmp_path):
    print("an unknown model must stop the run")
    with pytest.raises(sim.SimError):
        wiring.measure_cell("CML_BUF_1", CASES / "CML_BUF_1_bad_model.spice", SCHEMATIC, tmp_path,
                            budgets=ROOMY_BUDGETS)


def test_deck_drives_one_pin_at_a_time():
    setup = wiring.Setup("", {"A": ("vdd - 0.50", "vdd"), "A_N": ("vdd - 0.50", "vdd")}, 60e-6,
                         [{"A": "high", "A_N": "low"}])
    text, names = wiring.deck_text("CML_BUF_1", "x.spice", PINS, PINS + ["VDD", "VSS"], setup,
                                   setup.states[0], "* corner\n", 1e6)
    print(text)
    assert text.count("[acmag] = 1") == len(PINS) and text.count("[acmag] = 0") == len(PINS)
    assert "vlevel_A A 0 {vdd}" in text and "vlevel_A_N A_N 0 {vdd - 0.50}" in text
    assert names == [f"op_{pin.lower()}" for pin in PINS] + [f"cap_{pin.lower()}" for pin in PINS]
    assert f"/ {2 * math.pi * 1e6:.10g}" in text


def test_setup_follows_the_signoff_configuration():
    inputs = wiring.input_pins(SCHEMATIC, "CML_BUF_1")
    setup = wiring.cell_setup("CML_BUF_1", inputs)
    bias = wiring.cell_setup("CML_BIAS", ["IREF"])
    print(f"buffer states {setup.states}, bias fixture {bias.fixture!r}, IREF {bias.current:g} A")
    assert inputs == ["A", "A_N", "VBN", "VBP"]
    assert setup.states == [{"A": "high", "A_N": "low"}, {"A": "low", "A_N": "high"}]
    assert "CML_BIAS" in setup.fixture
    assert bias.fixture == "" and bias.states == [{}]
    assert bias.current == pytest.approx(60e-6)


def test_the_budget_table_is_the_strap_models():
    rows = study.read_csv(CASES / "pin_budget.csv", generator=wiring.BUDGET_GENERATOR)
    print(f"{len(rows)} budget rows")
    assert wiring.read_budgets(CASES / "pin_budget.csv")[("CML_BUF_1", "A")] == pytest.approx(4.5)
