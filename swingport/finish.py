# Slice arraying and cell finishing
import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from swingport import draw, rules, slicenet, techgen, template

ROOT = Path(__file__).resolve().parent.parent
SLICE_DIR = ROOT / "build" / "lclayout"
GDS_DIR = ROOT / "build" / "gds"
CELLS = ROOT / "cells"
PCELL_DIR = ROOT / "build" / "lclayout" / "pcell"

# Cells that klayout.db draws whole, with the reason; none so far
FALLBACK = {}

BIAS_TRACKS = template.BIAS_PIN_TRACKS
SUPPLIES = ("VDD", "VSS")
SLICE_LAYERS = ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2")
UNIT_LAYERS = SLICE_LAYERS + ("Via2",)
STRAP_PITCH = round(template.METAL3_PITCH_UM * 1000)
PIN_PITCH = round(template.METAL2_PITCH_UM * 1000)
PIN_BAND = tuple(round(value * 1000) for value in template.PIN_BAND_UM)
EDGE_KEEP = 105

# Search bounds: row assignments kept, and those tried for room for the pins
ASSIGNMENT_LIMIT = 50000
PLAN_LIMIT = 300

# Spacing rule of each layer that a slice brings to the cell sides and to a neighbour
SPACING = {"Activ": "Act.b", "GatPoly": "Gat.b", "Cont": "Cnt.b", "Metal1": "M1.b",
           "Via1": "V1.b", "Metal2": "M2.b", "Via2": "V2.b", "Metal3": "M3.b"}

DRAWN_BY_KLAYOUT = [
    "VBN and VBP Metal2 pins on the tracks at 0.48 and 0.96 um",
    "Metal2 end caps along the column at every Via1 of the slice",
    "Metal2 runs from each slice pin pad along its column to the strap of its net",
    "Metal3 straps on the 0.42 um grid and Via2 joining the nets of all slices",
    "short Metal2 pins with labels for the signal ports, on free 0.48 um tracks among the slices",
    "the load rppd resistors from the kit's PCell in two lanes right of the slices, output ends towards them, "
    "each tied to the VDD rail in Metal1 and to its output strap through Via1, Metal2 and Via2",
    "the pMOS half's pSD and NWell cleared over the loads, keeping the NWell of the VDD tie",
    "tap strips with contacts under both rails (template)",
    "NWell, pSD of the pMOS half and of the ptap (template)",
    "Metal1 rails with VDD and VSS pins and labels, in place of the slice's rails (template)",
    "boundary (template)",
]


class FinishError(Exception):
    pass


@dataclass
class Slice:
    cell: str
    width: int
    shapes: dict
    pads: dict = field(default_factory=dict)


@dataclass
class Load:
    slot: draw.Slot
    output: str
    output_track: int
    supply_track: int


def nm(value_um):
    return round(value_um * 1000)


def read_slice(path, cell, table):
    """Kit-layer shapes of the lclayout slice, its width and the pad of each pin net."""
    path = Path(path)
    if not path.exists():
        raise FinishError(f"slice layout {path} is missing; run lclayout first")
    layout = db.Layout()
    layout.read(str(path))
    if abs(layout.dbu - 0.001) > 1e-12:
        raise FinishError(f"{path}: database unit {layout.dbu} um, expected 0.001")
    top = layout.cell(f"{cell}_slice")
    if top is None:
        raise FinishError(f"{path}: no cell {cell}_slice")

    # Read the outline lclayout drew
    outline = db.Region(top.begin_shapes_rec(layout.layer(*techgen.SLICE_OUTLINE)))
    if outline.count() != 1:
        raise FinishError(f"{path}: expected one slice outline on {techgen.SLICE_OUTLINE}")
    box = outline.bbox()
    if box.left != 0 or box.bottom != 0 or box.top != nm(template.HEIGHT_UM) or box.width() <= 0:
        raise FinishError(f"{path}: slice outline {box} does not start at the origin with the row height")

    shapes = {}
    for name in SLICE_LAYERS:
        shapes[name] = db.Region(top.begin_shapes_rec(layout.layer(*template.LAYERS[name]))).merged()

    # Leave the rails to the row template, which spans the whole cell
    for bottom, top_um in template.RAILS.values():
        shapes["Metal1"] -= db.Region(db.Box(-box.width(), nm(bottom), 2 * box.width(), nm(top_um)))

    # Add the Metal2 end cap along the column at every Via1
    half = table.nm("M2.a") // 2
    reach = table.nm("V1.a") // 2 + table.nm("M2.c1")
    for via in shapes["Via1"].each():
        center = via.bbox().center()
        shapes["Metal2"].insert(db.Box(center.x - half, center.y - reach, center.x + half, center.y + reach))
    shapes["Metal2"].merge()
    piece = Slice(cell, box.width(), shapes)

    # Find each pin pad from lclayout's labels on Metal2
    metal2 = list(shapes["Metal2"].each())
    text_layer = layout.layer(*template.LAYERS["Metal2.text"])
    for shape in top.shapes(text_layer).each():
        if not shape.is_text():
            continue
        net = shape.text.string.upper()
        point = shape.text.trans.disp
        owners = [p for p in metal2 if p.inside(db.Point(point.x, point.y))]
        if len(owners) != 1:
            raise FinishError(f"{path}: label {net} at {point} is not on exactly one Metal2 shape")
        piece.pads[net] = (point.x, point.y, owners[0])
    if not piece.pads:
        raise FinishError(f"{path}: no Metal2 pin labels")
    return piece


