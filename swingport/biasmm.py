# CML_BIAS mismatch and IREF source
import argparse
import concurrent.futures
import math
import sys
import time
from pathlib import Path

from swingport import opfig, sim, spice, study

RUN_ROOT = sim.ROOT / "build" / "biasmm"
CSV_PATH = sim.ROOT / "study" / "bias_mismatch.csv"
SOURCE_DECK = sim.BENCHES / "bias_iref.cir"
COMMAND = "python -m swingport.biasmm --jobs 2"
GENERATOR = "swingport/biasmm.py"

BIAS = "CML_BIAS"
BUFFER = "CML_BUF_1"
NOMINAL_BUFFER = f"{BUFFER}_NOMINAL"
CORNER = "tt"
SEEDS = tuple(range(1, 31))
SOURCE_CORNERS = ("tt", "ss", "ff")

# Sizes of the IREF copy and of the amplifiers' inputs and tails before they
# were sized for mismatch and for the IREF pin
BEFORE = {
    "XDU": "w=0.5u l=0.13u ng=1 m=2",
    "XDL": "w=0.5u l=0.13u ng=1 m=2",
    "XDT": "w=0.5u l=0.13u ng=1 m=2",
    "XCU": "w=0.5u l=0.13u ng=1 m=2",
    "XCL": "w=0.5u l=0.13u ng=1 m=2",
    "XCT": "w=0.5u l=0.13u ng=1 m=2",
    "XPA1": "w=0.5u l=1u ng=1 m=1",
    "XPA2": "w=0.5u l=1u ng=1 m=1",
    "XPA9": "w=0.5u l=0.5u ng=1 m=1",
    "XNA1": "w=0.5u l=1.5u ng=1 m=1",
    "XNA2": "w=0.5u l=1.5u ng=1 m=1",
    "XNA5": "w=0.5u l=0.5u ng=1 m=1",
}
SIZED = tuple(BEFORE)
SIZINGS = {"before": BEFORE, "after": {}}

# Each sizing runs with mismatch in every device ("all") and with mismatch
# only in the devices that the sizing sets ("sized"), the rest of CML_BIAS and
# both buffers being nominal
VARIANTS = (("before", "all"), ("after", "all"), ("before", "sized"), ("after", "sized"))

# Figures of one sample: name, unit and what it is
FIGURES = (
    ("dvref", "V", "VDD - VREF, the swing reference"),
    ("vbn", "V", "VBN"),
    ("vbp", "V", "VBP"),
    ("j", "mA/um", "J of CML_BUF_1, A high, with its own mismatch"),
    ("j_loop", "mA/um", "J of CML_BUF_1, A high, without mismatch of its own"),
    ("swing", "V", "swing of CML_BUF_1, A high, with its own mismatch"),
    ("swing_loop", "V", "swing of CML_BUF_1, A high, without mismatch of its own"),
    ("vpin", "V", "IREF pin"),
    ("delivered", "", "current of the pMOS IREF source at the pin over its set current"),
)
FIGURE_NAMES = tuple(name for name, _, _ in FIGURES)

# Targets of the sizing: sigma over mean of the 30 samples at tt
SIGMA_LIMITS_PCT = {("after", "all", "dvref"): 2.0, ("after", "sized", "j_loop"): 2.0}

# The pMOS source must deliver its set current within this share at every corner
DELIVERED_TOLERANCE_PCT = 2.0

SOURCE_EXPECTED = ["j_1", "j_0", "itail_1", "itail_0", "isupplied", "delivered", "vpin", "vsd",
                   "swing_1", "swing_0", "vbn", "vbp", "vref", "dvref", "vsupply"]
SOURCE_STATES = (("1", "A high"), ("0", "A low"))
# The deck's own J and share must agree with the ones worked out from its currents
AGREEMENT = 1e-3

CSV_COLUMNS = ["sizing", "mismatch", "figure", "unit", "count", "mean", "sigma", "sigma_pct", "low", "high"]


