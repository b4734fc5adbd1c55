# Strap capacitance model
import argparse
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from swingport import draw, finish, rules, sim, slicenet, spice, study, techgen, template

ROOT = Path(__file__).resolve().parent.parent
RUN_DIR = ROOT / "build" / "strapmodel"
SLICE_DIR = ROOT / "build" / "lclayout"
CELLS = ROOT / "cells"
MODEL_CSV = ROOT / "study" / "strap_model.csv"
BUDGET_CSV = ROOT / "study" / "pin_budget.csv"
GENERATOR = "swingport/strapmodel.py"
COMMAND = "python -m swingport.strapmodel"
KIT = "ihp-sg13g2"
BUFFERS = ("CML_BUF_1", "CML_BUF_2")
MAGIC_TIMEOUT_S = 300

# Every line structure is extracted at BASE_UM, twice and four times that.
# The per-um figure comes from the first two; the last two must give the same
# figure within LINEARITY.
BASE_UM = 10.0
LINEARITY = 0.05

# The lone Metal2 pin against the kit's own area and perimeter values
HAND_AGREEMENT = 0.05

# Metal1 fill: vertical lines as wide as the slice's Metal1 columns, at the
# pitch that gives the slice's Metal1 density, reaching this far past the straps
FILL_LINE_UM = 0.30
FILL_MARGIN_UM = 2.0

MODEL_COLUMNS = ["item", "figure", "value", "unit", "about"]
BUDGET_COLUMNS = ["cell", "pin", "kind", "nf", "strap_um", "landings", "pin_um", "load_um", "metal2_run_um",
                  "run_um", "budget_ff", "alone_ff"]


class ModelError(Exception):
    pass


def say(text):
    print(f"strapmodel: {text}", flush=True)


def nm(value_um):
    return round(value_um * 1000)


# Test structures

@dataclass
class Structure:
    name: str
    about: str
    layer: str            # Metal2 or Metal3 lines, or a Via2 landing
    tracks: tuple = ()    # each line's place in tracks of its layer
    measured: str = "a"   # net whose capacitance is reported
    fill: bool = False

    @property
    def lines(self):
        return self.layer != "Via2"

    @property
    def nets(self):
        return list("abc"[:len(self.tracks)]) or ["a"]


STRUCTURES = [
    Structure("metal2_pin", "Metal2 pin alone over the substrate", "Metal2", (0,)),
    Structure("metal2_pair", "Metal2 pin pair on the 0.48 um pitch", "Metal2", (0, 1)),
    Structure("metal3_bare", "Metal3 strap alone over the substrate", "Metal3", (0,)),
    Structure("metal3_bare_pair", "Metal3 straps one track apart (0.42 um) over the substrate", "Metal3", (0, 1)),
    Structure("metal3_fill", "Metal3 strap alone over the Metal1 fill", "Metal3", (0,), fill=True),
    Structure("metal3_fill_pair_1", "Metal3 straps one track apart (0.42 um) over the Metal1 fill", "Metal3", (0, 1),
              fill=True),
    Structure("metal3_fill_pair_2", "Metal3 straps two tracks apart (0.84 um) over the Metal1 fill", "Metal3", (0, 2),
              fill=True),
    Structure("metal3_fill_bank", "middle of three Metal3 straps one track apart over the Metal1 fill", "Metal3",
              (0, 1, 2), "b", fill=True),
    Structure("via2_landing", "Via2 with its Metal2 and Metal3 end caps, alone over the substrate", "Via2"),
]


class Drawing:
    """Shapes in nm on named layers, with labels, for one cell."""

    def __init__(self, name):
        self.name = name
        self.boxes = []
        self.labels = []

    def box(self, layer, left, bottom, right, top):
        self.boxes.append((layer, db.Box(left, bottom, right, top)))

    def label(self, layer, text, x, y):
        self.labels.append((layer, text, x, y))