def cell_ports(cell, cells_dir=CELLS):
    ports, _, resistors = slicenet.read_cell(Path(cells_dir) / f"{cell}.spice", cell)
    return ports, resistors


def load_sides(cell, resistors, strapped):
    """The load resistors by lane: the true output's in the lower lane, the complement's in the upper."""
    sides = {}
    for resistor in resistors:
        ends = [resistor.plus, resistor.minus]
        if ends.count("VDD") != 1 or resistor.bulk != "VSS":
            raise FinishError(f"{cell}: {resistor.name} joins {' and '.join(ends)} over {resistor.bulk}, "
                              "but a load resistor runs from VDD to an output over VSS")
        output = ends[1 - ends.index("VDD")]
        if output.upper() not in strapped:
            raise FinishError(f"{cell}: {resistor.name} ends on {output}, which has no strap")
        side = "upper" if output.upper().endswith("_N") else "lower"
        if side in sides:
            raise FinishError(f"{cell}: {sides[side][0].name} and {resistor.name} both load the "
                              f"{'complement' if side == 'upper' else 'true'} output")
        w, l = nm(resistor.w_um), nm(resistor.l_um)
        if w % draw.GRID or l % draw.GRID or abs(resistor.w_um * 1000 - w) > 1e-3 \
                or abs(resistor.l_um * 1000 - l) > 1e-3:
            raise FinishError(f"{cell}: {resistor.name} w={resistor.w_um:g} um l={resistor.l_um:g} um "
                              f"is off the {draw.GRID} nm grid")
        sides[side] = (resistor, output)
    if len(sides) == 1:
        raise FinishError(f"{cell}: a buffer's loads come in pairs, one on each output")
    return sides


def load_slot(resistor, output, start, geometry, kit):
    """The slot of one load resistor from site start on, its output end on the left, towards the slices."""
    w, l = nm(resistor.w_um), nm(resistor.l_um)
    nets = (output, "VDD")
    device = draw.Device(resistor.name, resistor.model, "rppd", nets + (resistor.bulk,), w, l, 1, resistor.bends)
    shape, left, right, sites = draw.resistor_slot(device, geometry, kit)
    slot = draw.Slot("rppd", device, 0, sites, start, (shape, left, right))
    tracks = {nets[0]: start + left, nets[1]: start + right}
    return Load(slot, output, tracks[output], tracks["VDD"])


def slot_end(slot, geometry):
    """Right side of a resistor slot: its sites count from half a site left of its first track."""
    return geometry.track_x(slot.start) - geometry.site // 2 + slot.sites * geometry.site


def lane_y(geometry, shape, table):
    """Centres of the two load lanes: the resistor band, and above it at the pSD and
    EXTBlock spacing, where the finishing step clears the pMOS half's pSD and NWell."""
    lower = sum(geometry.resistor_band) // 2
    gap = max(table.nm(rule) for rule in ("pSD.b", "EXTB.b", "EXTB.c", "Sal.b"))
    return {"lower": lower, "upper": lower + shape.extent.height() + gap}


def nwell_floor(table):
    """Lowest NWell over the load lanes: the NWell tie under VDD enclosed by NW.e."""
    return nm(template.TAPS["VDD"][0]) - table.nm("NW.e")


def output_run(load, row, geometry, table, y=None):
    """Metal2 from a load's output head up or down to the strap row of its output."""
    x = geometry.track_x(load.output_track)
    y = sum(geometry.resistor_band) // 2 if y is None else y
    reach = table.nm("V1.a") // 2 + table.nm("M2.c1")
    half = table.nm("M2.a") // 2
    head = db.Polygon(db.Box(x - half, y - reach, x + half, y + reach))
    return x, run_region(x, head, row, table)


def pin_order(ports):
    """Signal ports in pin order, each X directly left of its X_N."""
    signals = [p for p in ports if p not in SUPPLIES and p not in BIAS_TRACKS]
    ordered = []
    for port in signals:
        if port in ordered:
            continue
        if port.endswith("_N") and port[:-2] in signals:
            continue
        ordered.append(port)
        if port + "_N" in signals:
            ordered.append(port + "_N")
    return ordered


