# Operating-point feasibility map
import argparse
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from swingport import opfig, sim, study

STUDY = sim.ROOT / "study"
RUNS = sim.ROOT / "build" / "feasibility"
OP_DECK = sim.BENCHES / "feasibility_op.cir"
HOLD_DECK = sim.BENCHES / "feasibility_hold.cir"
COMMAND = "python -m swingport.feasibility --jobs 3"
GENERATOR = "swingport/feasibility.py"

J_GRID = (0.05, 0.06, 0.07)
DV_GRID = (0.30, 0.35, 0.40, 0.45, 0.50)
CORNERS = ("tt", "ss")
MISMATCH_CORNER = "tt"
MISMATCH_J = (0.06, 0.05, 0.07)
SEEDS = tuple(range(1, 31))

STEERING_MIN = 0.97
HOLD_MIN = 0.80
BIAS_SETTLE_V = 0.005

# A branch may carry this much reverse leakage before its sense source is taken to be miswired
LEAKAGE_A = 1e-9

# The swing's lower bound is the nominal swing less this many sigma of the samples
SPREAD_SIGMAS = 3

# The buffer's finger count stands for every stack
STACK_CELL = "CML_BUF_1"

# Swing reference of CML_BIAS: an rppd of 12.85 um drops 0.400 V at 60 uA at tt
REFERENCE_RESISTOR = {"l_um": 12.85, "dv_v": 0.400, "current_a": 60e-6}

# Hold: the clock falls after a capture, and data toggles at the bit rate of a 5 Gb/s stream
HOLD_RATE_GBPS = 5.0
HOLD_CAPTURE_S = 1e-9
HOLD_SETTLE_S = 1.6e-9
HOLD_TOGGLE_S = 2e-9
HOLD_BITS = 20
HOLD_LOAD_F = 2e-15
EDGE_S = 40e-12


class FeasibilityError(Exception):
    pass


def say(text):
    print(text, flush=True)


def _number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise FeasibilityError(f"{name} is {value!r}, not a number") from None
    if not math.isfinite(number):
        raise FeasibilityError(f"{name} is {value!r}")
    return number


# Figures

def steering_share(intended, other, name="pair"):
    """Share of a pair's current that flows in its intended branch."""
    intended = _number(intended, f"{name} intended current")
    other = _number(other, f"{name} other current")
    total = intended + other
    if intended < -LEAKAGE_A or other < -LEAKAGE_A or total <= 0:
        raise FeasibilityError(f"{name}: branch currents {intended:.3g} and {other:.3g} A carry no tail current")
    return intended / total


def output_share(intended, other, name="cell"):
    """Share of a cell's tail that reaches the side of its intended output, from its branch currents."""
    return steering_share(sum(_number(value, f"{name} current") for value in intended),
                          sum(_number(value, f"{name} current") for value in other), name)


def least(values, what="figure"):
    """Label and value of the least of labelled figures; the first wins a tie."""
    items = list((values or {}).items())
    if not items:
        raise FeasibilityError(f"no {what} to compare")
    best = None
    for label, value in items:
        value = _number(value, f"{what} {label}")
        if best is None or value < best[1]:
            best = (label, value)
    return best


def greatest(values, what="figure"):
    label, value = least({key: -_number(item, f"{what} {key}") for key, item in (values or {}).items()}, what)
    return label, -value


def vds_margin(vds, vdsat):
    """V_DS over V_DSAT of a tail; negative where the tail runs in triode."""
    return _number(vds, "V_DS") - _number(vdsat, "V_DSAT")


def density(current, width_um):
    """Drain current density in mA/um from a current in A."""
    width_um = _number(width_um, "width")
    if width_um <= 0:
        raise FeasibilityError(f"a width of {width_um} um is not positive")
    return abs(_number(current, "current")) * 1e3 / width_um


def j_range(top_current, foot_current, width_um, target):
    """J at the top and the foot of the input levels, and the larger departure from the target in percent."""
    target = _number(target, "target J")
    if target <= 0:
        raise FeasibilityError(f"a target J of {target} mA/um is not positive")
    top, foot = density(top_current, width_um), density(foot_current, width_um)
    deviation = max(abs(top / target - 1), abs(foot / target - 1)) * 100
    return {"j_top": top, "j_foot": foot, "deviation_pct": deviation}


