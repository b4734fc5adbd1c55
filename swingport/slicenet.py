# Unit slice netlists for lclayout
import argparse
import json
import os
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

from swingport import spice

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
SIZING = ROOT / "tech" / "sizing.toml"
OUTPUT_DIR = ROOT / "build" / "lclayout"
LCLAYOUT_PYTHON = Path(os.environ.get("LCLAYOUT_PYTHON", ROOT / ".venv-lclayout" / "bin" / "python"))
READER_TIMEOUT_S = 60

CHANNELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
RESISTORS = ("rppd",)


class NetlistError(Exception):
    pass


@dataclass
class Device:
    name: str
    channel: str
    drain: str
    gate: str
    source: str
    bulk: str
    w_um: float
    l_um: float
    m: int = 1
    ng: int = 1


@dataclass
class Resistor:
    name: str
    model: str
    plus: str
    minus: str
    bulk: str
    w_um: float
    l_um: float
    bends: int = 0


def spice_number(text, where):
    try:
        return spice.number(text)
    except ValueError:
        raise NetlistError(f"{where}: cannot read the value {text!r}") from None


def read_cell(path, cell):
    """Ports, MOS devices and resistors of one subcircuit of a schematic netlist."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"no netlist for cell {cell}: cannot read {path}: {error.strerror}") from None
    try:
        lines = spice.logical_lines(text)
    except ValueError as error:
        raise NetlistError(f"{path}: {error}") from None
    ports, devices, resistors, inside = None, [], [], False
    for _, line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) > 1 and words[1] == cell:
                inside, ports = True, [w for w in words[2:] if "=" not in w]
            continue
        if not inside:
            continue
        if keyword == ".ends":
            inside = False
            continue
        model = _model(words)
        if keyword[0] in "xm" and model is not None and model not in CHANNELS and model not in RESISTORS:
            raise NetlistError(f"{path}, {words[0]}: model {model} is not one of "
                               f"{', '.join(list(CHANNELS) + list(RESISTORS))}")
        if keyword[0] == "x" and model in RESISTORS:
            resistors.append(_resistor(words, f"{path}, {words[0]}"))
        elif keyword[0] in "xm":
            devices.append(_device(words, f"{path}, {words[0]}"))
        elif not keyword.startswith("."):
            raise NetlistError(f"{path}: {words[0]} is neither a MOS device nor a kit resistor")
    if ports is None:
        raise NetlistError(f"{path}: no subcircuit {cell}")
    if inside:
        raise NetlistError(f"{path}: subcircuit {cell} has no .ends")
    if not devices:
        raise NetlistError(f"{path}: subcircuit {cell} has no devices")
    return ports, devices, resistors


def _model(words):
    nodes = [w for w in words[1:] if "=" not in w]
    return nodes[-1].lower() if nodes else None


def _split(words, where):
    try:
        return spice.split_words(words[1:])
    except ValueError as error:
        raise NetlistError(f"{where}: {error}") from None


def _resistor(words, where):
    nodes, params = _split(words, where)
    if len(nodes) != 4:
        raise NetlistError(f"{where}: expected two ends, a body and a model, got {' '.join(nodes)}")
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{where}: no {key}=")

    # Keep load resistors whole, because the finishing step draws each one once for the cell
    m = spice_number(params.get("m", "1"), where)
    if m != 1:
        raise NetlistError(f"{where}: an {nodes[3]} is drawn once for the whole cell, so it needs m=1, not "
                           f"m={params['m']}")
    bends = spice_number(params.get("b", "0"), where)
    if bends != int(bends) or bends < 0:
        raise NetlistError(f"{where}: b must be a whole number")
    return Resistor(words[0], nodes[3].lower(), *nodes[:3],
                    w_um=round(spice_number(params["w"], where) * 1e6, 6),
                    l_um=round(spice_number(params["l"], where) * 1e6, 6), bends=int(bends))


def _device(words, where):
    nodes, params = _split(words, where)
    if len(nodes) != 5:
        raise NetlistError(f"{where}: expected drain, gate, source, bulk and a model, got {' '.join(nodes)}")
    model = nodes[4].lower()
    channel = CHANNELS.get(model)
    if channel is None:
        raise NetlistError(f"{where}: model {nodes[4]} is not one of {', '.join(CHANNELS)}")
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{where}: no {key}=")
    m = spice_number(params.get("m", "1"), where)
    ng = spice_number(params.get("ng", "1"), where)
    if m != int(m) or m < 1 or ng != int(ng) or ng < 1:
        raise NetlistError(f"{where}: m and ng must be whole numbers")
    return Device(words[0], channel, *nodes[:4],
                  w_um=round(spice_number(params["w"], where) * 1e6, 6),
                  l_um=round(spice_number(params["l"], where) * 1e6, 6),
                  m=int(m), ng=int(ng))


def finger_count(cell, sizing=SIZING):
    try:
        data = tomllib.loads(Path(sizing).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise NetlistError(f"cannot read sizing table {sizing}: {error}") from None
    try:
        return int(data["cell"][cell]["nf"])
    except (KeyError, TypeError, ValueError):
        raise NetlistError(f"{sizing}: no finger count nf for cell {cell}") from None


def slice_devices(devices, nf, where):
    """The unit slice: every device once, which the schematic repeats nf times."""
    for device in devices:
        if device.m != nf:
            raise NetlistError(f"{where}: {device.name} has m={device.m}, but the cell has nf={nf}, "
                               "so it is not a whole number of unit slices")
        if device.ng != 1:
            raise NetlistError(f"{where}: {device.name} has ng={device.ng}; a slice device has one finger")
    return devices


def slice_text(cell, ports, devices, source):
    # Make every net a port, because each one is shared by all slices of the cell
    nets = list(ports)
    for device in devices:
        for net in (device.drain, device.gate, device.source, device.bulk):
            if net not in nets:
                nets.append(net)
    lines = [
        f"* generated by swingport/slicenet.py from {source}; unit slice of {cell} for lclayout",
        f".subckt {cell}_slice {' '.join(nets)}",
    ]
    for device in devices:
        lines.append(f"M{device.name[1:]} {device.drain} {device.gate} {device.source} {device.bulk} "
                     f"{device.channel} w={device.w_um:g}u l={device.l_um:g}u")
    lines += [".ends", ""]
    return "\n".join(lines)


# lclayout's reading of a netlist
READER = """
import json, sys
from lccommon.net_util import load_transistor_netlist
transistors, pins = load_transistor_netlist(sys.argv[1], sys.argv[2])
print(json.dumps({"pins": sorted(pins), "devices": [
    {"name": t.name, "channel": t.channel_type.name.lower(), "gate": t.gate_net,
     "terminals": sorted([t.source_net, t.drain_net]),
     "w_um": round(t.channel_width * 1e6, 6), "l_um": round(t.channel_length * 1e6, 6)}
    for t in transistors]}))
