# Drawn cells from a device netlist
import ast
import math
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from swingport import rules as rule_table
from swingport import spice
from swingport import template

MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rppd": "rppd"}
NODE_COUNTS = {"nmos": 4, "pmos": 4, "rppd": 3}
SUPPLIES = ("VDD", "VSS")
BODY_NETS = {"nmos": "VSS", "pmos": "VDD", "rppd": "VSS"}

RULES_USED = [
    "Act.b", "Gat.a", "Gat.c", "Gat.d",
    "Cnt.a", "Cnt.c", "Cnt.d", "Cnt.e", "Cnt.f",
    "pSD.d", "pSD.i", "pSD.j", "EXTB.c",
    "M1.b", "M1.c1", "M1.d",
    "V1.a", "V1.c", "V1.c1",
    "M2.a", "M2.b", "M2.c", "M2.c1", "M2.d",
    "V2.a", "V2.c", "V2.c1",
    "M3.a", "M3.b", "M3.c", "M3.c1", "M3.d",
]

GRID = 5
KLAYOUT_MINUTES = 2
PAIR_SUFFIX = "_N"

# The drawer's track 0 is the template's Metal2 track 1, because no Metal2 may
# lie on the track at the cell's left edge
FIRST_TRACK = 1


class DrawError(Exception):
    pass


class RoutingError(DrawError):
    pass


def _up(value, step=GRID):
    return int(math.ceil(value / step - 1e-9)) * step


def nm(um):
    return int(round(um * 1000))


# Netlist reading
@dataclass
class Device:
    name: str
    model: str
    kind: str
    nets: tuple
    w: int
    l: int
    count: int
    bends: int = 0

    @property
    def body(self):
        return self.nets[-1]


@dataclass
class Netlist:
    name: str
    ports: list
    devices: list
    path: str = ""


def spice_number(word):
    return spice.number(word)


_TOKEN = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?(?:meg|mil|[tgkmunpf])?[a-z]*)")
_OPERATORS = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b,
              ast.Mult: lambda a, b: a * b, ast.Div: lambda a, b: a / b}


def evaluate(text, constants):
    """A SPICE value: a number with an optional scale, or an expression of .param names in braces or quotes."""
    text = text.strip()
    if text[:1] in "{'\"" and text[-1:] in "}'\"":
        text = text[1:-1]
    try:
        return spice_number(text)
    except ValueError:
        pass
    source = _TOKEN.sub(lambda match: repr(spice_number(match.group(1))), text.lower())
    try:
        tree = ast.parse(source, mode="eval").body
    except SyntaxError:
        raise ValueError(f"'{text}' is not a number or an expression") from None

    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in constants:
                raise ValueError(f"'{node.id}' is neither a number nor a .param")
            return constants[node.id]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            return -value(node.operand) if isinstance(node.op, ast.USub) else value(node.operand)
        if isinstance(node, ast.BinOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](value(node.left), value(node.right))
        raise ValueError(f"'{text}' is not a number or an expression")

    return value(tree)


def _parameters(number, line, constants, where):
    for word in re.sub(r"\s*=\s*", "=", line).split()[1:]:
        key, equals, text = word.partition("=")
        if not equals:
            raise DrawError(f"{where(number)}: cannot read '{word}' in .param")
        try:
            constants[key.lower()] = evaluate(text, constants)
        except ValueError as error:
            raise DrawError(f"{where(number)}: .param {key}: {error}") from None


def _logical_lines(text):
    try:
        return spice.logical_lines(text)
    except ValueError as error:
        raise DrawError(str(error)) from None