def foot_current_estimate(top_current, gds, vds_top, vds_foot):
    """Tail current at the foot from the tail's output conductance at the top, with VBN fixed."""
    return _number(top_current, "top current") + _number(gds, "gds") * (_number(vds_foot, "foot V_DS")
                                                                        - _number(vds_top, "top V_DS"))


def hold_ratio(static, held_least, name="latch"):
    """Least stored differential while data toggles, over the stored differential before it toggles."""
    static = _number(static, f"{name} stored swing")
    held_least = _number(held_least, f"{name} least swing")
    if static <= 0:
        raise FeasibilityError(f"{name} stores {static:.3g} V before data toggles, so it captured nothing")
    return held_least / static


def verdict(figures, tolerance_pct, steering_min=STEERING_MIN, hold_min=HOLD_MIN, settle_v=BIAS_SETTLE_V):
    """Reasons why a point fails; an empty list is a feasible point."""
    reasons = []
    for name in ("ntop_error", "ptop_error"):
        if abs(_number(figures[name], name)) > settle_v:
            reasons.append(f"bias cannot hold its replica ({name} {figures[name] * 1e3:.1f} mV)")
    steering = _number(figures["steering_worst"], "steering")
    if steering < steering_min:
        reasons.append(f"{figures['steering_worst_pair']} steers {steering * 100:.2f}%")
    deviation = _number(figures["j_deviation_pct"], "J deviation")
    if deviation > tolerance_pct:
        reasons.append(f"J off by {deviation:.1f}% ({figures['j_worst_tail']})")
    if figures.get("states_lost"):
        reasons.append(f"latch states lost: {figures['states_lost']}")
    if "hold_ratio" in figures:
        ratio = _number(figures["hold_ratio"], "hold ratio")
        if ratio < hold_min:
            reasons.append(f"latch holds {ratio * 100:.1f}% of its swing")
    return reasons


def _same(a, b):
    return abs(float(a) - float(b)) < 1e-9


def least_feasible_dv(rows, j, corner):
    """Least dV of a feasible row at one J and corner, or None where no dV is feasible."""
    chosen = [row for row in rows if _same(row["j_ma_per_um"], j) and row["corner"] == corner]
    if not chosen:
        raise FeasibilityError(f"no rows at {j} mA/um and {corner}")
    for row in chosen:
        if row.get("feasible") not in ("yes", "no"):
            raise FeasibilityError(f"row at {j} mA/um, {row.get('dv_v')} V, {corner} has no verdict")
    feasible = [_number(row["dv_v"], "dV") for row in chosen if row["feasible"] == "yes"]
    return min(feasible) if feasible else None


def mismatch_summary(rows, nominal_swing, count=len(SEEDS), steering_min=STEERING_MIN):
    """Spread of the swing and the lowest steering over the samples of one point."""
    spread = opfig.spread([row["buffer_swing_v"] for row in rows], "buffer swing", count=count)
    steering = opfig.spread([row["steering_worst"] for row in rows], "steering", count=count)
    failing = [int(row["seed"]) for row in rows if _number(row["steering_worst"], "steering") < steering_min]
    nominal_swing = _number(nominal_swing, "nominal swing")
    return {"swing_mean_v": spread["mean"], "swing_sigma_v": spread["sigma"], "swing_low_v": spread["low"],
            "swing_bound_v": nominal_swing - SPREAD_SIGMAS * spread["sigma"], "steering_low": steering["low"],
            "failing": failing}


def least_steering_dv(summaries, steering_min=STEERING_MIN):
    """Least dV whose lowest mismatch sample still steers, or None."""
    if not summaries:
        raise FeasibilityError("no mismatch summaries")
    passing = [_number(dv, "dV") for dv, summary in summaries.items()
               if _number(summary["steering_low"], "steering") >= steering_min]
    return min(passing) if passing else None


# Sizing

def load_table(path=sim.SIZING):
    """The load of the sizing table, as the benches draw it."""
    try:
        found = sim.load_sizing(path)["load"]
    except sim.SimError as error:
        raise FeasibilityError(str(error)) from None
    if found["resistor"] != "rppd":
        raise FeasibilityError(f"{path}: the load resistor is {found['resistor']!r}, and the benches draw rppd")
    return found


def resistor_length(dv, j, wf_um, share, reference=REFERENCE_RESISTOR):
    """rppd length of one load finger, scaled from the swing reference of CML_BIAS."""
    current = _number(share, "share") * _number(wf_um, "Wf") * _number(j, "J") * 1e-3
    if current <= 0:
        raise FeasibilityError("the load finger's current must be positive")
    return reference["l_um"] * (_number(dv, "dV") / reference["dv_v"]) * (reference["current_a"] / current)


