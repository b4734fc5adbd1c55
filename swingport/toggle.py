# Buffer chain toggle bench
import argparse
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from swingport import eye, sim, spice
from swingport.study import StudyError, read_waveform

TEMPLATES = {"cml": sim.BENCHES / "chain_toggle_cml.cir", "kit": sim.BENCHES / "chain_toggle_kit.cir"}
KIT_CELLS = Path(sim.KIT) / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
KIT_BUFFER = "sg13g2_buf_1"
PORTS = {
    "CML_BUF_1": ["A", "A_N", "Y", "Y_N", "VBN", "VBP", "VDD", "VSS"],
    "CML_BIAS": ["IREF", "VBN", "VBP", "VDD", "VSS"],
    KIT_BUFFER: ["X", "A", "VDD", "VSS"],
}
NAMES = {"cml": "chain", "kit": "kit"}

# Load of every output besides the next stage
LOAD_F = 2e-15

# Clock at the input of stage 1
EDGE_S = 20e-12
EDGE_SHARE = 0.125

# Pass rule and search
LOW_RATE_GHZ = 0.1
KEEP = 0.8
SEARCH_LOW_GHZ = 0.2
SEARCH_HIGH_GHZ = {"cml": 12.8, "kit": 25.6}
SEARCH_STEPS = 8

# Measuring window
SKIP_CYCLES = 1
MEASURED_CYCLES = 2
POINTS_PER_CYCLE = 50
MIN_POINTS_PER_CYCLE = 10

# Largest time step. The kit buffer's output kicks about 70 mV past each rail
# within 10 ps of an edge, and a coarser step misses part of the kick at low
# rates.
RESOLUTION_S = {"cml": 10e-12, "kit": 5e-12}

# The chain's switching pulls VBN and VBP away from their static values, and
# the loops of CML_BIAS take about 8 ns to pull them back, so every CML run
# skips at least this long before it measures.
SETTLE_S = {"cml": 8e-9, "kit": 2e-9}

# Peak-to-peak of the measured cycles must agree within this share, or
# within the floor for an output that has all but stopped
SETTLED_SHARE = 0.01
SETTLED_FLOOR_V = 0.005


class ToggleError(Exception):
    pass


def say(text):
    print(f"toggle: {text}", file=sys.stderr, flush=True)


# Swing and search

def cycle_swings(time_points, values, period, start, cycles):
    """Peak-to-peak of each whole period from start on."""
    # Check the waveform and the window
    time_points = np.asarray(time_points, dtype=float)
    values = np.asarray(values, dtype=float)
    if period <= 0 or cycles < 1:
        raise ToggleError("a swing needs a positive period and at least one cycle")
    if len(time_points) != len(values) or len(time_points) < 2:
        raise ToggleError("the waveform needs as many times as values, and at least two")
    if not (np.all(np.isfinite(time_points)) and np.all(np.isfinite(values))):
        raise ToggleError("the waveform holds values that are not finite")
    if np.any(np.diff(time_points) < 0):
        raise ToggleError("the waveform's times do not rise")
    stop = start + cycles * period
    slack = 1e-3 * period
    if time_points[0] > start + slack or time_points[-1] < stop - slack:
        raise ToggleError(f"the waveform from {time_points[0]:g} s to {time_points[-1]:g} s does not cover "
                          f"{start:g} s to {stop:g} s")
    # Measure each cycle on its own
    swings = []
    for index in range(cycles):
        inside = (time_points >= start + index * period) & (time_points <= start + (index + 1) * period)
        if np.count_nonzero(inside) < MIN_POINTS_PER_CYCLE:
            raise ToggleError(f"cycle {index + 1} holds {np.count_nonzero(inside)} points, fewer than "
                              f"{MIN_POINTS_PER_CYCLE}")
        swings.append(float(values[inside].max() - values[inside].min()))
    return swings


