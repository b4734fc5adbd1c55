# Load study: linearity and settling of candidate loads
import argparse
import concurrent.futures
import sys
from pathlib import Path

import numpy as np

from swingport import load, opfig, sim, study

RUNS = sim.BUILD / "loadstudy"
OUT = sim.ROOT / "study" / "load.csv"
COMMAND = "python -m swingport.loadstudy"
SHORTFALL = 0.094            # one sigma of a three-finger tail (architecture, mismatch)
SETTLE_SHARE = 0.02          # settled when within this share of the swing
CORNERS = ["tt", "ss", "ff"]
SWINGS = [0.35, 0.40, 0.45, 0.50]

# pMOS-only loads (share 0) and pMOS beside an rppd carrying the share, per tail finger
CANDIDATES = [
    ("pmos_0.5_0.13", 0.50, 0.13, 0.0),
    ("pmos_1.0_0.13", 1.00, 0.13, 0.0),
    ("pmos_0.5_0.30", 0.50, 0.30, 0.0),
    ("pmos_1.0_0.50", 1.00, 0.50, 0.0),
    ("rppd_0.5", 0.50, 0.13, 0.5),
    ("rppd_0.6", 0.50, 0.13, 0.6),
    ("rppd_0.7", 0.50, 0.13, 0.7),
    ("rppd_0.8", 0.50, 0.13, 0.8),
    ("rppd_0.9", 0.50, 0.13, 0.9),
]
COLUMNS = ["load", "pmos_w_um", "pmos_l_um", "share", "rppd_l_um", "rppd_scale", "corner", "dv_v", "vbp_v", "i_low_ua",
           "r_large_kohm", "r_small_kohm", "ratio", "swing_short_v", "settle_ps", "feasible"]


class LoadError(Exception):
    pass


def finger_current(table):
    return table["wf_um"] * table["j_ma_per_um"] * 1e-3


def load_subckt(pmos_w, pmos_l, share, dv, current, resistor_w=0.5, scale=1.0):
    """One finger's load: a pMOS at VBP, and an rppd that carries the share at a drop of dV.

    scale is the corner's rppd resistance over the typical one. The swing
    reference is an rppd too, so at every corner the loop's drop and the load's
    rppd move together and the share holds; the study keeps dV and shortens
    the rppd by scale to the same effect."""
    lines = [".subckt LOAD out vbp vdd",
             f"XP out vbp vdd vdd sg13_lv_pmos w={pmos_w:g}u l={pmos_l:g}u ng=1 m=1"]
    length = None
    if share > 0:
        length = load.rppd_length(dv / (share * current) / scale, resistor_w)
        lines.append(f"XR vdd out 0 rppd w={resistor_w:g}u l={length:g}u m=1 b=0")
    return "\n".join(lines + [".ends LOAD"]) + "\n", length


def rppd_scale(corner, run_dir, length=16.1, width=0.5):
    """The corner's rppd resistance over the typical formula's, from one ngspice run."""
    values = study.run_deck(sim.BENCHES / "load_rppd.cir", corner, run_dir, {"l": length * 1e-6, "w": width * 1e-6},
                            ["resistance"])
    return values["resistance"] / load.rppd_resistance(length, width)


