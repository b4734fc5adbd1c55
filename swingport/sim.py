# ngspice runner
import dataclasses
import math
import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from swingport import spice

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "tech" / "sizing.toml"
LIMITS = ROOT / "signoff" / "cml.limits.toml"
CONFIG = ROOT / "signoff" / "cml.toml"
BENCHES = ROOT / "benches"
CELLS = ROOT / "cells"
BUILD = ROOT / "build" / "bench"

KIT = "ihp-sg13g2"
BEGIN = "@@measurements"
END = "@@end"
TIMEOUT_S = 300

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MEASUREMENT = re.compile(rf"^\s*([a-z][a-z0-9_]*)\s*=\s*({NUMBER}|[-+]?nan|[-+]?inf)\s*$", re.IGNORECASE)

# ngspice reports these and still exits 0
FAILURES = [
    re.compile(r"^\s*error\b", re.IGNORECASE),
    re.compile(r"\baborted\b", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"could not find", re.IGNORECASE),
    re.compile(r"unknown (subckt|model|device|parameter)", re.IGNORECASE),
    re.compile(r"no such (vector|parameter)", re.IGNORECASE),
    re.compile(r"is not available", re.IGNORECASE),
    re.compile(r"\bfatal\b", re.IGNORECASE),
]


class SimError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    temp: float
    mos: str
    res: str
    cap: str
    seed: int = 0