def read_netlist(path, cell=None):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DrawError(f"cannot read netlist {path}: {error.strerror}") from None
    where = lambda number: f"{path}:{number}"

    # Find the subcircuit, reading the file's own .param lines on the way
    lines = _logical_lines(text)
    start, constants, depth = None, {}, 0
    for index, (number, line) in enumerate(lines):
        words = line.split()
        first = words[0].lower()
        if first == ".subckt" and len(words) > 1 and (cell is None or words[1] == cell):
            start = index
            break
        depth += (first == ".subckt") - (first == ".ends")
        if first == ".param" and depth == 0:
            _parameters(number, line, constants, where)
    if start is None:
        raise DrawError(f"{path}: no .subckt {cell or ''}".rstrip())
    header = [word for word in lines[start][1].split()[1:] if "=" not in word]
    name, ports = header[0], header[1:]
    body, ended = [], False
    for number, line in lines[start + 1:]:
        first = line.split()[0].lower()
        if first == ".ends":
            ended = True
            break
        if first == ".param":
            _parameters(number, line, constants, where)
        else:
            body.append((number, line))
    if not ended:
        raise DrawError(f"{path}: .subckt {name} has no .ends")
    missing = [net for net in SUPPLIES if net not in ports]
    if missing:
        raise DrawError(f"{path}: .subckt {name} lacks the supply ports {' '.join(missing)}")

    # Read each device
    devices, names = [], set()
    for number, line in body:
        line = re.sub(r"\s*=\s*", "=", line)
        words = line.split()
        head = words[0]
        if head[0].lower() not in "xm":
            raise DrawError(f"{where(number)}: cannot draw '{head}'; only kit devices (X or M lines) are drawn, "
                            f"not ideal elements or commands")
        plain = [word for word in words[1:] if "=" not in word]
        params = {}
        for word in words[1:]:
            if "=" in word:
                key, _, value = word.partition("=")
                params[key.lower()] = value
        if not plain:
            raise DrawError(f"{where(number)}: {head} names no model")
        model = plain[-1].lower()
        kind = MODELS.get(model)
        if kind is None:
            raise DrawError(f"{where(number)}: {head} uses model '{plain[-1]}', which the drawer cannot draw "
                            f"(it draws {', '.join(MODELS)})")
        nets = tuple(plain[:-1])
        if len(nets) != NODE_COUNTS[kind]:
            raise DrawError(f"{where(number)}: {head} ({model}) has {len(nets)} nodes, not {NODE_COUNTS[kind]}")
        if head.lower() in names:
            raise DrawError(f"{where(number)}: device {head} appears twice")
        names.add(head.lower())

        def length(key):
            if key not in params:
                raise DrawError(f"{where(number)}: {head} gives no {key}")
            try:
                value = evaluate(params[key], constants) * 1e9
            except ValueError as error:
                raise DrawError(f"{where(number)}: {head} {key}: {error}") from None
            if value <= 0 or abs(value - round(value / GRID) * GRID) > 1e-3:
                raise DrawError(f"{where(number)}: {head} {key}={params[key]} is not a positive length on the {GRID} nm grid")
            return int(round(value))

        def whole(key, default):
            try:
                value = evaluate(params.get(key, str(default)), constants)
            except ValueError as error:
                raise DrawError(f"{where(number)}: {head} {key}: {error}") from None
            if value < (0 if key == "b" else 1) or value != int(value):
                raise DrawError(f"{where(number)}: {head} {key}={params.get(key)} is not a whole count")
            return int(value)

        w, l, m = length("w"), length("l"), whole("m", 1)
        if kind == "rppd":
            device = Device(head, model, kind, nets, w, l, m, whole("b", 0))
        else:
            fingers = whole("ng", 1)
            if w % fingers or (w // fingers) % GRID:
                raise DrawError(f"{where(number)}: {head} w={params['w']} does not split into {fingers} fingers on the grid")
            device = Device(head, model, kind, nets, w // fingers, l, m * fingers)
        if device.body != BODY_NETS[kind]:
            raise DrawError(f"{where(number)}: {head} has its body on {device.body}; a {kind} here sits in "
                            f"{'the NWell' if kind == 'pmos' else 'the substrate'}, which is {BODY_NETS[kind]}")
        devices.append(device)
    if not devices:
        raise DrawError(f"{path}: .subckt {name} holds no device")
    return Netlist(name, ports, devices, str(path))


def grow_evenly(bottom, top, least, low, high):
    """The span bottom to top grown to at least least, evenly about its middle while both
    sides have room inside low to high and then on the side that has; None if it cannot."""
    middle = (bottom + top) / 2
    while top - bottom < least:
        if top + GRID <= high and (top - middle <= middle - bottom or bottom - GRID < low):
            top += GRID
        elif bottom - GRID >= low:
            bottom -= GRID
        else:
            return None
    return (bottom, top)


# Geometry from the rule table
class Geometry:
    def __init__(self, rules):
        rules.require(RULES_USED)
        r = rules.nm
        self.rules = rules
        self.height = nm(template.HEIGHT_UM)
        self.site = nm(template.SITE_UM)
        self.track_offset = nm(template.pin_x(FIRST_TRACK))
        self.pin_band = tuple(nm(y) for y in template.PIN_BAND_UM)
        self.rail = nm(template.RAIL_HALF_UM)
        self.psd_tap_top = nm(template.PSD_TAP[3])
        self.psd_pmos = (nm(template.PSD_PMOS[1]), nm(template.PSD_PMOS[3]))

        # Contacts and gates
        self.cont = r("Cnt.a")
        self.cont_half = self.cont // 2
        self.activ_enclosure = r("Cnt.c")
        self.poly_enclosure = r("Cnt.d")
        self.gate_cont_to_activ = r("Cnt.e")
        self.cont_to_gate = r("Cnt.f")
        self.endcap = r("Gat.c")
        self.poly_to_activ = r("Gat.d")
        self.activ_space = r("Act.b")
        self.pad_half = self.cont_half + self.poly_enclosure
        self.sd_reach = self.activ_enclosure + self.cont + self.cont_to_gate
        self.gate_min = r("Gat.a")
        tap_top = nm(template.TAPS["VSS"][1])
        if self.gate_cont_to_activ - self.poly_enclosure < self.poly_to_activ or \
                self.psd_tap_top + r("pSD.j") - self.endcap - tap_top < self.poly_to_activ:
            raise DrawError("the rule table puts a gate pad or end cap nearer Activ than Gat.d allows")

        # Metal and vias
        self.m1_endcap = r("M1.c1")
        self.m1_space = r("M1.b")
        self.via1_half = r("V1.a") // 2
        self.via1_side = r("V1.c")
        self.via1_endcap = r("V1.c1")
        self.m2_half = max(r("M2.a"), r("V1.a") + 2 * r("M2.c"), r("V2.a") + 2 * r("V2.c")) // 2
        self.m2_space = r("M2.b")
        self.m2_reach = max(r("V1.a") // 2 + r("M2.c1"), r("V2.a") // 2 + r("V2.c1"))
        self.m2_min_length = _up(r("M2.d") * 1000 / (2 * self.m2_half), 2 * GRID)
        self.via2_half = r("V2.a") // 2
        self.m3_half = max(r("M3.a"), r("V2.a") + 2 * r("M3.c")) // 2
        self.m3_space = r("M3.b")
        self.m3_reach = r("V2.a") // 2 + r("M3.c1")
        self.m3_endcap_side = r("M3.c1")
        self.m3_min_length = _up(r("M3.d") * 1000 / (2 * self.m3_half), 2 * GRID)
        self.m1_pad_half = self.via1_half + self.via1_side
        self.m1_pad_length = max(_up(r("M1.d") * 1000 / (2 * self.m1_pad_half)),
                                 2 * (self.via1_half + self.via1_endcap))

        # Put Metal3 on the tech LEF's rows whose Via2 landings keep half a space inside the top and bottom edges
        self.edge = _up(max(self.m2_space, self.m3_space) / 2)
        pitch = nm(template.METAL3_PITCH_UM)
        self.rows = [j for j in range(self.height // pitch + 1)
                     if pitch * j - self.m2_reach >= self.edge and pitch * j + self.m2_reach <= self.height - self.edge]
        self.tracks = [nm(template.metal3_y(j)) for j in self.rows]
        self.rail_via = {"VSS": self.edge + self.m2_reach, "VDD": self.height - self.edge - self.m2_reach}

        # Resistor band between the implants of the tap strip and the pMOS half
        self.resistor_band = (self.psd_tap_top + r("EXTB.c"), self.psd_pmos[0] - r("EXTB.c"))
        self.resistor_margin = _up(max(r("pSD.d") - self.activ_space / 2, r("EXTB.c") / 2))

    def track_x(self, k):
        return self.track_offset + self.site * k

    def strap_tracks(self, pinned):
        """Indices of the Metal3 tracks a net may take; a net with a pin keeps its Via2 landings in the pin band."""
        low, high = self.pin_band
        return [index for index, y in enumerate(self.tracks)
                if not pinned or (y - self.m2_reach >= low and y + self.m2_reach <= high)]

    def pin_span(self, net, ys):
        """Bottom and top of a Metal2 pin: the whole pin band for a bias pin or a pin with nothing to reach, else
        the landings of its vias at ys, grown evenly to the least Metal2 area inside the band."""
        low, high = self.pin_band
        if net in template.BIAS_PIN_TRACKS or not ys:
            return (low, high)
        bottom, top = min(ys) - self.m2_reach, max(ys) + self.m2_reach
        span = grow_evenly(bottom, top, self.m2_min_length, low, high) if bottom >= low and top <= high else None
        if span is None:
            raise RoutingError(f"the pin of net {net} does not fit the pin band {low / 1000:g} to {high / 1000:g} um "
                               f"around its vias at {', '.join(f'{y / 1000:g}' for y in sorted(ys))} um")
        return span

    def half(self, kind, w):
        """Activ, contact and gate rows of one device half, in nm."""
        if kind == "nmos":
            bottom = self.psd_tap_top + self.rules.nm("pSD.j")
            top = bottom + w
            gate = top + self.gate_cont_to_activ + self.cont_half
            poly = (bottom - self.endcap, gate + self.pad_half)
        else:
            top = self.psd_pmos[1] - self.rules.nm("pSD.i")
            bottom = top - w
            gate = bottom - self.gate_cont_to_activ - self.cont_half
            poly = (gate - self.pad_half, top + self.endcap)
        if w < self.cont + 2 * self.activ_enclosure:
            raise DrawError(f"finger width {w / 1000:g} um holds no contact")

        # Keep the gate pad in its own half, so that the two rows never meet
        reach = self.m1_pad_length - self.via1_half - self.via1_endcap + self.m1_space // 2
        if (gate + reach if kind == "nmos" else self.height - gate + reach) > self.height // 2:
            raise DrawError(f"a {kind} finger of w {w / 1000:g} um does not fit its half of the {self.height / 1000:g} um row")
        return {"activ": (bottom, top), "sd": (bottom + top) // 2, "gate": gate, "poly": poly}

    def mos_sites(self, l):
        """The least odd site count that holds a finger, so that its gate lands on the middle track."""
        if l < self.gate_min:
            raise DrawError(f"gate length {l / 1000:g} um is under Gat.a ({self.gate_min / 1000:g} um)")
        width = 2 * self.sd_reach + l + self.activ_space
        sites = max(3, math.ceil(width / self.site))
        return sites + (sites % 2 == 0)


# Placement
@dataclass
class Slot:
    kind: str
    device: Device = None
    finger: int = 0
    sites: int = 1
    start: int = 0
    shape: object = None
    flip: bool = False

    @property
    def label(self):
        return f"{self.device.name}.{self.finger}" if self.device else self.kind


@dataclass(frozen=True)
class Terminal:
    net: str
    k: int
    y: int
    owner: str
    role: str


@dataclass
class Plan:
    sites: int
    slots: list
    pins: dict
    terminals: list
    links: list
    shift: int
    bridges: list


class ResistorShape:
    """A kit rppd laid horizontally: its layers in nm with the left head's centre at the origin."""

    def __init__(self, regions):
        self.regions = regions
        heads = sorted((shape.bbox() for shape in regions[(8, 0)].each()), key=lambda box: box.center().x)
        if len(heads) != 2:
            raise DrawError(f"the rppd cell has {len(heads)} Metal1 heads, not 2")
        self.heads = heads
        self.span = heads[1].center().x - heads[0].center().x
        self.extent = sum((region.bbox() for region in regions.values()), db.Box())


def _resistor_regions(layout, cell):
    regions = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype == 2:
            continue
        region = db.Region(cell.begin_shapes_rec(index))
        if not region.is_empty():
            regions[(info.layer, info.datatype)] = region
    return regions


def horizontal(layout, cell):
    """Turn a vertical PCell resistor flat and put its lower head's centre at the origin."""
    regions = _resistor_regions(layout, cell)
    if (8, 0) not in regions:
        raise DrawError("the rppd cell has no Metal1")
    turn = db.Trans(db.Trans.R270)
    regions = {key: region.transformed(turn) for key, region in regions.items()}
    left = min((shape.bbox() for shape in regions[(8, 0)].each()), key=lambda box: box.center().x).center()
    move = db.Trans(-left.x, -left.y)
    return ResistorShape({key: region.transformed(move) for key, region in regions.items()})


_PCELL_SCRIPT = """import pya
layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("R")
params = {{"w": "{w}", "l": "{l}", "b": "0", "ps": "0.18u"}}
device = layout.create_cell("rppd", "SG13_dev", params)
if device is None:
    raise SystemExit("library SG13_dev has no rppd")
top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
top.flatten(True)
layout.write({out!r})
"""


class KitResistors:
    """rppd geometry from the kit's PCell, run once per size in a KLayout batch job and kept in folder."""

    def __init__(self, folder, klayout="klayout"):
        self.folder = Path(folder).resolve()
        self.klayout = klayout
        self.made = {}

    def __call__(self, w, l):
        if (w, l) in self.made:
            return self.made[w, l]
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise DrawError("PDK_ROOT is not set, so the kit's rppd PCell cannot be run")
        self.folder.mkdir(parents=True, exist_ok=True)
        stem = f"rppd_w{w}_l{l}"
        out, script, log = (self.folder / f"{stem}{suffix}" for suffix in (".gds", ".py", ".log"))
        script.write_text(_PCELL_SCRIPT.format(w=f"{w / 1000:g}u", l=f"{l / 1000:g}u", out=str(out)))
        out.unlink(missing_ok=True)
        environment = dict(os.environ, KLAYOUT_PATH=str(Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout"))
        try:
            result = subprocess.run([self.klayout, "-zz", "-r", str(script)], env=environment, cwd=self.folder,
                                    capture_output=True, text=True, timeout=KLAYOUT_MINUTES * 60)
        except FileNotFoundError:
            raise DrawError(f"cannot run {self.klayout} for the rppd PCell") from None
        except subprocess.TimeoutExpired:
            raise DrawError(f"the rppd PCell run took over {KLAYOUT_MINUTES} minutes; see {script}") from None
        log.write_text(result.stdout + result.stderr)
        if result.returncode or not out.is_file():
            raise DrawError(f"the rppd PCell run failed (exit {result.returncode}); see {log}")
        layout = db.Layout()
        layout.read(str(out))
        shape = horizontal(layout, layout.cell("R"))
        self.made[w, l] = shape
        return shape


def resistor_slot(device, geometry, resistors):
    shape = resistors(device.w, device.l)
    band = geometry.resistor_band
    if shape.extent.height() > band[1] - band[0]:
        raise DrawError(f"{device.name}: an rppd of w {device.w / 1000:g} um is {shape.extent.height() / 1000:g} um "
                        f"tall and does not fit the {(band[1] - band[0]) / 1000:g} um between the implants")
    if device.bends:
        raise DrawError(f"{device.name}: bent rppd (b={device.bends}) cannot be drawn in a row; give b=0 and the full l")
    site, margin = geometry.site, geometry.resistor_margin

    # Measure from half a site left of the slot's first track, where a MOS slot's first site begins, so that
    # resistor and MOS slots keep the same margins to their neighbours
    origin = geometry.track_x(0) - site // 2
    left = 1
    while geometry.track_x(left) - origin + shape.extent.left < margin:
        left += 1
    right_x = geometry.track_x(left) + shape.span
    right = math.ceil((right_x - geometry.track_offset) / site)
    end = max(geometry.track_x(left) + shape.extent.right + margin, geometry.track_x(right) + geometry.m2_reach + geometry.m1_space // 2 + GRID)
    return shape, left, right, math.ceil((end - origin) / site)


def _rows(netlist, geometry, resistors):
    lower, upper = [], []
    for device in netlist.devices:
        for finger in range(device.count):
            if device.kind == "rppd":
                shape, left, right, sites = resistor_slot(device, geometry, resistors)
                lower.append(Slot("rppd", device, finger, sites, shape=(shape, left, right)))
            else:
                slot = Slot(device.kind, device, finger, geometry.mos_sites(device.l), flip=finger % 2 == 1)
                (lower if device.kind == "nmos" else upper).append(slot)
    return lower, upper


def pin_tracks(netlist):
    """Drawer tracks of the Metal2 pins: VBN and VBP on the template's bias tracks, the other signal ports on the
    next free tracks in port order, each X directly left of its X_N."""
    signals = [port for port in netlist.ports if port not in SUPPLIES]
    pins = {port: track - FIRST_TRACK for port, track in template.BIAS_PIN_TRACKS.items() if port in signals}
    groups = []
    for port in signals:
        true = port[:-len(PAIR_SUFFIX)] if port.endswith(PAIR_SUFFIX) else None
        if port in pins or (true in signals and true not in pins):
            continue
        complement = port + PAIR_SUFFIX
        groups.append([port] + ([complement] if complement in signals and complement not in pins else []))
    k = 0
    for group in groups:
        while any(k + step in pins.values() for step in range(len(group))):
            k += 1
        for step, port in enumerate(group):
            pins[port] = k + step
    return pins


def plan(netlist, geometry, rows, shift):
    pins = pin_tracks(netlist)
    start = max(pins.values(), default=-1) + 1

    # Place both rows after the pin tracks, the upper one shifted right
    slots = [Slot(one.kind, one.device, one.finger, one.sites, 0, one.shape, one.flip) for one in rows[0] + rows[1]]
    lower, upper = slots[:len(rows[0])], slots[len(rows[0]):]
    cover = {False: set(), True: set()}
    for row, offset, upper_row in ((lower, 0, False), (upper, shift, True)):
        position = start + offset
        for slot in row:
            slot.start, position = position, position + slot.sites
            cover[upper_row].update(range(slot.start, position))
    free = max([start] + [slot.start + slot.sites for slot in slots])

    # Join a drain or source to the same net of the next finger by Metal1, and keep one terminal of the two
    found = {id(slot): _slot_terminals(slot, geometry) for slot in slots}
    bridges = []
    for row in (lower, upper):
        for left, right in zip(row, row[1:]):
            if left.kind == "rppd" or right.kind == "rppd" or left.start + left.sites != right.start:
                continue
            end = [one for one in found[id(left)] if one.k == left.start + left.sites - 1 and one.role in "sd"]
            begin = [one for one in found[id(right)] if one.k == right.start and one.role in "sd"]
            if end and begin and end[0].net == begin[0].net:
                bridges.append(begin[0])
                found[id(right)].remove(begin[0])

    # Tie supply gates and resistor ends straight to a rail where the other row leaves the track free
    terminals, links = [], []
    for slot in slots:
        upper_row = slot.kind == "pmos"
        far = "VSS" if upper_row else "VDD"
        for terminal in found[id(slot)]:
            if terminal.net not in SUPPLIES:
                terminals.append(terminal)
            elif slot.kind == "rppd" and terminal.net == "VSS":
                links.append(terminal)
            elif terminal.net == far and terminal.role in ("g", "end") and terminal.k not in cover[not upper_row]:
                links.append(terminal)
            else:
                terminals.append(terminal)

    # Add a rail tap slot at the right end for the supply terminals left over
    tapped = sorted({terminal.net for terminal in terminals if terminal.net in SUPPLIES})
    if tapped:
        slots.append(Slot("tap", sites=1, start=free))
        terminals += [Terminal(net, free, geometry.rail_via[net], "tap", "tap") for net in tapped]
        free += 1

    # End the cell one site after the last track, which then lies a site inside the right edge
    return Plan(free + 1, slots, pins, terminals, links, shift, bridges)


def mos_terminals(slot, geometry):
    """{role: (net, track, via y)} of one finger; a source or drain on its own rail is left out."""
    device = slot.device
    rows = geometry.half(slot.kind, device.w)
    first, last = slot.start, slot.start + slot.sites - 1
    middle = slot.start + slot.sites // 2
    drain, gate, source, _ = device.nets
    own = "VSS" if slot.kind == "nmos" else "VDD"
    found = {}
    if slot.flip:
        first, last = last, first
    for role, net, k in (("s", source, first), ("d", drain, last)):
        if net != own:
            found[role] = (net, k, rows["sd"])
    found["g"] = (gate, middle, rows["gate"])
    return found


def _slot_terminals(slot, geometry):
    if slot.kind == "rppd":
        _, left, right = slot.shape
        y = sum(geometry.resistor_band) // 2
        return [Terminal(net, slot.start + k, y, slot.label, "end")
                for net, k in zip(slot.device.nets[:2], (left, right))]
    return [Terminal(net, k, y, slot.label, role) for role, (net, k, y) in mos_terminals(slot, geometry).items()]


# Routing
@dataclass
class Route:
    net: str
    track: int = None
    risers: dict = field(default_factory=dict)
    vias1: list = field(default_factory=list)
    vias2: list = field(default_factory=list)
    span: tuple = None
    metal3: list = field(default_factory=list)


def _overlap(a, b, space):
    return a[0] < b[1] + space and b[0] < a[1] + space


def _riser(ys, geometry, lower):
    low, high = min(ys) - geometry.m2_reach, max(ys) + geometry.m2_reach
    short = geometry.m2_min_length - (high - low)
    if short > 0:
        if lower:
            low = max(geometry.edge, low - short)
            high = low + geometry.m2_min_length if high - low < geometry.m2_min_length else high
        else:
            high = min(geometry.height - geometry.edge, high + short)
            low = high - geometry.m2_min_length if high - low < geometry.m2_min_length else low
    return (low, high)


def _net_route(net, terminals, pin, track, geometry, width):
    """The risers, vias and Metal3 of one net on one track (None for a net on one Metal2 track)."""
    route = Route(net, track)
    by_track = {}
    for terminal in terminals:
        by_track.setdefault(terminal.k, []).append(terminal.y)
    middle = geometry.height // 2
    if track is None:
        if pin is not None:
            route.risers[pin] = geometry.pin_span(net, by_track.get(pin, []))
        for k, ys in by_track.items():
            if len(ys) > 1 or pin == k:
                route.vias1 += [(k, y) for y in ys]
                if k != pin:
                    route.risers[k] = _riser(ys, geometry, min(ys) < middle)
        return route
    y_track = geometry.tracks[track]
    if pin is not None:
        route.risers[pin] = geometry.pin_span(net, by_track.get(pin, []) + [y_track])
    for k, ys in by_track.items():
        route.vias1 += [(k, y) for y in ys]
        route.vias2.append((k, y_track))
        if k != pin:
            route.risers[k] = _riser(ys + [y_track], geometry, min(ys) < middle)
    if pin is not None:
        route.vias2.append((pin, y_track))
    xs = [geometry.track_x(k) for k, _ in route.vias2]
    low, high = min(xs) - geometry.m3_reach, max(xs) + geometry.m3_reach
    if high - low < geometry.m3_min_length:
        high = low + geometry.m3_min_length
    route.span = (low, high)

    # Turn the end cap up and down where a side end cap would come nearer the cell side than half a space
    half, tall = geometry.m3_half, geometry.via2_half + geometry.m3_endcap_side
    route.metal3 = []
    if low < geometry.edge:
        low = min(xs) - half
        route.metal3.append((low, y_track - tall, low + 2 * half, y_track + tall))
    if high > width - geometry.edge:
        high = max(xs) + half
        route.metal3.append((high - 2 * half, y_track - tall, high, y_track + tall))
    route.metal3.append((low, y_track - half, high, y_track + half))
    return route


def complements(one, other):
    return one == other + PAIR_SUFFIX or other == one + PAIR_SUFFIX


def _clash(one, other, geometry):
    """What of other comes too near to one, or None. True and complement straps never take adjacent rows."""
    if one.track is not None and other.track is not None and abs(one.track - other.track) == 1 \
            and complements(one.net, other.net):
        return f"the strap of {other.net} on the next row"
    for k, interval in one.risers.items():
        near = other.risers.get(k)
        if near and _overlap(interval, near, geometry.m2_space):
            return f"Metal2 of {other.net} on track {k}"
    for a in one.metal3:
        for b in other.metal3:
            dx = max(0, b[0] - a[2], a[0] - b[2])
            dy = max(0, b[1] - a[3], a[1] - b[3])
            if math.hypot(dx, dy) < geometry.m3_space:
                return f"Metal3 of {other.net}"
    return None


def route(terminals, pins, geometry, width, limit=20000):
    """Give every net that spans more than one Metal2 track a Metal3 track. Nets are taken in left edge order,
    the one with the fewest free tracks first, and a choice that leaves another net no track is undone."""
    by_net = {}
    for terminal in terminals:
        by_net.setdefault(terminal.net, []).append(terminal)
    for net in pins:
        by_net.setdefault(net, [])

    # Nets on one Metal2 track need no Metal3
    fixed, spread = {}, []
    for net in sorted(by_net):
        tracks = {terminal.k for terminal in by_net[net]} | ({pins[net]} if net in pins else set())
        if len(tracks) > 1:
            spread.append(net)
            continue
        candidate = _net_route(net, by_net[net], pins.get(net), None, geometry, width)
        for other in fixed.values():
            problem = _clash(candidate, other, geometry)
            if problem:
                raise RoutingError(f"net {net} on Metal2 track {min(tracks)} meets {problem}")
        fixed[net] = candidate

    # List the tracks each net could take beside the fixed nets, cheapest first
    def extent(net):
        ks = [terminal.k for terminal in by_net[net]] + ([pins[net]] if net in pins else [])
        return (min(ks), -max(ks), net)

    options, reasons = {}, {}
    for net in sorted(spread, key=extent):
        ys = [terminal.y for terminal in by_net[net]]
        order = sorted(geometry.strap_tracks(net in pins),
                       key=lambda index: (sum(abs(geometry.tracks[index] - y) for y in ys), index))
        options[net] = {}
        for index in order:
            candidate = _net_route(net, by_net[net], pins.get(net), index, geometry, width)
            problem = next((found for other in fixed.values() if (found := _clash(candidate, other, geometry))), None)
            if problem:
                reasons.setdefault(net, problem)
            else:
                options[net][index] = candidate
        if not options[net]:
            raise RoutingError(f"no Metal3 track is free for net {net} (first clash: {reasons.get(net, 'no tracks')})")

    # Give up at once where more nets cross one place than there are tracks
    crossing = {}
    for net in spread:
        low, high = next(iter(options[net].values())).span
        for k in range(math.ceil((low - geometry.track_offset) / geometry.site), (high - geometry.track_offset) // geometry.site + 1):
            crossing.setdefault(k, []).append(net)
    worst = max(crossing, key=lambda k: len(crossing[k]), default=None)
    if worst is not None and len(crossing[worst]) > len(geometry.tracks):
        raise RoutingError(f"the {len(geometry.tracks)} Metal3 tracks do not hold nets {', '.join(sorted(crossing[worst]))}, "
                           f"which all cross Metal2 track {worst}")

    # Search with forward checking
    rank = {net: extent(net) for net in spread}
    chosen, tries = {}, [0]

    def search(domains):
        if not domains:
            return True
        net = min(domains, key=lambda one: (len(domains[one]), rank[one]))
        for index in domains[net]:
            tries[0] += 1
            if tries[0] > limit:
                raise RoutingError(f"Metal3 track search gave up after {limit} tries")
            candidate = options[net][index]
            rest, dead = {}, None
            for other, indices in domains.items():
                if other == net:
                    continue
                kept = [one for one in indices if _clash(candidate, options[other][one], geometry) is None]
                if not kept:
                    dead = other
                    break
                rest[other] = kept
            if dead is not None:
                reasons[dead] = f"{net} on track {index} leaves it none"
                continue
            chosen[net] = candidate
            if search(rest):
                return True
            del chosen[net]
        return False

    if not search({net: list(options[net]) for net in spread}):
        hardest = max(reasons, key=lambda net: rank.get(net, ()), default=None)
        raise RoutingError(f"the {len(geometry.tracks)} Metal3 tracks do not hold nets {', '.join(sorted(spread))}"
                           + (f" ({hardest}: {reasons[hardest]})" if hardest else ""))
    return fixed | chosen


# Drawing
def _box(cell, layout, name, left, bottom, right, top):
    cell.shapes(template.layer(layout, name)).insert(db.Box(left, bottom, right, top))


def _via1(cell, layout, geometry, x, y):
    h = geometry.via1_half
    _box(cell, layout, "Via1", x - h, y - h, x + h, y + h)


def _draw_mos(cell, layout, geometry, slot, vias):
    device = slot.device
    rows = geometry.half(slot.kind, device.w)
    centre = geometry.track_x(slot.start + slot.sites // 2)
    half_l = device.l // 2
    activ_half = geometry.sd_reach + half_l
    bottom, top = rows["activ"]
    _box(cell, layout, "Activ", centre - activ_half, bottom, centre + activ_half, top)

    # Gate stripe and its contact pad
    gate, pad = rows["gate"], geometry.pad_half
    _box(cell, layout, "GatPoly", centre - half_l, rows["poly"][0], centre + device.l - half_l, rows["poly"][1])
    _box(cell, layout, "GatPoly", centre - pad, gate - pad, centre + pad, gate + pad)
    c = geometry.cont_half
    _box(cell, layout, "Cont", centre - c, gate - c, centre + c, gate + c)
    p = geometry.m1_pad_half
    toward = 1 if slot.kind == "nmos" else -1
    near = gate - toward * (geometry.via1_half + geometry.via1_endcap)
    far = near + toward * geometry.m1_pad_length
    _box(cell, layout, "Metal1", centre - p, min(near, far), centre + p, max(near, far))
    if (slot.start + slot.sites // 2, gate) in vias:
        _via1(cell, layout, geometry, centre, gate)

    # Source and drain contacts with their bars
    y = rows["sd"]
    own = "VSS" if slot.kind == "nmos" else "VDD"
    drain, _, source, _ = device.nets
    bar = (y - c - geometry.m1_endcap, y + c + geometry.m1_endcap)
    sides = ((source, -1, slot.start), (drain, 1, slot.start + slot.sites - 1))
    if slot.flip:
        sides = ((source, 1, slot.start + slot.sites - 1), (drain, -1, slot.start))
    for net, side, k in sides:
        x = centre + side * (activ_half - geometry.activ_enclosure - c)
        _box(cell, layout, "Cont", x - c, y - c, x + c, y + c)
        if net == own:
            rail = -geometry.rail if slot.kind == "nmos" else geometry.height + geometry.rail
            _box(cell, layout, "Metal1", x - c, min(bar[0], rail), x + c, max(bar[1], rail))
            continue
        track = geometry.track_x(k)
        reach = geometry.via1_half + geometry.via1_endcap
        left, right = min(x - c, track - reach), max(x + c, track + reach)

        # Grow a short bar toward its rail until it holds the least Metal1 area
        low, high = bar
        grow = max(0, _up(geometry.rules.um("M1.d") * 1e6 / (right - left)) - (high - low))
        if slot.kind == "nmos":
            low -= grow
        else:
            high += grow
        _box(cell, layout, "Metal1", left, low, right, high)
        if (k, y) in vias:
            _via1(cell, layout, geometry, track, y)


def draw_resistor(cell, layout, geometry, slot, vias, y=None):
    """Draw a resistor slot with its heads' centres at y (default the middle of the resistor band)."""
    shape, left, right = slot.shape
    y = sum(geometry.resistor_band) // 2 if y is None else y
    move = db.Trans(geometry.track_x(slot.start + left), y)
    for (number, datatype), region in shape.regions.items():
        cell.shapes(layout.layer(number, datatype)).insert(region.transformed(move))
    heads = [move * box.center() for box in shape.heads]
    for head, net, k in zip(heads, slot.device.nets[:2], (slot.start + left, slot.start + right)):
        x = geometry.track_x(k)
        if x != head.x:
            p = geometry.m1_pad_half
            _box(cell, layout, "Metal1", min(head.x, x - geometry.via1_half - geometry.via1_endcap), y - p,
                 max(head.x, x + geometry.via1_half + geometry.via1_endcap), y + p)
        if (k, y) in vias:
            _via1(cell, layout, geometry, x, y)


def _draw_tap(cell, layout, geometry, slot, vias):
    x = geometry.track_x(slot.start)
    p = geometry.m1_pad_half
    reach = geometry.via1_half + geometry.via1_endcap
    for net, y in geometry.rail_via.items():
        if (slot.start, y) not in vias:
            continue
        rail = -geometry.rail if net == "VSS" else geometry.height + geometry.rail
        _box(cell, layout, "Metal1", x - p, min(rail, y - reach), x + p, max(rail, y + reach))
        _via1(cell, layout, geometry, x, y)


def _draw_routes(cell, layout, geometry, routes, pins):
    for net, found in routes.items():
        for k, (low, high) in found.risers.items():
            if k == pins.get(net):
                continue
            x = geometry.track_x(k)
            _box(cell, layout, "Metal2", x - geometry.m2_half, low, x + geometry.m2_half, high)
        h = geometry.via2_half
        for k, y in found.vias2:
            x = geometry.track_x(k)
            _box(cell, layout, "Via2", x - h, y - h, x + h, y + h)
        for box in found.metal3:
            _box(cell, layout, "Metal3", *box)
    for net, k in pins.items():
        x, half = geometry.track_x(k), geometry.m2_half
        low, high = routes[net].risers[k]
        template.pin(layout, cell, "Metal2", ((x - half) / 1000, low / 1000, (x + half) / 1000, high / 1000), net)


@dataclass
class Result:
    layout: object
    cell: object
    plan: Plan
    routes: dict
    attempts: int
    geometry: Geometry = None

    @property
    def width_um(self):
        return self.plan.sites * template.SITE_UM


def crowding(layout_plan):
    """(greatest number of nets over one track, supply terminals left for the tap slot,
    total net span in tracks and the cell's sites) of a plan."""
    ends = {}
    for terminal in layout_plan.terminals:
        ends.setdefault(terminal.net, set()).add(terminal.k)
    for net, k in layout_plan.pins.items():
        ends.setdefault(net, set()).add(k)
    spans = [(min(ks), max(ks)) for ks in ends.values() if len(ks) > 1]
    counts = [0] * (layout_plan.sites + 1)
    for low, high in spans:
        for k in range(low, high + 1):
            counts[k] += 1
    tapped = sum(1 for terminal in layout_plan.terminals if terminal.net in SUPPLIES and terminal.role != "tap")
    return max(counts), tapped, sum(high - low for low, high in spans) + layout_plan.sites


def arrange(netlist, geometry, rows, passes=20):
    """Reorder and turn the devices of each row, fingers kept together, and shift the pMOS row,
    while that lowers the crowding of Metal3. Returns the rows and the shift."""
    def grouped(row):
        groups = []
        for slot in row:
            if groups and groups[-1][0].device is slot.device:
                groups[-1].append(slot)
            else:
                groups.append([slot])
        return groups

    def flat(groups):
        return [slot for group in groups for slot in group]

    def cost(both, shift):
        return crowding(plan(netlist, geometry, (flat(both[0]), flat(both[1])), shift))

    groups, shift = [grouped(rows[0]), grouped(rows[1])], 0
    spare = max(0, sum(slot.sites for slot in rows[0]) - sum(slot.sites for slot in rows[1]))
    best = cost(groups, shift)
    for _ in range(passes):
        improved = False

        # Move each device to every other place in its row, then turn it
        for row in (0, 1):
            for i in range(len(groups[row])):
                trials = []
                for j in range(len(groups[row])):
                    if i != j:
                        trial = list(groups[row])
                        trial.insert(j, trial.pop(i))
                        trials.append(trial)
                if groups[row][i][0].kind != "rppd":
                    trial = list(groups[row])
                    trial[i] = [Slot(one.kind, one.device, one.finger, one.sites, 0, one.shape, not one.flip)
                                for one in trial[i]]
                    trials.append(trial)
                for trial in trials:
                    both = [trial, groups[1]] if row == 0 else [groups[0], trial]
                    found = cost(both, shift)
                    if found < best:
                        best, groups, improved = found, both, True

        # Slide the pMOS row over the spare length of the nMOS row
        for trial_shift in range(spare + 1):
            found = cost(groups, trial_shift)
            if found < best:
                best, shift, improved = found, trial_shift, True
        if not improved:
            break
    return (flat(groups[0]), flat(groups[1])), shift


def find_plan(netlist, geometry, resistors, widest=None):
    """Place the rows and route them; shift the pMOS row right, one site a time, until every net has a track."""
    rows, first = arrange(netlist, geometry, _rows(netlist, geometry, resistors))
    lower_sites, upper_sites = (sum(slot.sites for slot in row) for row in rows)
    spare = max(0, lower_sites - upper_sites)
    widest = lower_sites + 1 if widest is None else widest

    # Try the shifts that keep the width first, nearest the arranged one, then wider ones
    shifts = sorted(range(spare + 1), key=lambda shift: (abs(shift - first), shift))
    shifts = (shifts + list(range(spare + 1, lower_sites + 1)))[:widest]
    reasons = []
    for shift in shifts:
        layout_plan = plan(netlist, geometry, rows, shift)
        try:
            routes = route(layout_plan.terminals, layout_plan.pins, geometry, layout_plan.sites * geometry.site)
            return layout_plan, routes, len(reasons) + 1
        except RoutingError as error:
            reasons.append(str(error))
    raise RoutingError(f"{netlist.name}: no routing found with the pMOS row shifted by {min(shifts)} to {max(shifts)} "
                       f"sites; last attempt: {reasons[-1]}")


def draw(netlist, rules=None, resistors=None, widest=None):
    rules = rules or rule_table.load()
    geometry = Geometry(rules)
    if resistors is None and any(device.kind == "rppd" for device in netlist.devices):
        raise DrawError(f"{netlist.name} holds an rppd; give a resistor source such as KitResistors")
    layout_plan, routes, attempts = find_plan(netlist, geometry, resistors, widest)

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(netlist.name)
    template.draw(layout, cell, layout_plan.sites * template.SITE_UM)
    vias = {via for found in routes.values() for via in found.vias1}
    for slot in layout_plan.slots:
        if slot.kind in ("nmos", "pmos"):
            _draw_mos(cell, layout, geometry, slot, vias)
        elif slot.kind == "rppd":
            draw_resistor(cell, layout, geometry, slot, vias)
        elif slot.kind == "tap":
            _draw_tap(cell, layout, geometry, slot, vias)
    for terminal in layout_plan.bridges:
        low = terminal.y - geometry.cont_half - geometry.m1_endcap
        high = terminal.y + geometry.cont_half + geometry.m1_endcap
        _box(cell, layout, "Metal1", geometry.track_x(terminal.k - 1), low, geometry.track_x(terminal.k), high)
    p = geometry.m1_pad_half
    for terminal in layout_plan.links:
        x, rail = geometry.track_x(terminal.k), -geometry.rail if terminal.net == "VSS" else geometry.height + geometry.rail
        _box(cell, layout, "Metal1", x - p, min(terminal.y, rail), x + p, max(terminal.y, rail))
    _draw_routes(cell, layout, geometry, routes, layout_plan.pins)
    return Result(layout, cell, layout_plan, routes, attempts, geometry)