def crossing(x, y, target):
    """The x where y first falls through target, by linear interpolation; y must fall."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if x.size < 2 or x.size != y.size or not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise LoadError("a crossing needs two or more finite points")
    above = y >= target
    if not above[0] or above[-1]:
        raise LoadError(f"the curve never falls through {target:g} (from {y[0]:g} to {y[-1]:g})")
    index = int(np.argmin(above))
    x0, x1, y0, y1 = x[index - 1], x[index], y[index - 1], y[index]
    return float(x0 + (target - y0) * (x1 - x0) / (y1 - y0))


def low_level(drop, current, dv, shortfall=SHORTFALL):
    """Current, conductance and the drop with one sigma less current, at a drop of dV across the load."""
    drop, current = np.asarray(drop, float), np.asarray(current, float)
    order = np.argsort(drop)
    drop, current = drop[order], current[order]
    if drop[0] > dv - 0.01 or drop[-1] < dv + 0.01:
        raise LoadError(f"the sweep from {drop[0]:g} to {drop[-1]:g} V does not hold dV {dv:g} V with 10 mV each side")
    i_low = float(np.interp(dv, drop, current))
    step = 0.005
    conductance = float((np.interp(dv + step, drop, current) - np.interp(dv - step, drop, current)) / (2 * step))
    ratio = opfig.resistance_ratio(dv, i_low, conductance)
    short = crossing(drop, -current, -(1 - shortfall) * i_low)
    return i_low, conductance, ratio, short


def settle_time(time, out, edges, share=SETTLE_SHARE):
    """Longest time from an input edge until the output stays within share of its swing of the next level.

    The level is the mean of the window's last tenth, which must itself stay
    within the band, so that a ringing or drifting window fails."""
    time, out = np.asarray(time, float), np.asarray(out, float)
    worst = 0.0
    for start, stop in edges:
        window = (time >= start) & (time <= stop)
        if window.sum() < 10:
            raise LoadError(f"fewer than ten points between {start:g} and {stop:g} s")
        t, v = time[window], out[window]
        tail = t >= t[0] + 0.9 * (t[-1] - t[0])
        final = v[tail].mean()
        swing = abs(final - v[0])
        if swing <= 0:
            raise LoadError(f"the output does not move between {start:g} and {stop:g} s")
        outside = np.abs(v - final) > share * swing
        if outside[tail].any():
            raise LoadError(f"the output has not settled by {stop:g} s")
        last = np.nonzero(outside)[0]
        settled = t[last[-1] + 1] if last.size else t[0]
        worst = max(worst, settled - start)
    return worst


def point(candidate, corner, dv, table, run_root=RUNS):
    name, pmos_w, pmos_l, share = candidate
    current = finger_current(table)
    run_dir = Path(run_root) / f"{name}-{corner}-{dv:g}"
    width = table["load"]["resistor_w_um"]
    scale = rppd_scale(corner, run_dir / "rppd", width=width) if share > 0 else 1.0
    subckt, length = load_subckt(pmos_w, pmos_l, share, dv, current, width, scale)
    row = {"load": name, "pmos_w_um": pmos_w, "pmos_l_um": pmos_l, "share": share, "rppd_l_um": length,
           "rppd_scale": scale, "corner": corner, "dv_v": dv}
    vdd = sim.load_corner(corner).vdd

    # Find VBP for the finger's current at a drop of dV
    study.run_deck(sim.BENCHES / "load_iv.cir", corner, run_dir / "gate", {"dv": dv, "vbp": 0.5},
                   extra_files={"load.inc": subckt})
    gate, current_at_gate = study.read_waveform(run_dir / "gate" / "gate.txt", "iload", scale="v-sweep")
    gate, current_at_gate = gate[gate <= vdd], current_at_gate[gate <= vdd]
    if current_at_gate[0] < current:
        row["feasible"] = "no: VBP at ground gives too little current"
        return row
    if current_at_gate[-1] > current:
        row["feasible"] = "no: VBP at VDD still gives too much current"
        return row
    vbp = crossing(gate, current_at_gate, current)
    row["vbp_v"] = vbp

    # Sweep the drop at that VBP
    study.run_deck(sim.BENCHES / "load_iv.cir", corner, run_dir / "drop", {"dv": dv, "vbp": vbp},
                   extra_files={"load.inc": subckt})
    vout, iout = study.read_waveform(run_dir / "drop" / "drop.txt", "iload", scale="v-sweep")
    keep = vout <= vdd
    i_low, conductance, ratio, short = low_level(vdd - vout[keep], iout[keep], dv)
    row.update({"i_low_ua": i_low * 1e6, "r_large_kohm": dv / i_low / 1e3, "r_small_kohm": 1 / conductance / 1e3,
                "ratio": ratio, "swing_short_v": short})

    # Settle one stage driving the next
    study.run_deck(sim.BENCHES / "load_step.cir", corner, run_dir / "step",
                   {"dv": dv, "vbp": vbp, "ifinger": current}, extra_files={"load.inc": subckt})
    time, out = study.read_waveform(run_dir / "step" / "step.txt", "out")
    row["settle_ps"] = settle_time(time, out, [(110e-12, 520e-12), (530e-12, 1.1e-9)]) * 1e12
    row["feasible"] = "yes"
    return row


def sweep(table, jobs, candidates=CANDIDATES, corners=CORNERS, swings=SWINGS, log=study.say):
    points = [(candidate, corner, dv) for candidate in candidates for corner in corners for dv in swings]
    log(f"loadstudy: {len(points)} points, {jobs} at a time")
    rows, errors = [], []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(point, c, corner, dv, table): (c[0], corner, dv) for c, corner, dv in points}
        for future in concurrent.futures.as_completed(futures):
            key = futures[future]
            try:
                row = future.result()
            except (sim.SimError, study.StudyError, LoadError, opfig.FigureError) as error:
                errors.append(f"{key}: {error}")
                log(f"loadstudy: {key}: error: {error}")
                continue
            rows.append(row)
            log(f"loadstudy: {key[0]} {key[1]} dV {key[2]:g}: ratio {row.get('ratio', float('nan')):.2f}, "
                f"VBP {row.get('vbp_v', float('nan')):.3f} V, short swing {row.get('swing_short_v', float('nan')):.3f} V, "
                f"settle {row.get('settle_ps', float('nan')):.1f} ps ({row['feasible']})")
    if errors:
        raise LoadError(f"{len(errors)} of {len(points)} points failed:\n" + "\n".join(errors))
    order = {name: index for index, (name, *_rest) in enumerate(candidates)}
    rows.sort(key=lambda row: (order[row["load"]], row["corner"], row["dv_v"]))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Linearity and settling of candidate loads")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default=OUT)
    args = parser.parse_args(argv)
    try:
        table = sim.load_sizing()
        rows = sweep(table, args.jobs)
    except (sim.SimError, LoadError) as error:
        print(f"loadstudy: error: {error}", file=sys.stderr)
        return 1
    study.write_csv(args.out, rows, COLUMNS, command=COMMAND, generator="swingport/loadstudy.py")
    study.say(f"loadstudy: wrote {len(rows)} rows to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