def load_sizing(path=SIZING):
    path = Path(path)
    try:
        with path.open("rb") as handle:
            table = tomllib.load(handle)
    except OSError as error:
        raise SimError(f"cannot read sizing table {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise SimError(f"{path}: {error}") from None
    try:
        sizing = {
            "wf_um": float(table["device"]["wf_um"]),
            "l_um": float(table["device"]["l_um"]),
            "j_ma_per_um": float(table["operating"]["j_ma_per_um"]),
            "dv_v": float(table["operating"]["dv_v"]),
            "j_tolerance_pct": float(table["operating"]["j_tolerance_pct"]),
            "swing_min_v": float(table["operating"]["swing_min_v"]),
            "swing_max_v": float(table["operating"]["swing_max_v"]),
            "nf": {name: int(cell["nf"]) for name, cell in table.get("cell", {}).items()},
            "load": {
                "pmos_w_um": float(table["load"]["pmos_w_um"]),
                "pmos_l_um": float(table["load"]["pmos_l_um"]),
                "resistor": str(table["load"]["resistor"]),
                "resistor_w_um": float(table["load"]["resistor_w_um"]),
                "resistor_share": float(table["load"]["resistor_share"]),
            },
        }
    except (KeyError, TypeError, ValueError) as error:
        raise SimError(f"{path}: missing or unreadable key {error}") from None
    if not sizing["swing_min_v"] < sizing["swing_max_v"]:
        raise SimError(f"{path}: swing_min_v must lie below swing_max_v")
    if not 0 < sizing["load"]["resistor_share"] <= 1:
        raise SimError(f"{path}: the load's resistor_share must lie in (0, 1]")
    return sizing


def _corner_entries(path):
    path = Path(path)
    try:
        with path.open("rb") as handle:
            table = tomllib.load(handle)
    except OSError as error:
        raise SimError(f"cannot read corner table {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise SimError(f"cannot parse corner table {path}: {error}") from None
    return table


def load_corner(name, path=LIMITS, extra=CONFIG):
    """A corner of the specification's limits, or else one that the project's configuration adds."""
    table = _corner_entries(path)
    if table.get("kit") != KIT:
        raise SimError(f"{path}: kit {table.get('kit')!r} is not {KIT}")
    entries = [(path, entry) for entry in table.get("corner", [])]
    if extra is not None:
        entries += [(extra, entry) for entry in _corner_entries(extra).get("corner", [])]
    for where, entry in entries:
        if entry.get("name") == name:
            try:
                return Corner(name, float(entry["vdd"]), float(entry["temp"]), "mos_" + entry["process"],
                              "res_" + entry.get("res", "typ"), "cap_" + entry.get("cap", "typ"))
            except (KeyError, TypeError, ValueError) as error:
                raise SimError(f"{where}: corner {name} lacks {error}") from None
    raise SimError(f"{path}: no corner named {name!r}")


def sample(corner, seed):
    """The corner with the kit's mismatch models and one fixed seed, as signoff's samples draw them."""
    if int(seed) < 1:
        raise SimError(f"a mismatch seed must be 1 or more, not {seed}")
    return dataclasses.replace(corner, seed=int(seed))


def reference_current(sizing):
    try:
        nf = sizing["nf"]["CML_BIAS"]
    except KeyError:
        raise SimError("the sizing table gives no nf for CML_BIAS") from None
    return nf * sizing["wf_um"] * sizing["j_ma_per_um"] * 1e-3


def bench_params(sizing):
    return {"dv": sizing["dv_v"], "iref": reference_current(sizing)}


def corner_include(corner):
    end = "_mismatch" if corner.seed else ""
    lines = [
        f"* corner {corner.name}" + (f", mismatch seed {corner.seed}" if corner.seed else ""),
        f".lib cornerMOSlv.lib {corner.mos}{end}",
        f".lib cornerRES.lib {corner.res}{end}",
        f".lib cornerCAP.lib {corner.cap}{end}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
    ]
    if corner.seed:
        lines.append(f".option seed={corner.seed}")
    return "\n".join(lines) + "\n"


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimError("PDK_ROOT is not set; it must point at the folder that holds ihp-sg13g2")
    kit = Path(root) / KIT
    if not (kit / "libs.tech" / "ngspice" / "models").is_dir():
        raise SimError(f"{kit} has no libs.tech/ngspice/models")
    return Path(root)


def patch(text, replacements, where):
    for old, new in replacements:
        count = text.count(old)
        if count != 1:
            raise SimError(f"{where}: patch text {old!r} found {count} times, not once")
        text = text.replace(old, new)
    return text


def write_spiceinit(folder):
    """Copy the kit's ngspice start-up file into folder, keeping ngspice to one thread."""
    init = kit_root() / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    try:
        text = init.read_text()
    except OSError as error:
        raise SimError(f"cannot read {init}: {error.strerror}") from None
    (Path(folder) / ".spiceinit").write_text(text + "\nset num_threads=1\n")


def prepare(deck, corner, run_dir, cells=(), params=None, patches=None):
    deck = Path(deck)
    run_dir = Path(run_dir)
    root = kit_root()
    if not deck.is_file():
        raise SimError(f"no deck {deck}")
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)

    write_spiceinit(run_dir)

    # Copy the cells beside the deck
    patches = patches or {}
    includes = []
    for cell in cells:
        source = CELLS / f"{cell}.spice"
        try:
            text = source.read_text()
        except OSError as error:
            raise SimError(f"cannot read cell netlist {source}: {error.strerror}") from None
        if cell in patches:
            text = patch(text, patches[cell], source)
        (run_dir / source.name).write_text(text)
        includes.append(f".include {source.name}")

    # Put the corner and the cells under the title line, as signoff does, so
    # that one deck serves both. The run's parameters go last, because ngspice
    # takes the last value given, and so override the deck's own defaults.
    lines = deck.read_text().splitlines()
    if not lines or lines[0].startswith("."):
        raise SimError(f"{deck}: the first line must be the deck's title")
    header = corner_include(corner).splitlines() + includes
    body = lines[1:]
    if body and body[-1].strip().lower() == ".end":
        body = body[:-1]
    trailer = [f".param {key}={value:.6g}" for key, value in (params or {}).items()] + [".end"]
    (run_dir / deck.name).write_text("\n".join(lines[:1] + header + body + trailer) + "\n")
    return run_dir / deck.name


def run(deck_path, timeout=TIMEOUT_S):
    deck_path = Path(deck_path)
    env = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    env["PDK_ROOT"] = str(kit_root())
    try:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent, env=env,
                                capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise SimError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise SimError(f"{deck_path}: ngspice timed out after {timeout} s") from None
    output = result.stdout + result.stderr
    (deck_path.parent / "ngspice.out").write_text(output)
    if result.returncode != 0:
        raise SimError(f"{deck_path}: ngspice exited with {result.returncode}: {first_failure(output) or 'see ngspice.out'}")
    return output


def first_failure(output):
    for line in output.splitlines():
        if any(pattern.search(line) for pattern in FAILURES):
            return line.strip()
    return None


def parse(output, expected, where="ngspice output"):
    failure = first_failure(output)
    if failure:
        raise SimError(f"{where}: ngspice reported: {failure}")

    # Read the block between the markers; every line in it must be a figure
    lines = output.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip() == BEGIN]
    if len(starts) != 1:
        raise SimError(f"{where}: expected one '{BEGIN}' line, found {len(starts)}")
    try:
        stop = next(index for index in range(starts[0] + 1, len(lines)) if lines[index].strip() == END)
    except StopIteration:
        raise SimError(f"{where}: no '{END}' after '{BEGIN}'") from None
    values = {}
    for line in lines[starts[0] + 1:stop]:
        if not line.strip():
            continue
        match = MEASUREMENT.match(line)
        if not match:
            raise SimError(f"{where}: unparsed line in the measurements: {line.strip()!r}")
        name, text = match.group(1).lower(), match.group(2)
        value = float(text)
        if not math.isfinite(value):
            raise SimError(f"{where}: measurement {name} is {text}")
        if name in values:
            raise SimError(f"{where}: measurement {name} printed twice")
        values[name] = value

    missing = [name for name in expected if name not in values]
    if missing:
        raise SimError(f"{where}: missing measurements: {', '.join(missing)}")
    return values


