# LEF writer tests
import klayout.db as db
import pytest

from swingport import lef, template

SCHEMATIC = """.subckt CML_CASE VBN Y VDD VSS
*.PININFO VBN:I Y:O VDD:B VSS:B
.ends
"""


def build(tmp_path, pins=(("Metal2", (0.14, 0.5, 0.34, 3.2), "VBN"), ("Metal2", (0.62, 0.5, 0.82, 3.2), "Y")),
          boundary=True, schematic=SCHEMATIC):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("CML_CASE")
    template.draw(layout, cell, 1.44)
    if not boundary:
        cell.shapes(template.layer(layout, "Boundary")).clear()
    for layer_name, box_um, net in pins:
        template.pin(layout, cell, layer_name, box_um, net)

    # Add an inner wire that must become an obstruction
    cell.shapes(template.layer(layout, "Metal1")).insert(template.box(layout, 1.0, 1.0, 1.2, 2.0))
    gds = tmp_path / "CML_CASE.gds"
    layout.write(str(gds))
    spice = tmp_path / "CML_CASE.spice"
    spice.write_text(schematic)
    return gds, spice


def test_writes_pins_and_obstruction(tmp_path):
    print("writing a LEF from a two-pin case")
    gds, spice = build(tmp_path)
    out = tmp_path / "CML_CASE.lef"
    lef.write(gds, "CML_CASE", out, spice)
    text = out.read_text()
    assert "SIZE 1.44 BY 3.78 ;" in text
    assert "PIN VBN\n    DIRECTION INPUT ;" in text
    assert "PIN Y\n    DIRECTION OUTPUT ;" in text
    assert "RECT 0.14 0.5 0.34 3.2 ;" in text
    assert "USE POWER ;" in text and "USE GROUND ;" in text
    assert "  OBS\n    LAYER Metal1 ;\n      RECT 1 1 1.2 2 ;" in text
    assert text.rstrip().endswith("END LIBRARY")


def test_missing_direction_fails(tmp_path):
    print("a port without a PININFO direction must fail")
    gds, spice = build(tmp_path, schematic=SCHEMATIC.replace(" Y:O", ""))
    out = tmp_path / "CML_CASE.lef"
    with pytest.raises(lef.LefError, match="no direction for Y"):
        lef.write(gds, "CML_CASE", out, spice)
    assert not out.exists()


def test_garbled_pininfo_fails(tmp_path):
    print("a garbled PININFO item must fail")
    gds, spice = build(tmp_path, schematic=SCHEMATIC.replace("Y:O", "Y=O"))
    with pytest.raises(lef.LefError, match="unreadable PININFO"):
        lef.write(gds, "CML_CASE", tmp_path / "CML_CASE.lef", spice)


def test_port_without_pin_fails(tmp_path):
    print("a port with no pin shape must fail")
    gds, spice = build(tmp_path, pins=(("Metal2", (0.14, 0.5, 0.34, 3.2), "VBN"),))
    out = tmp_path / "CML_CASE.lef"
    with pytest.raises(lef.LefError, match="no pin shape for Y"):
        lef.write(gds, "CML_CASE", out, spice)
    assert not out.exists()


def test_label_of_unknown_net_fails(tmp_path):
    print("a label that is no port must fail")
    gds, spice = build(tmp_path, pins=(("Metal2", (0.14, 0.5, 0.34, 3.2), "VBN"),
                                       ("Metal2", (0.62, 0.5, 0.82, 3.2), "Y"),
                                       ("Metal2", (1.10, 0.5, 1.30, 3.2), "Z")))
    with pytest.raises(lef.LefError, match="label Z"):
        lef.write(gds, "CML_CASE", tmp_path / "CML_CASE.lef", spice)


def test_missing_boundary_fails(tmp_path):
    print("a layout without its boundary must fail")
    gds, spice = build(tmp_path, boundary=False)
    with pytest.raises(lef.LefError, match="boundary"):
        lef.write(gds, "CML_CASE", tmp_path / "CML_CASE.lef", spice)


def test_missing_cell_fails(tmp_path):
    print("an unknown cell name must fail")
    gds, spice = build(tmp_path)
    with pytest.raises(lef.LefError):
        lef.write(gds, "CML_NONE", tmp_path / "CML_NONE.lef", spice)


