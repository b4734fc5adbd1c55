# Wiring tables of the extracted cells
import argparse
import math
import re
import shutil
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from swingport import fixture, sim, spice, study

ROOT = sim.ROOT
EXTRACTED = ROOT / "build" / "extracted"
RUN_DIR = ROOT / "build" / "wiring"
DOC_DIR = ROOT / "doc" / "wiring"
BUDGETS = ROOT / "study" / "pin_budget.csv"
GENERATOR = "swingport/wiring.py"
BUDGET_GENERATOR = "swingport/strapmodel.py"
BIAS_CELL = "CML_BIAS"
SUPPLIES = ("VDD", "VSS")
COUPLED_TO = ("VBN", "VBP", "VDD", "VSS")
JOBS = 2

# Every pin is measured at one frequency below the cells' own poles, so that
# Im(I) / (2 pi f) is the quasi-static capacitance. The buffers' figures stay
# within 0.6% from 0.1 MHz to 1 GHz, but the amplifiers of CML_BIAS move its
# VBN by 5 to 12% at 100 MHz, so the frequency sits two decades lower.
FREQUENCY_HZ = 1e6

# Targets
TARGET_PER_TWO_FINGERS_FF = 7.05
TARGET_CELL = "CML_BUF_1"
PAIR_SPREAD = 0.20
WIRING_AGREEMENT = 0.10

# The hand calculation of the schematic's VBN of CML_BUF_1 (the tail devices'
# gates in saturation) must agree with the simulation within this share.
HAND_CELL = "CML_BUF_1"
HAND_PIN = "VBN"
HAND_AGREEMENT = 0.25
EPSILON_0 = 8.8541878128e-12


class WiringError(Exception):
    pass


def say(text):
    print(f"wiring: {text}", flush=True)


# Netlists

@dataclass
class Netlist:
    cell: str
    ports: list
    text: str
    capacitors: list = field(default_factory=list)
    path: str = ""


def read_netlist(path, cell, extracted=True):
    """A cell's subcircuit: its ports, and for an extracted one every Cw line as (a, b, fF)."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"no netlist {path}")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise WiringError(f"{path} is empty")
    try:
        ports, body = spice.subckt_body(text, cell)
    except ValueError as error:
        raise WiringError(f"{path}: {error}") from None

    capacitors = []
    for number, words in body:
        where = f"{path}:{number}"
        head = words[0].lower()
        if head[0] == "c":
            if not extracted:
                raise WiringError(f"{where}: the schematic holds a capacitor {words[0]}")
            capacitors.append(read_capacitor(words, where))
        elif head[0] not in "xr":
            raise WiringError(f"{where}: unexpected element {words[0]}")
    if extracted and not capacitors:
        raise WiringError(f"{path}: {cell} holds no Cw lines, so it is no extraction")
    return Netlist(cell, ports, text, capacitors, str(path))


def read_capacitor(words, where):
    if not re.fullmatch(r"Cw\d+", words[0]) or len(words) != 4:
        raise WiringError(f"{where}: cannot read {' '.join(words)!r} as 'Cw<n> a b value'")
    try:
        farads = spice.number(words[3])
    except ValueError:
        raise WiringError(f"{where}: cannot read the value of {words[0]}: {words[3]!r}") from None
    if not math.isfinite(farads) or farads < 0:
        raise WiringError(f"{where}: {words[0]} has the value {words[3]}, which is no capacitance")
    if words[1] == words[2]:
        raise WiringError(f"{where}: {words[0]} joins {words[1]} to itself")
    return words[1], words[2], farads * 1e15


def without_wiring(netlist):
    """The extracted netlist's text with its Cw lines left out: its devices alone."""
    lines = [line for line in netlist.text.splitlines() if not re.match(r"\s*Cw\d+\s", line)]
    return "\n".join(lines) + "\n"


def check_ports(schematic, extracted, pins):
    if extracted.ports != schematic.ports:
        raise WiringError(f"{extracted.path}: ports {' '.join(extracted.ports)} differ from the schematic's "
                          f"{' '.join(schematic.ports)}")
    for pin in pins:
        for netlist in (schematic, extracted):
            if pin not in netlist.ports:
                raise WiringError(f"{netlist.path}: pin {pin} is missing")


