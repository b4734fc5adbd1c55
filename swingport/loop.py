# Bias loop stability bench
import argparse
import math
import os
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from swingport import sim, spice

DECK = sim.BENCHES / "bias_loop.cir"
STEP_DECK = sim.BENCHES / "bias_loop_step.cir"
RUN_ROOT = sim.ROOT / "build" / "loop"
EXTRACTED = sim.ROOT / "build" / "extracted"

BIAS = "CML_BIAS"
OPEN_BIAS = "CML_BIAS_OPEN"
BUFFER = "CML_BUF_1"
BIAS_PORTS = ("IREF", "VBN", "VBP", "VDD", "VSS")
BUFFER_PORTS = ("A", "A_N", "Y", "Y_N", "VBN", "VBP", "VDD", "VSS")

COUNTS = (1, 16, 64)
MAX_LOADS = 256
LOOPS = ("vbn", "vbp")
CORNERS = ("tt", "ss", "ff")
MIN_MARGIN_DEG = 60.0
JOBS = 2
TIMEOUT_S = 900

# Replica device whose gate opens each loop, and the net on that gate
OPEN_AT = {"vbn": ("XNT", "VBN"), "vbp": ("XPL", "VBP")}

# The sweep must start where the loop is flat and in phase
SWEEP_START_PHASE_DEG = 20.0
SWEEP_POINTS_MIN = 20
# ngspice's own margin reading and this one interpolate differently
MEASURE_AGREEMENT_DEG = 0.5

# The deck sizes each current step for STEP_V from the net's closed-loop
# resistance, which differs tenfold between VBN and VBP
STEP_V = 10e-3
STEP_SIZE_V = (5e-3, 20e-3)
SETTLING_BAND = 0.01
REST_BAND = 0.01
# An overshoot below 1e-4 of the step (1 uV) is below the transient's
# accuracy and counts as none
OVERSHOOT_FLOOR = 1e-4

# Step timing in periods of the loop's unity-gain frequency
LEAD_PERIODS = 1.0
RISE_PERIODS = 0.01
WINDOW_PERIODS = 8.0
POINTS_PER_PERIOD = 100.0


class LoopError(sim.SimError):
    pass


def say(text):
    print(f"loop: {text}", flush=True)


# Netlist reading

def subckt_ports(text, name, where):
    try:
        statements = spice.logical_lines(text)
    except ValueError as error:
        raise LoopError(f"{where}: {error}") from None
    found = []
    for _, line in statements:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            found.append([word for word in words[2:] if "=" not in word])
    if len(found) != 1:
        raise LoopError(f"{where}: {len(found)} definitions of .subckt {name}, not one")
    return found[0]


def check_ports(ports, wanted, name, where):
    if sorted(port.upper() for port in ports) != sorted(wanted):
        raise LoopError(f"{where}: {name} has ports {' '.join(ports)}, the bench needs {' '.join(wanted)}")
    return [port.upper() for port in ports]


# Load instances

def load_lines(count, ports=BUFFER_PORTS, tag=""):
    """Instance lines of `count` chained buffers on the bias nets vbn{tag} and vbp{tag}."""
    if isinstance(count, bool) or not isinstance(count, int) or not 1 <= count <= MAX_LOADS:
        raise LoopError(f"a load count must be a whole number from 1 to {MAX_LOADS}, not {count!r}")
    ports = check_ports(ports, BUFFER_PORTS, BUFFER, "load generator")

    def line(name, nodes):
        return f"{name} " + " ".join(nodes[port] for port in ports) + f" {BUFFER}"

    # Chain the loads, so that every input sits at CML levels and every
    # output drives the next cell's input
    lines, inputs = [], ("high", "low")
    for index in range(1, count + 1):
        outputs = (f"y{tag}_{index}", f"yn{tag}_{index}")
        lines.append(line(f"XL{tag}_{index}", {"A": inputs[0], "A_N": inputs[1], "Y": outputs[0], "Y_N": outputs[1],
                                               "VBN": f"vbn{tag}", "VBP": f"vbp{tag}", "VDD": "vdd", "VSS": "0"}))
        inputs = outputs

    # End the chain on one more buffer. Its bias nets follow VBN and VBP
    # through ideal buffers, so it loads the last output but not the loops.
    lines += [f"EN{tag} vbnt{tag} 0 vbn{tag} 0 1", f"EP{tag} vbpt{tag} 0 vbp{tag} 0 1",
              line(f"XT{tag}", {"A": inputs[0], "A_N": inputs[1], "Y": f"yt{tag}", "Y_N": f"ynt{tag}",
                                "VBN": f"vbnt{tag}", "VBP": f"vbpt{tag}", "VDD": "vdd", "VSS": "0"})]
    return lines