def _nmos(name, drain, gate, source, fingers="{nf}"):
    return f"{name} {drain} {gate} {source} VSS sg13_lv_nmos w={{wf*1e-6}} l={{l*1e-6}} ng=1 m={fingers}"


def cells_text(fingers):
    """Buffer, AND2 and latch stacks at a finger count, their load and the one-finger bias replicas.

    Device sizes are the deck's parameters. Every pair branch carries a 0 V
    source for its current, and each rppd finger is its own instance.
    """
    if fingers < 1:
        raise FeasibilityError(f"a stack needs at least one finger, not {fingers}")
    load = [".subckt STK_LOAD Y Y_N VBP VDD VSS",
            "XPY Y VBP VDD VDD sg13_lv_pmos w={pw*1e-6} l={pl*1e-6} ng=1 m={nf}",
            "XPYN Y_N VBP VDD VDD sg13_lv_pmos w={pw*1e-6} l={pl*1e-6} ng=1 m={nf}"]
    for index in range(1, fingers + 1):
        load.append(f"XRY{index} VDD Y VSS rppd w={{rw*1e-6}} l={{rl*1e-6}} m=1 b=0")
        load.append(f"XRYN{index} VDD Y_N VSS rppd w={{rw*1e-6}} l={{rl*1e-6}} m=1 b=0")
    load.append(".ends STK_LOAD")

    buffer = [".subckt STK_BUF A A_N Y Y_N VBN VBP VDD VSS",
              _nmos("XMT", "tail", "VBN", "VSS"),
              _nmos("XMS", "common", "VDD", "tail"),
              _nmos("XMA", "sa", "A", "common"), "VSA Y_N sa 0",
              _nmos("XMAN", "san", "A_N", "common"), "VSAN Y san 0",
              "XLOAD Y Y_N VBP VDD VSS STK_LOAD",
              ".ends STK_BUF"]

    # Y = A & B, with the level device above B_N so that every path is three devices high
    gate = [".subckt STK_AND2 A A_N B B_N Y Y_N VBN VBP VDD VSS",
            _nmos("XMT", "tail", "VBN", "VSS"),
            _nmos("XMB", "sb", "B", "tail"), "VSB mid sb 0",
            _nmos("XMBN", "sbn", "B_N", "tail"), "VSBN level sbn 0",
            _nmos("XML", "Y", "VDD", "level"),
            _nmos("XMA", "sa", "A", "mid"), "VSA Y_N sa 0",
            _nmos("XMAN", "san", "A_N", "mid"), "VSAN Y san 0",
            "XLOAD Y Y_N VBP VDD VSS STK_LOAD",
            ".ends STK_AND2"]

    # Q follows D while CK is high and holds through the cross-coupled pair while it is low
    latch = [".subckt STK_LAT CK CK_N D D_N Q Q_N VBN VBP VDD VSS",
             _nmos("XMT", "tail", "VBN", "VSS"),
             _nmos("XMC", "sc", "CK", "tail"), "VSC data sc 0",
             _nmos("XMCN", "scn", "CK_N", "tail"), "VSCN hold scn 0",
             _nmos("XMD", "sd", "D", "data"), "VSD Q_N sd 0",
             _nmos("XMDN", "sdn", "D_N", "data"), "VSDN Q sdn 0",
             _nmos("XMH", "sh", "Q", "hold"), "VSH Q_N sh 0",
             _nmos("XMHN", "shn", "Q_N", "hold"), "VSHN Q shn 0",
             "XLOAD Q Q_N VBP VDD VSS STK_LOAD",
             ".ends STK_LAT"]

    # One-finger replicas of the tallest stack, and the half cell under one load finger
    replica = [".subckt STK_STACK top VBN VDD VSS",
               _nmos("XRT", "t1", "VBN", "VSS", 1),
               _nmos("XRL", "t2", "VDD", "t1", 1),
               _nmos("XRU", "top", "VDD", "t2", 1),
               ".ends STK_STACK",
               ".subckt STK_HALF top VBP VBN VDD VSS",
               "XPL pl VBP VDD VDD sg13_lv_pmos w={pw*1e-6} l={pl*1e-6} ng=1 m=1",
               "VSL pl top 0",
               "XRR VDD rr VSS rppd w={rw*1e-6} l={rl*1e-6} m=1 b=0",
               "VSR rr top 0",
               "XSTACK top VBN VDD VSS STK_STACK",
               ".ends STK_HALF"]
    header = [f"* Written by swingport/feasibility.py from tech/sizing.toml, {fingers} tail fingers; do not edit."]
    return "\n".join(header + load + buffer + gate + latch + replica) + "\n"


