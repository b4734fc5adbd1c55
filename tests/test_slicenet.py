# Unit slice netlists as lclayout reads them
from pathlib import Path

import pytest

from swingport import slicenet

CASES = Path(__file__).parent / "cases" / "slicenet"
SIZING = CASES / "sizing.toml"


def build(cell, output_dir, cells_dir=CASES):
    return slicenet.build(cell, cells_dir, SIZING, output_dir)


def schematic_counts(devices):
    return {channel: sorted(d.w_um for d in devices if d.channel == channel) for channel in ("nmos", "pmos")}


def test_slice_reads_as_schematic(tmp_path):
    output, devices, resistors = build("CML_BUF_1", tmp_path)
    assert resistors == []
    view = slicenet.lclayout_view(output, "CML_BUF_1_slice")
    counts = {channel: sorted(d["w_um"] for d in view["devices"] if d["channel"] == channel)
              for channel in ("nmos", "pmos")}
    print(f"schematic {schematic_counts(devices)}, lclayout {counts}")
    assert counts == schematic_counts(devices) == {"nmos": [0.5, 0.5, 0.5], "pmos": [0.5, 0.5]}
    assert slicenet.compare(devices, view) == []
    assert set(view["pins"]) >= {"A", "A_N", "Y", "Y_N", "VBN", "VBP", "VDD", "VSS", "TAIL"}


@pytest.mark.parametrize("cell", ["CML_BUF_1", "CML_BUF_2"])
def test_library_slices_read_as_schematic(tmp_path, cell):
    output, devices, resistors = slicenet.build(cell, output_dir=tmp_path)
    view = slicenet.lclayout_view(output, f"{cell}_slice")
    print(f"{cell}: {len(view['devices'])} devices read by lclayout, {len(resistors)} resistors set aside")
    assert slicenet.compare(devices, view) == []
    assert sorted(r.name for r in resistors) == ["XRY", "XRYN"]
    assert {(r.plus, r.minus) for r in resistors} == {("VDD", "Y"), ("VDD", "Y_N")}


def test_resistors_are_set_aside(tmp_path):
    output, devices, resistors = build("CML_LOAD", tmp_path)
    print(f"set aside: {resistors}")
    assert [(r.name, r.model, r.plus, r.minus, r.bulk, r.w_um, r.l_um, r.bends) for r in resistors] == [
        ("XRY", "rppd", "VDD", "Y", "VSS", 0.5, 16.1, 0),
        ("XRYN", "rppd", "VDD", "Y_N", "VSS", 0.5, 16.1, 0)]
    assert len(devices) == 5
    text = output.read_text()
    assert "rppd" not in text and "XRY" not in text and "\nR" not in text
    view = slicenet.lclayout_view(output, "CML_LOAD_slice")
    assert slicenet.compare(devices, view) == []
    assert len(view["devices"]) == 5


@pytest.mark.parametrize("cell, message", [
    ("CML_LOAD_M2", "XRY: an rppd is drawn once for the whole cell, so it needs m=1, not m=2"),
    ("CML_LOAD_RSIL", "XRY: model rsil is not one of sg13_lv_nmos, sg13_lv_pmos, rppd"),
    ("CML_LOAD_SHORT", "XRY: expected two ends, a body and a model, got VDD Y rppd"),
])
def test_bad_resistor_writes_nothing(tmp_path, cell, message):
    with pytest.raises(slicenet.NetlistError, match=message):
        build(cell, tmp_path)
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("case", ["kit_named_slice.sp", "xline_slice.sp"])
def test_kit_named_netlist_fails(case):
    _, devices, _ = slicenet.read_cell(CASES / "CML_BUF_1.spice", "CML_BUF_1")
    view = slicenet.lclayout_view(CASES / case, "CML_BUF_1_slice")
    problems = slicenet.compare(devices, view)
    print("\n".join(problems))
    assert any(line.startswith("nmos:") for line in problems)


def test_width_difference_fails_both_ways():
    _, devices, _ = slicenet.read_cell(CASES / "CML_BUF_1.spice", "CML_BUF_1")
    for width in (0.495, 0.505):
        view = {"devices": [
            {"name": d.name[1:], "channel": d.channel, "gate": d.gate, "terminals": sorted([d.source, d.drain]),
             "w_um": width if d.name == "XMA" else d.w_um, "l_um": d.l_um} for d in devices]}
        assert slicenet.compare(devices, view) == [f"nmos widths: schematic [0.5, 0.5, 0.5] um, lclayout "
                                                   f"{sorted([0.5, 0.5, width])} um"]


def test_garbled_netlist_writes_nothing(tmp_path):
    with pytest.raises(slicenet.NetlistError, match="XMA: expected drain, gate, source, bulk and a model"):
        build("CML_GARBLED", tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_unknown_cell_writes_nothing(tmp_path):
    with pytest.raises(slicenet.NetlistError, match="no netlist for cell CML_NONE"):
        slicenet.build("CML_NONE", CASES, SIZING, tmp_path)
    assert list(tmp_path.iterdir()) == []
    with pytest.raises(slicenet.NetlistError, match="no subcircuit CML_NONE"):
        slicenet.read_cell(CASES / "CML_BUF_1.spice", "CML_NONE")


def test_missing_finger_count_fails(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "CML_BUF_1.spice").write_text((CASES / "CML_BUF_1.spice").read_text())
    empty = tmp_path / "sizing.toml"
    empty.write_text("[device]\nwf_um = 0.5\n")
    with pytest.raises(slicenet.NetlistError, match="no finger count nf for cell CML_BUF_1"):
        slicenet.build("CML_BUF_1", tmp_path / "cells", empty, tmp_path / "out")
    assert not (tmp_path / "out").exists() or list((tmp_path / "out").iterdir()) == []


def test_device_off_the_finger_count_fails(tmp_path):
    with pytest.raises(slicenet.NetlistError, match="XMT has m=3, but the cell has nf=2"):
        build("CML_ODD", tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_reader_failure_writes_nothing(tmp_path):
    with pytest.raises(slicenet.NetlistError, match="lclayout's Python .* is missing"):
        slicenet.lclayout_view(CASES / "kit_named_slice.sp", "CML_BUF_1_slice", python=tmp_path / "nopython")


def test_slice_text_drops_m():
    ports, devices, _ = slicenet.read_cell(CASES / "CML_BUF_1.spice", "CML_BUF_1")
    text = slicenet.slice_text("CML_BUF_1", ports, devices, "cells/CML_BUF_1.spice")
    lines = text.splitlines()
    assert lines[0].startswith("* generated by swingport/slicenet.py")
    assert lines[1] == ".subckt CML_BUF_1_slice A A_N Y Y_N VBN VBP VDD VSS tail"
    assert "MMT tail VBN VSS VSS nmos w=0.5u l=0.13u" in lines
    assert "MML2 Y VBP VDD VDD pmos w=0.5u l=0.13u" in lines
    assert not any(" m=" in line for line in lines)