def settled_swing(time_points, values, period, start, cycles, differential):
    """Least peak-to-peak over the measured cycles, halved for a differential output."""
    swings = cycle_swings(time_points, values, period, start, cycles)
    if max(swings) - min(swings) > max(SETTLED_SHARE * max(swings), SETTLED_FLOOR_V):
        raise ToggleError(f"the output has not settled: its peak-to-peak runs from {min(swings):.4g} V to "
                          f"{max(swings):.4g} V over {cycles} cycles")
    least = min(swings)
    return least / 2 if differential else least


def passes(swing, reference, keep=KEEP):
    if not reference > 0:
        raise ToggleError(f"the low-rate swing is {reference:g} V, so no share of it can be judged")
    return swing >= keep * reference


@dataclass
class Search:
    outcome: str
    rate: float = None
    failing: float = None
    trials: list = field(default_factory=list)


def search(judge, low, high, steps):
    """Highest rate that judge(rate) passes, by bisection in log rate over a fixed number of steps.

    The outcome is "found", or "below" where the low bound already fails, or
    "above" where the high bound still passes. rate is the highest passing
    rate tried and failing the lowest failing rate tried above it.
    """
    trials = []

    def recorded(rate):
        verdict = bool(judge(rate))
        trials.append((rate, verdict))
        return verdict

    try:
        rate, _ = eye.search_rate(recorded, low, high, steps)
    except eye.EyeError as error:
        if (high, True) in trials:
            return Search("above", rate=high, trials=trials)
        raise ToggleError(str(error)) from None
    if rate is None:
        return Search("below", failing=low, trials=trials)
    failing = min(trial for trial, verdict in trials if not verdict and trial > rate)
    return Search("found", rate=rate, failing=failing, trials=trials)


# Decks