# States of the operating-point deck

# Pairs with a tail: label, intended branch, other branch
PAIRS = [
    ("buffer A=1", "b1_a", "b1_an"),
    ("buffer A=0", "b0_an", "b0_a"),
    ("AND2 AB=11 B pair", "a11_b", "a11_bn"),
    ("AND2 AB=11 A pair", "a11_a", "a11_an"),
    ("AND2 AB=10 B pair", "a10_bn", "a10_b"),
    ("AND2 AB=01 B pair", "a01_b", "a01_bn"),
    ("AND2 AB=01 A pair", "a01_an", "a01_a"),
    ("AND2 AB=00 B pair", "a00_bn", "a00_b"),
    ("latch CK=1 D=1 clock pair", "lt1_c", "lt1_cn"),
    ("latch CK=1 D=1 data pair", "lt1_d", "lt1_dn"),
    ("latch CK=1 D=0 clock pair", "lt0_c", "lt0_cn"),
    ("latch CK=1 D=0 data pair", "lt0_dn", "lt0_d"),
    ("latch CK=0 Q=1 clock pair", "lh1_cn", "lh1_c"),
    ("latch CK=0 Q=1 hold pair", "lh1_h", "lh1_hn"),
    ("latch CK=0 Q=0 clock pair", "lh0_cn", "lh0_c"),
    ("latch CK=0 Q=0 hold pair", "lh0_hn", "lh0_h"),
]

# Cells driven by a real stage: label, prefix, branches on the intended output's side,
# the other branches, and the sign of Y - Y_N (or Q - Q_N) when the cell is right
OUTPUTS = [
    ("buffer A=1", "b1", ["b1_a"], ["b1_an"], 1),
    ("buffer A=0", "b0", ["b0_an"], ["b0_a"], -1),
    ("AND2 AB=11", "a11", ["a11_a"], ["a11_an", "a11_bn"], 1),
    ("AND2 AB=10", "a10", ["a10_an", "a10_bn"], ["a10_a"], -1),
    ("AND2 AB=01", "a01", ["a01_an", "a01_bn"], ["a01_a"], -1),
    ("AND2 AB=00", "a00", ["a00_an", "a00_bn"], ["a00_a"], -1),
    ("latch CK=1 D=1", "lt1", ["lt1_d", "lt1_h"], ["lt1_dn", "lt1_hn"], 1),
    ("latch CK=1 D=0", "lt0", ["lt0_dn", "lt0_hn"], ["lt0_d", "lt0_h"], -1),
    ("latch CK=0 Q=1", "lh1", ["lh1_d", "lh1_h"], ["lh1_dn", "lh1_hn"], 1),
    ("latch CK=0 Q=0", "lh0", ["lh0_dn", "lh0_hn"], ["lh0_d", "lh0_h"], -1),
]

# Tails with ideal inputs at the top and the foot of the levels
TAILS = [
    ("buffer", "jbt", "jbf"),
    ("AND2 AB=11", "ja11t", "ja11f"),
    ("AND2 AB=10", "ja10t", "ja10f"),
    ("AND2 AB=01", "ja01t", "ja01f"),
    ("AND2 AB=00", "ja00t", "ja00f"),
    ("latch CK=1 D=1", "jlt1t", "jlt1f"),
    ("latch CK=1 D=0", "jlt0t", "jlt0f"),
    ("latch CK=0 Q=1", "jlh1t", "jlh1f"),
    ("latch CK=0 Q=0", "jlh0t", "jlh0f"),
]
# Holding latches: label, prefix and the sign of Q - Q_N that they store
HOLDING = [
    ("latch CK=0 Q=1, driven", "lh1", 1),
    ("latch CK=0 Q=0, driven", "lh0", -1),
    ("latch CK=0 Q=1, top", "jlh1t", 1),
    ("latch CK=0 Q=1, foot", "jlh1f", 1),
    ("latch CK=0 Q=0, top", "jlh0t", -1),
    ("latch CK=0 Q=0, foot", "jlh0f", -1),
]

BIAS_FIGURES = ["vbn", "vbp", "ntop_error", "ptop_error", "resistor_current", "replica_current"]