def node_sums(capacitors):
    sums = {}
    for a, b, value in capacitors:
        sums[a] = sums.get(a, 0.0) + value
        sums[b] = sums.get(b, 0.0) + value
    return sums


def coupling(capacitors, a, b):
    return sum(value for x, y, value in capacitors if {x, y} == {a, b})


def total_wiring(capacitors):
    return sum(value for _, _, value in capacitors)


# Pins and pairs

def input_pins(path, cell):
    """Ports that the *.PININFO line of a schematic marks as inputs."""
    for line in Path(path).read_text().splitlines():
        if line.startswith("*.PININFO"):
            try:
                directions = dict(word.split(":") for word in line.split()[1:])
            except ValueError:
                raise WiringError(f"{path}: cannot read {line!r}") from None
            return [pin for pin, direction in directions.items() if direction == "I"]
    raise WiringError(f"{path}: no *.PININFO line for {cell}")


def pins_of(ports):
    return [port for port in ports if port not in SUPPLIES]


def pairs_of(pins):
    """True and complement pins, (X, X_N)."""
    return [(pin, pin + "_N") for pin in pins if pin + "_N" in pins]


# Operating point of each cell, as signoff biases it

@dataclass
class Setup:
    fixture: str
    levels: dict
    current: float
    states: list


LEVEL = re.compile(r"^\s*vdd\s*(?:[-+]\s*[0-9.]+)?\s*$|^\s*[0-9.]+\s*$")


def cell_setup(cell, inputs, config=sim.CONFIG):
    """The fixture, input levels and input states of a cell from the sign-off configuration."""
    path = Path(config)
    try:
        table = tomllib.loads(path.read_text())
    except OSError as error:
        raise WiringError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise WiringError(f"cannot parse {path}: {error}") from None
    library = dict(table.get("library", {}))
    for entry in table.get("cell", []):
        if entry.get("name") == cell:
            library.update(entry)
    levels = {}
    for pin, pair in library.get("levels", {}).items():
        if len(pair) != 2 or not all(isinstance(text, str) and LEVEL.match(text) for text in pair):
            raise WiringError(f"{path}: cannot read the levels of {pin}: {pair!r}")
        levels[pin] = tuple(text.strip() for text in pair)
    try:
        current = fixture.fixture_current(path)
    except sim.SimError as error:
        raise WiringError(str(error)) from None

    # Drive each input pair high and low in turn
    states = []
    for pin in [pin for pin in inputs if pin in levels and pin + "_N" in levels and pin + "_N" in inputs]:
        states += [{pin: "high", pin + "_N": "low"}, {pin: "low", pin + "_N": "high"}]
    return Setup(library.get("fixture", ""), levels, current, states or [{}])


def level_value(text):
    return "{" + text + "}"


def deck_text(cell, netlist_file, pins, ports, setup, state, corner, frequency=FREQUENCY_HZ, bias_file=None):
    """ngspice deck: a copy of the cell biased as signoff does it, and a probed copy whose
    every pin follows the biased one's through a voltage source with an AC magnitude of
    1 V on the pin being measured and 0 on the others."""
    lines = [f"* wiring probe of {cell}", corner.rstrip()]
    if bias_file:
        lines.append(f".include {bias_file}")
    lines += [f".include {netlist_file}", "vsupply VDD 0 {vdd}", "vground VSS 0 0"]

    # Bias the first copy
    if setup.fixture.strip():
        lines.append(setup.fixture.strip())
    elif "IREF" in ports:
        lines.append(f"iref VDD IREF {setup.current:.6g}")
    for pin, value in state.items():
        low, high = setup.levels[pin]
        lines.append(f"vlevel_{pin} {pin} 0 {level_value(high if value == 'high' else low)}")
    lines.append(f"xbiased {' '.join(ports)} {cell}")

    # Make the probed copy follow every pin
    probed = []
    for port in ports:
        if port in SUPPLIES:
            probed.append(port)
            continue
        lines.append(f"ehold_{port} hold_{port} 0 {port} 0 1")
        lines.append(f"vprobe_{port} probe_{port} hold_{port} dc 0 ac 0")
        probed.append(f"probe_{port}")
    lines.append(f"xprobed {' '.join(probed)} {cell}")

    # Drive one pin at a time
    omega = 2 * math.pi * frequency
    control = [".control", "op"] + [f"let op_{pin.lower()} = v({pin.lower()})" for pin in pins]
    names = [f"op_{pin.lower()}" for pin in pins]
    for index, pin in enumerate(pins, start=1):
        source = f"vprobe_{pin}".lower()
        control += [f"alter @{source}[acmag] = 1",
                    f"ac lin 1 {frequency:.6g} {frequency:.6g}",
                    f"let cap_{pin.lower()} = -imag(i({source})) / {omega:.10g}",
                    f"alter @{source}[acmag] = 0"]
        names.append(f"cap_{pin.lower()}")
    last = len(pins)
    control += [f"let op_{pin.lower()} = op1.op_{pin.lower()}" for pin in pins]
    control += [f"let cap_{pin.lower()} = ac{index}.cap_{pin.lower()}" for index, pin in enumerate(pins, start=1)
                if index != last]
    control += ["echo @@measurements", "print " + " ".join(names), "echo @@end", ".endc", ".end"]
    return "\n".join(lines + control) + "\n", names


