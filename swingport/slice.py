# lclayout runner for unit slices
import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LCLAYOUT = Path(os.environ.get("LCLAYOUT", ROOT / ".venv-lclayout" / "bin" / "lclayout"))
TECH = ROOT / "tech" / "lclayout_sg13g2.py"
NETLIST_DIR = ROOT / "build" / "lclayout"
PLACEMENTS = ROOT / "cells" / "placements"
TIME_LIMIT_S = 300


class SliceError(Exception):
    pass


def placement_path(cell, placements=PLACEMENTS):
    return Path(placements) / f"{cell}_slice.json"


def run(cell, lclayout=LCLAYOUT, tech=TECH, netlist_dir=NETLIST_DIR, placements=PLACEMENTS,
        time_limit=TIME_LIMIT_S):
    """Lay out one slice; returns the GDS path and the run time in seconds."""
    lclayout = Path(lclayout)
    netlist = Path(netlist_dir) / f"{cell}_slice.sp"
    output_dir = Path(netlist_dir)
    gds = output_dir / f"{cell}_slice.gds"
    log = output_dir / f"{cell}_slice.log"
    placement = placement_path(cell, placements)
    for path, what in ((lclayout, "lclayout"), (tech, "technology file"), (netlist, "slice netlist")):
        if not Path(path).exists():
            raise SliceError(f"{what} {path} is missing")
    placement.parent.mkdir(parents=True, exist_ok=True)
    if gds.exists():
        gds.unlink()

    # Fix the hash seed, because lclayout's routing walks sets
    command = [str(lclayout), "--cell", f"{cell}_slice", "--netlist", str(netlist), "--tech", str(tech),
               "--output-dir", str(output_dir), "--placement-file", str(placement), "--log", str(log)]
    environment = dict(os.environ, PYTHONHASHSEED="0")
    start = time.monotonic()
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=time_limit, env=environment)
    except subprocess.TimeoutExpired:
        raise SliceError(f"lclayout did not finish {cell}_slice within {time_limit} s") from None
    seconds = time.monotonic() - start

    if result.returncode != 0:
        tail = _last_error(log) or (result.stderr.strip().splitlines() or ["no message"])[-1]
        raise SliceError(f"lclayout failed on {cell}_slice after {seconds:.1f} s: {tail} (log {log})")
    if not gds.exists():
        raise SliceError(f"lclayout wrote no {gds}")
    return gds, seconds


def _last_error(log):
    try:
        lines = Path(log).read_text().splitlines()
    except OSError:
        return None
    errors = [line for line in lines if " ERROR: " in line and "Minimum area fixing" not in line
              and "UNSAT" not in line]
    return errors[-1].split(" ERROR: ", 1)[1] if errors else None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run lclayout on the unit slice of each cell.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--lclayout", default=LCLAYOUT)
    parser.add_argument("--tech", default=TECH)
    parser.add_argument("--netlist-dir", default=NETLIST_DIR)
    parser.add_argument("--placements", default=PLACEMENTS)
    parser.add_argument("--time-limit", type=float, default=TIME_LIMIT_S)
    args = parser.parse_args(argv)
    for cell in args.cells:
        try:
            gds, seconds = run(cell, args.lclayout, args.tech, args.netlist_dir, args.placements, args.time_limit)
        except SliceError as error:
            print(f"slice: {cell}: {error}", file=sys.stderr)
            return 1
        print(f"slice: {cell}: lclayout took {seconds:.1f} s -> {gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
