# Row cell template
from pathlib import Path

import klayout.db as db

HEIGHT_UM = 3.78
SITE_UM = 0.48
TRACK_OFFSET_UM = 0.24
RAIL_HALF_UM = 0.22

# Routing grids of the tech LEF: Metal2 tracks at whole sites from the cell's
# left edge, Metal3 tracks at whole 0.42 um steps from the row edge
METAL2_PITCH_UM = 0.48
METAL3_PITCH_UM = 0.42
BIAS_PIN_TRACKS = {"VBN": 1, "VBP": 2}

# Every pin stays this far inside the row, clear of the rails' band by the
# Metal2 space, so that a PDN via stack on a rail never meets it
PIN_BAND_UM = (0.43, 3.35)

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "SalBlock": (28, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "Boundary": (189, 4),
}

# Kit row geometry, in um: the rails, tap strips, wells and implants of the
# kit's own cells, so that a cell abuts them and itself in every flip.
RAILS = {"VSS": (-0.22, 0.22), "VDD": (3.56, 4.00)}
TAPS = {"VSS": (-0.15, 0.15), "VDD": (3.63, 3.93)}
_TAP_CONTACT_Y = {"VSS": 0.0, "VDD": 3.78}
_CONTACT_UM = 0.16
NWELL = (-0.24, 1.75, 0.24, 4.17)
PSD_TAP = (-0.065, -0.18, 0.065, 0.18)
PSD_PMOS = (-0.065, 1.76, 0.065, 3.60)
_LABEL_SIZE_UM = 0.2


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def box(layout, left, bottom, right, top):
    return db.Box(*(round(v / layout.dbu) for v in (left, bottom, right, top)))


def sites(width_um):
    count = round(width_um / SITE_UM)
    if count < 1 or abs(count * SITE_UM - width_um) > 1e-6:
        raise ValueError(f"cell width {width_um} um is not a whole number of {SITE_UM} um sites")
    return count


def track_x(index):
    return TRACK_OFFSET_UM + SITE_UM * index


def pin_x(index):
    """Centre of Metal2 pin track index, counted from the cell's left edge."""
    return METAL2_PITCH_UM * index


def metal3_y(index):
    return METAL3_PITCH_UM * index


def label(layout, cell, layer_name, x, y, net):
    text = db.Text(net, db.Trans(db.Point(round(x / layout.dbu), round(y / layout.dbu))))
    text.size = round(_LABEL_SIZE_UM / layout.dbu)
    text.halign = db.HAlign.HAlignCenter
    text.valign = db.VAlign.VAlignCenter
    cell.shapes(layer(layout, layer_name + ".text")).insert(text)


def pin(layout, cell, layer_name, box_um, net):
    left, bottom, right, top = box_um
    shape = box(layout, left, bottom, right, top)
    cell.shapes(layer(layout, layer_name)).insert(shape)
    cell.shapes(layer(layout, layer_name + ".pin")).insert(shape)
    label(layout, cell, layer_name, (left + right) / 2, (bottom + top) / 2, net)


def draw(layout, cell, width_um):
    sites(width_um)
    width = width_um

    # Draw rails with their pins and labels
    for net, (bottom, top) in RAILS.items():
        pin(layout, cell, "Metal1", (0.0, bottom, width, top), net)

    # Draw tap strips with a contact on every site
    for net, (bottom, top) in TAPS.items():
        cell.shapes(layer(layout, "Activ")).insert(box(layout, 0.0, bottom, width, top))
        y = _TAP_CONTACT_Y[net]
        for index in range(sites(width_um)):
            x = track_x(index)
            cell.shapes(layer(layout, "Cont")).insert(
                box(layout, x - _CONTACT_UM / 2, y - _CONTACT_UM / 2, x + _CONTACT_UM / 2, y + _CONTACT_UM / 2))

    # Draw wells and implants
    left, bottom, right, top = NWELL
    cell.shapes(layer(layout, "NWell")).insert(box(layout, left, bottom, width + right, top))
    for left, bottom, right, top in (PSD_TAP, PSD_PMOS):
        cell.shapes(layer(layout, "pSD")).insert(box(layout, left, bottom, width + right, top))

    # Draw boundary
    cell.shapes(layer(layout, "Boundary")).insert(box(layout, 0.0, 0.0, width, HEIGHT_UM))


class CellError(Exception):
    pass


def read_cell(path, cell_name):
    """Layout, top cell and boundary box of a finished cell."""
    path = Path(path)
    if not path.is_file():
        raise CellError(f"cannot read {path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CellError(f"cannot read {path}: {str(error).splitlines()[0]}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise CellError(f"{path}: no cell {cell_name}")

    # Read the size from the boundary
    boundary = db.Region(cell.begin_shapes_rec(layer(layout, "Boundary")))
    if boundary.count() != 1 or not boundary.is_box():
        raise CellError(f"{path}: {cell_name} needs exactly one boundary box on 189/4")
    size = boundary.bbox()
    if size.left != 0 or size.bottom != 0:
        raise CellError(f"{path}: boundary of {cell_name} does not start at the origin")
    return layout, cell, size


def labels(layout, cell, layer_name):
    """Each text on the layer's label purpose, with its point in the top cell."""
    found = []
    iterator = cell.begin_shapes_rec(layer(layout, layer_name + ".text"))
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_text():
            text = shape.text.transformed(iterator.trans())
            found.append((text.string, text.trans.disp))
        iterator.next()
    return found
