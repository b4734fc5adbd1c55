# Row and pin convention scan of LEF abstracts and GDS layouts
import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

from swingport import template

PAIR_SUFFIX = "_N"
TOLERANCE_UM = 0.0005
SUPPLIES = tuple(template.RAILS)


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
    index = x / template.METAL2_PITCH_UM
    nearest = round(index)
    return nearest if abs(index - nearest) * template.METAL2_PITCH_UM <= TOLERANCE_UM else None


def _pin_tracks(pin):
    tracks = set()
    for layer, left, bottom, right, top in pin["rects"]:
        if layer == "Metal2":
            tracks.add(_track((left + right) / 2))
    return tracks


def _signal(pin):
    return pin["name"] not in SUPPLIES and pin["use"] not in ("POWER", "GROUND")


def _touch(one, other):
    """Whether two (layer, left, bottom, right, top) rects on one layer overlap or share an edge or corner."""
    if one[0] != other[0]:
        return False
    gap_x = max(one[1] - other[3], other[1] - one[3])
    gap_y = max(one[2] - other[4], other[2] - one[4])
    return gap_x <= TOLERANCE_UM and gap_y <= TOLERANCE_UM


def _continues(obstruction, rect):
    """Whether a Metal3 obstruction carries on a pin's strap: the same bottom and top, meeting at one end only."""
    if obstruction[0] != "Metal3" or rect[0] != "Metal3":
        return False
    same_band = abs(obstruction[2] - rect[2]) <= TOLERANCE_UM and abs(obstruction[4] - rect[4]) <= TOLERANCE_UM
    end_to_end = abs(obstruction[1] - rect[3]) <= TOLERANCE_UM or abs(obstruction[3] - rect[1]) <= TOLERANCE_UM
    return same_band and end_to_end


def _um(value):
    return f"{value:.3f}".rstrip("0").rstrip(".")


def scan_macro(macro):
    faults = []
    name = macro["name"]
    width, height = macro["size"]
    pitch, site = template.METAL2_PITCH_UM, template.SITE_UM
    low, high = template.PIN_BAND_UM

    # Check height, site and width
    if abs(height - template.HEIGHT_UM) > TOLERANCE_UM:
        faults.append(f"{name}: height {height} um, not {template.HEIGHT_UM} um")
    if macro["site"] != "CoreSite":
        faults.append(f"{name}: site {macro['site']}, not CoreSite")
    sites = width / site
    if abs(sites - round(sites)) * site > TOLERANCE_UM:
        faults.append(f"{name}: width {width} um is not a whole number of {site} um sites")
    edge_track = round(width / pitch)

    # Check every signal pin's Metal2 on an inner track and every pin shape inside the pin band
    signals = {pin_name: pin for pin_name, pin in macro["pins"].items() if _signal(pin)}
    for pin_name, pin in signals.items():
        metal2 = [rect for rect in pin["rects"] if rect[0] == "Metal2"]
        if not metal2:
            faults.append(f"{name}: {pin_name} has no Metal2 pin")
        for layer, left, bottom, right, top in metal2:
            centre = (left + right) / 2
            track = _track(centre)
            if track is None:
                faults.append(f"{name}: {pin_name} has Metal2 at x {_um(centre)} um, off the {pitch} um tracks")
            elif track < 1:
                faults.append(f"{name}: {pin_name} has Metal2 on track {track}, at or past the cell's left edge")
            elif track >= edge_track:
                faults.append(f"{name}: {pin_name} has Metal2 on track {track}, at or past the cell's right edge")
        for layer, left, bottom, right, top in pin["rects"]:
            if bottom < low - TOLERANCE_UM or top > high + TOLERANCE_UM:
                faults.append(f"{name}: {pin_name} pin reaches outside the pin band {low} to {high} um "
                              f"({layer} from y {_um(bottom)} to {_um(top)} um)")

    # Check the bias pins on their own tracks, each running the whole band
    for bias, track in template.BIAS_PIN_TRACKS.items():
        pin = signals.get(bias)
        if pin is None:
            continue
        if _pin_tracks(pin) != {track}:
            faults.append(f"{name}: {bias} is not a Metal2 pin on track {track} (x {_um(template.pin_x(track))} um)")
        elif not any(rect[0] == "Metal2" and rect[2] <= low + TOLERANCE_UM and rect[4] >= high - TOLERANCE_UM
                     for rect in pin["rects"]):
            faults.append(f"{name}: {bias} does not run the pin band {low} to {high} um")

    # Check true and complement pins on adjacent tracks
    for pin_name, pin in signals.items():
        complement = signals.get(pin_name + PAIR_SUFFIX)
        if complement is None:
            continue
        true_tracks, complement_tracks = _pin_tracks(pin), _pin_tracks(complement)
        if None in true_tracks or None in complement_tracks or not true_tracks or not complement_tracks:
            faults.append(f"{name}: {pin_name} and {pin_name}{PAIR_SUFFIX} need Metal2 pins on the {pitch} um tracks")
        elif not any(t + 1 in complement_tracks for t in true_tracks):
            faults.append(f"{name}: {pin_name}{PAIR_SUFFIX} is not on the track right of {pin_name}")

    # Check that no obstruction touches a signal pin on its layer, which the router takes for foreign metal;
    # only a strap that runs on past its pin's reach may continue it end to end on Metal3
    for obstruction in macro["obs"]:
        for pin_name, pin in signals.items():
            if any(_touch(obstruction, rect) and not _continues(obstruction, rect) for rect in pin["rects"]):
                layer, *corners = obstruction
                faults.append(f"{name}: OBS on {layer} at {' '.join(_um(v) for v in corners)} touches pin {pin_name}")
    return faults


