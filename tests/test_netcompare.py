# Routed netlist comparison tests
from pathlib import Path

import pytest

from swingport import netcompare

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "netcompare"
SOURCE = CASES / "source.v"
BLOCK = ROOT / "build" / "block"


def differences(name):
    found, _, _ = netcompare.compare(SOURCE, CASES / name)
    return found


@pytest.mark.parametrize("name", ["equal.v", "routed.def"])
def test_equal_netlists_pass(name):
    print(f"{name} holds the source's instances and connections and must pass")
    assert differences(name) == []


def test_fill_added_passes():
    print("fill and decap cells added by the flow must pass")
    found, kept, added = netcompare.compare(SOURCE, CASES / "fill_added.v")
    assert found == []
    assert (kept, added) == (4, 4)


def test_supply_pins_by_global_connection_pass():
    print("a cell's VDD and VSS pins on VDD and VSS, written out or not, must pass")
    assert differences("supply_joined.v") == []


@pytest.mark.parametrize("name, expected", [
    ("buffer_added.v", "instance rebuffer1 (sg13g2_buf_1) was added"),
    ("buffer_added.v", "pin one_load1/A is on net1, not one_y"),
    ("instance_removed.v", "instance one_load1 (CML_BUF_1) is missing"),
    ("pin_reconnected.v", "pin one_load1/A is on one_y_n, not one_y"),
    ("def_pin_reconnected.def", "pin one_load1/A_N is on one_y, not one_y_n"),
    ("port_renamed.v", "port ONE_Y1_N is missing"),
    ("port_renamed.v", "port ONE_Z1_N was added"),
    ("master_swapped.v", "instance one_load0 is CML_BUF_2, not CML_BUF_1"),
    ("vbn_on_vss.v", "pin one_load0/VBN is on VSS, not vbn"),
    ("def_fill_on_signal.def", "pin FILLER_1_9/VSS was joined to vbn"),
])
def test_each_change_fails_and_is_named(name, expected):
    print(f"{name} must fail with: {expected}")
    assert expected in differences(name)


def test_every_difference_is_reported_once():
    print("a kit buffer on a CML net gives exactly its own four differences")
    assert len(differences("buffer_added.v")) == 4


def test_order_of_arguments_does_not_hide_a_change():
    print("an instance missing from the source is an added instance the other way round")
    found, _, _ = netcompare.compare(CASES / "instance_removed.v", SOURCE)
    assert "instance one_load1 (CML_BUF_1) was added" in found


@pytest.mark.parametrize("name, expected", [
    ("empty.v", "is empty"),
    ("garbled.v", "unexpected character"),
    ("cut_off.v", "has no end"),
    ("assign_added.v", "unparsed statement 'assign"),
    ("no_instance.v", "has no instance"),
    ("def_cut_off.def", "is not a whole DEF file"),
    ("def_wrong_count.def", "NETS declares 12 entries and holds 11"),
    ("unknown.txt", "unknown netlist kind"),
    ("missing.v", "cannot read"),
])
def test_unreadable_input_raises(name, expected):
    print(f"{name} must raise: {expected}")
    with pytest.raises(netcompare.NetlistError, match=expected):
        netcompare.compare(SOURCE, CASES / name)


def test_unreadable_source_raises():
    print("a garbled source must raise as well")
    with pytest.raises(netcompare.NetlistError, match="unexpected character"):
        netcompare.compare(CASES / "garbled.v", CASES / "equal.v")


@pytest.mark.parametrize("name, status", [("fill_added.v", 0), ("buffer_added.v", 1), ("missing.v", 1)])
def test_command_status(name, status, capsys):
    print(f"the command's exit status for {name} must be {status}")
    assert netcompare.main([str(SOURCE), str(CASES / name)]) == status
    assert ("PASS" if status == 0 else "FAIL") in capsys.readouterr().out


@pytest.mark.block
@pytest.mark.parametrize("routed", ["central.v", "central.def"])
def test_routed_block_keeps_its_netlist(routed):
    print(f"build/block/{routed} must hold block/central.v's instances and connections")
    path = BLOCK / routed
    assert path.is_file(), f"{path} is missing: run make block before this test"
    found, kept, added = netcompare.compare(ROOT / "block" / "central.v", path)
    assert found == [], "\n".join(found)
    assert kept >= 10 and added > 0
