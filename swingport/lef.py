# LEF abstract writer
import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

from swingport import template

ROUTING_LAYERS = ("Metal1", "Metal2", "Metal3")

# A signal pin's Metal3 is its strap within this reach of the pin's Metal2. The
# router's pin access tries pairs of access points along a pin, so a whole strap
# in the pin (131 um for VBN of CML_BIAS) makes it run for many minutes.
STRAP_REACH_NM = 960
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}


class LefError(Exception):
    pass


def pin_directions(schematic, cell_name):
    text = Path(schematic).read_text()
    inside = False
    ports = None
    info = {}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell_name:
            inside = True
            ports = words[2:]
            continue
        if inside and words[0].lower() == ".ends":
            break
        if inside and words[0].upper() == "*.PININFO":
            for item in words[1:]:
                match = re.fullmatch(r"([^:]+):([IOB])", item)
                if not match:
                    raise LefError(f"{schematic}: unreadable PININFO item '{item}'")
                info[match.group(1)] = DIRECTIONS[match.group(2)]
    if ports is None:
        raise LefError(f"{schematic}: no subcircuit {cell_name}")
    missing = [port for port in ports if port not in info]
    if missing:
        raise LefError(f"{schematic}: PININFO gives no direction for {' '.join(missing)}")
    return ports, info


def _um(value, dbu):
    return f"{value * dbu:.3f}".rstrip("0").rstrip(".")


def _rects(region, dbu):
    rects = []
    for polygon in region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        box = polygon.bbox()
        if polygon.area() != box.area():
            raise LefError(f"non-rectangular piece at {box}; only Manhattan shapes are written")
        rects.append(box)
    rects.sort(key=lambda b: (b.bottom, b.left, b.top, b.right))
    return [f"RECT {_um(b.left, dbu)} {_um(b.bottom, dbu)} {_um(b.right, dbu)} {_um(b.top, dbu)} ;" for b in rects]


def abstract(gds_path, cell_name, ports, directions):
    try:
        layout, cell, size = template.read_cell(gds_path, cell_name)
    except template.CellError as error:
        raise LefError(str(error)) from None
    dbu = layout.dbu

    # Collect pin shapes by the labels that sit on them. A signal pin takes every
    # shape of its net that touches it on its layer and the Metal3 joined to it by
    # a Via2 near it, because the router takes own-net metal beside a pin in OBS
    # for a foreign one. The strap beyond that reach continues the pin in OBS.
    pins = {port: {} for port in ports}
    metals = {name: db.Region(cell.begin_shapes_rec(template.layer(layout, name))).merged()
              for name in ROUTING_LAYERS}
    via2 = db.Region(cell.begin_shapes_rec(template.layer(layout, "Via2"))).merged()
    for layer_name in ROUTING_LAYERS:
        metal = metals[layer_name]
        pin_region = db.Region(cell.begin_shapes_rec(template.layer(layout, layer_name + ".pin"))).merged()
        for net, point in template.labels(layout, cell, layer_name):
            if net not in pins:
                raise LefError(f"{gds_path}: label {net} on {layer_name} is not a port of {cell_name}")
            probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            shapes = pin_region.interacting(probe)
            if shapes.is_empty():
                raise LefError(f"{gds_path}: label {net} on {layer_name} sits on no pin shape")
            if not (shapes - metal).is_empty():
                raise LefError(f"{gds_path}: pin {net} on {layer_name} is not all on drawn metal")
            found = {layer_name: shapes}
            if net not in SUPPLIES:
                found[layer_name] = metal.interacting(shapes)
                if layer_name == "Metal2":
                    joined = metals["Metal3"].interacting(via2.interacting(found[layer_name]))
                    if not joined.is_empty():
                        reach = found[layer_name].bbox().enlarged(STRAP_REACH_NM, STRAP_REACH_NM)
                        found["Metal3"] = joined & db.Region(reach)
            for name, region in found.items():
                pins[net].setdefault(name, db.Region())
                pins[net][name] += region

    # Fail where the pins of two nets take the same metal
    for layer_name in ROUTING_LAYERS:
        for index, one in enumerate(ports):
            for other in ports[index + 1:]:
                shared = pins[one].get(layer_name, db.Region()) & pins[other].get(layer_name, db.Region())
                if not shared.is_empty():
                    raise LefError(f"{gds_path}: {one} and {other} share the {layer_name} shape at {shared.bbox()}")

    # Obstruct the metal that no pin takes
    obstruction = {}
    for layer_name in ROUTING_LAYERS:
        taken = db.Region()
        for found in pins.values():
            taken += found.get(layer_name, db.Region())
        rest = metals[layer_name] - taken
        if not rest.is_empty():
            obstruction[layer_name] = rest

    missing = [port for port in ports if not pins[port]]
    if missing:
        raise LefError(f"{gds_path}: no pin shape for {' '.join(missing)}")

    # Write the macro
    lines = [f"MACRO {cell_name}",
             "  CLASS CORE ;",
             "  ORIGIN 0 0 ;",
             f"  FOREIGN {cell_name} 0 0 ;",
             f"  SIZE {_um(size.width(), dbu)} BY {_um(size.height(), dbu)} ;",
             "  SYMMETRY X Y ;",
             "  SITE CoreSite ;"]
    for port in ports:
        lines.append(f"  PIN {port}")
        lines.append(f"    DIRECTION {directions[port]} ;")
        lines.append(f"    USE {SUPPLIES.get(port, 'SIGNAL')} ;")
        if port in SUPPLIES:
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for layer_name in ROUTING_LAYERS:
            if layer_name in pins[port]:
                lines.append(f"      LAYER {layer_name} ;")
                lines.extend(f"        {rect}" for rect in _rects(pins[port][layer_name].merged(), dbu))
        lines.append("    END")
        lines.append(f"  END {port}")
    if obstruction:
        lines.append("  OBS")
        for layer_name in ROUTING_LAYERS:
            if layer_name in obstruction:
                lines.append(f"    LAYER {layer_name} ;")
                lines.extend(f"      {rect}" for rect in _rects(obstruction[layer_name], dbu))
        lines.append("  END")
    lines.append(f"END {cell_name}")
    return lines


def write(gds_path, cell_name, out_path, schematic=None):
    schematic = schematic or Path("cells") / f"{cell_name}.spice"
    ports, directions = pin_directions(schematic, cell_name)
    for supply in SUPPLIES:
        if supply in directions:
            directions[supply] = "INOUT"
    lines = abstract(gds_path, cell_name, ports, directions)
    header = [f"# Generated by swingport/lef.py from {Path(gds_path).name}; do not edit",
              "VERSION 5.8 ;",
              'BUSBITCHARS "[]" ;',
              'DIVIDERCHAR "/" ;',
              ""]
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    temporary = out_path.with_suffix(".tmp")
    temporary.write_text("\n".join(header + lines + ["", "END LIBRARY", ""]))
    temporary.replace(out_path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a LEF abstract from a finished cell layout")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("out")
    parser.add_argument("--schematic")
    args = parser.parse_args(argv)
    print(f"lef: {args.cell} from {args.gds}")
    try:
        write(args.gds, args.cell, args.out, args.schematic)
    except (LefError, OSError) as error:
        print(f"lef: error: {error}", file=sys.stderr)
        return 1
    print(f"lef: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
