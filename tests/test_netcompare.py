# Routed netlist comparison tests
from pathlib import Path

import pytest

from swingport import netcompare

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "netcompare"
SOURCE = CASES / "source.v"
BLOCK = ROOT / "build" / "block"

# Each case below is one change to the whole netlists equal.v or routed.def
LOAD1 = """ CML_BUF_1 one_load1 (.A(one_y),
    .A_N(one_y_n),
    .Y(ONE_Y1),
    .Y_N(ONE_Y1_N),
    .VBN(vbn),
    .VBP(vbp));
"""
FILL = """ sg13g2_decap_8 FILLER_0_102 ();
 sg13g2_decap_4 FILLER_0_109 ();
 sg13g2_fill_2 FILLER_1_7 ();
 sg13g2_fill_1 FILLER_1_9 ();
"""

# name: (base case, [(old, new, times)])
VARIANTS = {
    "assign_added.v": ("equal.v", [(" CML_BIAS bias (", " assign ONE_Y1 = one_y;\n CML_BIAS bias (", 1)]),
    "buffer_added.v": ("equal.v", [(" wire vbp;\n", " wire vbp;\n wire net1;\n", 1),
                                   (" CML_BUF_1 one_load1 (.A(one_y),",
                                    " sg13g2_buf_1 rebuffer1 (.A(one_y),\n    .X(net1));\n CML_BUF_1 one_load1 (.A(net1),", 1)]),
    "fill_added.v": ("equal.v", [(" CML_BIAS bias (", FILL + " CML_BIAS bias (", 1)]),
    "instance_removed.v": ("equal.v", [(LOAD1, "", 1)]),
    "master_swapped.v": ("equal.v", [(" CML_BUF_1 one_load0 (", " CML_BUF_2 one_load0 (", 1)]),
    "pin_reconnected.v": ("equal.v", [(" CML_BUF_1 one_load1 (.A(one_y),", " CML_BUF_1 one_load1 (.A(one_y_n),", 1)]),
    "port_renamed.v": ("equal.v", [("ONE_Y1_N", "ONE_Z1_N", 3)]),
    "supply_joined.v": ("equal.v", [(" CML_BUF_1 one_drive (.A(ONE_A),\n",
                                     " CML_BUF_1 one_drive (.A(ONE_A),\n    .VDD(VDD),\n    .VSS(VSS),\n", 1)]),
    "vbn_on_vss.v": ("equal.v", [("    .Y_N(ONE_Y0_N),\n    .VBN(vbn),", "    .Y_N(ONE_Y0_N),\n    .VBN(VSS),", 1)]),
    "def_pin_reconnected.def": ("routed.def", [
        ("( one_load1 A ) + USE SIGNAL ;", "( one_load1 A ) ( one_load1 A_N ) + USE SIGNAL ;", 1),
        ("( one_load0 A_N ) ( one_load1 A_N ) + USE SIGNAL ;", "( one_load0 A_N ) + USE SIGNAL ;", 1)]),
    "def_fill_on_signal.def": ("routed.def", [("( bias VBN ) ( one_drive VBN )", "( bias VBN ) ( FILLER_1_9 VSS ) ( one_drive VBN )", 1)]),
    "def_wrong_count.def": ("routed.def", [("NETS 11 ;", "NETS 12 ;", 1)]),
}

# name: (base case, the text it stops before, the text it ends with)
CUT = {"cut_off.v": ("equal.v", "N(one_y_n),\n    .Y(ONE_Y0),", ""),
       "def_cut_off.def": ("routed.def", "NETS 11 ;", ""),
       "no_instance.v": ("equal.v", " CML_BIAS bias (", "endmodule\n")}

# name: contents written as they are
RAW = {"empty.v": b"", "garbled.v": b"\x00\x13 this is not a netlist @@@ {{}}\n"}


def case(name, folder):
    """The path of a case: a whole netlist from CASES, or one written into folder."""
    path = Path(folder) / name
    if name in VARIANTS:
        base, edits = VARIANTS[name]
        text = (CASES / base).read_text()
        for old, new, times in edits:
            assert text.count(old) == times, f"{name}: {old!r} is not in {base} {times} times"
            text = text.replace(old, new)
        path.write_text(text)
    elif name in CUT:
        base, stop, tail = CUT[name]
        text = (CASES / base).read_text()
        path.write_text(text[:text.index(stop)] + tail)
    elif name in RAW:
        path.write_bytes(RAW[name])
    elif name == "unknown.txt":
        path.write_text((CASES / "equal.v").read_text())
    elif name != "missing.v":
        path = CASES / name
    return path


def differences(name, folder):
    found, _, _ = netcompare.compare(SOURCE, case(name, folder))
    return found


@pytest.mark.parametrize("name", ["equal.v", "routed.def"])
def test_equal_netlists_pass(name, tmp_path):
    print(f"{name} holds the source's instances and connections and must pass")
    assert differences(name, tmp_path) == []


def test_fill_added_passes(tmp_path):
    print("fill and decap cells added by the flow must pass")
    found, kept, added = netcompare.compare(SOURCE, case("fill_added.v", tmp_path))
    assert found == []
    assert (kept, added) == (4, 4)


def test_supply_pins_by_global_connection_pass(tmp_path):
    print("a cell's VDD and VSS pins on VDD and VSS, written out or not, must pass")
    assert differences("supply_joined.v", tmp_path) == []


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
def test_each_change_fails_and_is_named(name, expected, tmp_path):
    print(f"{name} must fail with: {expected}")
    assert expected in differences(name, tmp_path)


def test_every_difference_is_reported_once(tmp_path):
    print("a kit buffer on a CML net gives exactly its own four differences")
    assert len(differences("buffer_added.v", tmp_path)) == 4


def test_order_of_arguments_does_not_hide_a_change(tmp_path):
    print("an instance missing from the source is an added instance the other way round")
    found, _, _ = netcompare.compare(case("instance_removed.v", tmp_path), SOURCE)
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
def test_unreadable_input_raises(name, expected, tmp_path):
    print(f"{name} must raise: {expected}")
    path = case(name, tmp_path)
    with pytest.raises(netcompare.NetlistError, match=expected):
        netcompare.compare(SOURCE, path)


def test_unreadable_source_raises(tmp_path):
    print("a garbled source must raise as well")
    with pytest.raises(netcompare.NetlistError, match="unexpected character"):
        netcompare.compare(case("garbled.v", tmp_path), CASES / "equal.v")


@pytest.mark.parametrize("name, status", [("fill_added.v", 0), ("buffer_added.v", 1), ("missing.v", 1)])
def test_command_status(name, status, capsys, tmp_path):
    print(f"the command's exit status for {name} must be {status}")
    assert netcompare.main([str(SOURCE), str(case(name, tmp_path))]) == status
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