def fill_pitch(density):
    """Pitch of the fill lines, on the 5 nm grid, for the slice's Metal1 density."""
    if not 0 < density < 1:
        raise ModelError(f"a Metal1 density of {density:g} cannot be drawn as fill")
    step = techgen.GRID_NM
    return max(nm(FILL_LINE_UM) + step, round(nm(FILL_LINE_UM) / density / step) * step)


def base_length(pitch):
    """The base length, a whole number of fill pitches, so that every length sees the same fill."""
    return max(1, round(nm(BASE_UM) / pitch)) * pitch


def draw_structure(structure, length, table, pitch):
    """One test structure at length nm; lines run along x (Metal3) or y (Metal2)."""
    drawing = Drawing(f"{structure.name}_{length}")
    metal2 = table.nm("M2.a")
    metal3 = table.nm("M3.a")
    track2 = nm(template.METAL2_PITCH_UM)
    track3 = nm(template.METAL3_PITCH_UM)

    # Draw the lines
    pitch_of = {"Metal2": track2, "Metal3": track3}
    offsets = [track * pitch_of[structure.layer] for track in structure.tracks]
    for net, offset in zip(structure.nets, offsets):
        if structure.layer == "Metal2":
            drawing.box("Metal2", offset, 0, offset + metal2, length)
            drawing.label("Metal2.text", net, offset + metal2 // 2, length // 2)
        else:
            drawing.box("Metal3", 0, offset, length, offset + metal3)
            drawing.label("Metal3.text", net, length // 2, offset + metal3 // 2)

    # Draw the Via2 landing
    if structure.layer == "Via2":
        cut = table.nm("V2.a") // 2
        along2 = cut + table.nm("V2.c1")
        along3 = cut + table.nm("M3.c1")
        drawing.box("Metal2", -metal2 // 2, -along2, metal2 // 2, along2)
        drawing.box("Via2", -cut, -cut, cut, cut)
        drawing.box("Metal3", -along3, -metal3 // 2, along3, metal3 // 2)
        drawing.label("Metal3.text", "a", 0, 0)

    # Lay the Metal1 fill under the straps, one labelled net per line
    if structure.fill:
        line = nm(FILL_LINE_UM)
        margin = nm(FILL_MARGIN_UM)
        bottom, top = -margin, max(offsets, default=0) + metal3 + margin
        first = -((margin + pitch - 1) // pitch)
        last = (length + margin) // pitch
        for index in range(first, last + 1):
            left = index * pitch + (pitch - line) // 2
            drawing.box("Metal1", left, bottom, left + line, top)
            drawing.label("Metal1.text", f"fill{index - first}", left + line // 2, bottom + line)
    return drawing


def write_gds(drawings, path):
    layout = db.Layout()
    layout.dbu = 0.001
    for drawing in drawings:
        cell = layout.create_cell(drawing.name)
        for layer, shape in drawing.boxes:
            cell.shapes(template.layer(layout, layer)).insert(shape)
        for layer, text, x, y in drawing.labels:
            cell.shapes(template.layer(layout, layer)).insert(db.Text(text, db.Trans(db.Point(x, y))))
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


# Magic extraction

def magic_rc():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ModelError("PDK_ROOT is not set; it must point at the folder that holds ihp-sg13g2")
    path = Path(root) / KIT / "libs.tech" / "magic" / f"{KIT}.magicrc"
    if not path.is_file():
        raise ModelError(f"the kit's Magic start-up file {path} is missing")
    return path


def extract(gds, cells, folder, timeout=MAGIC_TIMEOUT_S):
    """Capacitors of each cell of gds, as Magic's kit technology extracts them with no threshold."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in list(folder.glob("*.ext")) + list(folder.glob("*.spice")):
        old.unlink()

    # Refuse a cell that the GDS lacks, since load would make an empty one
    steps = [f"if {{[cellname list exists {cell}] eq 0}} {{ error \"no cell {cell}\" }}\n"
             f"load {cell}\nselect top cell\nexpand\nextract all\next2spice -o {cell}.spice" for cell in cells]
    body = (f"drc off\ngds read {Path(gds).resolve()}\nextract do local\next2spice lvs\next2spice cthresh 0\n"
            + "\n".join(steps))
    script = folder / "extract.tcl"
    script.write_text(f"crashbackups stop\nif {{[catch {{\n{body}\n}} problem]}} "
                      "{ puts \"EXTRACTION FAILED: $problem\" } else { puts \"EXTRACTION DONE\" }\nquit -noprompt\n")
    try:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magic_rc()), script.name],
                                cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                                timeout=timeout)
    except FileNotFoundError:
        raise ModelError("magic is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise ModelError(f"Magic took over {timeout} s; see {script}") from None
    log = folder / "extract.log"
    log.write_text(result.stdout + result.stderr)
    if not re.search(r"^EXTRACTION DONE$", result.stdout, re.M):
        failure = re.search(r"EXTRACTION FAILED: (.*)", result.stdout)
        raise ModelError(f"Magic stopped before the end of {script}: "
                         f"{failure.group(1) if failure else 'no message'}; see {log}")
    found = {}
    for cell in cells:
        path = folder / f"{cell}.spice"
        if not path.is_file():
            raise ModelError(f"Magic wrote no netlist for {cell}; see {log}")
        found[cell] = read_capacitors(path.read_text(), path)
    return found


def read_capacitors(text, where):
    """(a, b, farads) of every capacitor of a test structure's netlist; anything else fails."""
    capacitors = []
    try:
        statements = spice.logical_lines(text)
    except ValueError as error:
        raise ModelError(f"{where}: {error}") from None
    for number, line in statements:
        words = line.split()
        head = words[0].lower()
        if head.startswith("."):
            if head not in (".subckt", ".ends", ".end"):
                raise ModelError(f"{where}:{number}: unexpected {words[0]}")
            continue
        if head[0] != "c" or len(words) != 4:
            raise ModelError(f"{where}:{number}: not a capacitor line: {line!r}")
        try:
            farads = spice.number(words[3])
        except ValueError:
            raise ModelError(f"{where}:{number}: unreadable value {words[3]!r}") from None
        if farads < 0:
            raise ModelError(f"{where}:{number}: negative capacitance {words[3]}")
        capacitors.append((words[1], words[2], farads))
    if not capacitors:
        raise ModelError(f"{where}: no capacitors")
    return capacitors


class Capacitances:
    """Capacitance between the labelled nets of a structure, its fill and the substrate, in fF."""

    def __init__(self, capacitors, nets, where):
        self.where = where
        fills = {node for a, b, _ in capacitors for node in (a, b) if re.fullmatch(r"fill\d+", node)}
        others = {node for a, b, _ in capacitors for node in (a, b)} - set(nets) - fills
        if len(others) > 1:
            raise ModelError(f"{where}: nodes {', '.join(sorted(others))} are neither drawn nets nor the substrate")
        self.fills = fills
        self.pairs = {}
        for a, b, farads in capacitors:
            if a == b:
                raise ModelError(f"{where}: a capacitor joins {a} to itself")
            key = frozenset((a, b))
            self.pairs[key] = self.pairs.get(key, 0.0) + farads * 1e15

    def total(self, net):
        value = sum(value for key, value in self.pairs.items() if net in key)
        if value <= 0:
            raise ModelError(f"{self.where}: net {net} has no capacitance")
        return value

    def between(self, a, b):
        return self.pairs.get(frozenset((a, b)), 0.0)

    def to_fill(self, net):
        return sum(self.between(net, fill) for fill in self.fills)


# Figures

def line_fit(lengths_um, values):
    """Per-um value and per-end value of a line from three lengths L, 2L, 4L, with the per-um
    value of the longer two as a check."""
    (short, middle, long), (first, second, third) = lengths_um, values
    if not (middle > short and long > middle):
        raise ModelError("line lengths must rise")
    per_um = (second - first) / (middle - short)
    check = (third - second) / (long - middle)
    end = (first - per_um * short) / 2
    return per_um, end, check


def fit(name, lengths_um, values):
    """line_fit, failing where the longer lines give another per-um value."""
    per_um, end, check = line_fit(lengths_um, values)
    if not agrees(check, per_um, LINEARITY):
        raise ModelError(f"{name}: {per_um:.5g} fF/um from {lengths_um[0]:g} and {lengths_um[1]:g} um but "
                         f"{check:.5g} fF/um from {lengths_um[1]:g} and {lengths_um[2]:g} um, over "
                         f"{LINEARITY:.0%} apart")
    return per_um, end, check


def agrees(value, reference, share):
    if reference == 0:
        return value == 0
    return abs(value / reference - 1) <= share


def figures_of(structure, caps):
    """The structure's figures, in fF: total of the measured net, its coupling to the other lines and to the fill."""
    net = structure.measured
    values = {"total": caps.total(net)}
    others = [other for other in structure.nets if other != net]
    if others:
        values["coupling"] = sum(caps.between(net, other) for other in others)
    if structure.fill:
        values["fill"] = caps.to_fill(net)
    return values


def kit_wire_values(layer, tech=None):
    """Magic's nominal area (aF/um2) and perimeter (aF/um) capacitance of allmN on metalN."""
    if tech is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise ModelError("PDK_ROOT is not set, so the kit's Magic technology cannot be read")
        tech = Path(root) / KIT / "libs.tech" / "magic" / f"{KIT}-extract.tech"
    tech = Path(tech)
    try:
        text = tech.read_text()
    except OSError as error:
        raise ModelError(f"cannot read {tech}: {error.strerror}") from None
    if not re.search(r"^\s*units\s+microns\s*$", text, re.M):
        raise ModelError(f"{tech}: the extract section is not in microns")

    # Read the nominal section only, which is the default style's
    start = re.search(r"^variants \(\)\s*$", text, re.M)
    if not start:
        raise ModelError(f"{tech}: no nominal 'variants ()' section")
    section = text[start.end():]
    stop = re.search(r"^variants ", section, re.M)
    section = section[:stop.start()] if stop else section
    values = []
    for key in ("defaultareacap", "defaultperimeter"):
        match = re.search(rf"^\s*{key}\s+allm{layer}\s+metal{layer}\s+([0-9.]+)\s*$", section, re.M)
        if not match:
            raise ModelError(f"{tech}: no {key} for Metal{layer} in the nominal section")
        values.append(float(match.group(1)))
    return tuple(values)


def hand_line(area_af, perimeter_af, width_um):
    """Per-um capacitance (fF/um) of a lone line from Magic's area and perimeter values."""
    return (area_af * width_um + 2 * perimeter_af) / 1000


# Slice figures

def slice_figures(cell, slice_dir=SLICE_DIR):
    """Width (um) and Metal1 density over the pin band of a cell's lclayout slice."""
    path = Path(slice_dir) / f"{cell}_slice.gds"
    if not path.is_file():
        raise ModelError(f"slice layout {path} is missing; build it with make layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ModelError(f"cannot read {path}: {str(error).splitlines()[0]}") from None
    top = layout.cell(f"{cell}_slice")
    if top is None:
        raise ModelError(f"{path}: no cell {cell}_slice")
    scale = round(1e-3 / layout.dbu)
    outline = db.Region(top.begin_shapes_rec(layout.layer(*techgen.SLICE_OUTLINE)))
    if outline.count() != 1:
        raise ModelError(f"{path}: expected one slice outline on {techgen.SLICE_OUTLINE}")
    box = outline.bbox()
    low, high = (round(value * 1000 * scale) for value in template.PIN_BAND_UM)
    band = db.Region(db.Box(box.left, low, box.right, high))
    metal1 = db.Region(top.begin_shapes_rec(template.layer(layout, "Metal1"))).merged()
    density = (metal1 & band).area() / band.area()
    if density <= 0:
        raise ModelError(f"{path}: no Metal1 in the pin band")
    return box.width() / 1000 / scale, density


# Pin budgets

@dataclass
class Budget:
    cell: str
    pin: str
    kind: str
    nf: int
    strap_um: float
    landings: int
    pin_um: float
    load_um: float
    run_um: float
    metal2_run_um: float
    budget_ff: float
    alone_ff: float


def pin_length(table):
    """A signal pin of W4: its Via2 landing, grown to the Metal2 area rule."""
    landing = table.nm("V2.a") + 2 * table.nm("V2.c1")
    least = -(-table.nm("M2.d") * 1000 // table.nm("M2.a"))
    return max(landing, least + (-least % 10)) / 1000


def budget(model, kind, nf, slice_um, pin_um, load_um=0.0, metal2_run_um=0.0, run_um=0.0):
    """Wiring budget of one pin in fF, with neighbouring straps as the rules allow them and alone.

    B = nf w c_s + 2 e_s + n C_v + L_p c_p + 2 e_p + L_o c_r + L_m c_m + L_r c_r

    nf w is the strap over the slices, c_s and e_s its per-um and end values over the
    Metal1 fill, n the Via2 landings (one per slice, one more at an output's load end)
    of C_v each, L_p the Metal2 pin in its pair (c_p, e_p), L_o the strap past the slices
    to the output end of the load, L_m the Metal2 from the load's end to the strap (c_m,
    a lone Metal2 line) and L_r the bias strap's run from its pin to the first slice. A
    strap over the slices takes the middle of a bank at one track (c_s); a bias run and
    a load end, over the bare substrate, take one neighbour at one track (c_r). The
    alone figure uses the lone lines instead.
    """
    landings = nf + (1 if kind == "output" else 0)
    strap_um = nf * slice_um
    results = []
    for strap, bare in (("metal3_fill_bank", "metal3_bare_pair"), ("metal3_fill", "metal3_bare")):
        value = strap_um * model[strap, "per_um"] + 2 * model[strap, "end"]
        value += landings * model["via2_landing", "lump"]
        value += pin_um * model["metal2_pair", "per_um"] + 2 * model["metal2_pair", "end"]
        value += (load_um + run_um) * model[bare, "per_um"]
        value += metal2_run_um * model["metal2_pin", "per_um"]
        results.append(value)
    return strap_um, landings, results[0], results[1]


def resistor_geometry(cell, table, kit, cells_dir=CELLS):
    """Width of a load resistor's slot, the distance from its slot edge to its output end, and the
    farthest a load's Metal2 runs from its lane to a strap row on its own side of the row, in um."""
    _, _, resistors = slicenet.read_cell(Path(cells_dir) / f"{cell}.spice", cell)
    if not resistors:
        raise ModelError(f"{cell} has no load resistor")
    geometry = draw.Geometry(table)
    sizes = set()
    for resistor in resistors:
        device = draw.Device(resistor.name, resistor.model, "rppd", (resistor.plus, resistor.minus, resistor.bulk),
                             nm(resistor.w_um), nm(resistor.l_um), 1, resistor.bends)
        _, left, _, sites = draw.resistor_slot(device, geometry, kit)
        sizes.add((sites * geometry.site / 1000, geometry.track_x(left) / 1000))
    if len(sizes) != 1:
        raise ModelError(f"{cell}: its load resistors differ in size, so Y and Y_N cannot have equal straps")
    slot_um, output_um = sizes.pop()
    output_um -= (geometry.track_x(0) - geometry.site // 2) / 1000
    shape = kit(nm(resistors[0].w_um), nm(resistors[0].l_um))
    lanes = finish.lane_y(geometry, shape, table)
    middle = nm(template.HEIGHT_UM) // 2
    runs = [abs(nm(row) - lanes["lower" if nm(row) < middle else "upper"]) for row in strap_rows_um()]
    return slot_um, output_um, max(runs) / 1000


def strap_rows_um():
    """Metal3 rows of nets with a pin (W5: j = 2 to 7), in um."""
    return [template.metal3_y(index) for index in range(2, 8)]


def cell_budgets(cell, model, table, kit, sizing=slicenet.SIZING, slice_dir=SLICE_DIR, cells_dir=CELLS):
    nf = slicenet.finger_count(cell, sizing)
    slice_um = slice_figures(cell, slice_dir)[0]
    ports, _, _ = slicenet.read_cell(Path(cells_dir) / f"{cell}.spice", cell)
    outputs = pin_directions(Path(cells_dir) / f"{cell}.spice", cell)
    slot_um, output_um, farthest_row = resistor_geometry(cell, table, kit, cells_dir)
    band_um = template.PIN_BAND_UM[1] - template.PIN_BAND_UM[0]
    rows = []
    for port in ports:
        if port in ("VDD", "VSS"):
            continue
        if port in template.BIAS_PIN_TRACKS:
            kind = "bias"
            run = template.pin_x(max(template.BIAS_PIN_TRACKS.values()) + 1) - template.pin_x(template.BIAS_PIN_TRACKS[port])
            figures = budget(model, kind, nf, slice_um, band_um, run_um=run)
            pin_um, load, metal2_run = band_um, 0.0, 0.0
        else:
            kind = "output" if outputs.get(port) == "O" else "input"
            pin_um = pin_length(table)
            load, metal2_run, run = (output_um, farthest_row, 0.0) if kind == "output" else (0.0, 0.0, 0.0)
            figures = budget(model, kind, nf, slice_um, pin_um, load, metal2_run)
        strap_um, landings, ceiling, floor = figures
        rows.append(Budget(cell, port, kind, nf, strap_um, landings, pin_um, load, run, metal2_run, ceiling, floor))
    return rows


def pin_directions(path, cell):
    """Directions of a cell's ports from its *.PININFO line."""
    text = Path(path).read_text()
    for line in text.splitlines():
        if line.startswith("*.PININFO"):
            pairs = [word.split(":") for word in line.split()[1:]]
            return {name: direction for name, direction in pairs}
    raise ModelError(f"{path}: no *.PININFO line for {cell}")


# Run

def measure(table, density, run_dir=RUN_DIR):
    """Extract every structure and fit it; returns {(item, figure): value} and the CSV rows."""
    pitch = fill_pitch(density)
    base = base_length(pitch)
    lengths = (base, 2 * base, 4 * base)
    drawings, names = [], []
    for structure in STRUCTURES:
        for length in lengths if structure.lines else (0,):
            drawings.append(draw_structure(structure, length, table, pitch))
            names.append(drawings[-1].name)
    gds = write_gds(drawings, Path(run_dir) / "structures.gds")
    say(f"extracting {len(names)} structures with Magic, base length {base / 1000:g} um, "
        f"fill pitch {pitch / 1000:g} um")
    capacitors = extract(gds, names, Path(run_dir) / "magic")

    model, rows = {}, []
    for structure in STRUCTURES:
        nets = structure.nets
        if not structure.lines:
            caps = Capacitances(capacitors[f"{structure.name}_0"], nets, structure.name)
            model[structure.name, "lump"] = caps.total("a")
            rows.append({"item": structure.name, "figure": "lump", "value": model[structure.name, "lump"],
                         "unit": "fF", "about": structure.about})
            continue
        per_length = [figures_of(structure, Capacitances(capacitors[f"{structure.name}_{length}"], nets,
                                                         f"{structure.name}_{length}"))
                      for length in lengths]
        lengths_um = [length / 1000 for length in lengths]
        for figure in per_length[0]:
            values = [figures[figure] for figures in per_length]
            per_um, end, check = fit(f"{structure.name} {figure}", lengths_um, values)
            suffix = "" if figure == "total" else f"_{figure}"
            model[structure.name, f"per_um{suffix}"] = per_um
            model[structure.name, f"end{suffix}"] = end
            rows.append({"item": structure.name, "figure": f"per_um{suffix}", "value": per_um, "unit": "fF/um",
                         "about": f"{structure.about}: {describe(structure, figure)} per um"})
            rows.append({"item": structure.name, "figure": f"end{suffix}", "value": end, "unit": "fF",
                         "about": f"{structure.about}: {describe(structure, figure)} at each end"})
            rows.append({"item": structure.name, "figure": f"check{suffix}", "value": check, "unit": "fF/um",
                         "about": f"the same per um from {lengths_um[1]:g} and {lengths_um[2]:g} um lines"})
    differential = model["metal2_pair", "per_um"] + model["metal2_pair", "per_um_coupling"]
    model["metal2_pair", "per_um_differential"] = differential
    rows.append({"item": "metal2_pair", "figure": "per_um_differential", "value": differential, "unit": "fF/um",
                 "about": "differential-mode load of each line of the pair, ground plus twice the coupling, per um"})
    return model, rows, lengths


def describe(structure, figure):
    if figure == "coupling":
        return "coupling to both neighbours" if len(structure.nets) > 2 else "coupling of the two lines"
    if figure == "fill":
        return "capacitance to the fill"
    return "total capacitance of one line" if len(structure.nets) > 1 else "capacitance of the line"


def hand_check(model, table, tech=None):
    """The lone Metal2 and Metal3 lines against Magic's own area and perimeter values."""
    rows = []
    for item, layer, rule in (("metal2_pin", 2, "M2.a"), ("metal3_bare", 3, "M3.a")):
        area, perimeter = kit_wire_values(layer, tech)
        expected = hand_line(area, perimeter, table.um(rule))
        measured = model[item, "per_um"]
        if not agrees(measured, expected, HAND_AGREEMENT):
            raise ModelError(f"{item}: extracted {measured:.5g} fF/um, but {area:g} aF/um2 x {table.um(rule):g} um "
                             f"+ 2 x {perimeter:g} aF/um gives {expected:.5g} fF/um")
        rows.append({"item": item, "figure": "hand_per_um", "value": expected, "unit": "fF/um",
                     "about": f"{area:g} aF/um2 x {table.um(rule):g} um + 2 x {perimeter:g} aF/um from the kit's "
                              f"Magic technology; the extraction must agree within {HAND_AGREEMENT:.0%}"})
        say(f"{item}: {measured:.5f} fF/um extracted, {expected:.5f} fF/um from the kit's values")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Extract the strap test structures and write the strap model "
                                                 "and the buffers' pin budgets")
    parser.add_argument("--run-dir", default=str(RUN_DIR))
    parser.add_argument("--model", default=str(MODEL_CSV))
    parser.add_argument("--budget", default=str(BUDGET_CSV))
    args = parser.parse_args(argv)
    started = time.time()
    try:
        table = rules.load()
        slice_um, density = slice_figures(BUFFERS[0])
        say(f"{BUFFERS[0]} slice: {slice_um:g} um wide, Metal1 density {density:.3f} over the pin band")
        model, rows, _ = measure(table, density, args.run_dir)
        model["slice", "width"] = slice_um
        rows += hand_check(model, table)
        rows = [{"item": "slice", "figure": "width", "value": slice_um, "unit": "um",
                 "about": f"width of the {BUFFERS[0]} slice's outline"},
                {"item": "slice", "figure": "metal1_density", "value": density, "unit": "1",
                 "about": f"Metal1 share of the {BUFFERS[0]} slice between y {template.PIN_BAND_UM[0]:g} and "
                          f"{template.PIN_BAND_UM[1]:g} um, drawn as the fill"}] + rows
        for row in rows:
            row["value"] = round(row["value"], 6) + 0.0
        study.write_csv(args.model, rows, MODEL_COLUMNS, command=COMMAND, generator=GENERATOR, blanks=False)
        say(f"model -> {args.model}")

        kit = draw.KitResistors(Path(args.run_dir) / "pcell")
        budgets = [item for cell in BUFFERS for item in cell_budgets(cell, model, table, kit)]
        study.write_csv(args.budget, [vars(item) for item in budgets], BUDGET_COLUMNS, command=COMMAND,
                        generator=GENERATOR, blanks=False)
        for item in budgets:
            say(f"{item.cell} {item.pin}: {item.budget_ff:.3f} fF with neighbours, {item.alone_ff:.3f} fF alone")
        say(f"budgets -> {args.budget}")
    except (ModelError, rules.RuleError, slicenet.NetlistError, draw.DrawError, study.StudyError,
            sim.SimError) as error:
        say(f"error: {error}")
        return 1
    say(f"done in {time.time() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