def corner_text():
    return sim.corner_include(sim.load_corner("tt"))


def simulate(cell, kind, text, pins, ports, setup, state, run_dir, frequency=FREQUENCY_HZ, bias_text=None):
    """Capacitance (fF) of every pin of one netlist in one input state; the deck prints each pin's operating
    point beside it for the record."""
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    sim.write_spiceinit(run_dir)
    netlist_file = f"{kind}.spice"
    (run_dir / netlist_file).write_text(text)
    bias_file = None
    if bias_text is not None:
        bias_file = "fixture_bias.spice"
        (run_dir / bias_file).write_text(bias_text)
    deck, names = deck_text(cell, netlist_file, pins, ports, setup, state, corner_text(), frequency, bias_file)
    path = run_dir / "probe.cir"
    path.write_text(deck)
    figures = sim.parse(sim.run(path), names, where=str(path))
    capacitance = {pin: figures[f"cap_{pin.lower()}"] * 1e15 for pin in pins}
    for pin, value in capacitance.items():
        if value <= 0:
            raise WiringError(f"{path}: pin {pin} reads {value:.4g} fF, which is no capacitance")
    return capacitance


# Hand calculation

def kit_oxide(folder, corner="mos_tt", model="sg13g2_lv_nmos_psp"):
    """Oxide relative permittivity, thickness (m), overlap oxide (m) and overlap length (m) of the
    kit's lv model as a schematic (pre_layout=1) sees it."""
    parameters = Path(folder) / "sg13g2_moslv_parm.lib"
    corners = Path(folder) / "cornerMOSlv.lib"
    try:
        text, corner_lines = parameters.read_text(), corners.read_text()
    except OSError as error:
        raise WiringError(f"cannot read the kit's models: {error}") from None
    start = text.find(f".model {model} ")
    if start < 0:
        raise WiringError(f"{parameters}: no .model {model}")
    stop = text.find(".model", start + 1)
    body = text[start:stop if stop > 0 else None]
    section = re.search(rf"^\.LIB {corner}\s*$(.*?)^\.ENDL {corner}", corner_lines, re.M | re.S | re.I)
    if not section:
        raise WiringError(f"{corners}: no section {corner}")

    def value(name):
        match = re.search(rf"\b{name}\s*=\s*('[^']*'|\S+)", body)
        if not match:
            raise WiringError(f"{parameters}: {model} has no {name}")
        expression = match.group(1).strip("'")

        # Take the leading number times an optional corner factor; a term in pre_layout is nil for a schematic
        expression = re.sub(r"-\s*\(\(1-pre_layout\)\*[0-9.e+-]+\s*\)", "", expression).strip()
        found = re.fullmatch(r"([0-9.eE+-]+)(?:\s*\*\s*(\w+))?", expression)
        if not found:
            raise WiringError(f"{parameters}: cannot read {name} = {match.group(1)}")
        number = float(found.group(1))
        if found.group(2):
            factor = re.search(rf"\.param\s+{found.group(2)}\s*=\s*([0-9.eE+-]+)", section.group(1))
            if not factor:
                raise WiringError(f"{corners}: {corner} sets no {found.group(2)}")
            number *= float(factor.group(1))
        return number

    return value("epsroxo"), value("toxo"), value("toxovo"), value("lov")