class BiasError(Exception):
    pass


def say(text):
    print(f"biasmm: {text}", flush=True)

# Netlist text

def _split(words, where):
    try:
        return spice.split_words(words)
    except ValueError as error:
        raise BiasError(f"{where}: {error}") from None


def resize(text, sizes, where="netlist"):
    """The netlist with the parameters of the named device lines replaced or added; each device must appear once."""
    lines = text.splitlines()
    found = {name: [] for name in sizes}
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0] in found:
            found[words[0]].append(index)
    for name, indices in found.items():
        if len(indices) != 1:
            raise BiasError(f"{where}: device {name} found on {len(indices)} lines, not one")
        following = lines[indices[0] + 1] if indices[0] + 1 < len(lines) else ""
        if following.lstrip().startswith("+"):
            raise BiasError(f"{where}: device {name} continues on the next line")

    for name, wanted in sizes.items():
        index = found[name][0]
        nodes, params = _split(lines[index].split()[1:], f"{where}: {name}")
        _, new = _split(wanted.split(), f"{name} sizes")
        if not new:
            raise BiasError(f"{name} sizes: no parameters in {wanted!r}")
        for key, value in new.items():
            try:
                spice.number(value)
            except ValueError:
                raise BiasError(f"{name} sizes: {key}={value} is not a number") from None
        params.update(new)
        lines[index] = " ".join([name] + nodes + [f"{key}={value}" for key, value in params.items()])
    return "\n".join(lines) + "\n"


def device_names(text, subckt, where="netlist"):
    """Names of the device lines inside one subcircuit."""
    try:
        _, body = spice.subckt_body(text, subckt)
    except ValueError as error:
        raise BiasError(f"{where}: {error}") from None
    return [words[0] for _, words in body]


def nominal_subckt(text, name, new_name, where="netlist"):
    """The subcircuit under a new name, with the kit's mismatch turned off in each of its devices."""
    out, inside, done = [], False, False
    for line in text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and words[1:2] == [name]:
            inside = True
            out.append(" ".join([words[0], new_name] + words[2:]))
        elif inside and head == ".ends":
            inside, done = False, True
            out.append(f".ends {new_name}")
        elif inside and head.startswith("x"):
            out.append(line.rstrip() + " mm_ok=0")
        elif inside and head.startswith("+"):
            raise BiasError(f"{where}: {name} has a continued line; write each device on one line")
        elif inside and head and not head.startswith("*"):
            raise BiasError(f"{where}: cannot turn off mismatch in {words[0]} of {name}")
        elif inside:
            out.append(line)
    if not done:
        raise BiasError(f"{where}: no complete .subckt {name}")
    return "\n".join(out) + "\n"


def source_lines(deck=SOURCE_DECK):
    """Words of the pMOS IREF source of the source bench: its diode XSD and its output XSM."""
    try:
        text = Path(deck).read_text()
    except OSError as error:
        raise BiasError(f"cannot read {deck}: {error.strerror}") from None
    lines = {}
    for _, line in spice.logical_lines(text):
        words = line.split()
        if words[0] in ("XSD", "XSM"):
            if words[0] in lines:
                raise BiasError(f"{deck}: {words[0]} appears twice")
            if len(words) < 7 or "pmos" not in words[5].lower():
                raise BiasError(f"{deck}: {words[0]} is no pMOS with drain, gate, source, body and sizes")
            lines[words[0]] = words
    missing = [name for name in ("XSD", "XSM") if name not in lines]
    if missing:
        raise BiasError(f"{deck}: no {' or '.join(missing)}")
    return lines

# Mismatch run

