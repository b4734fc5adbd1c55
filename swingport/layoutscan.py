# Row and pin convention scan of LEF abstracts and GDS layouts
import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

from swingport import template

HEIGHT_UM = 3.78
SITE_UM = 0.48
TRACK_OFFSET_UM = 0.24
BIAS_TRACKS = {"VBN": 0, "VBP": 1}
BIAS_END_MARGIN_UM = 0.105
PAIR_SUFFIX = "_N"
TOLERANCE_UM = 0.0005


class ScanError(Exception):
    pass


def parse(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ScanError(f"cannot read {path}: {error.strerror}") from None

    macros = {}
    macro = pin = layer = None
    section = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.rstrip(";").split()
        where = f"{path}:{number}"
        keyword = words[0]
        if keyword == "MACRO":
            macro = {"name": words[1], "size": None, "site": None, "pins": {}, "obs": []}
            macros[words[1]] = macro
        elif macro is None:
            if keyword not in ("VERSION", "BUSBITCHARS", "DIVIDERCHAR", "END"):
                raise ScanError(f"{where}: unexpected '{line}' outside a MACRO")
        elif keyword == "SIZE":
            if len(words) != 4 or words[2] != "BY":
                raise ScanError(f"{where}: unreadable SIZE '{line}'")
            macro["size"] = (_number(words[1], where), _number(words[3], where))
        elif keyword == "SITE":
            macro["site"] = words[1]
        elif keyword == "PIN":
            pin = {"name": words[1], "direction": None, "use": None, "rects": []}
            macro["pins"][words[1]] = pin
            section = "pin"
        elif keyword == "OBS":
            section = "obs"
        elif keyword == "DIRECTION" and section == "pin":
            pin["direction"] = words[1]
        elif keyword == "USE" and section == "pin":
            pin["use"] = words[1]
        elif keyword == "LAYER":
            layer = words[1]
        elif keyword == "RECT":
            if len(words) != 5:
                raise ScanError(f"{where}: unreadable RECT '{line}'")
            rect = (layer, *(_number(value, where) for value in words[1:]))
            (pin["rects"] if section == "pin" else macro["obs"]).append(rect)
        elif keyword == "END":
            if len(words) > 1 and macro is not None and words[1] == macro["name"]:
                macro = None
                section = None
            elif len(words) > 1 and pin is not None and words[1] == pin["name"]:
                section = None
        elif keyword in ("CLASS", "ORIGIN", "FOREIGN", "SYMMETRY", "SHAPE", "PORT", "PROPERTY"):
            pass
        else:
            raise ScanError(f"{where}: unexpected '{line}'")
    if not macros:
        raise ScanError(f"{path}: no MACRO")
    for name, found in macros.items():
        if found["size"] is None:
            raise ScanError(f"{path}: MACRO {name} has no SIZE")
    return macros


def _number(text, where):
    if not re.fullmatch(r"-?\d+(\.\d+)?", text):
        raise ScanError(f"{where}: '{text}' is not a number")
    return float(text)


def _track(x):
    index = (x - TRACK_OFFSET_UM) / SITE_UM
    nearest = round(index)
    return nearest if abs(index - nearest) * SITE_UM <= TOLERANCE_UM else None


def _pin_tracks(pin):
    tracks = set()
    for layer, left, bottom, right, top in pin["rects"]:
        if layer == "Metal2":
            tracks.add(_track((left + right) / 2))
    return tracks


def scan_macro(macro):
    faults = []
    name = macro["name"]
    width, height = macro["size"]

    # Check height, site and width
    if abs(height - HEIGHT_UM) > TOLERANCE_UM:
        faults.append(f"{name}: height {height} um, not {HEIGHT_UM} um")
    if macro["site"] != "CoreSite":
        faults.append(f"{name}: site {macro['site']}, not CoreSite")
    sites = width / SITE_UM
    if abs(sites - round(sites)) * SITE_UM > TOLERANCE_UM:
        faults.append(f"{name}: width {width} um is not a whole number of {SITE_UM} um sites")

    # Check bias pins on their own tracks, inside the cell's top and bottom
    for bias, track in BIAS_TRACKS.items():
        pin = macro["pins"].get(bias)
        if pin is None:
            continue
        metal2 = [r for r in pin["rects"] if r[0] == "Metal2"]
        if not metal2 or _pin_tracks(pin) != {track}:
            faults.append(f"{name}: {bias} is not a Metal2 pin on track {track} (x {TRACK_OFFSET_UM + SITE_UM * track} um)")
        for layer, left, bottom, right, top in pin["rects"]:
            if layer != "Metal2":
                faults.append(f"{name}: {bias} has a pin shape on {layer}")
            if bottom < BIAS_END_MARGIN_UM - TOLERANCE_UM or top > HEIGHT_UM - BIAS_END_MARGIN_UM + TOLERANCE_UM:
                faults.append(f"{name}: {bias} pin reaches within {BIAS_END_MARGIN_UM} um of the cell's top or bottom edge")

    # Check true and complement pins on adjacent tracks
    for pin_name, pin in macro["pins"].items():
        complement = macro["pins"].get(pin_name + PAIR_SUFFIX)
        if complement is None:
            continue
        true_tracks, complement_tracks = _pin_tracks(pin), _pin_tracks(complement)
        if None in true_tracks or None in complement_tracks or not true_tracks or not complement_tracks:
            faults.append(f"{name}: {pin_name} and {pin_name}{PAIR_SUFFIX} need Metal2 pins on the 0.48 um tracks")
        elif not any(t + 1 in complement_tracks for t in true_tracks):
            faults.append(f"{name}: {pin_name}{PAIR_SUFFIX} is not on the track right of {pin_name}")
    return faults


def read_gds(path, cell_name):
    """The macro form of a finished layout, with the whole Metal2 piece of each bias pin."""
    try:
        layout, cell, box = template.read_cell(path, cell_name)
    except template.CellError as error:
        raise ScanError(str(error)) from None
    um = layout.dbu
    macro = {"name": cell_name, "size": (box.width() * um, box.height() * um), "site": "CoreSite",
             "pins": {}, "obs": [], "bias_pieces": {}, "rail_vias": {}}

    # Collect each labelled pin shape, and the Metal2 piece under each bias label
    metal2 = db.Region(cell.begin_shapes_rec(template.layer(layout, "Metal2"))).merged()
    via1 = db.Region(cell.begin_shapes_rec(template.layer(layout, "Via1")))
    rails = db.Region()
    for bottom, top in ((-0.22, 0.22), (3.56, 4.00)):
        rails.insert(db.Box(box.left, round(bottom / um), box.right, round(top / um)))
    for layer_name in ("Metal1", "Metal2", "Metal3"):
        shapes = db.Region(cell.begin_shapes_rec(template.layer(layout, layer_name + ".pin"))).merged()
        for net, point in template.labels(layout, cell, layer_name):
            probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            pin = macro["pins"].setdefault(net, {"name": net, "direction": None, "use": None, "rects": []})
            for piece in shapes.interacting(probe).each():
                b = piece.bbox()
                pin["rects"].append((layer_name, b.left * um, b.bottom * um, b.right * um, b.top * um))
            if layer_name == "Metal2" and net in BIAS_TRACKS:
                piece = metal2.interacting(probe)
                macro["bias_pieces"][net] = piece.bbox()
                macro["rail_vias"][net] = (via1 & piece & rails).count()
    for name, pin in macro["pins"].items():
        if not pin["rects"]:
            raise ScanError(f"{path}: label {name} sits on no pin shape")
    return macro, um


def scan_gds(path, cell_name):
    macro, um = read_gds(path, cell_name)
    faults = scan_macro(macro)

    # Keep the whole bias track inside the edges and off the rails
    height = macro["size"][1]
    for bias, piece in macro["bias_pieces"].items():
        if piece.bottom * um < BIAS_END_MARGIN_UM - TOLERANCE_UM or piece.top * um > height - BIAS_END_MARGIN_UM + TOLERANCE_UM:
            faults.append(f"{cell_name}: the {bias} track's Metal2 reaches within {BIAS_END_MARGIN_UM} um "
                          f"of the cell's top or bottom edge")
        if macro["rail_vias"][bias]:
            faults.append(f"{cell_name}: the {bias} track's Metal2 has a Via1 on a rail")
    return faults


def scan(paths):
    faults = []
    for path in paths:
        if Path(path).suffix == ".gds":
            faults.extend(scan_gds(path, Path(path).stem))
        else:
            for macro in parse(path).values():
                faults.extend(scan_macro(macro))
    return faults


def main(argv=None):
    parser = argparse.ArgumentParser(description="Scan LEF abstracts and GDS layouts (named CELL.gds) for the row and pin conventions")
    parser.add_argument("lef", nargs="+", metavar="FILE")
    args = parser.parse_args(argv)
    try:
        faults = scan(args.lef)
    except ScanError as error:
        print(f"layoutscan: error: {error}", file=sys.stderr)
        return 2
    for path in args.lef:
        print(f"layoutscan: scanned {path}")
    for fault in faults:
        print(f"layoutscan: FAIL {fault}")
    print(f"layoutscan: {len(faults)} faults in {len(args.lef)} files")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
