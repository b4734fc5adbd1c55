# Operating point under mismatch: finger count of the buffers
import argparse
import concurrent.futures
import re
import sys
from pathlib import Path

from swingport import load, opfig, sim, study

RUNS = sim.BUILD / "oppoint"
OUT = sim.ROOT / "study" / "nf_mismatch.csv"
COMMAND = "python -m swingport.oppoint"
SEEDS = range(1, 31)
FINGERS = [1, 2, 4]
FIGURES = ["j", "swing", "itail", "vdd_vref", "vbn", "vbp"]
COLUMNS = ["nf", "corner", "seed"] + FIGURES


class PointError(Exception):
    pass


def reference_length():
    _, devices = sim.read_subckt(sim.CELLS / "CML_BIAS.spice", "CML_BIAS")
    found = [device for device in devices if device["name"] == "XRC"]
    if len(found) != 1:
        raise PointError("CML_BIAS has no single swing reference XRC")
    return found[0]["params"]["l"] * 1e6


def buffer_netlist(nf, table, source=sim.CELLS / "CML_BUF_1.spice"):
    """CML_BUF_1 rewritten for nf tail fingers: every MOS line at m = nf, the load rppd scaled."""
    text = Path(source).read_text()
    base = table["nf"]["CML_BUF_1"]
    old_length = load.load_length(table, base, reference_length())
    new_length = load.load_length(table, nf, reference_length())
    mos = re.findall(rf"^X\S+ .* sg13_lv_[np]mos .* m={base}$", text, re.M)
    resistors = re.findall(rf"^X\S+ .* rppd w=\S+ l={old_length:g}u m=1 b=0$", text, re.M)
    if len(mos) != 6 or len(resistors) != 2:
        raise PointError(f"{source}: expected 6 MOS lines at m={base} and 2 load rppd of {old_length:g} um, "
                         f"found {len(mos)} and {len(resistors)}")
    for line in mos:
        text = text.replace(line, line[: -len(f"m={base}")] + f"m={nf}")
    for line in resistors:
        text = text.replace(line, line.replace(f"l={old_length:g}u", f"l={new_length:g}u"))
    return text.replace("CML_BUF_1", "CML_BUF_X")


def point(nf, corner_name, seed, table, run_root=RUNS):
    corner = sim.load_corner(corner_name)
    if seed:
        corner = sim.sample(corner, seed)
    run_dir = Path(run_root) / f"nf{nf}-{corner_name}-{seed}"
    params = dict(sim.bench_params(table), nf=nf, wf=table["wf_um"])
    deck = sim.prepare(sim.BENCHES / "op_nf.cir", corner, run_dir, cells=["CML_BIAS"], params=params)
    (run_dir / "buffer.inc").write_text(buffer_netlist(nf, table))
    values = sim.parse(sim.run(deck), FIGURES, where=str(deck))
    return {"nf": nf, "corner": corner_name, "seed": seed, **values}


def summary(rows, nf, key):
    samples = [row[key] for row in rows if row["nf"] == nf and row["corner"] == "tt" and row["seed"]]
    return opfig.spread(samples, f"nf {nf} {key}", count=len(SEEDS))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Buffers of 1, 2 and 4 fingers under 30 mismatch samples")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default=OUT)
    args = parser.parse_args(argv)
    table = sim.load_sizing()
    points = [(nf, corner, 0) for nf in FINGERS for corner in ("tt", "ss")]
    points += [(nf, "tt", seed) for nf in FINGERS for seed in SEEDS]
    study.say(f"oppoint: {len(points)} runs, {args.jobs} at a time")
    rows, errors = [], []
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(point, *item, table): item for item in points}
        for future in concurrent.futures.as_completed(futures):
            try:
                rows.append(future.result())
            except (sim.SimError, PointError) as error:
                errors.append(f"{futures[future]}: {error}")
    if errors:
        print("oppoint: error: " + "\n".join(errors), file=sys.stderr)
        return 1
    rows.sort(key=lambda row: (row["nf"], row["corner"], row["seed"]))
    for nf in FINGERS:
        for key in ("j", "swing"):
            figures = summary(rows, nf, key)
            study.say(f"oppoint: nf {nf} {key}: mean {figures['mean']:.4g}, sigma {figures['sigma']:.3g} "
                      f"({100 * figures['sigma_over_mean']:.1f}%), from {figures['low']:.4g} to {figures['high']:.4g}")
    study.write_csv(args.out, rows, COLUMNS, command=COMMAND, generator="swingport/oppoint.py")
    study.say(f"oppoint: wrote {len(rows)} rows to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