"""


def lclayout_view(path, subcircuit, python=None):
    python = Path(python or LCLAYOUT_PYTHON)
    if not python.exists():
        raise NetlistError(f"lclayout's Python {python} is missing")
    try:
        run = subprocess.run([str(python), "-c", READER, str(path), subcircuit],
                             capture_output=True, text=True, timeout=READER_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise NetlistError(f"lclayout's reader timed out after {READER_TIMEOUT_S} s on {path}") from None
    if run.returncode != 0:
        last = (run.stderr.strip().splitlines() or ["no message"])[-1]
        raise NetlistError(f"lclayout cannot read {path}: {last}")
    return json.loads(run.stdout.strip().splitlines()[-1])


def compare(devices, view):
    """Differences between the slice devices and what lclayout read, one line each."""
    problems = []
    for channel in ("nmos", "pmos"):
        expected = sorted(d.w_um for d in devices if d.channel == channel)
        found = sorted(d["w_um"] for d in view["devices"] if d["channel"] == channel)
        if len(expected) != len(found):
            problems.append(f"{channel}: schematic has {len(expected)}, lclayout reads {len(found)}")
        elif any(abs(a - b) > 1e-6 for a, b in zip(expected, found)):
            problems.append(f"{channel} widths: schematic {expected} um, lclayout {found} um")
    by_name = {d["name"].upper(): d for d in view["devices"]}
    for device in devices:
        read = by_name.get(device.name[1:].upper())
        if read is None:
            problems.append(f"{device.name}: lclayout reads no such device")
            continue
        if read["channel"] != device.channel:
            problems.append(f"{device.name}: lclayout reads {read['channel']}, schematic has {device.channel}")
        if abs(read["l_um"] - device.l_um) > 1e-6:
            problems.append(f"{device.name}: lclayout reads l={read['l_um']} um, schematic {device.l_um} um")
        terminals = sorted(net.upper() for net in (device.drain, device.source))
        if read["gate"].upper() != device.gate.upper() or sorted(t.upper() for t in read["terminals"]) != terminals:
            problems.append(f"{device.name}: lclayout reads other nets")
    return problems


def write_atomic(text, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=path.name, suffix=".tmp")
    with os.fdopen(handle, "w") as stream:
        stream.write(text)
    return Path(temporary)


def build(cell, cells_dir=CELLS, sizing=SIZING, output_dir=OUTPUT_DIR):
    schematic = Path(cells_dir) / f"{cell}.spice"
    ports, devices, resistors = read_cell(schematic, cell)
    devices = slice_devices(devices, finger_count(cell, sizing), schematic)
    output = Path(output_dir) / f"{cell}_slice.sp"
    try:
        source = schematic.resolve().relative_to(ROOT)
    except ValueError:
        source = schematic

    # Write beside the target and keep it only if lclayout reads it back right
    temporary = write_atomic(slice_text(cell, ports, devices, source), output)
    try:
        problems = compare(devices, lclayout_view(temporary, f"{cell}_slice"))
        if problems:
            raise NetlistError(f"lclayout reads the slice of {cell} wrongly: " + "; ".join(problems))
        os.replace(temporary, output)
    finally:
        if temporary.exists():
            temporary.unlink()
    return output, devices, resistors


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the lclayout netlist of a cell's unit slice.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--cells-dir", default=CELLS)
    parser.add_argument("--sizing", default=SIZING)
    parser.add_argument("--output-dir", default=OUTPUT_DIR)
    args = parser.parse_args(argv)
    for cell in args.cells:
        try:
            output, devices, resistors = build(cell, args.cells_dir, args.sizing, args.output_dir)
        except NetlistError as error:
            print(f"slicenet: {cell}: {error}", file=sys.stderr)
            return 1
        counts = {c: sum(d.channel == c for d in devices) for c in ("nmos", "pmos")}
        print(f"slicenet: {cell}: {counts['nmos']} nmos, {counts['pmos']} pmos -> {output}")
        if resistors:
            print(f"slicenet: {cell}: left to the finishing step: "
                  + ", ".join(f"{r.name} ({r.model} l={r.l_um:g} um)" for r in resistors))
    return 0


if __name__ == "__main__":
    sys.exit(main())