def mismatch_deck(sizing, source, own_buffer=BUFFER):
    width = sizing["nf"][BUFFER] * sizing["wf_um"]
    iref = sim.reference_current(sizing)
    return "\n".join([
        "* CML_BIAS mismatch sample",
        f".param dv={sizing['dv_v']:g} iref={iref:g}",
        ".include nominal.spice",
        "VDD vdd 0 {vdd}",
        "IREF vdd iref {iref}",
        f"XBIAS iref vbn vbp vdd 0 {BIAS}",
        "VLOW low 0 {vdd-dv}",
        f"XOWN vdd low y y_n vbn vbp vdd gown {own_buffer}",
        "VGOWN gown 0 0",
        f"XLOOP vdd low yl yl_n vbn vbp vdd gloop {NOMINAL_BUFFER}",
        "VGLOOP gloop 0 0",
        "* The source alone, its output held at this sample's pin voltage",
        "ISET sg 0 {iref}",
        " ".join(["XSD", "sg", "sg"] + source["XSD"][3:]),
        " ".join(["XSM", "sout", "sg"] + source["XSM"][3:]),
        "VSOUT sout spin 0",
        "EPIN spin 0 iref 0 1",
        ".control",
        "op",
        "let dvref = v(vdd) - v(xbias.vref)",
        "let vbn = v(vbn)",
        "let vbp = v(vbp)",
        f"let j = i(vgown) * 1e3 / {width:g}",
        f"let j_loop = i(vgloop) * 1e3 / {width:g}",
        "let swing = v(y) - v(y_n)",
        "let swing_loop = v(yl) - v(yl_n)",
        "let vpin = v(iref)",
        "let delivered = i(vsout) / @iset[dc]",
        "echo @@measurements",
        "print " + " ".join(FIGURE_NAMES),
        "echo @@end",
        ".endc",
        ".end",
    ]) + "\n"


def bias_patches(sizes, mismatch="all", path=None):
    """Patches that turn the schematic of CML_BIAS into one sizing and mismatch set."""
    if mismatch not in ("all", "sized"):
        raise BiasError(f"mismatch {mismatch!r} is neither 'all' nor 'sized'")
    path = Path(path or sim.CELLS / f"{BIAS}.spice")
    try:
        text = path.read_text()
    except OSError as error:
        raise BiasError(f"cannot read {path}: {error.strerror}") from None
    new = resize(text, sizes, str(path)) if sizes else text
    if mismatch == "sized":
        others = [name for name in device_names(new, BIAS, str(path)) if name not in SIZED]
        new = resize(new, {name: "mm_ok=0" for name in others}, str(path))
    return [(text, new)] if new != text else []


def run_sample(folder, seed, patches, nominal):
    run_dir = Path(folder) / f"seed{seed}"
    corner = sim.sample(sim.load_corner(CORNER), seed)
    deck_path = sim.prepare(Path(folder) / "biasmm.cir", corner, run_dir, cells=(BIAS, BUFFER),
                            patches={BIAS: patches})
    (run_dir / "nominal.spice").write_text(nominal)
    output = sim.run(deck_path)
    return sim.parse(output, FIGURE_NAMES, where=str(deck_path))


def run_mismatch(variants=VARIANTS, seeds=SEEDS, jobs=2, run_root=RUN_ROOT, sizings=None):
    """Samples of each (sizing, mismatch) variant; sizings maps a name to the sizes that replace the schematic's."""
    sizings = SIZINGS if sizings is None else sizings
    sizing = sim.load_sizing()
    source = source_lines()
    buffer_path = sim.CELLS / f"{BUFFER}.spice"
    try:
        nominal = nominal_subckt(buffer_path.read_text(), BUFFER, NOMINAL_BUFFER, str(buffer_path))
    except OSError as error:
        raise BiasError(f"cannot read {buffer_path}: {error.strerror}") from None

    samples = {}
    for name, mismatch in variants:
        if name not in sizings:
            raise BiasError(f"no sizing named {name!r}")
        started = time.monotonic()
        patches = bias_patches(sizings[name], mismatch)
        folder = Path(run_root) / f"{name}-{mismatch}"
        folder.mkdir(parents=True, exist_ok=True)
        own = BUFFER if mismatch == "all" else NOMINAL_BUFFER
        (folder / "biasmm.cir").write_text(mismatch_deck(sizing, source, own))
        with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
            futures = [pool.submit(run_sample, folder, seed, patches, nominal) for seed in seeds]
            samples[(name, mismatch)] = [future.result() for future in futures]
        say(f"{name}, mismatch in {mismatch} devices: {len(seeds)} samples at {CORNER} "
            f"in {time.monotonic() - started:.1f} s")
    return samples