def subckt_ports(path):
    """Ports of every .subckt in a netlist, by name."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ToggleError(f"cannot read netlist {path}: {error.strerror}") from None
    try:
        lines = spice.logical_lines(text)
    except ValueError as error:
        raise ToggleError(f"{path}: {error}") from None
    found = {}
    for _, line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1:
            found[words[1]] = [word for word in words[2:] if "=" not in word]
    return found


def check_cells(path, names):
    found = subckt_ports(path)
    for name in names:
        if name not in found:
            raise ToggleError(f"{path} defines no .subckt {name}")
        if found[name] != PORTS[name]:
            raise ToggleError(f"{path}: {name} has the ports {' '.join(found[name])}, not {' '.join(PORTS[name])}")


def kit_cells():
    try:
        path = sim.kit_root() / KIT_CELLS
    except sim.SimError as error:
        raise ToggleError(str(error)) from None
    check_cells(path, [KIT_BUFFER])
    return path


def standalone_header(corner):
    """Model, temperature and supply lines of a corner, written as signoff writes them for a command."""
    models = Path(sim.kit_root()) / sim.KIT / "libs.tech" / "ngspice" / "models"
    process = corner.mos.removeprefix("mos_")
    end = "_mismatch" if corner.seed else ""
    diode = process if process in ("ss", "ff") else "tt"
    lines = [f"* {corner.name}",
             f".lib {models}/cornerMOSlv.lib {corner.mos}{end}",
             f".lib {models}/cornerMOShv.lib {corner.mos}{end}",
             f".lib {models}/cornerRES.lib {corner.res}{end}",
             f".lib {models}/cornerCAP.lib {corner.cap}{end}",
             f".lib {models}/cornerHBT.lib hbt_typ{end}",
             f".lib {models}/cornerDIO.lib dio_{diode}",
             f".include {models}/sg13g2_bondpad.lib",
             f".option seed={corner.seed or 1}",
             f".temp {corner.temp:g}",
             f".param vdd={corner.vdd:g}"]
    return "\n".join(lines) + "\n"


def timing(kind, rate_ghz):
    """Deck parameters of one run (period, input edge, largest time step, saved span) and the measured start."""
    period = 1e-9 / rate_ghz
    step = min(period / POINTS_PER_CYCLE, RESOLUTION_S[kind])
    start = max(SKIP_CYCLES, math.ceil(SETTLE_S[kind] / period - 1e-9)) * period
    stop = start + MEASURED_CYCLES * period

    # Save a few steps either side, because ngspice's first saved point can lie just after tstart
    params = {"period": period, "edge": min(EDGE_S, EDGE_SHARE * period), "tstep": step,
              "tstart": start - 3 * step, "tstop": stop + 3 * step}
    return params, start


def deck_text(template, includes, params):
    try:
        lines = Path(template).read_text().splitlines()
    except OSError as error:
        raise ToggleError(f"cannot read {template}: {error.strerror}") from None
    if not lines or lines[0].startswith("."):
        raise ToggleError(f"{template}: the first line must be the deck's title")
    body = lines[1:]
    if body and body[-1].strip().lower() == ".end":
        body = body[:-1]
    head = [f'.include "{Path(path).resolve()}"' for path in includes]
    tail = [f".param {key}={value:.9g}" for key, value in params.items()] + [".end"]
    return "\n".join(lines[:1] + head + body + tail) + "\n"


@dataclass
class Setup:
    header: Path
    netlist: Path
    out: Path
    iref: float
    dv: float
    kit: Path = None


def chain_swing(kind, rate_ghz, setup, run_dir):
    """Settled swing of stage 5 at one toggle rate, in V."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    window, _ = timing(kind, rate_ghz)
    params = {"cload": LOAD_F, **window}
    if kind == "cml":
        includes = [setup.header, setup.netlist]
        params.update(iref=setup.iref, dv=setup.dv)
    else:
        includes = [setup.header, setup.kit]

    # Give ngspice the kit's start-up file unless signoff has set one
    if not os.environ.get("SPICE_USERINIT_DIR"):
        sim.write_spiceinit(run_dir)

    # Write the deck and run it
    deck = run_dir / TEMPLATES[kind].name
    deck.write_text(deck_text(TEMPLATES[kind], includes, params))
    wave = run_dir / "wave.txt"
    wave.unlink(missing_ok=True)
    output = sim.run(deck)
    sim.parse(output, ["vbn_start", "vbp_start"] if kind == "cml" else ["vsupply"], where=str(deck))
    return wave_swing(wave, kind, rate_ghz)


def wave_swing(path, kind, rate_ghz):
    """Settled swing of stage 5 from the waveform that a run at this rate wrote."""
    window, start = timing(kind, rate_ghz)
    time_points, values = read_waveform(path, "out")
    return settled_swing(time_points, values, window["period"], start, MEASURED_CYCLES, differential=kind == "cml")


def measure(kind, setup):
    """Low-rate swing, search and swing at the found rate of one chain."""
    root = setup.out / kind
    runs = 0

    def swing_at(rate):
        nonlocal runs
        runs += 1
        return chain_swing(kind, rate, setup, root / f"{rate:.6g}ghz")

    # Measure the low-rate swing, then search against it
    reference = swing_at(LOW_RATE_GHZ)
    say(f"{NAMES[kind]} swing at {LOW_RATE_GHZ:g} GHz: {reference * 1e3:.1f} mV")
    swings = {}

    def judge(rate):
        swings[rate] = swing_at(rate)
        verdict = passes(swings[rate], reference)
        say(f"{NAMES[kind]} at {rate:.4g} GHz: {swings[rate] * 1e3:.1f} mV, "
            f"{swings[rate] / reference * 100:.1f}% ({'pass' if verdict else 'fail'})")
        return verdict

    found = search(judge, SEARCH_LOW_GHZ, SEARCH_HIGH_GHZ[kind], SEARCH_STEPS)
    return {"reference": reference, "search": found, "swing": swings.get(found.rate), "runs": runs}


# Command