def strap_rows(table):
    """Metal3 rows on the tech LEF's 0.42 um grid where a Via2 landing fits inside the row edges."""
    height = nm(template.HEIGHT_UM)
    reach = table.nm("V2.a") // 2 + table.nm("V2.c1")
    return [y for y in range(STRAP_PITCH, height, STRAP_PITCH)
            if y - reach >= EDGE_KEEP and y + reach <= height - EDGE_KEEP]


def pin_rows(table):
    """Strap rows whose Via2 landing stays inside the pin band, for the nets that have a pin."""
    reach = table.nm("V2.a") // 2 + table.nm("V2.c1")
    return [y for y in strap_rows(table) if y - reach >= PIN_BAND[0] and y + reach <= PIN_BAND[1]]


def partner(net):
    """The other member of a true and complement pair."""
    return net[:-2] if net.upper().endswith("_N") else net + "_N"


def landing(x, row, table):
    """Metal2 under a Via2. Next to a row edge the end cap moves to the sides,
    because the Metal2 must stay EDGE_KEEP inside the edge."""
    height = nm(template.HEIGHT_UM)
    cut = table.nm("V2.a") // 2
    cap = cut + table.nm("V2.c1")
    side = cut + table.nm("V2.c")
    half = table.nm("M2.a") // 2
    if row - cap < EDGE_KEEP:
        return db.Box(x - cap, row - side, x + cap, row + cap)
    if row + cap > height - EDGE_KEEP:
        return db.Box(x - cap, row - cap, x + cap, row + side)
    return db.Box(x - half, row - cap, x + half, row + cap)


def strap(xs, row, width, table):
    """Metal3 over the Via2 at xs. Next to a cell side the end cap moves to the
    top and bottom, because the Metal3 must stay EDGE_KEEP inside the side."""
    cut = table.nm("V2.a") // 2
    cap = cut + table.nm("M3.c1")
    side = cut + table.nm("M3.c")
    half = table.nm("M3.a") // 2
    left, right = min(xs) - cap, max(xs) + cap
    shapes = db.Region()
    if left < EDGE_KEEP:
        left = min(xs) - side
        shapes.insert(db.Box(left, row - cap, min(xs) + cap, row + cap))
    if right > width - EDGE_KEEP:
        right = max(xs) + side
        shapes.insert(db.Box(max(xs) - cap, row - cap, right, row + cap))
    shapes.insert(db.Box(left, row - half, right, row + half))
    return shapes.merged()


def run_region(x, pad, row, table):
    """Metal2 along a track from a pad to the Via2 at a strap row, large enough for M2.d."""
    half = table.nm("M2.a") // 2
    height = nm(template.HEIGHT_UM)
    land = landing(x, row, table)
    bottom = min(pad.bbox().bottom, land.bottom)
    top = max(pad.bbox().top, land.top)
    area = table.um("M2.d") * 1e6

    def region():
        return (db.Region(pad) + db.Region(land) + db.Region(db.Box(x - half, bottom, x + half, top))).merged()

    while region().area() < area:
        if bottom - 5 < EDGE_KEEP and top + 5 > height - EDGE_KEEP:
            raise FinishError(f"no room for a Metal2 run at x {x} nm")
        if bottom - 5 >= EDGE_KEEP:
            bottom -= 5
        if top + 5 <= height - EDGE_KEEP:
            top += 5
    return region()


def row_assignments(piece, nets, rows, table, excluded=None, limit=ASSIGNMENT_LIMIT):
    """Ways of giving every net its own strap row so that no Metal2 run meets
    another net's Metal2, shortest runs first; at most limit of them. Rows in
    excluded[net] are left out for that net."""
    space = table.nm("M2.b")
    excluded = excluded or {}
    options = {}
    for net in nets:
        x, _, pad = piece.pads[net]
        others = piece.shapes["Metal2"] - db.Region(pad)
        choices = []
        for row in rows:
            if row in excluded.get(net, ()):
                continue
            run = run_region(x, pad, row, table)
            if (run.sized(space - 1) & others).is_empty() and run.notch_check(space).is_empty():
                choices.append((run.bbox().height(), row, run))
        options[net] = sorted(choices, key=lambda choice: choice[:2])

    # Search rows net by net, keeping runs of one track apart
    order = sorted(nets, key=lambda n: len(options[n]))
    found = []

    def clear(run, chosen):
        grown = run.sized(space - 1)
        return all((grown & other).is_empty() for _, other in chosen.values())

    # Keep a true and a complement strap off adjacent rows
    def apart(net, row, chosen):
        other = chosen.get(partner(net))
        return other is None or abs(other[0] - row) > STRAP_PITCH

    def search(index, used, chosen, length):
        if len(found) >= limit:
            return
        if index == len(order):
            key = tuple(sorted((net, row) for net, (row, _) in chosen.items()))
            found.append((length, key, dict(chosen)))
            return
        net = order[index]
        for height, row, run in options[net]:
            if row not in used and apart(net, row, chosen) and clear(run, chosen):
                chosen[net] = (row, run)
                search(index + 1, used | {row}, chosen, length + height)
                del chosen[net]

    search(0, frozenset(), {}, 0)
    if not found:
        raise FinishError(f"{piece.cell}: no strap row assignment keeps the Metal2 runs apart "
                          f"({len(nets)} nets, {len(rows)} rows)")
    found.sort(key=lambda item: item[:2])
    return [assignment for _, _, assignment in found]