def op_expected():
    names = list(BIAS_FIGURES)
    for _, intended, other in PAIRS:
        names += [intended, other]
    for _, prefix, intended, other, _ in OUTPUTS:
        names += [f"{prefix}_tail", f"{prefix}_out"] + intended + other
    for _, top, foot in TAILS:
        for end in (top, foot):
            names += [f"{end}_{kind}" for kind in ("tail", "vds", "vdsat", "gds")]
    for _, prefix, _ in HOLDING:
        names += [f"{prefix}_start", f"{prefix}_out"]
    names += ["b1_drive", "b0_drive"]
    return sorted(set(names))


def op_figures(raw, j, width_um):
    """Steering, output shares, swings, J range and tail margins from one operating-point run."""
    missing = [name for name in op_expected() if name not in raw]
    if missing:
        raise FeasibilityError(f"the operating point lacks {', '.join(missing[:4])}"
                               + (f" and {len(missing) - 4} more" if len(missing) > 4 else ""))
    shares = {label: steering_share(raw[intended], raw[other], label) for label, intended, other in PAIRS}
    pair, steering = least(shares, "steering")
    outputs, swings = {}, {}
    for label, prefix, intended, other, sign in OUTPUTS:
        outputs[label] = output_share([raw[name] for name in intended], [raw[name] for name in other], label)
        swings[label] = sign * _number(raw[f"{prefix}_out"], f"{label} output")
    cell, cell_share = least(outputs, "output share")
    swing_cell, swing = least(swings, "swing")
    lost = held_states(raw)
    static = {label: steady_hold(raw[f"{prefix}_start"], raw[f"{prefix}_out"], sign, label)
              for label, prefix, sign in HOLDING if label.endswith("driven")}
    static_state, static_ratio = least(static, "steady hold ratio")

    ranges, margins = {}, {}
    for label, top, foot in TAILS:
        ranges[label] = j_range(raw[f"{top}_tail"], raw[f"{foot}_tail"], width_um, j)
        margins[f"{label}, top"] = vds_margin(raw[f"{top}_vds"], raw[f"{top}_vdsat"])
        margins[f"{label}, foot"] = vds_margin(raw[f"{foot}_vds"], raw[f"{foot}_vdsat"])
    worst_tail, deviation = greatest({label: item["deviation_pct"] for label, item in ranges.items()}, "J deviation")
    margin_tail, margin = least(margins, "V_DS margin")

    replica = _number(raw["replica_current"], "replica load current") + _number(raw["resistor_current"],
                                                                                 "replica resistor current")
    return {
        "steering_worst": steering, "steering_worst_pair": pair,
        "output_share_worst": cell_share, "output_share_worst_state": cell,
        "swing_least_v": swing, "swing_least_state": swing_cell,
        "buffer_swing_v": min(swings["buffer A=1"], swings["buffer A=0"]),
        "j_deviation_pct": deviation, "j_worst_tail": worst_tail,
        "j_top_ma_per_um": ranges[worst_tail]["j_top"], "j_foot_ma_per_um": ranges[worst_tail]["j_foot"],
        "buffer_j_top_ma_per_um": ranges["buffer"]["j_top"], "buffer_j_foot_ma_per_um": ranges["buffer"]["j_foot"],
        "buffer_margin_top_v": margins["buffer, top"], "buffer_margin_foot_v": margins["buffer, foot"],
        "margin_least_v": margin, "margin_least_tail": margin_tail,
        "vbn_v": raw["vbn"], "vbp_v": raw["vbp"], "ntop_error": raw["ntop_error"], "ptop_error": raw["ptop_error"],
        "resistor_share": _number(raw["resistor_current"], "replica resistor current") / replica,
        "states_lost": ", ".join(lost),
        "steady_hold_ratio": static_ratio, "steady_hold_state": static_state,
    }


def held_states(raw):
    """Holding latches that end in the wrong state, each with the phase in which it lost its value.

    The bench stores the value with the data supporting it while the clock
    falls, then moves the data to the opposite value.
    """
    lost = []
    for label, prefix, sign in HOLDING:
        if sign * _number(raw[f"{prefix}_start"], f"{label} start") <= 0:
            lost.append(f"{label} (as the clock fell)")
        elif sign * _number(raw[f"{prefix}_out"], f"{label} output") <= 0:
            lost.append(f"{label} (against opposing data)")
    return lost