def read_gds(path, cell_name):
    """The macro form of a finished layout, with the whole Metal2 piece of each signal pin."""
    try:
        layout, cell, box = template.read_cell(path, cell_name)
    except template.CellError as error:
        raise ScanError(str(error)) from None
    um = layout.dbu
    macro = {"name": cell_name, "size": (box.width() * um, box.height() * um), "site": "CoreSite",
             "pins": {}, "obs": [], "pieces": {}, "rail_vias": {}}

    # Collect each labelled pin shape, and the Metal2 piece under each signal pin's label
    metal2 = db.Region(cell.begin_shapes_rec(template.layer(layout, "Metal2"))).merged()
    via1 = db.Region(cell.begin_shapes_rec(template.layer(layout, "Via1")))
    rails = db.Region()
    for bottom, top in template.RAILS.values():
        rails.insert(db.Box(box.left, round(bottom / um), box.right, round(top / um)))
    for layer_name in ("Metal1", "Metal2", "Metal3"):
        shapes = db.Region(cell.begin_shapes_rec(template.layer(layout, layer_name + ".pin"))).merged()
        for net, point in template.labels(layout, cell, layer_name):
            probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            pin = macro["pins"].setdefault(net, {"name": net, "direction": None, "use": None, "rects": []})
            for piece in shapes.interacting(probe).each():
                b = piece.bbox()
                pin["rects"].append((layer_name, b.left * um, b.bottom * um, b.right * um, b.top * um))
            if layer_name == "Metal2" and net not in SUPPLIES:
                piece = metal2.interacting(probe)
                macro["pieces"][net] = piece.bbox()
                macro["rail_vias"][net] = (via1 & piece & rails).count()
    for name, pin in macro["pins"].items():
        if not pin["rects"]:
            raise ScanError(f"{path}: label {name} sits on no pin shape")
    return macro, um


def scan_gds(path, cell_name):
    macro, um = read_gds(path, cell_name)
    faults = scan_macro(macro)

    # Keep the whole Metal2 piece of each signal pin inside the pin band and off the rails
    low, high = template.PIN_BAND_UM
    for net, piece in macro["pieces"].items():
        if piece.bottom * um < low - TOLERANCE_UM or piece.top * um > high + TOLERANCE_UM:
            faults.append(f"{cell_name}: the {net} track's Metal2 reaches outside the pin band {low} to {high} um")
        if macro["rail_vias"][net]:
            faults.append(f"{cell_name}: the {net} track's Metal2 has a Via1 on a rail")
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