def assign_rows(piece, nets, rows, table):
    """The strap rows with the shortest Metal2 runs."""
    return row_assignments(piece, nets, rows, table)[0]


def free_span(x, obstacles, need, table, bounds=None):
    """Longest Metal2 strip on the track at x that holds the y range need and
    clears every obstacle by M2.b, within bounds (default the edge keep), or None."""
    half = table.nm("M2.a") // 2
    space = table.nm("M2.b")
    height = nm(template.HEIGHT_UM)
    low, high = bounds or (EDGE_KEEP, height - EDGE_KEEP)
    band = db.Region(db.Box(x - half - space + 1, -space, x + half + space - 1, height + space))
    for polygon in (obstacles & band).each():
        box = polygon.bbox()
        bottom, top = box.bottom - space, box.top + space
        if bottom < need[1] and top > need[0]:
            return None
        if top <= need[0]:
            low = max(low, top)
        else:
            high = min(high, bottom)
    return (low, high) if low <= need[0] and high >= need[1] else None


def pin_span(x, row, obstacles, table):
    """The y range of a signal pin at x with its Via2 on row: the Via2 landing,
    grown to the Metal2 area rule, inside the pin band and clear of other Metal2;
    None if there is no room. The strap, which the LEF gives as part of the pin,
    and the rows beside it are taken, so a longer pin would add no access."""
    reach = table.nm("V2.a") // 2 + table.nm("V2.c1")
    least = -(-table.nm("M2.d") * 1000 // table.nm("M2.a"))
    least += -least % 10
    room = free_span(x, obstacles, (row - reach, row + reach), table, PIN_BAND)
    if room is None:
        return None
    return draw.grow_evenly(row - reach, row + reach, least, *room)


def place_pins(signals, rows, obstacles, tracks, spans, table):
    """Track and y range of each signal pin, X directly left of X_N, on free
    0.48 um tracks; None if some pin finds no room. A pair takes the tracks that
    lengthen its straps least beyond spans (net: (left, right) of its Via2),
    then the leftmost."""
    half = table.nm("M2.a") // 2
    groups = []
    for port in signals:
        if port.endswith("_N") and groups and groups[-1][0] == port[:-2]:
            groups[-1].append(port)
        else:
            groups.append([port])

    placed = {}
    taken = obstacles.dup()
    for group in groups:
        best = None
        for first in tracks:
            found = []
            for offset, port in enumerate(group):
                track = first + offset
                if track not in tracks:
                    break
                span = pin_span(PIN_PITCH * track, rows[port], taken, table)
                if span is None:
                    break
                found.append((track, span))
            if len(found) != len(group):
                continue
            cost = 0
            for port, (track, _) in zip(group, found):
                left, right = spans.get(port, (PIN_PITCH * track,) * 2)
                cost += max(0, left - PIN_PITCH * track) + max(0, PIN_PITCH * track - right)
            if best is None or cost < best[0]:
                best = (cost, found)
        if best is None:
            return None
        for port, (track, span) in zip(group, best[1]):
            x = PIN_PITCH * track
            placed[port] = (track, span)
            taken.insert(db.Box(x - half, span[0], x + half, span[1]))
    return placed


def keep(table, layer):
    """Distance a layer keeps from a cell side: half its spacing, on the 5 nm grid."""
    return -(-table.nm(SPACING[layer]) // 10) * 5


def unit_shapes(piece, assignment, table):
    """Shapes of one slice as the cell places it: lclayout's layers, the runs to
    the straps and their Via2, and on Metal3 the reach of a strap end at each
    Via2, which the cell keeps clear of its sides."""
    cut = table.nm("V2.a") // 2
    cap = cut + table.nm("M3.c1")
    half = table.nm("M3.a") // 2
    unit = {name: piece.shapes[name].dup() for name in SLICE_LAYERS}
    unit["Via2"] = db.Region()
    unit["Metal3"] = db.Region()
    for net, (row, run) in assignment.items():
        x = piece.pads[net][0]
        unit["Metal2"] += run
        unit["Via2"].insert(db.Box(x - cut, row - cut, x + cut, row + cut))
        unit["Metal3"].insert(db.Box(x - cap, row - half, x + cap, row + half))
    return {name: region.merged() for name, region in unit.items()}


def shares_end(unit, width, axis, table):
    """True when a mirrored copy can overlap the slice so that both share the
    end column at axis. Every shape that crosses the column must hold its own
    mirror image there, so that the overlap joins only shapes of one net, and
    the joined shapes near the column must keep each layer's spacing."""
    mirror = db.Trans(db.Trans.M90, db.Vector(2 * axis, 0))
    outward = axis > width // 2
    far = width * 2
    beyond = db.Region(db.Box(axis, -far, far, far) if outward else db.Box(-far, -far, axis, far))
    reach = (width - axis if outward else axis) + 2 * max(table.nm(rule) for rule in SPACING.values())
    window = db.Region(db.Box(axis - reach, -far, axis + reach, far))
    for name, region in unit.items():
        for polygon in region.each():
            shape = db.Region(polygon)
            crossing = shape & beyond
            if not crossing.is_empty() and not (crossing.transformed(mirror) - shape).is_empty():
                return False

        # Skip the strap ends, because one strap joins every Via2 of its row
        if name == "Metal3":
            continue
        joined = ((region + region.transformed(mirror)) & window).merged()
        space = table.nm(SPACING[name])
        if not joined.space_check(space).is_empty() or not joined.notch_check(space).is_empty():
            return False
    return True


def place_slices(unit, width, nf, first_mirrored, pitch, start, table):
    """Left edge and orientation of each slice. Neighbours alternate in
    orientation, and they overlap by one gate pitch where they share the end
    column between them."""
    ends = {False: shares_end(unit, width, width - pitch // 2, table),
            True: shares_end(unit, width, pitch // 2, table)}
    placed = []
    x = start
    mirrored = first_mirrored
    for _ in range(nf):
        placed.append((x, mirrored))
        # A plain slice meets its neighbour with its right column, a mirrored one with its left
        x += width - (pitch if ends[mirrored] else 0)
        mirrored = not mirrored
    return placed, ends


def transform(x, mirrored, width):
    return db.Trans(db.Trans.M90, db.Vector(x + width, 0)) if mirrored else db.Trans(db.Vector(x, 0))


def first_offset(unit, blocked_metal2, table, origin=0, limit=4000):
    """Least left edge of the first slice, on the 5 nm grid, where every layer keeps
    its distance from origin and the Metal2 clears blocked_metal2 by M2.b."""
    grown = blocked_metal2.sized(table.nm("M2.b") - 1)
    lowest = max(keep(table, name) - region.bbox().left for name, region in unit.items() if not region.is_empty())
    lowest = origin + max(lowest, 0)
    for x in range(-(-lowest // 5) * 5, origin + limit, 5):
        if (unit["Metal2"].transformed(db.Trans(db.Vector(x, 0))) & grown).is_empty():
            return x
    raise FinishError(f"no slice position within {limit} nm of {origin} nm clears the Metal2 on its left")


def arrange(piece, unit, nf, first_mirrored, pitch, rows, signals, table, sides=None, geometry=None, kit=None):
    """Slice placement, loads, pin tracks and cell width for one orientation of the first slice.
    The slices sit next to VBN and VBP at the left edge, and the two loads right of them in
    two lanes, one above the other, each with its output end towards the slices."""
    site = nm(template.SITE_UM)
    half2 = table.nm("M2.a") // 2
    space2 = table.nm("M2.b")
    sides = sides or {}

    # Draw the bias pins, each with a landing for the Via2 of its strap
    bias = db.Region()
    for port, track in BIAS_TRACKS.items():
        x = PIN_PITCH * track
        bias.insert(db.Box(x - half2, PIN_BAND[0], x + half2, PIN_BAND[1]))
        bias.insert(landing(x, rows[port], table))

    # Put the first slice as far left as its Metal2 allows, then the rest
    turned = transform(0, first_mirrored, piece.width)
    start = first_offset({name: region.transformed(turned) for name, region in unit.items()}, bias, table)
    placed, ends = place_slices(unit, piece.width, nf, first_mirrored, pitch, start, table)
    metal2 = bias.dup()
    right = 0
    for x, mirrored in placed:
        moved = transform(x, mirrored, piece.width)
        metal2 += unit["Metal2"].transformed(moved)
        for name, region in unit.items():
            if not region.is_empty():
                right = max(right, region.transformed(moved).bbox().right + keep(table, name))

    # Span of each net's Via2 in the slices, which its pin should not lengthen
    names = {net.upper(): net for net in signals}
    spans = {}
    for net, (x_pad, _, _) in piece.pads.items():
        xs = [transform(x, mirrored, piece.width).trans(db.Point(x_pad, 0)).x for x, mirrored in placed]
        spans[names.get(net, net)] = (min(xs), max(xs))

    # Put the loads right of the slices and the signal pins on free tracks among
    # them, moving the loads a site at a time only when the pins need the room
    base = -(-right // site)
    first = max(BIAS_TRACKS.values()) + 1
    slice_spans = spans
    for added in range(len(signals) + 1):
        sites = base + added
        spans = dict(slice_spans)
        loads, runs, lanes = {}, {}, {}
        if sides:
            for lane, (resistor, output) in sides.items():
                loads[lane] = load_slot(resistor, output, sites, geometry, kit)
            lanes = lane_y(geometry, loads["lower"].slot.shape[0], table)
            for lane, load in loads.items():
                x, run = output_run(load, rows[load.output], geometry, table, lanes[lane])
                runs[load.output.upper()] = (x, run)
            lower, upper = (runs[loads[lane].output.upper()][1] for lane in ("lower", "upper"))
            if not (lower.sized(space2 - 1) & upper).is_empty():
                return None
            for load in loads.values():
                x = runs[load.output.upper()][0]
                low, high = spans.get(load.output, (x, x))
                spans[load.output] = (min(low, x), max(high, x))
        blocked = metal2.dup()
        for _, run in runs.values():
            blocked += run
        pins = place_pins(signals, rows, blocked, range(first, sites), spans, table)
        if pins is not None:
            break
    else:
        return None

    # End the cell where the upper lane's EXTBlock clears a neighbour's pSD at the side
    used = max([sites] + [track + 1 for track, _ in pins.values()])
    if loads:
        shape, left, _ = loads["lower"].slot.shape
        extb = geometry.track_x(sites + left) + shape.extent.right + table.nm("EXTB.c")
        used = -(-max(slot_end(loads["lower"].slot, geometry), extb) // site)
    width = site * used

    # Weigh the strap lengths and the runs of straps side by side on adjacent rows,
    # which couple about twice as much per um as a strap has to the substrate. A
    # signal strap beside another net counts double, because the wiring budget of
    # each pin holds it; two quiet nets side by side (bias, inner) only add to the
    # cell's total.
    extents = {}
    for net, (low, high) in spans.items():
        xs = [low, high]
        if net in pins:
            xs.append(PIN_PITCH * pins[net][0])
        if net in BIAS_TRACKS:
            xs.append(PIN_PITCH * BIAS_TRACKS[net])
        extents[net] = (rows[net], min(xs), max(xs))
    length = sum(high - low for _, low, high in extents.values())
    for net, (_, low, high) in extents.items():
        other = extents.get(partner(net))
        if other and not net.upper().endswith("_N") and net not in BIAS_TRACKS:
            length += 2 * abs((high - low) - (other[2] - other[1]))
    for one, (row, low, high) in extents.items():
        for other, (row2, low2, high2) in extents.items():
            if one < other and abs(row - row2) == STRAP_PITCH:
                length += coupling_weight(one, other, signals) * max(0, min(high, high2) - max(low, low2))
    return {"placed": placed, "ends": ends, "pins": pins, "width": width, "metal2": metal2, "loads": loads,
            "runs": runs, "strap_length": length, "extents": extents, "lanes": lanes,
            "load_left": geometry.track_x(sites) - site // 2 if loads else None}


def coupling_weight(one, other, signals):
    """Cost per nm of two straps side by side, in nm of lone strap."""
    return 4 if one in signals or other in signals else 1


def best_plan(plans):
    """The plan of the least cell width, then the shortest straps, the first of equal ones."""
    return min(plans, key=lambda plan: (plan["width"], plan["strap_length"]))


def build(cell, nf, slice_gds, ports, table, pitch, resistors=(), kit=None):
    piece = read_slice(slice_gds, cell, table)
    if piece.width % pitch:
        raise FinishError(f"{slice_gds}: slice width {piece.width} nm is not a whole number of "
                          f"{pitch} nm gate pitches; lay the slice out again with the current technology file")
    site = nm(template.SITE_UM)
    height = nm(template.HEIGHT_UM)
    half2 = table.nm("M2.a") // 2
    cut = table.nm("V2.a") // 2

    # Match slice nets to schematic names
    names = {p.upper(): p for p in ports}
    nets = sorted(piece.pads)
    supplies = [n for n in nets if n in SUPPLIES]
    if supplies:
        raise FinishError(f"{cell}: supply {supplies[0]} has a Metal2 pin in the slice")
    signals = pin_order(ports)
    for port in signals + list(BIAS_TRACKS):
        if port.upper() not in piece.pads:
            raise FinishError(f"{cell}: port {port} has no pin in the slice")

    # Keep the straps of nets with a pin on rows whose landings stay in the pin band
    inner_only = sorted(set(strap_rows(table)) - set(pin_rows(table)))
    excluded = {net: inner_only for net in nets if net in names}

    geometry = draw.Geometry(table)
    if resistors and kit is None:
        raise FinishError(f"{cell} holds load resistors; give a resistor source such as draw.KitResistors")
    sides = load_sides(cell, resistors, set(nets)) if resistors else {}
    layouts = [sides, {"lower": sides["upper"], "upper": sides["lower"]}] if sides else [sides]

    # Take the narrowest cell with the shortest straps, trying the first slice both ways round
    # and each output in each lane. An output's strap row keeps its load run, which shares
    # one Metal2 track with the other lane's, on its own side of the row's middle.
    best = None
    for order in layouts:
        kept_out = dict(excluded)
        for lane, (_, output) in order.items():
            far = [row for row in strap_rows(table) if (row > height // 2 if lane == "lower" else row < height // 2)]
            kept_out[output.upper()] = sorted(set(kept_out.get(output.upper(), [])) | set(far))
        try:
            choices = row_assignments(piece, nets, strap_rows(table), table, excluded=kept_out)
        except FinishError:
            continue
        for count, assignment in enumerate(choices):
            if count == PLAN_LIMIT:
                break
            rows = {names.get(net, net): row for net, (row, _) in assignment.items()}
            unit = unit_shapes(piece, assignment, table)
            plans = [arrange(piece, unit, nf, mirrored, pitch, rows, signals, table, order, geometry, kit)
                     for mirrored in (False, True)]
            plans = [option for option in plans if option is not None]
            if not plans:
                continue
            plan = best_plan(plans)
            if best is None or (plan["width"], plan["strap_length"]) < (best[0]["width"], best[0]["strap_length"]):
                best = (plan, assignment, rows, unit)
    if best is None:
        raise FinishError(f"{cell}: no room for the signal pins")
    plan, assignment, rows, unit = best
    pins, loads, runs = plan["pins"], plan["loads"], plan["runs"]
    width = plan["width"]

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    slice_cell = layout.create_cell(f"{cell}_slice")
    for name in UNIT_LAYERS:
        slice_cell.shapes(template.layer(layout, name)).insert(unit[name])
    for x, mirrored in plan["placed"]:
        top.insert(db.CellInstArray(slice_cell.cell_index(), transform(x, mirrored, piece.width)))

    # Draw the row template, then clear the pMOS half's pSD and NWell over the loads,
    # keeping the NWell that holds the VDD tie
    template.draw(layout, top, width / 1000)
    if loads:
        left = plan["load_left"]
        for name, (low, high) in (("pSD", (nm(template.PSD_PMOS[1]), nm(template.PSD_PMOS[3]))),
                                  ("NWell", (nm(template.NWELL[1]), nwell_floor(table)))):
            shapes = top.shapes(template.layer(layout, name))
            region = db.Region(shapes) - db.Region(db.Box(left, low, width + 1000, high))
            shapes.clear()
            shapes.insert(region.merged())

    # Draw the load resistors, each tied to the VDD rail in Metal1 and with a Via1 on its output end
    metal1_top = top.shapes(template.layer(layout, "Metal1"))
    for lane, load in loads.items():
        resistor_y = plan["lanes"][lane]
        draw.draw_resistor(top, layout, geometry, load.slot, {(load.output_track, resistor_y)}, resistor_y)
        x = geometry.track_x(load.supply_track)
        metal1_top.insert(db.Box(x - geometry.m1_pad_half, resistor_y, x + geometry.m1_pad_half,
                                 height + geometry.rail))

        # Fill between the VDD head and its riser over the head's height, because a
        # riser just under M1.b from the head leaves a notch above the joining bar
        shape, left, _ = load.slot.shape
        move = db.Trans(geometry.track_x(load.slot.start + left), resistor_y)
        head = min((box.transformed(move) for box in shape.heads), key=lambda box: abs(box.center().x - x))
        metal1_top.insert(db.Box(min(head.left, x - geometry.m1_pad_half), head.bottom,
                                 max(head.right, x + geometry.m1_pad_half), head.top))

    # Draw a Metal3 strap for every net over all its Via2
    metal3 = top.shapes(template.layer(layout, "Metal3"))
    metal2_top = top.shapes(template.layer(layout, "Metal2"))
    via2 = top.shapes(template.layer(layout, "Via2"))
    for net, (row, _) in assignment.items():
        xs = sorted({transform(x, mirrored, piece.width).trans(db.Point(piece.pads[net][0], row)).x
                     for x, mirrored in plan["placed"]})
        port = names.get(net)
        extra = []
        if port in BIAS_TRACKS:
            extra.append(PIN_PITCH * BIAS_TRACKS[port])
        elif port in pins:
            extra.append(PIN_PITCH * pins[port][0])
        for x in extra:
            via2.insert(db.Box(x - cut, row - cut, x + cut, row + cut))
            metal2_top.insert(landing(x, row, table))
        if net in runs:
            x, run = runs[net]
            via2.insert(db.Box(x - cut, row - cut, x + cut, row + cut))
            metal2_top.insert(run)
            extra.append(x)
        metal3.insert(strap(xs + extra, row, width, table))

    # Draw the bias and signal pins on their tracks
    for port, track in BIAS_TRACKS.items():
        x = PIN_PITCH * track
        template.pin(layout, top, "Metal2",
                     ((x - half2) / 1000, PIN_BAND[0] / 1000, (x + half2) / 1000, PIN_BAND[1] / 1000), port)
    for port, (track, (low, high)) in pins.items():
        x = PIN_PITCH * track
        template.pin(layout, top, "Metal2", ((x - half2) / 1000, low / 1000, (x + half2) / 1000, high / 1000), port)

    return layout, {"width_um": width / 1000, "rows": rows, "pin_tracks": {p: t for p, (t, _) in pins.items()},
                    "pin_spans_um": {p: (low / 1000, high / 1000) for p, (_, (low, high)) in pins.items()},
                    "slices": [(x / 1000, mirrored) for x, mirrored in plan["placed"]],
                    "shared_ends": plan["ends"], "strap_cost_um": plan["strap_length"] / 1000,
                    "straps_um": {net: (row / 1000, low / 1000, high / 1000)
                                  for net, (row, low, high) in plan["extents"].items()},
                    "loads": {load.slot.device.name: {"output": load.output, "l_um": load.slot.device.l / 1000,
                                                      "x_um": (geometry.track_x(load.slot.start) - site // 2) / 1000,
                                                      "output_x_um": geometry.track_x(load.output_track) / 1000}
                              for load in loads.values()}}


def finish(cell, slice_dir=SLICE_DIR, gds_dir=GDS_DIR, cells_dir=CELLS, sizing=slicenet.SIZING, table=None,
           kit=None, pcell_dir=PCELL_DIR):
    if cell in FALLBACK:
        raise FinishError(f"{cell} is on the fallback list: {FALLBACK[cell]}")
    table = table or rules.load()
    nf = slicenet.finger_count(cell, sizing)
    ports, resistors = cell_ports(cell, cells_dir)
    pitch = techgen.grid(table, techgen.load_sizing(sizing))["gate_pitch"]
    kit = kit or draw.KitResistors(pcell_dir)
    layout, info = build(cell, nf, Path(slice_dir) / f"{cell}_slice.gds", ports, table, pitch, resistors, kit)
    gds_dir = Path(gds_dir)
    gds_dir.mkdir(parents=True, exist_ok=True)
    output = gds_dir / f"{cell}.gds"
    layout.write(str(output))
    return output, info


def main(argv=None):
    parser = argparse.ArgumentParser(description="Array lclayout slices into finished cells.")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--slice-dir", default=SLICE_DIR)
    parser.add_argument("--gds-dir", default=GDS_DIR)
    parser.add_argument("--cells-dir", default=CELLS)
    parser.add_argument("--sizing", default=slicenet.SIZING)
    parser.add_argument("--pcell-dir", default=PCELL_DIR, help="folder for the kit's rppd PCell runs")
    parser.add_argument("--fallback-list", metavar="FILE", help="write the fallback list to FILE")
    parser.add_argument("--fallback", action="append", default=[], metavar="CELL=REASON",
                        help="a cell that another generator draws whole, with the reason")
    args = parser.parse_args(argv)

    if args.fallback_list:
        entries = dict(FALLBACK)
        for item in args.fallback:
            cell, _, reason = item.partition("=")
            if not cell or not reason.strip():
                print(f"finish: fallback entry {item!r} needs CELL=REASON", file=sys.stderr)
                return 1
            entries[cell] = reason.strip()
        lines = [f"{cell}: {reason}" for cell, reason in sorted(entries.items())]
        text = "\n".join(["# cells drawn whole by klayout.db, with the reason"] + lines) + "\n"
        Path(args.fallback_list).parent.mkdir(parents=True, exist_ok=True)
        Path(args.fallback_list).write_text(text)
        print(f"finish: fallback list ({len(lines)} cells) -> {args.fallback_list}")
        for line in lines or ["none"]:
            print(f"  {line}")

    for cell in args.cells:
        try:
            output, info = finish(cell, args.slice_dir, args.gds_dir, args.cells_dir, args.sizing,
                                  pcell_dir=args.pcell_dir)
        except (FinishError, slicenet.NetlistError, rules.RuleError, techgen.TechError, draw.DrawError) as error:
            print(f"finish: {cell}: {error}", file=sys.stderr)
            return 1
        print(f"finish: {cell}: {info['width_um']:.2f} um wide -> {output}")
        for name, load in info["loads"].items():
            print(f"  {name}: rppd l={load['l_um']:g} um to {load['output']}, slot at x {load['x_um']:.2f} um")
        for net, (row, low, high) in sorted(info["straps_um"].items(), key=lambda item: item[1]):
            print(f"  strap {net}: row y {row:.2f} um, x {low:.2f} to {high:.2f} um")
        print("  klayout.db draws: " + "; ".join(DRAWN_BY_KLAYOUT))
    return 0


if __name__ == "__main__":
    sys.exit(main())