def gate_capacitance(w_um, l_um, count, permittivity, oxide_m, overlap_oxide_m, overlap_m):
    """Gate capacitance (fF) of count saturated fingers: 2/3 of the channel's oxide plus both overlaps."""
    oxide = permittivity * EPSILON_0 / oxide_m * 1e-12
    overlap = permittivity * EPSILON_0 * overlap_m / overlap_oxide_m * 1e-6
    return count * (2 / 3 * w_um * l_um * oxide + 2 * w_um * overlap) * 1e15


def hand_devices(path, cell, pin):
    """Width, length and finger count of the nMOS whose gate is pin, all of one size."""
    _, devices = sim.read_subckt(path, cell)
    gates = [device for device in devices if len(device["nodes"]) == 4 and device["nodes"][1] == pin]
    if not gates:
        raise WiringError(f"{path}: no device of {cell} has its gate on {pin}")
    sizes = {(device["model"], device["params"]["w"], device["params"]["l"], device["params"].get("ng", 1))
             for device in gates}
    if len(sizes) != 1:
        raise WiringError(f"{path}: the gates on {pin} differ in size")
    model, w, l, fingers = sizes.pop()
    if model != "sg13_lv_nmos" or fingers != 1:
        raise WiringError(f"{path}: the hand calculation takes one-finger sg13_lv_nmos gates on {pin}, not {model}")
    count = sum(int(device["params"].get("m", 1)) for device in gates)
    return w * 1e6, l * 1e6, count


def hand_check(schematic_path, cell, pin, simulated, folder):
    w, l, count = hand_devices(schematic_path, cell, pin)
    expected = gate_capacitance(w, l, count, *kit_oxide(folder))
    return {"pin": pin, "w_um": w, "l_um": l, "count": count, "hand_ff": expected, "simulated_ff": simulated,
            "ratio": simulated / expected}


def models_dir():
    return sim.kit_root() / sim.KIT / "libs.tech" / "ngspice" / "models"


# Verdicts

def spread(a, b):
    """|a - b| / max(a, b), nil for two nils."""
    largest = max(abs(a), abs(b))
    return 0.0 if largest == 0 else abs(a - b) / largest


def pair_misses(name, values, pairs, limit=PAIR_SPREAD):
    misses = []
    for true, complement in pairs:
        share = spread(values[true], values[complement])
        if share > limit:
            misses.append(f"{name}: {true} {values[true]:.3f} fF and {complement} {values[complement]:.3f} fF "
                          f"are {share:.1%} apart (limit {limit:.0%})")
    return misses


def budget_misses(cell, wiring, budgets):
    misses = []
    for pin, value in wiring.items():
        if (cell, pin) not in budgets:
            continue
        if value > budgets[cell, pin]:
            misses.append(f"{pin}: {value:.3f} fF of wiring over its budget of {budgets[cell, pin]:.3f} fF")
    return misses


def total_miss(cell, total, nf):
    per_two = total * 2 / nf
    if cell == TARGET_CELL and per_two > TARGET_PER_TWO_FINGERS_FF:
        return [f"{cell}.wiring_fF: {total:.2f} fF, {per_two:.2f} fF per two tail fingers, over the target of "
                f"{TARGET_PER_TWO_FINGERS_FF:g} fF"]
    return []


def agreement_misses(simulated, summed, limit=WIRING_AGREEMENT):
    misses = []
    for pin, value in simulated.items():
        if summed[pin] <= 0 and value <= 0:
            continue
        share = abs(value - summed[pin]) / max(abs(summed[pin]), 1e-12)
        if share > limit:
            misses.append(f"{pin}: the Cw lines sum to {summed[pin]:.3f} fF, but the simulation finds "
                          f"{value:.3f} fF of wiring ({share:.1%} apart, limit {limit:.0%})")
    return misses


def read_budgets(path=BUDGETS):
    try:
        rows = study.read_csv(path, generator=BUDGET_GENERATOR)
    except study.StudyError as error:
        raise WiringError(str(error)) from None
    try:
        return {(row["cell"], row["pin"]): float(row["budget_ff"]) for row in rows}
    except (KeyError, ValueError) as error:
        raise WiringError(f"{path}: unreadable budget row: {error}") from None