def steady_hold(start, end, sign, name="latch"):
    """Stored differential with opposing data over its size when the clock fell; negative where the latch flipped."""
    start, end = sign * _number(start, f"{name} start"), sign * _number(end, f"{name} end")
    if start == 0:
        raise FeasibilityError(f"{name} stores exactly 0 V, so the bench cannot tell its state")
    return end / abs(start)


# Runs

def point_params(table, load, j, dv, fingers):
    return {"j": j, "dv": dv, "nf": fingers, "wf": table["wf_um"], "l": table["l_um"],
            "pw": load["pmos_w_um"], "pl": load["pmos_l_um"], "rw": load["resistor_w_um"],
            "rl": resistor_length(dv, j, table["wf_um"], load["resistor_share"])}


def run_deck(deck, corner, run_dir, params, expected, fingers):
    """One ngspice run in its own folder with the generated cells beside it; returns its figures."""
    deck_path = sim.prepare(deck, corner, run_dir, params=params)
    (Path(run_dir) / "feasibility_cells.spice").write_text(cells_text(fingers))
    output = sim.run(deck_path)
    return sim.parse(output, expected, where=str(deck_path))


def operating_point(table, load, j, dv, corner, run_dir, drop, fingers):
    params = dict(point_params(table, load, j, dv, fingers), drop=drop)
    raw = run_deck(OP_DECK, corner, run_dir, params, op_expected(), fingers)
    figures = op_figures(raw, j, fingers * table["wf_um"])
    return figures, raw


HOLD_FIGURES = ["captured1", "captured2", "static1", "static2", "least1", "least2", "data_pp", "settled1", "settled2"]


def hold(table, load, j, dv, corner, vbn, vbp, run_dir, fingers, rate_gbps=HOLD_RATE_GBPS, bits=HOLD_BITS):
    """Least hold ratio of a latch storing a 1 and one storing a 0 while their data toggles."""
    bit = 1e-9 / rate_gbps
    params = dict(point_params(table, load, j, dv, fingers), vbn=vbn, vbp=vbp, cload=HOLD_LOAD_F, bit=bit,
                  edge=min(EDGE_S, bit / 4), tcapture=HOLD_CAPTURE_S, tsettle=HOLD_SETTLE_S,
                  ttoggle=HOLD_TOGGLE_S, tstop=HOLD_TOGGLE_S + bits * bit)
    raw = run_deck(HOLD_DECK, corner, run_dir, params, HOLD_FIGURES, fingers)
    found = {"hold_data_swing_v": raw["data_pp"] / 2, "hold_rate_gbps": rate_gbps,
             "hold_settled_v": min(raw["settled1"], raw["settled2"])}

    # Report a latch that stores nothing before data toggles as holding none of its swing
    empty = [state for state, index in (("Q=1", "1"), ("Q=0", "2")) if raw[f"static{index}"] <= 0]
    if empty:
        index = "1" if empty[0] == "Q=1" else "2"
        found.update(hold_ratio=0.0, hold_state=f"{empty[0]} not captured", hold_static_v=raw[f"static{index}"],
                     hold_least_v=raw[f"least{index}"])
        return found
    ratios = {"Q=1": hold_ratio(raw["static1"], raw["least1"], "latch storing 1"),
              "Q=0": hold_ratio(raw["static2"], raw["least2"], "latch storing 0")}
    state, ratio = least(ratios, "hold ratio")
    index = "1" if state == "Q=1" else "2"
    found.update(hold_ratio=ratio, hold_state=state, hold_static_v=raw[f"static{index}"],
                 hold_least_v=raw[f"least{index}"])
    return found


def nominal_point(table, load, j, dv, corner_name, drop, fingers, root=RUNS / "nominal"):
    corner = sim.load_corner(corner_name)
    name = f"{corner_name}-j{j:g}-dv{dv:g}"
    started = time.time()
    row = {"j_ma_per_um": j, "dv_v": dv, "corner": corner_name, "nf": fingers,
           "resistor_l_um": resistor_length(dv, j, table["wf_um"], load["resistor_share"])}
    figures, _ = operating_point(table, load, j, dv, corner, root / name / "op", drop, fingers)
    row.update(figures)
    row.update(hold(table, load, j, dv, corner, figures["vbn_v"], figures["vbp_v"], root / name / "hold", fingers))
    reasons = verdict(row, table["j_tolerance_pct"])
    row["feasible"] = "no" if reasons else "yes"
    row["reasons"] = "; ".join(reasons)
    row["seconds"] = time.time() - started
    return row