def figures(results):
    lines, problems = [], []
    for kind, result in results.items():
        name, found = NAMES[kind], result["search"]
        lines.append(f"{name}_swing_low_v = {result['reference']:.6g}")
        if found.outcome == "below":
            problems.append(f"the {name} chain keeps less than {KEEP:.0%} of its low-rate swing already at "
                            f"{found.failing:g} GHz, the low bound of the search")
            continue
        if found.outcome == "above":
            problems.append(f"the {name} chain keeps {KEEP:.0%} of its low-rate swing still at {found.rate:g} GHz, "
                            "the high bound of the search")
            continue
        lines.append(f"{name}_toggle_ghz = {found.rate:.6g}")
        lines.append(f"{name}_fail_ghz = {found.failing:.6g}")
        lines.append(f"{name}_swing_v = {result['swing']:.6g}")
        lines.append(f"{name}_swing_share = {result['swing'] / result['reference']:.6g}")
    if all(result["search"].outcome == "found" for result in results.values()) and {"cml", "kit"} <= results.keys():
        lines.append(f"toggle_ratio = {results['cml']['search'].rate / results['kit']['search'].rate:.6g}")
    lines.append(f"runs = {sum(result['runs'] for result in results.values())}")
    return lines, problems


def setup_from(args):
    # Read IREF and dV from the sizing table
    environment = os.environ
    table = sim.load_sizing()
    iref = sim.reference_current(table)

    # Find the run folder, the header and the cells
    out = args.out or environment.get("SIGNOFF_DIR")
    netlist = args.netlist or environment.get("SIGNOFF_NETLIST")
    if not out or not netlist:
        raise ToggleError("give --out and --netlist, or run under signoff (SIGNOFF_DIR, SIGNOFF_NETLIST)")
    netlist = Path(netlist)
    check_cells(netlist, ["CML_BUF_1", "CML_BIAS"])
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    if args.corner:
        header = out / "header.spice"
        header.write_text(standalone_header(sim.load_corner(args.corner)))
    elif environment.get("SIGNOFF_HEADER"):
        header = Path(environment["SIGNOFF_HEADER"])
    else:
        raise ToggleError("give --corner, or run under signoff (SIGNOFF_HEADER)")
    if not header.is_file():
        raise ToggleError(f"no header {header}")
    return Setup(header=header, netlist=netlist, out=out, iref=iref, dv=table["dv_v"], kit=kit_cells())


def main(argv=None):
    parser = argparse.ArgumentParser(description="Highest toggle rate of a CML_BUF_1 chain and of a "
                                                 "sg13g2_buf_1 chain at which stage 5 keeps 80% of its swing")
    parser.add_argument("--corner", help="write the header of this corner (default: $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", help="cell netlist (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--out", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--chains", nargs="+", choices=sorted(TEMPLATES), default=sorted(TEMPLATES))
    parser.add_argument("--jobs", type=int, choices=(1, 2), default=2, help="ngspice runs at once")
    args = parser.parse_args(argv)
    started = time.time()
    try:
        setup = setup_from(args)
        corner = args.corner or os.environ.get("SIGNOFF_CORNER", "the header's corner")
        say(f"{' and '.join(NAMES[kind] for kind in args.chains)} at {corner}, IREF {setup.iref * 1e6:.3g} uA, "
            f"in {setup.out}")
        # Search both chains side by side
        with ThreadPoolExecutor(args.jobs) as pool:
            futures = {kind: pool.submit(measure, kind, setup) for kind in args.chains}
            results = {kind: future.result() for kind, future in futures.items()}
    except (ToggleError, StudyError, sim.SimError) as error:
        say(f"failed: {error}")
        return 1
    lines, problems = figures(results)
    print("\n".join(lines), flush=True)
    say(f"{sum(result['runs'] for result in results.values())} ngspice runs in {time.time() - started:.0f} s")
    for problem in problems:
        say(f"failed: {problem}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
