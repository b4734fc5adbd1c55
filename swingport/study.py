# Device study
import argparse
import csv
import math
import os
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np

from swingport import eye, sim, twoport

STUDY = sim.ROOT / "study"
RUNS = sim.ROOT / "build" / "study"
CONFIG = sim.ROOT / "signoff" / "cml.toml"
GENERATED = "# Written by {generator} ({command}); do not edit."

CORNERS = ("tt", "ss")
DEVICES = ("nmos", "pmos")
VDS = (0.3, 0.6)
FINGERS = 4

# Drain current densities of the two-port sweep (mA/um)
J_SWEEP = (0.005, 0.0075, 0.01, 0.015, 0.02, 0.03, 0.04, 0.05, 0.06, 0.08, 0.1, 0.125,
           0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.6)

# fT and fMAX are extrapolated at 20 dB per decade from this frequency
F0_HZ = 1e9

# Gate of one drawn finger: salicided GatPoly and one Cont at one end, with
# the Cont 0.14 um from Activ (doc/device_study.rst, gate resistance)
GATE = {
    "sheet_ohm": 7.0,
    "contact_ohm": 15.0,
    "contacts": 1,
    "extension_um": 0.14,
    "sides": 1,
}

# Variants of the two-port: the drawn finger (rfmode=0 with its gate
# resistance in series) and the kit's RF model (rfmode=1)
VARIANTS = {"drawn": 0, "rf": 1}


class StudyError(Exception):
    pass


def say(text):
    print(text, flush=True)


def sizing():
    try:
        return sim.load_sizing()
    except sim.SimError as error:
        raise StudyError(str(error)) from None


def finger_gate_resistance(table, fingers=FINGERS):
    return twoport.gate_resistance(GATE["sheet_ohm"], GATE["contact_ohm"], GATE["contacts"], table["l_um"],
                                   GATE["extension_um"], table["wf_um"], fingers, GATE["sides"])


def run_deck(deck, corner, run_dir, params, expected=(), extra_files=None):
    """One ngspice run in its own folder; returns its printed figures."""
    corner_table = sim.load_corner(corner)
    deck_path = sim.prepare(deck, corner_table, run_dir, params=params)
    for name, text in (extra_files or {}).items():
        (Path(run_dir) / name).write_text(text)
    output = sim.run(deck_path)
    if expected:
        return sim.parse(output, expected, where=str(deck_path))
    failure = sim.first_failure(output)
    if failure:
        raise sim.SimError(f"{deck_path}: ngspice reported: {failure}")
    return {}


# Device sweeps

def iv_curve(device, corner, vds, table, run_dir):
    """Gate voltage against drain current density of the four-finger device."""
    deck = sim.BENCHES / f"study_iv_{device[0]}.cir"
    run_deck(deck, corner, run_dir, {"vds": vds, "fingers": FINGERS, "wf": table["wf_um"], "l": table["l_um"]})
    gate, current = read_waveform(Path(run_dir) / "iv.txt", "id", scale="v-sweep")
    return np.abs(gate), current * 1e3 / (FINGERS * table["wf_um"])


def gate_voltage(gate, density, target):
    """Gate voltage at a current density, or None where the sweep never reaches it."""
    if target <= 0:
        raise StudyError("a current density must be positive")
    rising = np.maximum.accumulate(density)
    if target > rising[-1]:
        return None
    index = int(np.argmax(rising >= target))
    if index == 0:
        raise StudyError(f"the sweep starts above {target:g} mA/um")
    low, high = density[index - 1], density[index]
    if low <= 0:
        return float(gate[index])
    share = math.log(target / low) / math.log(high / low)
    return float(gate[index - 1] + share * (gate[index] - gate[index - 1]))


def minimum_swing(gate, density, j):
    """dV_MIN of equation (7): 2 [V_GS(J) - V_GS(J / 2)]."""
    full, half = gate_voltage(gate, density, j), gate_voltage(gate, density, j / 2)
    if full is None or half is None:
        return None
    return 2 * (full - half)


def twoport_point(device, corner, vds, variant, vgs, table, run_dir):
    deck = sim.BENCHES / f"study_twoport_{device[0]}.cir"
    resistance = finger_gate_resistance(table) if variant == "drawn" else 1e-3
    params = {"vgs": vgs, "vds": vds, "rg": resistance, "rfmode": VARIANTS[variant], "fingers": FINGERS,
              "wf": table["wf_um"], "l": table["l_um"]}
    figures = run_deck(deck, corner, run_dir, params, expected=["id", "gm", "cgg"])
    frequency, y = twoport.read_y(Path(run_dir) / "port1.txt", Path(run_dir) / "port2.txt")
    try:
        by_gain = twoport.fmax_from_gain(frequency, y) / 1e9
    except twoport.TwoPortError:
        by_gain = None
    return {
        "j_measured": abs(figures["id"]) * 1e3 / (FINGERS * table["wf_um"]),
        "ft_ghz": twoport.ft(frequency, y, F0_HZ) / 1e9,
        "fmax_ghz": twoport.fmax(frequency, y, F0_HZ) / 1e9,
        "fmax_mag_ghz": by_gain,
        "ft_hand_ghz": abs(figures["gm"]) / (2 * math.pi * abs(figures["cgg"])) / 1e9,
    }