def test_template_rejects_partial_site():
    print("a width that is not a whole number of sites must fail")
    with pytest.raises(ValueError, match="sites"):
        template.sites(1.50)
    assert template.sites(1.44) == 3


def add(tmp_path, gds, shapes):
    """Add (layer, box in um) shapes to a written case and write it again."""
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell("CML_CASE")
    for layer_name, box_um in shapes:
        cell.shapes(template.layer(layout, layer_name)).insert(template.box(layout, *box_um))
    layout.write(str(gds))


def section(text, start, end):
    return text[text.index(start):text.index(end, text.index(start))]


def test_own_metal_touching_a_pin_joins_it(tmp_path):
    print("a landing wider than the pin and touching it must join the pin, not the OBS")
    gds, spice = build(tmp_path)
    add(tmp_path, gds, [("Metal2", (0.575, 1.0, 0.865, 1.245))])
    out = tmp_path / "CML_CASE.lef"
    lef.write(gds, "CML_CASE", out, spice)
    text = out.read_text()
    pin = section(text, "PIN Y", "END Y")
    assert "RECT 0.575 1 0.865 1.245 ;" in pin
    assert "LAYER Metal2" not in text[text.index("  OBS"):]


def test_strap_on_a_pin_via_joins_it_and_others_stay_obstructions(tmp_path):
    print("the Metal3 strap over a Via2 on the pin joins the pin; a strap without a via stays an obstruction")
    gds, spice = build(tmp_path)
    add(tmp_path, gds, [("Via2", (0.625, 1.585, 0.815, 1.775)), ("Metal3", (0.575, 1.58, 1.3, 1.78)),
                        ("Metal3", (0.3, 2.42, 1.3, 2.62))])
    out = tmp_path / "CML_CASE.lef"
    lef.write(gds, "CML_CASE", out, spice)
    text = out.read_text()
    pin = section(text, "PIN Y", "END Y")
    assert "LAYER Metal3 ;\n        RECT 0.575 1.58 1.3 1.78 ;" in pin
    obstruction = text[text.index("  OBS"):]
    assert "LAYER Metal3 ;\n      RECT 0.3 2.42 1.3 2.62 ;" in obstruction
    assert "0.575 1.58 1.3 1.78" not in obstruction


def test_two_pins_on_one_shape_fail(tmp_path):
    print("two nets' pins joined by drawn metal must fail")
    gds, spice = build(tmp_path)
    add(tmp_path, gds, [("Metal2", (0.14, 1.0, 0.82, 1.2))])
    with pytest.raises(lef.LefError, match="VBN and Y share the Metal2 shape|Y and VBN share the Metal2 shape"):
        lef.write(gds, "CML_CASE", tmp_path / "CML_CASE.lef", spice)


def test_long_strap_is_cut_at_the_reach(tmp_path):
    print("a strap longer than the reach joins the pin up to 0.96 um from its Metal2, and the rest is an obstruction")
    gds, spice = build(tmp_path)
    add(tmp_path, gds, [("Via2", (0.625, 1.585, 0.815, 1.775)), ("Metal3", (0.3, 1.58, 1.4, 1.78))])
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell("CML_CASE")
    cell.shapes(template.layer(layout, "Boundary")).clear()
    template.draw(layout, cell, 2.4)
    layout.write(str(gds))
    out = tmp_path / "CML_CASE.lef"
    lef.write(gds, "CML_CASE", out, spice)
    text = out.read_text()
    pin = section(text, "PIN Y", "END Y")
    assert "LAYER Metal3 ;\n        RECT 0.3 1.58 1.4 1.78 ;" in pin

    # Widen the strap past the reach on the right: 0.82 + 0.96 = 1.78 um
    add(tmp_path, gds, [("Metal3", (1.4, 1.58, 2.2, 1.78))])
    lef.write(gds, "CML_CASE", out, spice)
    text = out.read_text()
    pin = section(text, "PIN Y", "END Y")
    assert "LAYER Metal3 ;\n        RECT 0.3 1.58 1.78 1.78 ;" in pin
    assert "LAYER Metal3 ;\n      RECT 1.78 1.58 2.2 1.78 ;" in text[text.index("  OBS"):]