def mismatch_point(table, load, j, dv, seed, drop, fingers, root=RUNS / "mismatch"):
    corner = sim.sample(sim.load_corner(MISMATCH_CORNER), seed)
    started = time.time()
    figures, _ = operating_point(table, load, j, dv, corner, root / f"j{j:g}-dv{dv:g}-seed{seed}", drop, fingers)
    row = {"j_ma_per_um": j, "dv_v": dv, "corner": MISMATCH_CORNER, "seed": seed}
    row.update(figures)
    row["steers"] = "yes" if figures["steering_worst"] >= STEERING_MIN else "no"
    row["seconds"] = time.time() - started
    return row


def run_all(tasks, jobs, what, log=say):
    """Rows of every task in order; every failed task is listed, and any failure fails the whole part."""
    rows, errors = [None] * len(tasks), []
    with ThreadPoolExecutor(jobs) as pool:
        futures = {pool.submit(function, *args): (index, label) for index, (label, function, args) in enumerate(tasks)}
        for done, future in enumerate(as_completed(futures), start=1):
            index, label = futures[future]
            try:
                rows[index] = future.result()
            except (FeasibilityError, sim.SimError, opfig.FigureError, study.StudyError) as error:
                errors.append(f"{label}: {error}")
                log(f"feasibility: {what} {label} failed: {error}")
            else:
                row = rows[index]
                note = f", {row['reasons']}" if row.get("reasons") else ""
                log(f"feasibility: {what} {done} of {len(tasks)} ({label}) steers {row['steering_worst'] * 100:.2f}%"
                    + (f", holds {row['hold_ratio'] * 100:.1f}%" if "hold_ratio" in row else "") + note)
    return rows, errors


# Files

COLUMNS = {
    "nominal": ["j_ma_per_um", "dv_v", "corner", "nf", "feasible", "reasons", "steering_worst", "steering_worst_pair",
                "output_share_worst", "output_share_worst_state", "swing_least_v", "swing_least_state",
                "buffer_swing_v", "j_deviation_pct", "j_worst_tail", "j_top_ma_per_um", "j_foot_ma_per_um",
                "buffer_j_top_ma_per_um", "buffer_j_foot_ma_per_um", "buffer_margin_top_v", "buffer_margin_foot_v",
                "margin_least_v", "margin_least_tail", "states_lost", "steady_hold_ratio", "hold_ratio", "hold_state", "hold_static_v", "hold_least_v",
                "hold_data_swing_v", "hold_rate_gbps", "vbn_v", "vbp_v", "ntop_error", "ptop_error",
                "resistor_share", "resistor_l_um", "seconds"],
    "mismatch": ["j_ma_per_um", "dv_v", "corner", "seed", "steers", "steering_worst", "steering_worst_pair",
                 "output_share_worst", "output_share_worst_state", "buffer_swing_v", "swing_least_v",
                 "swing_least_state", "states_lost", "j_deviation_pct", "j_worst_tail", "margin_least_v", "vbn_v", "vbp_v",
                 "ntop_error", "ptop_error", "resistor_share", "seconds"],
}


def write_csv(path, rows, columns, command=COMMAND):
    """Write a whole table; a missing row or figure leaves no table."""
    try:
        study.write_csv(path, rows, columns, command=command, generator=GENERATOR, blanks=False)
    except study.StudyError as error:
        raise FeasibilityError(str(error)) from None


def read_csv(path, columns):
    """Rows of a feasibility CSV; the generator line, the header and every field must be there."""
    try:
        return study.read_csv(path, generator=GENERATOR, columns=columns)
    except study.StudyError as error:
        raise FeasibilityError(str(error)) from None


# Summary