# One cell

@dataclass
class Table:
    cell: str
    pins: list
    schematic: dict
    extracted: dict
    devices: dict
    summed: dict
    couplings: dict
    total: float
    nf: int
    budgets: dict
    hand: dict
    sources: list
    frequency: float
    states: list
    misses: list = field(default_factory=list)
    notes: list = field(default_factory=list)

    def wiring(self, pin):
        return self.extracted[pin] - self.schematic[pin]

    def device_part(self, pin):
        return self.devices[pin] - self.schematic[pin]

    def simulated_wiring(self, pin):
        return self.extracted[pin] - self.devices[pin]


def shown(path):
    """A path relative to the repository where it lies inside it."""
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def mean(values):
    return sum(values) / len(values)


def measure_cell(cell, extracted_path, schematic_path, run_dir=RUN_DIR, jobs=JOBS, frequency=FREQUENCY_HZ,
                 budgets=None, config=sim.CONFIG, bias_path=None, sizing=None):
    run_dir = Path(run_dir) / cell
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)

    # Copy the extracted netlist, since signoff extract rewrites it
    copy = run_dir / "extracted.spice"
    extracted_path = Path(extracted_path)
    if not extracted_path.is_file():
        raise WiringError(f"no extracted netlist {extracted_path}; run signoff extract signoff/cml.toml {cell}")
    shutil.copyfile(extracted_path, copy)
    sources = [f"{shown(extracted_path)} (copied to {shown(copy)})", shown(schematic_path)]
    schematic = read_netlist(schematic_path, cell, extracted=False)
    extracted = read_netlist(copy, cell)
    extracted.path = str(extracted_path)
    pins = pins_of(schematic.ports)
    check_ports(schematic, extracted, pins)
    setup = cell_setup(cell, input_pins(schematic_path, cell), config)
    bias_text = None
    if setup.fixture.strip():
        bias_path = Path(bias_path or sim.CELLS / f"{BIAS_CELL}.spice")
        try:
            bias_text = bias_path.read_text()
        except OSError as error:
            raise WiringError(f"cannot read the fixture's {BIAS_CELL}: {error.strerror}") from None

    # Simulate the three netlists in every input state
    texts = {"schematic": schematic.text, "extracted": extracted.text, "devices": without_wiring(extracted)}
    runs = [(kind, index, state) for kind in texts for index, state in enumerate(setup.states)]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {(kind, index): pool.submit(simulate, cell, kind, texts[kind], pins, schematic.ports, setup, state,
                                              run_dir / f"{kind}-{index}", frequency, bias_text)
                   for kind, index, state in runs}
        results = {key: future.result() for key, future in futures.items()}
    figures = {kind: {pin: mean([results[kind, index][pin] for index in range(len(setup.states))])
                      for pin in pins} for kind in texts}

    # Sum the Cw lines
    sums = node_sums(extracted.capacitors)
    summed = {pin: sums.get(pin, 0.0) for pin in pins}
    couplings = {pin: {other: coupling(extracted.capacitors, pin, other) for other in COUPLED_TO}
                 for pin in pins if pin not in COUPLED_TO}
    sizing = sizing or sim.load_sizing()
    nf = sizing["nf"].get(cell)
    if nf is None:
        raise WiringError(f"the sizing table gives no nf for {cell}")

    budgets = {key: value for key, value in (budgets or {}).items() if key[0] == cell}
    if any(setup.states):
        missing = [pin for pin in pins if (cell, pin) not in budgets]
        if missing:
            raise WiringError(f"no strap-model budget for {cell} {', '.join(missing)}; "
                              "run python -m swingport.strapmodel")

    hand = None
    if cell == HAND_CELL:
        hand = hand_check(schematic_path, cell, HAND_PIN, figures["schematic"][HAND_PIN], models_dir())
    table = Table(cell, pins, figures["schematic"], figures["extracted"], figures["devices"], summed, couplings,
                  total_wiring(extracted.capacitors), nf, budgets, hand, sources, frequency, setup.states)
    table.misses = judge(table)
    table.notes = agreement_misses({pin: table.simulated_wiring(pin) for pin in pins}, summed)
    return table