def defaults():
    table = sim.load_sizing()
    return {"dv_v": table["dv_v"], "iref": sim.reference_current(table)}


def ac_deck(ports=BUFFER_PORTS, counts=COUNTS):
    """The loop gain deck: one opened CML_BIAS for each load count, all driven from INJ."""
    lines = [
        f"* CML_BIAS loop gain with {', '.join(map(str, counts))} CML_BUF_1 loads",
        "* Written by python -m swingport.loop --write-deck; every load is its own instance line",
        ".param dv={dv_v:g} iref={iref:g}".format(**defaults()),
        "",
        "* Supply, input levels and the test signal",
        "VDD vdd 0 {vdd}",
        "VHIGH high 0 {vdd}",
        "VLOW low 0 {vdd-dv}",
        "VINJ inj 0 dc 0 ac 1",
    ]
    for count in counts:
        lines += ["", f"* Bias with {count} load{'s' * (count > 1)}",
                  f"IREF{count} vdd iref{count} {{iref}}",
                  f"XBIAS{count} iref{count} vbn{count} vbp{count} vdd 0 inj {OPEN_BIAS}"]
        lines += load_lines(count, ports, str(count))
    lines += ["", ".control", "op", "ac dec 40 1k 10g"]
    for count in counts:
        lines += [f"let loop{count} = -v(xbias{count}.driven)/v(xbias{count}.opened)",
                  f"let loop_db{count} = db(loop{count})",
                  f"let loop_deg{count} = 180 * cph(loop{count}) / pi",
                  f"meas ac gain_db_{count} find loop_db{count} at=1k",
                  f"meas ac unity_hz_{count} when loop_db{count}=0",
                  f"meas ac phase_deg_{count} find loop_deg{count} when loop_db{count}=0",
                  f"let margin_deg_{count} = 180 + phase_deg_{count}"]
    names = " ".join(f"{figure}_{count}" for count in counts for figure in ("gain_db", "unity_hz", "margin_deg"))
    lines += ["wrdata loop_ac.txt " + " ".join(f"loop{count}" for count in counts),
              "echo @@measurements", f"print {names}", "echo @@end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ac_expected(counts=COUNTS):
    return [f"{figure}_{count}" for count in counts for figure in ("gain_db", "unity_hz", "margin_deg")]


# Opened CML_BIAS

def open_bias(text, loop, where=BIAS):
    """CML_BIAS renamed CML_BIAS_OPEN, with an INJ port and the loop opened at its replica's gate."""
    try:
        device, net = OPEN_AT[loop]
    except KeyError:
        raise LoopError(f"no loop named {loop!r}; the loops are {', '.join(LOOPS)}") from None
    lines = text.splitlines()
    words_of = [line.split() for line in lines]
    heads = [index for index, words in enumerate(words_of) if words[:1] in ([".subckt"], [".SUBCKT"]) and words[1:2] == [BIAS]]
    if len(heads) != 1:
        raise LoopError(f"{where}: {len(heads)} definitions of .subckt {BIAS}, not one")
    head = heads[0]
    ports = lines[head].split()[2:]
    if [port.upper() for port in ports] != list(BIAS_PORTS):
        raise LoopError(f"{where}: {BIAS} has ports {' '.join(ports)}, not {' '.join(BIAS_PORTS)}")
    ends = [index for index in range(head + 1, len(lines)) if [word.lower() for word in words_of[index][:1]] == [".ends"]]
    if not ends:
        raise LoopError(f"{where}: .subckt {BIAS} has no .ends")
    end = ends[0]

    found = [index for index in range(head + 1, end) if [word.upper() for word in words_of[index][:1]] == [device]]
    if len(found) != 1:
        raise LoopError(f"{where}: {len(found)} lines of device {device} in {BIAS}, not one")
    words = lines[found[0]].split()
    if len(words) < 6 or "mos" not in words[5].lower():
        raise LoopError(f"{where}: {device} is no MOS device with drain, gate, source and body")
    if words[2].upper() != net:
        raise LoopError(f"{where}: the gate of {device} is on {words[2]}, not {net}")
    words[2] = "OPENED"

    # Feed the gate its DC value through LOPEN and the test signal through COPEN
    opened = [f"LOPEN OPENED {net} 1e6", "COPEN OPENED INJ 1", f"VDRIVEN DRIVEN {net} 0", " ".join(words)]
    lines[found[0]:found[0] + 1] = opened
    lines[head] = f".subckt {OPEN_BIAS} {' '.join(ports)} INJ"
    end += len(opened) - 1
    lines[end] = f".ends {OPEN_BIAS}"
    return "\n".join(lines) + "\n"


# Loop gain figures

def read_columns(path, vectors, complex_values=True):
    """wrdata output of `vectors` vectors: the scale, then each vector's value or real and imaginary parts."""
    width = 3 if complex_values else 2
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LoopError(f"cannot read {path}: {error.strerror}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise LoopError(f"{path}:{number}: unreadable number in {line.strip()[:60]!r}") from None
        if len(row) != width * vectors:
            raise LoopError(f"{path}:{number}: {len(row)} columns, not {width * vectors}")
        rows.append(row)
    if not rows:
        raise LoopError(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise LoopError(f"{path}: a value is not finite")
    scale = data[:, 0]
    for index in range(1, vectors):
        if not np.array_equal(data[:, width * index], scale):
            raise LoopError(f"{path}: the scale columns differ")
    if complex_values:
        return scale, [data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2] for index in range(vectors)]
    return scale, [data[:, 2 * index + 1] for index in range(vectors)]


def loop_figures(frequency, loop):
    """Low-frequency gain, unity-gain frequency and the least phase margin of a loop gain T(f)."""
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != loop.shape:
        raise LoopError("the frequencies and the loop gain differ in length")
    if len(frequency) < SWEEP_POINTS_MIN:
        raise LoopError(f"only {len(frequency)} frequencies, fewer than {SWEEP_POINTS_MIN}")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop))):
        raise LoopError("the loop gain holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise LoopError("the frequencies must be positive and rise")
    if np.any(loop == 0):
        raise LoopError("the loop gain is exactly 0 at some frequency")

    gain = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > SWEEP_START_PHASE_DEG:
        raise LoopError(f"the loop phase is {phase[0]:.1f} deg at {frequency[0]:.3g} Hz: the loop's sense is "
                        f"swapped, or the sweep starts above its first pole")
    if gain[0] <= 0:
        raise LoopError(f"the loop gain is {gain[0]:.2f} dB at {frequency[0]:.3g} Hz, so there is no unity-gain crossing")

    # Phase margin at every crossing of 0 dB, the least one counts
    crossings = []
    above = gain > 0
    for index in np.nonzero(above[:-1] != above[1:])[0]:
        part = gain[index] / (gain[index] - gain[index + 1])
        logf = np.log10(frequency[index]) + part * (np.log10(frequency[index + 1]) - np.log10(frequency[index]))
        at = phase[index] + part * (phase[index + 1] - phase[index])
        crossings.append((180.0 + at, 10 ** logf))
    if not crossings:
        raise LoopError(f"the loop gain does not fall to 0 dB by {frequency[-1]:.3g} Hz")
    margin, unity = min(crossings)
    return {"gain_db": float(gain[0]), "unity_hz": float(unity), "margin_deg": float(margin), "crossings": len(crossings)}


# Step response figures

def step_margin(overshoot):
    """Damping and phase margin of a two-pole loop whose closed-loop step overshoots by `overshoot` (0.1 = 10%).

    Overshoot Mp = exp(-pi z / sqrt(1 - z^2)), so z = -ln Mp / sqrt(pi^2 + ln^2 Mp), and the loop
    T = wn^2 / (s (s + 2 z wn)) has PM = atan(2 z / sqrt(sqrt(1 + 4 z^4) - 2 z^2)). No overshoot
    means z of 1 or more, so the estimate tops out at 76.3 deg and is then a lower bound.
    """
    try:
        overshoot = float(overshoot)
    except (TypeError, ValueError):
        raise LoopError(f"overshoot {overshoot!r} is not a number") from None
    if not math.isfinite(overshoot) or overshoot < 0:
        raise LoopError(f"overshoot {overshoot} must be finite and not negative")
    if overshoot == 0:
        zeta = 1.0
    elif overshoot >= 1:
        zeta = 0.0
    else:
        log = -math.log(overshoot)
        zeta = log / math.hypot(math.pi, log)
    margin = math.degrees(math.atan2(2 * zeta, math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))
    return zeta, margin


def step_figures(time_s, value, start, initial, final, band=SETTLING_BAND):
    """Overshoot, settling time and margin estimate of a step response from `initial` to `final`."""
    time_s = np.asarray(time_s, dtype=float)
    value = np.asarray(value, dtype=float)
    if time_s.ndim != 1 or time_s.shape != value.shape or len(time_s) < SWEEP_POINTS_MIN:
        raise LoopError("the step response needs matching time and value vectors of 20 points or more")
    if not (np.all(np.isfinite(time_s)) and np.all(np.isfinite(value))):
        raise LoopError("the step response holds a value that is not finite")
    if np.any(np.diff(time_s) <= 0):
        raise LoopError("the step response's time does not rise")
    if not time_s[0] < start < time_s[-1]:
        raise LoopError(f"the step at {start:.3g} s lies outside the run ({time_s[0]:.3g} to {time_s[-1]:.3g} s)")
    change = float(final) - float(initial)
    if not math.isfinite(change) or change == 0:
        raise LoopError(f"the step changes nothing ({initial} to {final})")

    before = time_s < start
    if np.max(np.abs(value[before] - initial)) > REST_BAND * abs(change):
        raise LoopError("the net was not at rest before the step")
    after = ~before
    response = (value[after] - initial) / change
    times = time_s[after]
    outside = np.abs(response - 1) > band
    if outside[-1]:
        raise LoopError(f"the response is {response[-1]:.4f} of the step at the window's end, "
                        f"not within {band:.0%} of the operating point after the step")

    # Settled from the first sample after the last one outside the band
    last = np.nonzero(outside)[0]
    settling = times[last[-1] + 1] - start if len(last) else times[0] - start
    overshoot = float(response.max()) - 1
    overshoot = overshoot if overshoot > OVERSHOOT_FLOOR else 0.0
    zeta, margin = step_margin(overshoot)
    return {"overshoot": overshoot, "settling_s": float(settling), "zeta": zeta, "margin_deg": margin}


def step_timing(unity_hz):
    if not (math.isfinite(unity_hz) and unity_hz > 0):
        raise LoopError(f"unity-gain frequency {unity_hz} cannot set the step's window")
    period = 1 / unity_hz
    start = LEAD_PERIODS * period
    return {"tstart": start, "trise": RISE_PERIODS * period, "tstop": start + WINDOW_PERIODS * period,
            "tmax": period / POINTS_PER_PERIOD}


# Runs

def header_text(corner):
    """The kit's models, the seed, temperature and supply, written as signoff writes its header."""
    folder = sim.kit_root() / sim.KIT / "libs.tech" / "ngspice" / "models"
    end = "_mismatch" if corner.seed else ""
    process = corner.mos.removeprefix("mos_")
    return "\n".join([
        f".lib {folder}/cornerMOSlv.lib {corner.mos}{end}",
        f".lib {folder}/cornerMOShv.lib {corner.mos}{end}",
        f".lib {folder}/cornerRES.lib {corner.res}{end}",
        f".lib {folder}/cornerCAP.lib {corner.cap}{end}",
        f".lib {folder}/cornerHBT.lib hbt_typ{end}",
        f".lib {folder}/cornerDIO.lib dio_{process if process in ('ss', 'ff') else 'tt'}",
        f".include {folder}/sg13g2_bondpad.lib",
        f".option seed={corner.seed or 1}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
    ]) + "\n"


def deck_text(body, includes, params):
    """A deck's title, then the header and cells, its body, and its parameters last so that they win."""
    lines = body.splitlines()
    if not lines or lines[0].startswith("."):
        raise LoopError("a deck's first line must be its title")
    rest = lines[1:]
    if rest and rest[-1].strip().lower() == ".end":
        rest = rest[:-1]
    trailer = [f".param {name}={value:.6g}" for name, value in params.items()]
    return "\n".join(lines[:1] + [f'.include "{path}"' for path in includes] + rest + trailer + [".end"]) + "\n"


def prepare_folder(folder):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    # Under signoff, SPICE_USERINIT_DIR already holds a start-up file with the kit's models
    if not os.environ.get("SPICE_USERINIT_DIR"):
        sim.write_spiceinit(folder)
    return folder


def run_ac(loop, header, netlist, schematic, folder, params, counts=COUNTS, ports=BUFFER_PORTS):
    """Loop gain of one loop for each load count: the opened schematic CML_BIAS, loads from `netlist`."""
    folder = prepare_folder(folder)
    (folder / f"{OPEN_BIAS}.spice").write_text(open_bias(Path(schematic).read_text(), loop, str(schematic)))
    deck = folder / "bias_loop.cir"
    deck.write_text(deck_text(ac_deck(ports, counts), [header, f"{OPEN_BIAS}.spice", netlist], params))
    output = sim.run(deck, TIMEOUT_S)
    measured = sim.parse(output, ac_expected(counts), where=str(deck))
    frequency, vectors = read_columns(folder / "loop_ac.txt", len(counts))
    figures = {}
    for count, vector in zip(counts, vectors):
        found = loop_figures(frequency, vector)
        if found["crossings"] == 1 and abs(found["margin_deg"] - measured[f"margin_deg_{count}"]) > MEASURE_AGREEMENT_DEG:
            raise LoopError(f"{deck}: {loop} with {count} loads, margin {found['margin_deg']:.2f} deg here and "
                            f"{measured[f'margin_deg_{count}']:.2f} deg from ngspice's measure")
        figures[count] = found
    return figures


def run_step(loop, count, unity_hz, header, netlist, folder, params, ports=BUFFER_PORTS):
    """Closed-loop step response of one net to a current step, with the extracted CML_BIAS from `netlist`."""
    folder = prepare_folder(folder)
    (folder / "loads.spice").write_text("\n".join(load_lines(count, ports)) + "\n")
    timing = step_timing(unity_hz)
    steps = {f"on_{name}": float(name == loop) for name in LOOPS}
    try:
        body = STEP_DECK.read_text()
    except OSError as error:
        raise LoopError(f"cannot read {STEP_DECK}: {error.strerror}") from None
    deck = folder / STEP_DECK.name
    deck.write_text(deck_text(body, [header, netlist], dict(params, vstep=STEP_V, **steps, **timing)))
    output = sim.run(deck, TIMEOUT_S)
    measured = sim.parse(output, [f"{loop}_final", f"istep_{loop}"], where=str(deck))
    time_s, vectors = read_columns(folder / "step.txt", 2, complex_values=False)
    wave = vectors[LOOPS.index(loop)]
    figures = step_figures(time_s, wave, timing["tstart"], wave[0], measured[f"{loop}_final"])
    size = abs(measured[f"{loop}_final"] - wave[0])
    if not STEP_SIZE_V[0] <= size <= STEP_SIZE_V[1]:
        raise LoopError(f"{deck}: the step moves {loop} by {size * 1e3:.2f} mV, outside "
                        f"{STEP_SIZE_V[0] * 1e3:g} to {STEP_SIZE_V[1] * 1e3:g} mV")
    figures["size_v"] = size
    figures["current_a"] = measured[f"istep_{loop}"]
    return figures


def device_census(text, name, where):
    """Fingers of each (model, W, L) in one subcircuit, with m spread out as a layout draws it."""
    try:
        statements = spice.logical_lines(text)
    except ValueError as error:
        raise LoopError(f"{where}: {error}") from None
    census, inside, found = {}, False, False
    for _, line in statements:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == name
            found = found or inside
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or words[0][0].upper() != "X":
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        try:
            size = tuple(round(spice.number(params[key]) * 1e9, 3) for key in ("w", "l"))
            fingers = int(spice.number(params.get("m", "1")))
        except (KeyError, ValueError):
            raise LoopError(f"{where}: {words[0]} has no readable w, l and m") from None
        key = (nodes[-1].lower(), *size)
        census[key] = census.get(key, 0) + fingers
    if not found:
        raise LoopError(f"{where}: no .subckt {name}")
    return census


def check_same_devices(schematic, netlist):
    """The extracted CML_BIAS must hold the schematic's devices, or the two methods judge different cells."""
    drawn = device_census(Path(schematic).read_text(), BIAS, schematic)
    extracted = device_census(Path(netlist).read_text(), BIAS, netlist)
    if drawn != extracted:
        differ = sorted(key for key in set(drawn) | set(extracted) if drawn.get(key) != extracted.get(key))
        listed = ", ".join(f"{model} {w:g}/{l:g} nm: {drawn.get((model, w, l), 0)} drawn, "
                           f"{extracted.get((model, w, l), 0)} extracted" for model, w, l in differ[:3])
        raise LoopError(f"{netlist}: {BIAS} differs from {schematic} ({listed}); the layout is older than the schematic")


def buffer_ports(netlist):
    """The ports of CML_BUF_1 in `netlist`, which must also define CML_BIAS."""
    text = Path(netlist).read_text()
    check_ports(subckt_ports(text, BIAS, netlist), BIAS_PORTS, BIAS, netlist)
    return check_ports(subckt_ports(text, BUFFER, netlist), BUFFER_PORTS, BUFFER, netlist)


def measure(header, netlist, schematic, folder, label, counts=COUNTS, loops=LOOPS, jobs=JOBS):
    """AC and step figures of every loop and load count. Returns {(loop, count): {...}} and the seconds taken."""
    header, netlist, folder = Path(header).resolve(), Path(netlist).resolve(), Path(folder)
    for path in (header, netlist, schematic):
        if not Path(path).is_file():
            raise LoopError(f"no file {path}")
    ports = buffer_ports(netlist)
    check_same_devices(schematic, netlist)
    params = sim.bench_params(sim.load_sizing())
    started = time.monotonic()

    # Loop gain first, since its unity-gain frequency sets each step's window
    def ac(loop):
        begun = time.monotonic()
        found = run_ac(loop, header, netlist, schematic, folder / f"ac-{loop}", params, counts, ports)
        say(f"{label} {loop} loop gain, {', '.join(map(str, counts))} loads, {time.monotonic() - begun:.1f} s")
        return found

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        gains = dict(zip(loops, pool.map(ac, loops)))

    def step(job):
        loop, count = job
        begun = time.monotonic()
        found = run_step(loop, count, gains[loop][count]["unity_hz"], header, netlist,
                         folder / f"step-{loop}-{count}", params, ports)
        say(f"{label} {loop} step, {count} loads, {time.monotonic() - begun:.1f} s")
        return found

    jobs_list = sorted(((loop, count) for loop in loops for count in counts), key=lambda job: -job[1])
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        steps = dict(zip(jobs_list, pool.map(step, jobs_list)))

    results = {(loop, count): {"ac": gains[loop][count], "step": steps[(loop, count)]} for loop in loops for count in counts}
    return results, time.monotonic() - started


def figures(results):
    """The figures that signoff reads, as name and value."""
    lines = []
    for (loop, count), found in results.items():
        ac, step = found["ac"], found["step"]
        lines += [(f"{loop}_gain_db_{count}", ac["gain_db"]),
                  (f"{loop}_unity_mhz_{count}", ac["unity_hz"] / 1e6),
                  (f"{loop}_margin_{count}", ac["margin_deg"]),
                  (f"{loop}_step_overshoot_pct_{count}", step["overshoot"] * 100),
                  (f"{loop}_step_settling_ns_{count}", step["settling_s"] * 1e9),
                  (f"{loop}_step_margin_{count}", step["margin_deg"])]
    return lines


def misses(results, minimum=MIN_MARGIN_DEG):
    found = []
    for (loop, count), result in results.items():
        for method in ("ac", "step"):
            margin = result[method]["margin_deg"]
            if not margin >= minimum:
                found.append(f"{loop} with {count} loads: {method} margin {margin:.1f} deg, below {minimum:g}")
    return found


def table(corner, results):
    rows = ["| Loop | Loads | Gain (dB) | Unity (MHz) | AC margin (deg) | Step overshoot (%) | Settling (ns) | Step margin (deg) |",
            "|---|---|---|---|---|---|---|---|"]
    for (loop, count), found in results.items():
        ac, step = found["ac"], found["step"]
        bound = ">= " if step["overshoot"] == 0 else ""
        rows.append(f"| {loop.upper()} ({corner}) | {count} | {ac['gain_db']:.1f} | {ac['unity_hz'] / 1e6:.1f} | "
                    f"{ac['margin_deg']:.1f} | {step['overshoot'] * 100:.3f} | {step['settling_s'] * 1e9:.1f} | "
                    f"{bound}{step['margin_deg']:.1f} |")
    return "\n".join(rows)


# Entry points

def signoff_main():
    """Command bench: figures for the corner that signoff names, from its header and netlist."""
    names = ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise LoopError(f"{', '.join(missing)} not set; signoff sets them for a command bench")
    corner = os.environ["SIGNOFF_CORNER"]
    folder = Path(os.environ["SIGNOFF_DIR"])

    # The AC runs use the schematic CML_BIAS, opened at the replica, with the
    # extracted loads; the step runs use the extracted CML_BIAS and loads
    results, seconds = measure(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                               sim.CELLS / f"{BIAS}.spice", folder, corner)
    for name, value in figures(results):
        print(f"{name} = {value:.6g}")
    say(f"{corner} took {seconds:.1f} s")
    return 0


def schematic_ports():
    path = sim.CELLS / f"{BUFFER}.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise LoopError(f"cannot read {path}: {error.strerror}") from None
    return check_ports(subckt_ports(text, BUFFER, path), BUFFER_PORTS, BUFFER, path)


def write_deck(path=DECK):
    Path(path).write_text(ac_deck(schematic_ports()))
    say(f"wrote {path}")
    return 0


def check_deck(path=DECK):
    """The committed loop gain deck, which the review runs use, must be what the generator writes now."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LoopError(f"cannot read {path}: {error.strerror}") from None
    if text != ac_deck(schematic_ports()):
        raise LoopError(f"{path} is not what the load generator writes; run python -m swingport.loop --write-deck")


def table_main(corners, schematic, out, jobs, extracted=EXTRACTED, cells=sim.CELLS):
    failed, all_misses = 0, []
    for name in corners:
        corner = sim.load_corner(name)
        folder = Path(out) / (f"{name}-schematic" if schematic else name)
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text(f"* corner {name}\n" + header_text(corner))

        # Copy the netlists, since the cells change and signoff extract rewrites build/extracted
        sources = [Path(cells) / f"{cell}.spice" for cell in (BIAS, BUFFER)] if schematic else \
            [Path(extracted) / f"{cell}.spice" for cell in (BIAS, BUFFER)]
        missing = [str(path) for path in sources if not path.is_file()]
        if missing:
            raise LoopError(f"no {', '.join(missing)}; run signoff extract signoff/cml.toml CELL first")
        netlist = folder / "cells.spice"
        netlist.write_text("".join(path.read_text() + "\n" for path in sources))
        schematic_bias = folder / f"{BIAS}.schematic.spice"
        shutil.copyfile(Path(cells) / f"{BIAS}.spice", schematic_bias)
        try:
            results, seconds = measure(header, netlist, schematic_bias, folder / "runs", name, jobs=jobs)
        except sim.SimError as error:
            say(f"{name}: error: {error}")
            failed += 1
            continue
        say(f"{name} took {seconds:.1f} s with {'schematic' if schematic else 'extracted'} cells")
        print(table(name, results), flush=True)
        all_misses += [f"{name}, {miss}" for miss in misses(results)]
    for miss in all_misses:
        say(f"miss: {miss}")
    return 1 if failed or all_misses else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Phase margins of the CML_BIAS loops from the loop gain and from a step")
    parser.add_argument("corners", nargs="*", default=list(CORNERS))
    parser.add_argument("--signoff", action="store_true", help="run as signoff's command bench, from its environment")
    parser.add_argument("--write-deck", action="store_true", help=f"write {DECK.relative_to(sim.ROOT)} from the load generator")
    parser.add_argument("--schematic", action="store_true", help="use the schematic cells instead of extracted ones")
    parser.add_argument("--extracted", default=str(EXTRACTED), help="folder of the extracted CML_BIAS and CML_BUF_1")
    parser.add_argument("--cells", default=str(sim.CELLS), help="folder of the schematic CML_BIAS and CML_BUF_1")
    parser.add_argument("--out", default=str(RUN_ROOT))
    parser.add_argument("--jobs", type=int, default=JOBS)
    args = parser.parse_args(argv)
    try:
        if args.write_deck:
            return write_deck()
        if args.signoff:
            return signoff_main()
        check_deck()
        return table_main(args.corners, args.schematic, args.out, args.jobs, args.extracted, args.cells)
    except sim.SimError as error:
        say(f"error: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
