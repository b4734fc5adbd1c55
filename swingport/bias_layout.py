# CML_BIAS layout
import argparse
import sys
import time
from pathlib import Path

from swingport import draw
from swingport import rules as rule_table

CELL = "CML_BIAS"


def build(netlist_path, out_path, work, cell=CELL, klayout="klayout"):
    started = time.monotonic()
    netlist = draw.read_netlist(netlist_path, cell)
    fingers = sum(device.count for device in netlist.devices)
    print(f"bias_layout: {cell} from {netlist_path}: {len(netlist.devices)} devices, {fingers} fingers or bars")

    # Draw, with the kit's rppd PCell run in the work folder
    result = draw.draw(netlist, rule_table.load(), draw.KitResistors(Path(work) / "pcell", klayout))
    rows = result.geometry.rows
    used = sorted({rows[found.track] for found in result.routes.values() if found.track is not None})
    print(f"bias_layout: placed in {result.plan.sites} sites ({result.width_um:.2f} um), pMOS row shifted "
          f"{result.plan.shift} sites after {result.attempts} routing attempts, Metal3 rows used {used}")

    # Report each pin's track and extent
    for net, k in sorted(result.plan.pins.items(), key=lambda item: item[1]):
        low, high = result.routes[net].risers[k]
        print(f"bias_layout: pin {net} on Metal2 at x {result.geometry.track_x(k) / 1000:.2f} um, "
              f"y {low / 1000:.3f} to {high / 1000:.3f} um")

    # Write the finished cell
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    temporary = out_path.with_suffix(".tmp.gds")
    result.layout.write(str(temporary))
    temporary.replace(out_path)
    print(f"bias_layout: wrote {out_path} in {time.monotonic() - started:.1f} s")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the CML_BIAS layout from its schematic")
    parser.add_argument("--netlist", default=f"cells/{CELL}.spice")
    parser.add_argument("--out", default=f"build/gds/{CELL}.gds")
    parser.add_argument("--work", default="build/bias")
    parser.add_argument("--cell", default=CELL)
    parser.add_argument("--klayout", default="klayout", help="KLayout binary that runs the kit's PCells")
    args = parser.parse_args(argv)
    try:
        build(args.netlist, args.out, args.work, args.cell, args.klayout)
    except (draw.DrawError, rule_table.RuleError) as error:
        print(f"bias_layout: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