def summarize(nominal_rows, mismatch_rows, log=say):
    for corner in CORNERS:
        for j in J_GRID:
            if not any(_same(row["j_ma_per_um"], j) and row["corner"] == corner for row in nominal_rows):
                continue
            dv = least_feasible_dv(nominal_rows, j, corner)
            log(f"feasibility: least feasible dV at {j:g} mA/um, {corner}: " + (f"{dv:.2f} V" if dv else "none"))
    if not mismatch_rows:
        return
    nominal = {(float(row["j_ma_per_um"]), float(row["dv_v"])): row for row in nominal_rows
               if row["corner"] == MISMATCH_CORNER}
    for j in sorted({float(row["j_ma_per_um"]) for row in mismatch_rows}):
        summaries = {}
        for dv in sorted({float(row["dv_v"]) for row in mismatch_rows if _same(row["j_ma_per_um"], j)}):
            samples = [row for row in mismatch_rows if _same(row["j_ma_per_um"], j) and _same(row["dv_v"], dv)]
            reference = nominal.get((j, dv))
            if reference is None:
                raise FeasibilityError(f"no nominal {MISMATCH_CORNER} row at {j} mA/um and {dv} V")
            summary = mismatch_summary(samples, reference["buffer_swing_v"])
            summaries[dv] = summary
            log(f"feasibility: {j:g} mA/um, {dv:.2f} V, {len(samples)} samples: swing mean "
                f"{summary['swing_mean_v']:.3f} V, sigma {summary['swing_sigma_v'] * 1e3:.1f} mV, lowest "
                f"{summary['swing_low_v']:.3f} V, bound {summary['swing_bound_v']:.3f} V; lowest steering "
                f"{summary['steering_low'] * 100:.2f}%, {len(summary['failing'])} fail")
        band = least_steering_dv(summaries)
        log(f"feasibility: least dV whose every sample steers at {j:g} mA/um: " + (f"{band:.2f} V" if band else "none"))


PARTS = ("nominal", "mismatch", "summary")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the feasibility map of J and dV and write study/feasibility*.csv")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once")
    parser.add_argument("--parts", nargs="+", choices=PARTS, default=list(PARTS),
                        help="parts to run; the nominal rows, and with summary alone the mismatch rows, are read "
                             "from --out where their part is not run")
    parser.add_argument("--j", type=float, nargs="+", default=list(J_GRID), help="densities of the map (mA/um)")
    parser.add_argument("--dv", type=float, nargs="+", default=list(DV_GRID), help="swings of the map (V)")
    parser.add_argument("--mismatch-j", type=float, nargs="+", default=list(MISMATCH_J),
                        help="densities of the mismatch part (mA/um)")
    parser.add_argument("--out", default=str(STUDY))
    args = parser.parse_args(argv)
    out = Path(args.out)
    command = "python -m swingport.feasibility " + " ".join(argv if argv is not None else sys.argv[1:])
    started = time.time()
    try:
        table = sim.load_sizing()
        load = load_table()
        drop = study.output_levels()
        fingers = table["nf"].get(STACK_CELL)
        if not fingers:
            raise FeasibilityError(f"the sizing table gives no nf for {STACK_CELL}")
        say(f"feasibility: {fingers} tail fingers, Wf {table['wf_um']} um, L {table['l_um']} um, load share "
            f"{load['resistor_share']}, inputs from VDD down to VDD - {drop} V, {args.jobs} runs at once")
        errors = []
        nominal_rows, mismatch_rows = [], []
        if "nominal" in args.parts:
            tasks = [(f"{corner} J {j:g} dV {dv:.2f}", nominal_point, (table, load, j, dv, corner, drop, fingers))
                     for j in args.j for dv in args.dv for corner in CORNERS]
            nominal_rows, failed = run_all(tasks, args.jobs, "point")
            errors += failed
            if not failed:
                write_csv(out / "feasibility.csv", nominal_rows, COLUMNS["nominal"], command)
                say(f"feasibility: wrote {out / 'feasibility.csv'} after {time.time() - started:.0f} s")
        else:
            nominal_rows = read_csv(out / "feasibility.csv", COLUMNS["nominal"])
        if "mismatch" in args.parts:
            tasks = [(f"J {j:g} dV {dv:.2f} seed {seed}", mismatch_point, (table, load, j, dv, seed, drop, fingers))
                     for j in args.mismatch_j for dv in args.dv for seed in SEEDS]
            mismatch_rows, failed = run_all(tasks, args.jobs, "sample")
            errors += failed
            if not failed:
                write_csv(out / "feasibility_mismatch.csv", mismatch_rows, COLUMNS["mismatch"], command)
                say(f"feasibility: wrote {out / 'feasibility_mismatch.csv'} after {time.time() - started:.0f} s")
        elif "summary" in args.parts:
            mismatch_rows = read_csv(out / "feasibility_mismatch.csv", COLUMNS["mismatch"])
        if errors:
            raise FeasibilityError(f"{len(errors)} runs failed and no CSV was written for their part:\n  "
                                   + "\n  ".join(errors))
        summarize(nominal_rows, mismatch_rows)
    except (FeasibilityError, sim.SimError, opfig.FigureError, study.StudyError) as error:
        say(f"feasibility: error: {error}")
        return 1
    say(f"feasibility: done in {time.time() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