def device_configurations():
    return [(device, corner, vds) for device in DEVICES for corner in CORNERS for vds in VDS]


def sweep_devices(table, jobs, log=None):
    """Every two-port point; returns the rows of twoport.csv and ivpoints of dvmin.csv."""
    log = log or say
    curves = {}
    with ThreadPoolExecutor(jobs) as pool:
        futures = {key: pool.submit(iv_curve, *key, table, RUNS / "iv" / "-".join(map(str, key)))
                   for key in device_configurations()}
        for key, future in futures.items():
            curves[key] = future.result()
    log(f"study: {len(curves)} I-V sweeps done")

    tasks, rows = [], []
    for (device, corner, vds), (gate, density) in curves.items():
        for variant in VARIANTS:
            for j in J_SWEEP:
                vgs = gate_voltage(gate, density, j)
                row = {"device": device, "corner": corner, "vds_v": vds, "variant": variant, "j_ma_per_um": j,
                       "vgs_v": vgs}
                rows.append(row)
                if vgs is not None:
                    run_dir = RUNS / "twoport" / f"{device}-{corner}-{vds}-{variant}-{j}"
                    tasks.append((row, (device, corner, vds, variant, vgs, table, run_dir)))

    with ThreadPoolExecutor(jobs) as pool:
        futures = [(row, pool.submit(twoport_point, *args)) for row, args in tasks]
        for done, (row, future) in enumerate(futures, start=1):
            row.update(future.result())
            if abs(row["j_measured"] / row["j_ma_per_um"] - 1) > 0.01:
                raise StudyError(f"{row['device']} {row['corner']} at {row['j_ma_per_um']} mA/um runs at "
                                 f"{row['j_measured']:.4g} mA/um")
            if done % 40 == 0 or done == len(futures):
                log(f"study: two-port point {done} of {len(futures)}")

    swing_rows = []
    for corner in CORNERS:
        gate, density = curves[("nmos", corner, 0.3)]
        for j in J_SWEEP:
            swing_rows.append({"corner": corner, "j_ma_per_um": j, "dv_min_v": minimum_swing(gate, density, j)})
    return rows, swing_rows, len(curves) + len(tasks)


def peaks(rows):
    """Peak-fT and peak-fMAX densities of every device, corner, V_DS and variant."""
    found = []
    for device, corner, vds in device_configurations():
        for variant in VARIANTS:
            points = [row for row in rows if (row["device"], row["corner"], row["vds_v"], row["variant"]) ==
                      (device, corner, vds, variant) and row.get("ft_ghz") is not None]
            points.sort(key=lambda row: row["j_ma_per_um"])
            densities = [row["j_ma_per_um"] for row in points]
            for figure in ("ft_ghz", "fmax_ghz"):
                try:
                    j, value = twoport.peak(densities, [row[figure] for row in points])
                except twoport.TwoPortError as error:
                    raise StudyError(f"{device} {corner} {vds} V {variant} {figure}: {error}") from None
                found.append({"device": device, "corner": corner, "vds_v": vds, "variant": variant,
                              "figure": figure.removesuffix("_ghz"), "j_peak_ma_per_um": j, "peak_ghz": value})
    return found


# Buffer chains

BUFFER_CELL = "CML_BUF_1"
# The study ran before the operating point was fixed, on the buffer with pMOS
# loads alone and at the swing of that time, and its CSV files record those
STUDIED_BUFFER = sim.ROOT / "study" / "CML_BUF_1_device_study.spice"
STUDIED_DV = 0.40
TOPOLOGIES = ("level", "plain")
WARMUP_BITS = 16
PATTERN_BITS = 127
SEARCH_LOW_GBPS = 0.1
SEARCH_HIGH_GBPS = 40.0
SEARCH_STEPS = 9
CHAIN_LOAD_F = 2e-15

# The kit buffer's eye must stay open by this share of VDD
KIT_OPENING = 0.5
KIT_BUFFER = "sg13g2_buf_1"

# Bias replicas must sit this close to VDD - dV
BIAS_SETTLE_V = 0.005


def _line(device, nodes, m):
    params = " ".join(f"{key}={value}" for key, value in device["texts"].items() if key != "m")
    return f"{device['name']} {' '.join(nodes)} {device['model']} {params} m={m}"


