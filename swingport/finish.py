# Slice arraying and cell finishing
import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from swingport import rules, slicenet, techgen, template

ROOT = Path(__file__).resolve().parent.parent
SLICE_DIR = ROOT / "build" / "lclayout"
GDS_DIR = ROOT / "build" / "gds"
CELLS = ROOT / "cells"

# Cells that klayout.db draws whole, with the reason; none so far
FALLBACK = {}

BIAS_TRACKS = {"VBN": 0, "VBP": 1}
SUPPLIES = ("VDD", "VSS")
SLICE_LAYERS = ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2")
STRAP_PITCH = 420
EDGE_KEEP = 105

DRAWN_BY_KLAYOUT = [
    "VBN and VBP Metal2 tracks and pins on the first two tracks",
    "Metal2 end caps along the track at every Via1 of the slice",
    "Metal2 runs from each slice pin pad along its track to the strap of its net",
    "Metal3 straps and Via2 joining the nets of all slices",
    "Metal2 pins with labels for the signal ports, on free tracks among the slices",
    "tap strips with contacts under both rails (template)",
    "NWell, pSD of the pMOS half and of the ptap (template)",
    "Metal1 rails with VDD and VSS pins and labels (template)",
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
    site = nm(template.SITE_UM)
    if box.left != 0 or box.bottom != 0 or box.top != nm(template.HEIGHT_UM) or box.width() % site:
        raise FinishError(f"{path}: slice outline {box} is not a whole number of sites of the row height")

    shapes = {}
    for name in SLICE_LAYERS:
        shapes[name] = db.Region(top.begin_shapes_rec(layout.layer(*template.LAYERS[name]))).merged()

    # Add the Metal2 end cap along the track at every Via1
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
    ports, _ = slicenet.read_cell(Path(cells_dir) / f"{cell}.spice", cell)
    return ports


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
    """Metal3 rows on the 0.42 um tracks where a Via2 fits inside the row edges."""
    height = nm(template.HEIGHT_UM)
    least = table.nm("V2.a") // 2 + table.nm("V2.c")
    rows = []
    y = STRAP_PITCH // 2
    while y < height:
        if y - least >= EDGE_KEEP and y + least <= height - EDGE_KEEP:
            rows.append(y)
        y += STRAP_PITCH
    return rows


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


def assign_rows(piece, nets, rows, table):
    """Give every net its own strap row so that no Metal2 run meets another net's Metal2."""
    space = table.nm("M2.b")
    options = {}
    for net in nets:
        x, _, pad = piece.pads[net]
        others = piece.shapes["Metal2"] - db.Region(pad)
        choices = []
        for row in rows:
            run = run_region(x, pad, row, table)
            if (run.sized(space - 1) & others).is_empty():
                choices.append((run.bbox().height(), row, run))
        options[net] = sorted(choices, key=lambda choice: choice[:2])

    # Search rows net by net, shortest runs first, keeping runs of one track apart
    order = sorted(nets, key=lambda n: len(options[n]))
    best = None

    def clear(run, chosen):
        grown = run.sized(space - 1)
        return all((grown & other).is_empty() for _, other in chosen.values())

    def search(index, used, chosen, length):
        nonlocal best
        if best is not None and length >= best[0]:
            return
        if index == len(order):
            best = (length, dict(chosen))
            return
        net = order[index]
        for height, row, run in options[net]:
            if row not in used and clear(run, chosen):
                chosen[net] = (row, run)
                search(index + 1, used | {row}, chosen, length + height)
                del chosen[net]

    search(0, frozenset(), {}, 0)
    if best is None:
        raise FinishError(f"{piece.cell}: no strap row assignment keeps the Metal2 runs apart "
                          f"({len(nets)} nets, {len(rows)} rows)")
    return best[1]


def free_span(x, obstacles, need, table):
    """Longest Metal2 strip on the track at x that holds the y range need and
    clears every obstacle by M2.b, or None."""
    half = table.nm("M2.a") // 2
    space = table.nm("M2.b")
    height = nm(template.HEIGHT_UM)
    low, high = EDGE_KEEP, height - EDGE_KEEP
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


def place_pins(signals, rows, obstacles, tracks, table):
    """Tracks and spans of the signal pins, each X directly left of X_N, on
    free tracks among the slices; None if some pin finds no room."""
    site = nm(template.SITE_UM)
    track0 = nm(template.TRACK_OFFSET_UM)
    space = table.nm("M2.b")
    least = round(table.um("M2.d") * 1e6 / table.nm("M2.a"))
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
            spans = []
            for offset, port in enumerate(group):
                x = track0 + site * (first + offset)
                land = landing(x, rows[port], table)
                if first + offset not in tracks or not (db.Region(land).sized(space - 1) & taken).is_empty():
                    break
                span = free_span(x, taken, (land.bottom, land.top), table)
                if span is None or span[1] - span[0] < least:
                    break
                spans.append((first + offset, span, land))
            if len(spans) == len(group):
                length = min(span[1] - span[0] for _, span, _ in spans)
                if best is None or length > best[0]:
                    best = (length, spans)
        if best is None:
            return None
        half = table.nm("M2.a") // 2
        for port, (track, span, land) in zip(group, best[1]):
            x = track0 + site * track
            placed[port] = (track, span)
            taken.insert(db.Box(x - half, span[0], x + half, span[1]))
            taken.insert(land)
    return placed


def build(cell, nf, slice_gds, ports, table):
    piece = read_slice(slice_gds, cell, table)
    site = nm(template.SITE_UM)
    track0 = nm(template.TRACK_OFFSET_UM)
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
    assignment = assign_rows(piece, nets, strap_rows(table), table)
    rows = {names.get(net, net): row for net, (row, _) in assignment.items()}

    # Place slices right of the bias tracks, on half-site offsets
    x0 = track0 + site * (len(BIAS_TRACKS) - 1)
    slices_end = x0 + nf * piece.width
    metal2 = db.Region()
    for index in range(nf):
        shift = db.Trans(db.Vector(x0 + index * piece.width, 0))
        metal2 += piece.shapes["Metal2"].transformed(shift)
        for _, run in assignment.values():
            metal2 += run.transformed(shift)
    for port, track in BIAS_TRACKS.items():
        x = track0 + site * track
        metal2.insert(db.Box(x - half2, EDGE_KEEP, x + half2, height - EDGE_KEEP))
        metal2.insert(landing(x, rows[port], table))

    # Put the signal pins on free tracks among the slices, else on tracks of their own
    inside = range(len(BIAS_TRACKS), (slices_end - track0) // site + 1)
    pins = place_pins(signals, rows, metal2, inside, table)
    if pins is None:
        first = (slices_end - track0) // site + 1
        extra = range(first, first + len(signals))
        pins = place_pins(signals, rows, metal2, extra, table)
        if pins is None:
            raise FinishError(f"{cell}: no room for the signal pins")
    last_track = max([track for track, _ in pins.values()] + [(slices_end - track0) // site])
    width = track0 + site * last_track + track0
    width_um = width / 1000

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    unit = layout.create_cell(f"{cell}_slice")
    for name in SLICE_LAYERS:
        unit.shapes(template.layer(layout, name)).insert(piece.shapes[name])
    metal2_unit = unit.shapes(template.layer(layout, "Metal2"))
    via2_unit = unit.shapes(template.layer(layout, "Via2"))

    # Run every pin pad to its strap row inside the slice
    for net, (row, run) in assignment.items():
        x, _, _ = piece.pads[net]
        metal2_unit.insert(run)
        via2_unit.insert(db.Box(x - cut, row - cut, x + cut, row + cut))
    top.insert(db.CellInstArray(unit.cell_index(), db.Trans(db.Vector(x0, 0)),
                                db.Vector(piece.width, 0), db.Vector(0, 0), nf, 1))

    # Draw a Metal3 strap for every net over all its Via2
    metal3 = top.shapes(template.layer(layout, "Metal3"))
    metal2_top = top.shapes(template.layer(layout, "Metal2"))
    via2 = top.shapes(template.layer(layout, "Via2"))
    for net, (row, _) in assignment.items():
        xs = [x0 + i * piece.width + piece.pads[net][0] for i in range(nf)]
        port = names.get(net)
        if port in BIAS_TRACKS:
            xs.append(track0 + site * BIAS_TRACKS[port])
        elif port in pins:
            xs.append(track0 + site * pins[port][0])
        for x in xs[nf:]:
            via2.insert(db.Box(x - cut, row - cut, x + cut, row + cut))
            metal2_top.insert(landing(x, row, table))
        metal3.insert(strap(xs, row, width, table))

    # Draw the bias and signal pins on their tracks
    for port, track in BIAS_TRACKS.items():
        x = track0 + site * track
        template.pin(layout, top, "Metal2",
                     ((x - half2) / 1000, EDGE_KEEP / 1000, (x + half2) / 1000, (height - EDGE_KEEP) / 1000), port)
    for port, (track, (low, high)) in pins.items():
        x = track0 + site * track
        template.pin(layout, top, "Metal2", ((x - half2) / 1000, low / 1000, (x + half2) / 1000, high / 1000), port)

    template.draw(layout, top, width_um)
    return layout, {"width_um": width_um, "rows": rows, "pin_tracks": {p: t for p, (t, _) in pins.items()}}


def finish(cell, slice_dir=SLICE_DIR, gds_dir=GDS_DIR, cells_dir=CELLS, sizing=slicenet.SIZING, table=None):
    if cell in FALLBACK:
        raise FinishError(f"{cell} is on the fallback list: {FALLBACK[cell]}")
    table = table or rules.load()
    nf = slicenet.finger_count(cell, sizing)
    ports = cell_ports(cell, cells_dir)
    layout, info = build(cell, nf, Path(slice_dir) / f"{cell}_slice.gds", ports, table)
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
            output, info = finish(cell, args.slice_dir, args.gds_dir, args.cells_dir, args.sizing)
        except (FinishError, slicenet.NetlistError, rules.RuleError) as error:
            print(f"finish: {cell}: {error}", file=sys.stderr)
            return 1
        print(f"finish: {cell}: {info['width_um']:.2f} um wide -> {output}")
        print("  klayout.db draws: " + "; ".join(DRAWN_BY_KLAYOUT))
    return 0


if __name__ == "__main__":
    sys.exit(main())