def summarize(samples, count=len(SEEDS)):
    """Spread of each figure over the samples of one variant."""
    if not samples:
        raise BiasError("no samples")
    summary = {}
    for name in FIGURE_NAMES:
        try:
            values = [sample[name] for sample in samples]
        except KeyError:
            raise BiasError(f"a sample lacks {name}") from None
        try:
            summary[name] = opfig.spread(values, name, count)
        except opfig.FigureError as error:
            raise BiasError(str(error)) from None
    return summary


def judge_spread(summaries, limits=SIGMA_LIMITS_PCT):
    """Sigma over mean of each limited figure; summaries maps (sizing, mismatch) to a summary."""
    failures = []
    for (name, mismatch, figure), limit in limits.items():
        try:
            found = summaries[(name, mismatch)][figure]
        except KeyError:
            raise BiasError(f"no spread of {figure} for {name} with mismatch in {mismatch} devices") from None
        percent = found["sigma_over_mean"] * 100
        if not percent <= limit:
            failures.append(f"{name}, mismatch in {mismatch} devices: sigma of {figure} is {percent:.2f}% "
                            f"of its mean, above {limit:g}%")
    return failures

# Study file

def csv_rows(summaries):
    units = {name: unit for name, unit, _ in FIGURES}
    rows = []
    for (name, mismatch), summary in summaries.items():
        for figure in FIGURE_NAMES:
            found = summary[figure]
            rows.append({"sizing": name, "mismatch": mismatch, "figure": figure, "unit": units[figure],
                         "count": found["count"], "mean": found["mean"], "sigma": found["sigma"],
                         "sigma_pct": found["sigma_over_mean"] * 100, "low": found["low"], "high": found["high"]})
    return rows


def write_csv(path, rows):
    try:
        study.write_csv(path, rows, CSV_COLUMNS, command=COMMAND, generator=GENERATOR, blanks=False)
    except study.StudyError as error:
        raise BiasError(str(error)) from None


def read_csv(path):
    """Rows of the study file with their numbers read; a garbled file raises."""
    try:
        text_rows = study.read_csv(path, generator=GENERATOR, columns=CSV_COLUMNS)
    except study.StudyError as error:
        raise BiasError(str(error)) from None
    rows = []
    for number, row in enumerate(text_rows, start=3):
        try:
            values = {key: float(row[key]) for key in ("count", "mean", "sigma", "sigma_pct", "low", "high")}
        except (TypeError, ValueError):
            raise BiasError(f"{path}:{number}: unreadable number in {row}") from None
        if not all(math.isfinite(value) for value in values.values()):
            raise BiasError(f"{path}:{number}: a figure is not finite")
        rows.append(dict(row, **values))
    return rows

# IREF source bench

def measure_source(corner, run_root=RUN_ROOT, deck=SOURCE_DECK):
    return sim.simulate(deck, corner, Path(run_root) / "source" / corner, SOURCE_EXPECTED, cells=(BIAS, BUFFER))