def judge(table):
    """Every miss of the cell against its targets."""
    misses = []
    pairs = pairs_of(table.pins)
    misses += budget_misses(table.cell, table.summed, table.budgets)
    misses += pair_misses("node wiring", {pin: table.wiring(pin) for pin in table.pins}, pairs)
    for other in COUPLED_TO:
        values = {pin: table.couplings[pin][other] for pin in table.couplings}
        misses += pair_misses(f"coupling to {other}", values, pairs)
    misses += total_miss(table.cell, table.total, table.nf)
    if table.hand and abs(table.hand["ratio"] - 1) > HAND_AGREEMENT:
        hand = table.hand
        raise WiringError(f"{table.cell} {hand['pin']}: the schematic simulates {hand['simulated_ff']:.3f} fF but its "
                          f"gates come to {hand['hand_ff']:.3f} fF from the gate formula, over {HAND_AGREEMENT:.0%} apart, so the "
                          "measurement is wrong")
    return misses


# Document

def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + rows:
        for index, cell in enumerate(row):
            lines.append(("   * - " if index == 0 else "     - ") + str(cell))
    return lines + [""]


def ff(value):
    return f"{value:.3f}"


def ratio_text(a, b):
    return "n/a" if b == 0 else f"{a / b:.2f}"


def document(table, command):
    cell = table.cell
    sources = " and ".join(table.sources)
    states = " and ".join(", ".join(f"{pin} {value}" for pin, value in state.items())
                          for state in table.states if state)
    title = f"{cell} wiring"
    lines = [f".. Written by {GENERATOR} ({command}) from {sources}; do not edit.", "",
             title, "=" * len(title), "",
             f"These tables give the capacitance that the wiring of {cell} adds to each pin, from its "
             "``signoff extract`` netlist against its schematic. Every pin is simulated at tt, "
             f"{sim.load_corner('tt').temp:g} C and {table.frequency / 1e6:g} MHz with the other pins held at their operating "
             "point" + (f", and each figure is the mean of two input states ({states})" if states else "")
             + ". You can regenerate the page with ``make wiring`` after the layout changes.", ""]

    # Node capacitance
    lines += ["Pin capacitance", "---------------", "",
              "Wiring is the extracted netlist's capacitance less the schematic's. Devices is the part of it that "
              "the extracted devices bring by themselves (their drain areas and the kit's post-layout overlap), "
              "and Cw by simulation is the rest, so the two add up to the wiring. Cw sum is the total of the "
              "netlist's Cw lines on the pin. The budget comes from the strap model with neighbouring straps and "
              "is held against the Cw sum.", ""]
    header = ["Pin", "Schematic (fF)", "Extracted (fF)", "Wiring (fF)", "Devices (fF)", "Cw by simulation (fF)",
              "Cw sum (fF)", "Budget (fF)"]
    rows = []
    for pin in table.pins:
        budget = table.budgets.get((cell, pin))
        rows.append([pin, ff(table.schematic[pin]), ff(table.extracted[pin]), ff(table.wiring(pin)),
                     ff(table.device_part(pin)), ff(table.simulated_wiring(pin)), ff(table.summed[pin]),
                     ff(budget) if budget is not None else "none"])
    lines += list_table(header, rows)

    # Couplings
    pairs = pairs_of(table.pins)
    if pairs:
        lines += ["Coupling", "--------", "",
                  "The coupling of each true and complement pin to the bias and supply nets comes from the Cw lines. "
                  "The last rows give the ratio of true to complement. Each pair must agree within "
                  f"{PAIR_SPREAD:.0%} of the larger value, in node wiring and in every coupling.", ""]
        header = ["Pin"] + [f"{other} (fF)" for other in COUPLED_TO] + ["Node wiring (fF)"]
        rows = [[pin] + [ff(table.couplings[pin][other]) for other in COUPLED_TO] + [ff(table.wiring(pin))]
                for pair in pairs for pin in pair]
        for true, complement in pairs:
            rows.append([f"{true} / {complement}"]
                        + [ratio_text(table.couplings[true][other], table.couplings[complement][other])
                           for other in COUPLED_TO] + [ratio_text(table.wiring(true), table.wiring(complement))])
        lines += list_table(header, rows)

    # Totals
    lines += ["Total", "-----", "",
              f"The total wiring is the sum of every Cw line, which signoff reports as {cell}.wiring_fF.", ""]
    rows = [["Total wiring (fF)", ff(table.total)]]
    if any(table.states):
        rows += [["Tail fingers", str(table.nf)], ["Per two tail fingers (fF)", ff(table.total * 2 / table.nf)]]
    if cell == TARGET_CELL:
        rows.append(["Target per two tail fingers (fF)", f"{TARGET_PER_TWO_FINGERS_FF:g}"])
    lines += list_table(["Figure", "Value"], rows)

    # Hand calculation
    if table.hand:
        hand = table.hand
        lines += ["Hand calculation", "----------------", "",
                  f"The schematic's {hand['pin']} is the gate of {hand['count']} tail fingers in saturation "
                  f"(W {hand['w_um']:g} um, L {hand['l_um']:g} um). The gate formula gives 2/3 of their oxide capacitance "
                  "plus both overlaps, from the kit's model oxide thickness and overlap length, and the simulation "
                  f"must agree within {HAND_AGREEMENT:.0%}.", ""]
        lines += list_table(["Pin", "Hand (fF)", "Simulated (fF)", "Ratio"],
                            [[hand["pin"], ff(hand["hand_ff"]), ff(hand["simulated_ff"]), f"{hand['ratio']:.3f}"]])

    # Cross-checks
    lines += ["Cross-check", "-----------", "",
              f"Cw by simulation must match the Cw sum within {WIRING_AGREEMENT:.0%} where every net that a pin's "
              "Cw lines reach is held. A pin whose Cw lines reach an inner node that follows it, such as a common "
              "source, sees less than the sum. A pin whose Cw lines reach a node that moves against it, such as "
              "the tail that VBN sets or a mirror's output, sees more. Such a pin is listed here with both "
              "figures.", ""]
    lines += [f"- {note}" for note in table.notes] if table.notes else ["Every pin agrees."]
    lines.append("")

    # Verdicts
    lines += ["Misses", "------", ""]
    lines += [f"- {miss}" for miss in table.misses] if table.misses else ["None: every target is met."]
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write each cell's wiring table from its signoff extract netlist")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--extracted", default=str(EXTRACTED), help="folder of signoff extract's netlists")
    parser.add_argument("--cells-dir", default=str(sim.CELLS))
    parser.add_argument("--out", default=str(DOC_DIR))
    parser.add_argument("--run-dir", default=str(RUN_DIR))
    parser.add_argument("--budgets", default=str(BUDGETS))
    parser.add_argument("--frequency", type=float, default=FREQUENCY_HZ)
    parser.add_argument("--jobs", type=int, default=JOBS)
    args = parser.parse_args(argv)
    started = time.time()
    try:
        budgets = read_budgets(args.budgets)
        for cell in args.cells:
            say(f"{cell}: simulating the schematic, the extracted netlist and its devices alone")
            table = measure_cell(cell, Path(args.extracted) / f"{cell}.spice", Path(args.cells_dir) / f"{cell}.spice",
                                 args.run_dir, args.jobs, args.frequency, budgets,
                                 bias_path=Path(args.cells_dir) / f"{BIAS_CELL}.spice")
            for pin in table.pins:
                say(f"{cell} {pin}: schematic {table.schematic[pin]:.3f} fF, extracted {table.extracted[pin]:.3f} fF, "
                    f"wiring {table.wiring(pin):.3f} fF, Cw {table.summed[pin]:.3f} fF")
            say(f"{cell}: total wiring {table.total:.3f} fF")
            if table.hand:
                say(f"{cell} {table.hand['pin']}: {table.hand['simulated_ff']:.3f} fF simulated, "
                    f"{table.hand['hand_ff']:.3f} fF from the gate formula")
            for note in table.notes:
                say(f"{cell} cross-check: {note}")
            for miss in table.misses:
                say(f"{cell} miss: {miss}")
            out = Path(args.out) / f"{cell}.rst"
            out.parent.mkdir(parents=True, exist_ok=True)
            out.write_text(document(table, f"python -m swingport.wiring {cell}"))
            say(f"{cell}: {len(table.misses)} misses -> {out}")
    except (WiringError, sim.SimError) as error:
        say(f"error: {error}")
        return 1
    say(f"done in {time.time() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