def buffer_devices(table, path=None):
    """Devices of the cell netlist, each with its finger count per tail finger."""
    path = Path(path or STUDIED_BUFFER)
    try:
        ports, devices = sim.read_subckt(path, BUFFER_CELL)
    except sim.SimError as error:
        raise StudyError(str(error)) from None
    if ports != ["A", "A_N", "Y", "Y_N", "VBN", "VBP", "VDD", "VSS"]:
        raise StudyError(f"{path}: ports {' '.join(ports)} are not the buffer's")
    cell_nf = table["nf"].get(BUFFER_CELL)
    if not cell_nf:
        raise StudyError(f"the sizing table gives no nf for {BUFFER_CELL}")
    for device in devices:
        if device["params"].get("m", 1) % cell_nf:
            raise StudyError(f"{path}: {device['name']} has m={device['params'].get('m')}, no multiple of nf={cell_nf}")
        device["per_finger"] = int(device["params"].get("m", 1) // cell_nf)
    return devices


def roles(devices):
    """Tail, level device, pair devices and loads of the buffer, by their gates."""
    found = {"tail": [], "level": [], "pair": [], "load": []}
    for device in devices:
        gate = device["nodes"][1]
        kind = {"VBN": "tail", "VDD": "level", "A": "pair", "A_N": "pair", "VBP": "load"}.get(gate)
        if kind is None:
            raise StudyError(f"{device['name']}: no role for a device with its gate on {gate}")
        found[kind].append(device)
    if not (len(found["tail"]) == 1 and len(found["level"]) <= 1 and len(found["pair"]) == 2 and len(found["load"]) == 2):
        raise StudyError("the buffer is not one tail, at most one level device, a pair and two loads")
    return found


def study_buffer(table, fingers, topology, path=None):
    """Subcircuits of the study: the buffer at a finger count, and its one-finger bias replicas.

    STUDY_BUF is the cell netlist with every device scaled to the finger
    count, a 0 V source in each pair branch to read its current, and, for
    the plain topology, no level device. STUDY_STACK is one finger of the
    tail, the level device and a pair device with its gate at VDD.
    STUDY_HALF adds one load above it.
    """
    if topology not in TOPOLOGIES:
        raise StudyError(f"no topology {topology!r}")
    if fingers < 1:
        raise StudyError(f"a buffer needs at least one finger, not {fingers}")
    found = roles(buffer_devices(table, path))
    tail, pair, loads = found["tail"][0], found["pair"], found["load"]
    level = found["level"][0] if found["level"] else None
    if topology == "level" and level is None:
        raise StudyError("the buffer has no level device")
    common = pair[0]["nodes"][2]
    tail_node = tail["nodes"][0]

    # Join the pair's common node to the tail where the level device goes
    def node(name):
        return tail_node if topology == "plain" and name == common else name

    lines = ["* Written by swingport/study.py from cells/CML_BUF_1.spice; do not edit.",
             ".subckt STUDY_BUF A A_N Y Y_N VBN VBP VDD VSS"]
    lines.append(_line(tail, tail["nodes"], tail["per_finger"] * fingers))
    if topology == "level":
        lines.append(_line(level, level["nodes"], level["per_finger"] * fingers))
    for device in pair:
        drain, gate, source, bulk = device["nodes"]
        sense = f"sense_{gate.lower()}"
        lines.append(_line(device, [sense, gate, node(source), bulk], device["per_finger"] * fingers))
        lines.append(f"VSENSE_{gate} {drain} {sense} 0")
    for device in loads:
        lines.append(_line(device, device["nodes"], device["per_finger"] * fingers))
    lines.append(".ends STUDY_BUF")

    # Replicas, one finger each
    on = next(device for device in pair if device["nodes"][1] == "A")
    stack = [".subckt STUDY_STACK top VBN VDD VSS", _line(tail, tail["nodes"], 1)]
    if topology == "level":
        stack.append(_line(level, level["nodes"], 1))
    stack.append(_line(on, ["top", "VDD", node(on["nodes"][2]), on["nodes"][3]], 1))
    stack.append(".ends STUDY_STACK")
    load = loads[0]
    half = [".subckt STUDY_HALF top VBP VBN VDD VSS",
            _line(load, ["top" if name in ("Y", "Y_N") else name for name in load["nodes"]], 1),
            "XSTACK top VBN VDD VSS STUDY_STACK",
            ".ends STUDY_HALF"]
    return "\n".join(lines + stack + half) + "\n"


def output_levels(config=CONFIG):
    """Lowest level of an output 1 that signoff/cml.toml accepts, as a drop below VDD."""
    try:
        with Path(config).open("rb") as handle:
            table = tomllib.load(handle)
    except OSError as error:
        raise StudyError(f"cannot read {config}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"{config}: {error}") from None
    try:
        text = table["library"]["levels"]["Y"][1]
    except (KeyError, IndexError, TypeError):
        raise StudyError(f"{config}: [library] levels gives no high level for Y") from None
    words = text.replace("-", " - ").split()
    if len(words) != 3 or words[0] != "vdd" or words[1] != "-":
        raise StudyError(f"{config}: cannot read the level {text!r} as 'vdd - X'")
    try:
        drop = float(words[2])
    except ValueError:
        raise StudyError(f"{config}: cannot read the level {text!r} as 'vdd - X'") from None
    if not 0 <= drop < 0.5:
        raise StudyError(f"{config}: an output 1 at {text!r} is no CML high level")
    return drop


def source_text(bits, bit_time, low, high, true_node, complement_node=None):
    rise = min(0.25 * bit_time, 40e-12)
    points = eye.pwl(bits, bit_time, rise, low, high)
    lines = []
    for name, node, values in (("VA", true_node, points),
                               ("VAN", complement_node, [(t, high + low - v) for t, v in points])):
        if node is None:
            continue
        body = " ".join(f"{t:.6e} {v:.6f}" for t, v in values)
        lines.append(f"{name} {node} 0 PWL({body})")
    return "* Written by swingport/study.py; do not edit.\n" + "\n".join(lines) + "\n"


def pattern(kind):
    """Bits sent: a lead-in, the judged PRBS7 period and enough after it for the chain's latency."""
    length = WARMUP_BITS + PATTERN_BITS + eye.LATENCY_BITS + 1
    if kind == "clock":
        return eye.clock(length)
    if kind != "prbs7":
        raise StudyError(f"no pattern {kind!r}")
    base = eye.prbs7(PATTERN_BITS)
    return base[-WARMUP_BITS:] + base + base[:eye.LATENCY_BITS + 1]


def read_waveform(path, name, scale="time"):
    """A scale and one real vector from an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise StudyError(f"cannot read {path}: {error.strerror}") from None
    if not lines or lines[0].split() != [scale, name]:
        raise StudyError(f"{path}: not a sweep of {name} over {scale}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError:
            raise StudyError(f"{path}:{number}: unparsed line {line.strip()!r}") from None
        if len(rows[-1]) != 2:
            raise StudyError(f"{path}:{number}: expected two columns")
    if len(rows) < 10:
        raise StudyError(f"{path}: only {len(rows)} points")
    time_points, values = np.array(rows).T
    return time_points, values


def check_bias(figures, where):
    for name in ("ntop_error", "ptop_error"):
        if abs(figures[name]) > BIAS_SETTLE_V:
            return f"{where}: the ideal bias cannot hold its replica ({name} {figures[name] * 1e3:.1f} mV)"
    return None


def chain_eye(point, rate_gbps, run_dir, kind="prbs7"):
    """Eye opening at the fourth stage and the fourth stage's tail current, at one bit rate."""
    corner = sim.load_corner(point["corner"])
    bit_time = 1e-9 / rate_gbps
    bits = pattern(kind)
    files = {"study_buffer.spice": point["buffer_text"],
             "study_source.spice": source_text(bits, bit_time, corner.vdd - point["dv"], corner.vdd, "a", "a_n")}
    params = {"vbn": point["vbn"], "vbp": point["vbp"], "cload": CHAIN_LOAD_F,
              "ctrue": point["ctrue"], "ccomp": point["ccomp"], "bit": bit_time,
              "tstart": (WARMUP_BITS - 1) * bit_time, "tstop": (len(bits) - 0.5) * bit_time}
    figures = run_deck(sim.BENCHES / "study_chain.cir", point["corner"], run_dir, params,
                       expected=["itail4"], extra_files=files)
    time_points, values = read_waveform(Path(run_dir) / "eye.txt", "diff4")
    opening, _ = eye.opening(time_points, values, bits, bit_time, WARMUP_BITS, PATTERN_BITS)
    return opening / 2, figures["itail4"]


def kit_eye(corner_name, rate_gbps, run_dir, kind="prbs7"):
    corner = sim.load_corner(corner_name)
    bit_time = 1e-9 / rate_gbps
    bits = pattern(kind)
    files = {"study_source.spice": source_text(bits, bit_time, 0.0, corner.vdd, "a")}
    params = {"cload": CHAIN_LOAD_F, "bit": bit_time,
              "tstart": (WARMUP_BITS - 1) * bit_time, "tstop": (len(bits) - 0.5) * bit_time,
              "mstart": WARMUP_BITS * bit_time, "mstop": (WARMUP_BITS + PATTERN_BITS) * bit_time}
    figures = run_deck(sim.BENCHES / "study_kit_chain.cir", corner_name, run_dir, params,
                       expected=["isupply4"], extra_files=files)
    time_points, values = read_waveform(Path(run_dir) / "eye.txt", "out4")
    opening, _ = eye.opening(time_points, values, bits, bit_time, WARMUP_BITS, PATTERN_BITS)
    return opening, figures["isupply4"]


def search(judge, run_root):
    """Highest passing rate and the figures of that run; judge(rate, run_dir) gives (passes, figures)."""
    seen = {}

    def passes(rate):
        verdict, figures = judge(rate, Path(run_root) / f"{rate:.6g}")
        seen[rate] = figures
        return verdict

    rate, trials = eye.search_rate(passes, SEARCH_LOW_GBPS, SEARCH_HIGH_GBPS, SEARCH_STEPS)
    return rate, (seen[rate] if rate is not None else None), len(trials)


STEER_FIGURES = ["steering", "i_dut", "i_top", "i_foot", "high_in", "low_in", "swing", "tail_vds", "tail_vdsat",
                 "tail_margin", "vbn", "vbp", "ntop_error", "ptop_error"]


def operating_point(point, run_dir):
    """Ideal bias, steering behind a real stage and J over the common-mode range, at one chain point."""
    params = {"dv": point["dv"], "j": point["j"], "wf": point["wf"], "drop": point["drop"]}
    figures = run_deck(sim.BENCHES / "study_steer.cir", point["corner"], run_dir, params, expected=STEER_FIGURES,
                       extra_files={"study_buffer.spice": point["buffer_text"]})
    width = point["fingers"] * point["wf"]
    for name in ("dut", "top", "foot"):
        figures[f"j_{name}"] = figures[f"i_{name}"] * 1e3 / width
    figures["bias_problem"] = check_bias(figures, run_dir)
    return figures


# Wiring of the drawn buffer

EXTRACTED = sim.ROOT / "build" / "extracted" / f"{BUFFER_CELL}.spice"
PIN_FIGURES = ["c_a", "c_a_n", "c_y", "c_y_n"]

# Pins are measured at the operating point at which the buffers were drawn
# and extracted, so that the wiring figures do not move with the sizing table.
WIRING_J = 0.05
WIRING_DV = 0.40



def pin_capacitance(netlist, table, run_dir):
    """Differential-mode capacitance of each pin of one CML_BUF_1 netlist at tt, in fF."""
    try:
        cell_text = Path(netlist).read_text()
    except OSError as error:
        raise StudyError(f"cannot read {netlist}: {error.strerror}") from None
    files = {"study_buffer.spice": study_buffer(table, 1, "level"), "study_cell.spice": cell_text}
    params = {"dv": WIRING_DV, "j": WIRING_J, "wf": table["wf_um"]}
    figures = run_deck(sim.BENCHES / "study_wiring.cir", "tt", run_dir, params, expected=PIN_FIGURES,
                       extra_files=files)
    return {name: figures[name] * 1e15 for name in PIN_FIGURES}


def wiring(table, run_root=RUNS / "wiring", extracted=EXTRACTED):
    """Extracted less schematic capacitance of each pin, per tail finger of CML_BUF_1."""
    schematic = pin_capacitance(sim.CELLS / f"{BUFFER_CELL}.spice", table, Path(run_root) / "schematic")
    drawn = pin_capacitance(extracted, table, Path(run_root) / "extracted")
    fingers = table["nf"][BUFFER_CELL]
    rows = []
    for name in PIN_FIGURES:
        pin = name.removeprefix("c_").upper()
        rows.append({"pin": pin, "schematic_ff": schematic[name], "extracted_ff": drawn[name],
                     "wiring_ff_per_finger": (drawn[name] - schematic[name]) / fingers})
    return rows


# Chain sweep

CHAIN_J = (0.01, 0.015, 0.02, 0.03, 0.04, 0.05, 0.06, 0.08, 0.1, 0.125, 0.15, 0.2, 0.25, 0.35)
CHAIN_FINGERS = (1, 2, 4)
WIRING = ("schematic", "drawn")
STEERING_MIN = 0.97


def chain_point(corner, topology, fingers, wiring_kind, j, table, wiring_rows, swing_rows, drop, kind="prbs7",
                swing=None):
    """One point of the energy curve: its bias, feasibility and highest rate for a pattern."""
    per_finger = {row["pin"]: row["wiring_ff_per_finger"] for row in wiring_rows}
    scale = fingers * 1e-15 if wiring_kind == "drawn" else 0.0
    swing = swing or STUDIED_DV
    point = {"corner": corner, "topology": topology, "fingers": fingers, "wiring": wiring_kind, "j": j,
             "dv": swing, "wf": table["wf_um"], "drop": drop,
             "ctrue": scale * (per_finger["Y"] + per_finger["A"]),
             "ccomp": scale * (per_finger["Y_N"] + per_finger["A_N"]),
             "buffer_text": study_buffer(table, fingers, topology)}
    name = f"{corner}-{topology}-{fingers}-{wiring_kind}-{j}-{swing}-{kind}"
    row = {"corner": corner, "topology": topology, "fingers": fingers, "wiring": wiring_kind, "j_ma_per_um": j,
           "dv_v": swing}

    # Bias and feasibility
    figures = operating_point(point, RUNS / "chain" / name / "op")
    minima = [item["dv_min_v"] for item in swing_rows if item["corner"] == corner and item["j_ma_per_um"] == j]
    if len(minima) != 1:
        raise StudyError(f"dV_MIN at {corner} is given {len(minima)} times for {j} mA/um, not once")
    minimum = minima[0]
    deviation = max(abs(figures[f"j_{key}"] / j - 1) * 100 for key in ("dut", "top", "foot"))
    row.update({"dv_min_v": minimum, "steering": figures["steering"], "j_deviation_pct": deviation,
                "tail_vds_v": figures["tail_vds"], "tail_vdsat_v": figures["tail_vdsat"],
                "tail_margin_v": figures["tail_margin"], "vbn_v": figures["vbn"], "vbp_v": figures["vbp"],
                "swing_v": figures["swing"]})
    reasons = []
    if figures["bias_problem"]:
        reasons.append("bias cannot hold its replica")
    if figures["steering"] < STEERING_MIN:
        reasons.append(f"steers {figures['steering'] * 100:.1f}%")
    if deviation > table["j_tolerance_pct"]:
        reasons.append(f"J off by {deviation:.1f}%")
    if minimum is None or minimum >= swing:
        reasons.append("dV_MIN not below dV")
    row["reasons"] = "; ".join(reasons)
    row["runs"] = 1
    if figures["bias_problem"] or minimum is None or minimum >= swing:
        return row

    # Highest rate whose eye keeps dV_MIN
    point.update(vbn=figures["vbn"], vbp=figures["vbp"])

    def judge(rate, run_dir):
        opening, current = chain_eye(point, rate, run_dir, kind)
        return opening >= minimum, {"eye_v": opening, "itail_ua": current * 1e6}

    rate, found, count = search(judge, RUNS / "chain" / name)
    row["runs"] += count
    if rate is not None:
        vdd = sim.load_corner(corner).vdd
        row.update({"rate_gbps": rate, "eye_v": found["eye_v"], "itail_ua": found["itail_ua"],
                    "energy_fj": vdd * found["itail_ua"] * 1e-6 / (rate * 1e9) * 1e15})
    return row


def kit_point(corner, kind="prbs7", run_root=None):
    vdd = sim.load_corner(corner).vdd

    def judge(rate, run_dir):
        opening, current = kit_eye(corner, rate, run_dir, kind)
        return opening >= KIT_OPENING * vdd, {"eye_v": opening, "isupply_ua": current * 1e6}

    rate, found, count = search(judge, run_root or RUNS / "kit" / f"{corner}-{kind}")
    row = {"cell": KIT_BUFFER, "corner": corner, "pattern": kind, "runs": count}
    if rate is None:
        raise StudyError(f"{KIT_BUFFER} has no open eye at {SEARCH_LOW_GBPS} Gb/s at {corner}")
    row.update({"rate_gbps": rate, "eye_v": found["eye_v"], "isupply_ua": found["isupply_ua"],
                "energy_fj": vdd * found["isupply_ua"] * 1e-6 / (rate * 1e9) * 1e15})
    return row


def sweep_chains(table, wiring_rows, swing_rows, jobs, log=None):
    log = log or say
    drop = output_levels()
    keys = [(corner, topology, fingers, wiring_kind, j) for corner in CORNERS for topology in TOPOLOGIES
            for fingers in CHAIN_FINGERS for wiring_kind in WIRING for j in CHAIN_J]
    with ThreadPoolExecutor(jobs) as pool:
        kit = [pool.submit(kit_point, corner) for corner in CORNERS]
        futures = [pool.submit(chain_point, *key, table, wiring_rows, swing_rows, drop) for key in keys]
        rows = collect(futures, keys, "chain point", log)
        kit_rows = collect(kit, CORNERS, "kit chain", log)
    return rows, kit_rows


def collect(futures, keys, what, log):
    """Rows of finished points in submission order; a point that failed keeps its error and fails the study."""
    for done, _ in enumerate(as_completed(futures), start=1):
        if done % 12 == 0 or done == len(futures):
            log(f"study: {what} {done} of {len(futures)}")
    rows, errors = [], []
    for key, future in zip(keys, futures):
        try:
            rows.append(future.result())
        except (StudyError, sim.SimError, twoport.TwoPortError, eye.EyeError) as error:
            errors.append(f"{key}: {error}")
    if errors:
        raise StudyError(f"{len(errors)} {what}s failed, the first: {errors[0]}")
    return rows


# Swings beside the sizing table's, at two densities
SIDE_SWINGS = (0.3, 0.4, 0.5)
SIDE_J = (0.03, 0.05)
SIDE_FINGERS = 2


def sweep_swings(table, wiring_rows, swing_rows, jobs, log=None):
    log = log or say
    drop = output_levels()
    keys = [(corner, "level", SIDE_FINGERS, "drawn", j) for corner in CORNERS for j in SIDE_J]
    with ThreadPoolExecutor(jobs) as pool:
        futures = [pool.submit(chain_point, *key, table, wiring_rows, swing_rows, drop, swing=swing)
                   for key in keys for swing in SIDE_SWINGS]
        return collect(futures, [key + (swing,) for key in keys for swing in SIDE_SWINGS], "swing point", log)



# Choice of J

TARGET_SS_GBPS = 5.0
TARGET_TT_GBPS = 10.0


def _value(row, key):
    value = row.get(key)
    if value in (None, ""):
        return None
    return float(value)


def _same_point(row, other):
    return (row["topology"] == other["topology"] and int(row["fingers"]) == int(other["fingers"])
            and abs(_value(row, "j_ma_per_um") - _value(other, "j_ma_per_um")) < 1e-12)


def infeasible(rows, row):
    """Reasons why a point fails at ss (steering, J over the common-mode range, bias), or an empty string."""
    slow = [other for other in rows if other["corner"] == "ss" and _same_point(row, other)]
    if not slow:
        raise StudyError(f"no ss point for {row['topology']} Nf {row['fingers']} at {row['j_ma_per_um']} mA/um")
    return "; ".join(sorted({other["reasons"] for other in slow if other["reasons"]}))


def choose(rows, topology="level", wiring_kind="drawn"):
    """The feasible point of least energy per bit at 5 Gb/s at ss, or, where none reaches it, the fastest at ss."""
    slow_vdd = sim.load_corner("ss").vdd
    candidates = [row for row in rows if row["corner"] == "ss" and row["topology"] == topology
                  and row["wiring"] == wiring_kind and _value(row, "rate_gbps") and not infeasible(rows, row)]
    if not candidates:
        raise StudyError(f"no feasible {topology} {wiring_kind} point has an open eye at ss")
    reaching = [row for row in candidates if _value(row, "rate_gbps") >= TARGET_SS_GBPS]
    if reaching:
        best = min(reaching, key=lambda row: (_value(row, "itail_ua"), _value(row, "j_ma_per_um")))
        rule = f"least energy per bit at {TARGET_SS_GBPS:g} Gb/s at ss"
    else:
        best = max(candidates, key=lambda row: (_value(row, "rate_gbps"), -_value(row, "energy_fj")))
        rule = f"highest rate at ss, because no feasible point reaches {TARGET_SS_GBPS:g} Gb/s"
    typical = [row for row in rows if row["corner"] == "tt" and row["wiring"] == wiring_kind and _same_point(row, best)]
    if len(typical) != 1:
        raise StudyError("the chosen point has no single tt row")
    tt_row = typical[0]
    choice = {"j_ma_per_um": _value(best, "j_ma_per_um"), "fingers": int(best["fingers"]), "rule": rule,
              "ss_rate_gbps": _value(best, "rate_gbps"), "ss_energy_fj": _value(best, "energy_fj"),
              "ss_energy_at_target_fj": slow_vdd * _value(best, "itail_ua") * 1e-6 / (TARGET_SS_GBPS * 1e9) * 1e15,
              "tt_rate_gbps": _value(tt_row, "rate_gbps"), "tt_energy_fj": _value(tt_row, "energy_fj")}
    return choice

# Files

def write_csv(path, rows, columns, command="make study", generator="swingport/study.py", blanks=True):
    """Write a whole table under its generator line, through a temporary file so that a failed write leaves none.

    With blanks false, a row that lacks a figure is refused."""
    path = Path(path)
    if any(row is None for row in rows):
        raise StudyError(f"{path}: refusing to write a table with missing rows")
    if not blanks:
        for row in rows:
            missing = [key for key in columns if row.get(key) is None]
            if missing:
                raise StudyError(f"{path}: a row lacks {', '.join(missing)}")
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    with partial.open("w", newline="") as handle:
        handle.write(GENERATED.format(generator=generator, command=command) + "\n")
        writer = csv.DictWriter(handle, fieldnames=columns, extrasaction="ignore", lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: _format(row.get(key)) for key in columns})
    partial.replace(path)


def _format(value):
    if value is None:
        return ""
    if isinstance(value, float):
        return f"{value:.6g}"
    return value


def read_csv(path, generator="swingport/study.py", columns=None):
    """Rows of a CSV that generator wrote, with its generator line skipped; every field stays text."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise StudyError(f"cannot read {path}: {error.strerror}") from None
    if not lines or not lines[0].startswith(f"# Written by {generator} ("):
        raise StudyError(f"{path}: the first line does not name its generator {generator}")
    reader = csv.DictReader(lines[1:])
    if columns is not None and reader.fieldnames != list(columns):
        raise StudyError(f"{path}: columns {reader.fieldnames}, not {list(columns)}")
    rows = []
    for number, row in enumerate(reader, start=3):
        if None in row or any(value is None for value in row.values()):
            raise StudyError(f"{path}:{number}: the row has {len(row)} fields, not {len(reader.fieldnames)}")
        rows.append(row)
    if not rows:
        raise StudyError(f"{path}: no rows")
    return rows


COLUMNS = {
    "twoport": ["device", "corner", "vds_v", "variant", "j_ma_per_um", "vgs_v", "j_measured", "ft_ghz",
                "fmax_ghz", "fmax_mag_ghz", "ft_hand_ghz"],
    "peaks": ["device", "corner", "vds_v", "variant", "figure", "j_peak_ma_per_um", "peak_ghz"],
    "dv_min": ["corner", "j_ma_per_um", "dv_min_v"],
    "wiring": ["pin", "schematic_ff", "extracted_ff", "wiring_ff_per_finger"],
    "chain": ["corner", "topology", "fingers", "wiring", "j_ma_per_um", "dv_min_v", "steering", "j_deviation_pct",
              "tail_vds_v", "tail_vdsat_v", "tail_margin_v", "vbn_v", "vbp_v", "swing_v", "reasons", "rate_gbps", "eye_v",
              "itail_ua", "energy_fj", "runs"],
    "kit": ["cell", "corner", "pattern", "rate_gbps", "eye_v", "isupply_ua", "energy_fj", "runs"],
    "swings": ["corner", "j_ma_per_um", "dv_v", "dv_min_v", "steering", "j_deviation_pct", "tail_margin_v", "swing_v",
               "reasons", "rate_gbps", "eye_v", "itail_ua", "energy_fj", "runs"],
}


def committed_inputs(out):
    """dV_MIN and wiring rows from study CSVs, for a run that skips their parts."""
    swing_rows = [{"corner": row["corner"], "j_ma_per_um": float(row["j_ma_per_um"]),
                   "dv_min_v": float(row["dv_min_v"]) if row["dv_min_v"] else None}
                  for row in read_csv(out / "dv_min.csv")]
    wiring_rows = [{"pin": row["pin"], "wiring_ff_per_finger": float(row["wiring_ff_per_finger"])}
                   for row in read_csv(out / "wiring.csv")]
    return swing_rows, wiring_rows


PARTS = ("devices", "wiring", "chains", "swings")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the device study and write study/*.csv")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="ngspice runs at once")
    parser.add_argument("--out", default=str(STUDY))
    parser.add_argument("--parts", nargs="+", choices=PARTS, default=list(PARTS),
                        help="parts to run; the others are read from the CSVs in --out")
    args = parser.parse_args(argv)
    out = Path(args.out)
    started = time.time()
    runs = 0
    try:
        table = sizing()
        say(f"study: devices at Wf {table['wf_um']} um, L {table['l_um']} um, {args.jobs} runs at once")
        if "devices" in args.parts:
            rows, swing_rows, device_runs = sweep_devices(table, args.jobs)
            runs += device_runs
            write_csv(out / "twoport.csv", rows, COLUMNS["twoport"])
            write_csv(out / "peaks.csv", peaks(rows), COLUMNS["peaks"])
            write_csv(out / "dv_min.csv", swing_rows, COLUMNS["dv_min"])
        if "wiring" in args.parts:
            say(f"study: wiring of {BUFFER_CELL} from {EXTRACTED.relative_to(sim.ROOT)}")
            write_csv(out / "wiring.csv", wiring(table), COLUMNS["wiring"])
            runs += 2
        swing_rows, wiring_rows = committed_inputs(out)
        if "chains" in args.parts:
            chain_rows, kit_rows = sweep_chains(table, wiring_rows, swing_rows, args.jobs)
            runs += sum(row["runs"] for row in chain_rows + kit_rows)
            write_csv(out / "chain.csv", chain_rows, COLUMNS["chain"])
            write_csv(out / "kit.csv", kit_rows, COLUMNS["kit"])
        if "swings" in args.parts:
            side_rows = sweep_swings(table, wiring_rows, swing_rows, args.jobs)
            runs += sum(row["runs"] for row in side_rows)
            write_csv(out / "swings.csv", side_rows, COLUMNS["swings"])
    except (StudyError, sim.SimError, twoport.TwoPortError, eye.EyeError) as error:
        say(f"study: error: {error}")
        return 1
    say(f"study: {runs} ngspice runs in {time.time() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