def simulate(deck, corner_name, run_dir, expected, cells=(), params=None, patches=None, timeout=TIMEOUT_S):
    corner = load_corner(corner_name)
    deck_path = prepare(deck, corner, run_dir, cells, params, patches)
    output = run(deck_path, timeout)
    return parse(output, expected, where=str(deck_path))


def read_subckt(path, name):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SimError(f"cannot read netlist {path}: {error.strerror}") from None

    try:
        ports, body = spice.subckt_body(text, name)
    except ValueError as error:
        raise SimError(f"{path}: {error}") from None
    return ports, [_device(path, number, words) for number, words in body]


def _device(path, number, words):
    where = f"{path}:{number}"
    if words[0][0].upper() != "X":
        raise SimError(f"{where}: {words[0]} is no subcircuit call; devices are written as kit subcircuits")
    try:
        nodes, params = spice.split_words(words[1:])
    except ValueError as error:
        raise SimError(f"{where}: {error}") from None
    if len(nodes) < 2:
        raise SimError(f"{where}: {words[0]} names no model")
    model = nodes.pop()
    values = {}
    for key, value in params.items():
        try:
            values[key] = spice_number(value)
        except ValueError:
            raise SimError(f"{where}: {words[0]} {key}={value} is not a number") from None
    return {"name": words[0], "nodes": nodes, "model": model, "params": values, "texts": params, "line": number}


def spice_number(text):
    return spice.number(text)


def load_runs(path):
    path = Path(path)
    try:
        with path.open("rb") as handle:
            table = tomllib.load(handle)
    except OSError as error:
        raise SimError(f"cannot read run table {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise SimError(f"{path}: {error}") from None
    runs = []
    for entry in table.get("run", []):
        try:
            name, deck, corners, expect = entry["name"], entry["deck"], entry["corners"], entry["expect"]
        except KeyError as error:
            raise SimError(f"{path}: a run lacks {error}") from None
        sweep = entry.get("sweep", {})
        cases = [{}]
        for key, values in sweep.items():
            cases = [dict(case, **{key: value}) for case in cases for value in values]
        patches = {}
        for item in entry.get("patch", []):
            patches.setdefault(item["cell"], []).append((item["old"], item["new"]))
        for corner in corners:
            for case in cases:
                runs.append({"name": name, "deck": BENCHES / deck, "corner": corner,
                             "cells": entry.get("cells", []), "params": dict(entry.get("params", {}), **case),
                             "swept": case, "patches": patches, "expect": expect})
    if not runs:
        raise SimError(f"{path}: no [[run]] entries")
    return runs


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(description="Run the ngspice decks of a run table and print their figures")
    parser.add_argument("table")
    parser.add_argument("names", nargs="*", help="runs to do (default: all)")
    parser.add_argument("--out", default=str(BUILD / "review"))
    args = parser.parse_args(argv)

    try:
        sizing = load_sizing()
        runs = [run for run in load_runs(args.table) if not args.names or run["name"] in args.names]
    except SimError as error:
        print(f"sim: error: {error}")
        return 1
    if not runs:
        print(f"sim: error: no run named {' '.join(args.names)}")
        return 1
    failed = 0
    for index, spec in enumerate(runs):
        label = " ".join(f"{key}={value:g}" for key, value in spec["swept"].items())
        run_dir = Path(args.out) / spec["name"] / f"{spec['corner']}-{index}"
        try:
            values = simulate(spec["deck"], spec["corner"], run_dir, spec["expect"], spec["cells"],
                              dict(bench_params(sizing), **spec["params"]), spec["patches"])
        except SimError as error:
            print(f"{spec['name']} {spec['corner']} {label}: error: {error}")
            failed += 1
            continue
        figures = " ".join(f"{name}={values[name]:.4g}" for name in spec["expect"])
        print(f"{spec['name']} {spec['corner']} {label}: {figures}")
    return 1 if failed else 0


if __name__ == "__main__":
    import sys
    sys.exit(main())