def evaluate_source(values, sizing):
    """J of the buffer in both states and the worst of them, and the share of IREF that the source delivers."""
    missing = [name for name in SOURCE_EXPECTED if name not in values]
    if missing:
        raise BiasError(f"missing measurements: {', '.join(missing)}")
    try:
        width = sizing["nf"][BUFFER] * sizing["wf_um"]
    except KeyError:
        raise BiasError(f"the sizing table gives no nf for {BUFFER}") from None
    target, tolerance = sizing["j_ma_per_um"], sizing["j_tolerance_pct"]
    iref = sim.reference_current(sizing)

    # Judge J in each state from its tail current
    failures, states = [], []
    for state, label in SOURCE_STATES:
        j = values[f"itail_{state}"] * 1e3 / width
        if abs(values[f"j_{state}"] - j) > abs(j) * AGREEMENT:
            failures.append(f"{label}: the deck prints j_{state} = {values[f'j_{state}']:.5g}, "
                            f"but its tail current gives {j:.5g}")
        deviation = (j / target - 1) * 100
        if not abs(deviation) <= tolerance:
            failures.append(f"{label}: J {j:.4f} mA/um is {deviation:+.1f}% from {target:g}, outside +-{tolerance:g}%")
        states.append({"state": label, "j": j, "deviation_pct": deviation})
    worst = max(states, key=lambda row: abs(row["deviation_pct"]))

    # Judge the source's share of IREF
    delivered = values["isupplied"] / iref
    if abs(values["delivered"] - delivered) > AGREEMENT:
        failures.append(f"the deck prints delivered = {values['delivered']:.5g}, "
                        f"but its current gives {delivered:.5g} of {iref * 1e6:g} uA")
    delivered_pct = (delivered - 1) * 100
    if not abs(delivered_pct) <= DELIVERED_TOLERANCE_PCT:
        failures.append(f"the source delivers {values['isupplied'] * 1e6:.2f} uA, {delivered_pct:+.2f}% from "
                        f"{iref * 1e6:g} uA, outside +-{DELIVERED_TOLERANCE_PCT:g}%")
    return {"states": states, "worst": worst, "delivered_pct": delivered_pct,
            "vpin": values["vpin"], "vsd": values["vsd"]}, failures

# Report

def report_spread(summaries):
    say(f"{len(SEEDS)} mismatch samples at {CORNER}: mean and sigma over mean")
    heads = [f"{name}/{mismatch}" for name, mismatch in summaries]
    print("  " + f"{'figure':<11}" + "".join(f"{head:>20}" for head in heads), flush=True)
    for figure in FIGURE_NAMES:
        cells = [f"{summary[figure]['mean']:8.4g} {summary[figure]['sigma_over_mean'] * 100:6.2f}%"
                 for summary in summaries.values()]
        print("  " + f"{figure:<11}" + "".join(f"{cell:>20}" for cell in cells), flush=True)


def report_source(corner, result):
    states = ", ".join(f"{row['state']} J {row['j']:.4f} mA/um ({row['deviation_pct']:+.1f}%)"
                       for row in result["states"])
    say(f"source at {corner}: pin {result['vpin']:.3f} V, V_SD {result['vsd']:.3f} V, "
        f"delivered {result['delivered_pct']:+.2f}%, {states}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Mismatch of CML_BIAS with CML_BUF_1, and its pMOS IREF source")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time")
    parser.add_argument("--run-root", default=str(RUN_ROOT))
    parser.add_argument("--csv", default=str(CSV_PATH))
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be 1 or more")

    failed = []
    try:
        sizing = sim.load_sizing()
        samples = run_mismatch(jobs=args.jobs, run_root=args.run_root)
        summaries = {variant: summarize(found) for variant, found in samples.items()}
    except (sim.SimError, BiasError) as error:
        say(f"error: {error}")
        return 1
    report_spread(summaries)
    write_csv(args.csv, csv_rows(summaries))
    say(f"wrote {args.csv}")
    for failure in judge_spread(summaries):
        say(f"FAIL {failure}")
        failed.append("spread")

    # Run the source bench at each corner
    for corner in SOURCE_CORNERS:
        try:
            result, failures = evaluate_source(measure_source(corner, args.run_root), sizing)
        except (sim.SimError, BiasError) as error:
            say(f"source at {corner}: error: {error}")
            failed.append(corner)
            continue
        report_source(corner, result)
        for failure in failures:
            say(f"FAIL {corner}: {failure}")
        if failures:
            failed.append(corner)
    if failed:
        say(f"FAIL ({', '.join(failed)})")
        return 1
    say("pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
