# Feasibility map tests
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from swingport import feasibility, sim, study

CASES = Path(__file__).parent / "cases" / "feasibility"

# The committed point that is simulated again, and how close it must come
POINT = {"j": 0.06, "dv": 0.45, "corner": "tt"}
AGREEMENT = 1e-3


# Steering and output shares

def test_steering_share_from_branch_currents():
    print("57 uA against 3 uA is 95%")
    assert feasibility.steering_share(57e-6, 3e-6) == pytest.approx(0.95)
    assert feasibility.output_share([50e-6, 4e-6], [6e-6]) == pytest.approx(0.9)


@pytest.mark.parametrize("intended, other, message", [
    (None, 1e-6, "not a number"),
    ("5.7e-5x", 1e-6, "not a number"),
    (float("nan"), 1e-6, "nan"),
    (-1.1e-9, 1e-6, "carry no tail current"),
    (1e-6, -1.1e-9, "carry no tail current"),
    (0.0, 0.0, "carry no tail current"),
])
def test_steering_share_refuses_bad_currents(intended, other, message):
    with pytest.raises(feasibility.FeasibilityError, match=message):
        feasibility.steering_share(intended, other)


@pytest.mark.parametrize("order", [1, -1])
def test_least_and_greatest_in_both_orders(order):
    values = dict(list({"AND2 B pair": 0.951, "buffer": 0.992}.items())[::order])
    print(f"order {order}: the AND2 pair is the least, the buffer the greatest")
    assert feasibility.least(values) == ("AND2 B pair", 0.951)
    assert feasibility.greatest(values) == ("buffer", 0.992)


@pytest.mark.parametrize("values", [{}, None, {"buffer": "0.9.5"}])
def test_least_refuses_empty_or_garbled(values):
    with pytest.raises(feasibility.FeasibilityError):
        feasibility.least(values)


# Tail figures

def test_vds_margin_sense():
    print("a tail at V_DS 0.28 V with V_DSAT 0.30 V is 20 mV into triode")
    assert feasibility.vds_margin(0.28, 0.30) == pytest.approx(-0.02)
    with pytest.raises(feasibility.FeasibilityError):
        feasibility.vds_margin("0.28", None)


def test_j_range_by_hand():
    print("60 and 56.4 uA in 1 um of tail against 0.06 mA/um: 0.060 and 0.0564, 6% off")
    figures = feasibility.j_range(60e-6, 56.4e-6, 1.0, 0.06)
    assert figures["j_top"] == pytest.approx(0.06)
    assert figures["j_foot"] == pytest.approx(0.0564)
    assert figures["deviation_pct"] == pytest.approx(6.0)


@pytest.mark.parametrize("width, target", [(0.0, 0.06), (1.0, 0.0), ("1 um", 0.06)])
def test_j_range_refuses_bad_inputs(width, target):
    with pytest.raises(feasibility.FeasibilityError):
        feasibility.j_range(60e-6, 56e-6, width, target)


def test_foot_current_estimate():
    print("60 uA, gds 60 uS and a V_DS 35 mV lower give 57.9 uA")
    assert feasibility.foot_current_estimate(60e-6, 60e-6, 0.28, 0.245) == pytest.approx(57.9e-6)


# Hold ratio

def test_hold_ratio_just_past_the_limit():
    print("0.3199 of 0.4 V is 79.98%, below 80%, and 0.3201 is 80.03%")
    assert feasibility.hold_ratio(0.4, 0.3199) < feasibility.HOLD_MIN
    assert feasibility.hold_ratio(0.4, 0.3201) >= feasibility.HOLD_MIN


@pytest.mark.parametrize("static, least", [(0.0, 0.1), (-0.4, -0.3), ("0.4 V", 0.3), (0.4, float("inf"))])
def test_hold_ratio_refuses(static, least):
    with pytest.raises(feasibility.FeasibilityError):
        feasibility.hold_ratio(static, least)


# Verdict

def good_figures(**changes):
    figures = {"ntop_error": 1e-4, "ptop_error": -2e-4, "steering_worst": 0.98, "steering_worst_pair": "AND2 B pair",
               "j_deviation_pct": 5.0, "j_worst_tail": "buffer", "states_lost": "", "hold_ratio": 0.9}
    figures.update(changes)
    return figures


def test_verdict_of_a_good_point():
    assert feasibility.verdict(good_figures(), 10) == []


@pytest.mark.parametrize("changes, passes, words", [
    ({"steering_worst": 0.9699}, False, "steers 96.99%"),
    ({"steering_worst": 0.97}, True, ""),
    ({"j_deviation_pct": 10.01}, False, "J off by 10.0%"),
    ({"j_deviation_pct": 10.0}, True, ""),
    ({"hold_ratio": 0.7999}, False, "holds 80.0%"),
    ({"hold_ratio": 0.80}, True, ""),
    ({"ntop_error": 0.0051}, False, "bias cannot hold"),
    ({"ptop_error": -0.0051}, False, "bias cannot hold"),
    ({"states_lost": "latch CK=0 Q=1, driven (against opposing data)"}, False, "latch states lost"),
])
def test_verdict_just_past_each_limit(changes, passes, words):
    reasons = feasibility.verdict(good_figures(**changes), 10)
    print(f"{changes}: {reasons}")
    assert (reasons == []) == passes
    assert words in "; ".join(reasons)


@pytest.mark.parametrize("changes", [{"steering_worst": None}, {"j_deviation_pct": "5 %"}, {"hold_ratio": math.nan}])
def test_verdict_refuses_garbled_figures(changes):
    with pytest.raises(feasibility.FeasibilityError):
        feasibility.verdict(good_figures(**changes), 10)


# Least feasible dV

def map_rows(verdicts, j=0.06, corner="ss"):
    return [{"j_ma_per_um": j, "dv_v": dv, "corner": corner, "feasible": verdict} for dv, verdict in verdicts]


@pytest.mark.parametrize("order", [1, -1])
def test_least_feasible_dv_in_both_orders(order):
    rows = map_rows([(0.40, "no"), (0.45, "yes"), (0.50, "yes")])[::order]
    rows += map_rows([(0.35, "yes")], corner="tt") + map_rows([(0.30, "yes")], j=0.05)
    print(f"order {order}: 0.45 V at 0.06 mA/um and ss, not the tt or 0.05 mA/um rows")
    assert feasibility.least_feasible_dv(rows, 0.06, "ss") == pytest.approx(0.45)


def test_least_feasible_dv_with_none_feasible():
    assert feasibility.least_feasible_dv(map_rows([(0.45, "no"), (0.50, "no")]), 0.06, "ss") is None


@pytest.mark.parametrize("rows", [[], map_rows([(0.45, "maybe")]), map_rows([(0.45, "")])])
def test_least_feasible_dv_refuses(rows):
    with pytest.raises(feasibility.FeasibilityError):
        feasibility.least_feasible_dv(rows, 0.06, "ss")


# Mismatch

def samples(steerings, swings):
    return [{"seed": seed, "steering_worst": steering, "buffer_swing_v": swing}
            for seed, (steering, swing) in enumerate(zip(steerings, swings), start=1)]


def test_mismatch_summary():
    rows = samples([0.98, 0.9699, 0.99, 0.975], [0.40, 0.42, 0.44, 0.38])
    summary = feasibility.mismatch_summary(rows, 0.41, count=4)
    sigma = math.sqrt(sum((value - 0.41) ** 2 for value in (0.40, 0.42, 0.44, 0.38)) / 3)
    print(f"sigma {sigma:.4f} V, one sample just under 97%")
    assert summary["swing_mean_v"] == pytest.approx(0.41)
    assert summary["swing_sigma_v"] == pytest.approx(sigma)
    assert summary["swing_low_v"] == pytest.approx(0.38)
    assert summary["swing_bound_v"] == pytest.approx(0.41 - 3 * sigma)
    assert summary["steering_low"] == pytest.approx(0.9699)
    assert summary["failing"] == [2]


def test_mismatch_summary_refuses_a_short_or_garbled_set():
    with pytest.raises(Exception, match="3 samples, expected 30"):
        feasibility.mismatch_summary(samples([0.98] * 3, [0.4] * 3), 0.4)
    with pytest.raises(Exception, match="not a number"):
        feasibility.mismatch_summary(samples([0.98, "n/a"], [0.4, 0.4]), 0.4, count=2)


@pytest.mark.parametrize("order", [1, -1])
def test_least_steering_dv_in_both_orders(order):
    summaries = dict(list({0.40: {"steering_low": 0.9699}, 0.45: {"steering_low": 0.97},
                           0.50: {"steering_low": 0.99}}.items())[::order])
    assert feasibility.least_steering_dv(summaries) == pytest.approx(0.45)
    assert feasibility.least_steering_dv({0.40: {"steering_low": 0.96}}) is None
    with pytest.raises(feasibility.FeasibilityError):
        feasibility.least_steering_dv({})


# Figures of one operating point

def synthetic_raw():
    """An operating point in which every pair steers 57 of 57.5 uA and every latch holds."""
    raw = {name: 0.0 for name in feasibility.op_expected()}
    raw.update(vbn=0.79, vbp=0.59, ntop_error=3e-4, ptop_error=1.4e-3, resistor_current=24e-6, replica_current=6e-6)
    for _, intended, other in feasibility.PAIRS:
        raw[intended], raw[other] = 57e-6, 0.5e-6
    for _, prefix, _, _, sign in feasibility.OUTPUTS:
        raw[f"{prefix}_tail"], raw[f"{prefix}_out"] = 60e-6, sign * 0.4
    for _, top, foot in feasibility.TAILS:
        raw.update({f"{top}_tail": 60e-6, f"{top}_vds": 0.28, f"{top}_vdsat": 0.29, f"{top}_gds": 6e-5,
                    f"{foot}_tail": 58e-6, f"{foot}_vds": 0.25, f"{foot}_vdsat": 0.29, f"{foot}_gds": 7e-5})
    for _, prefix, sign in feasibility.HOLDING:
        raw[f"{prefix}_start"], raw[f"{prefix}_out"] = sign * 0.4, sign * 0.35
    return raw


@pytest.mark.parametrize("worse, better", [(("a11_b", "a11_bn"), ("lh1_cn", "lh1_c")),
                                           (("lh1_cn", "lh1_c"), ("a11_b", "a11_bn"))])
def test_op_figures_pick_the_worst_pair_in_either_place(worse, better):
    raw = synthetic_raw()
    raw[worse[1]], raw[better[1]] = 3e-6, 2e-6
    figures = feasibility.op_figures(raw, 0.06, 1.0)
    label = next(label for label, intended, _ in feasibility.PAIRS if intended == worse[0])
    print(f"{label} steers {figures['steering_worst']:.4f}")
    assert figures["steering_worst_pair"] == label
    assert figures["steering_worst"] == pytest.approx(57 / 60)
    assert figures["states_lost"] == ""
    assert figures["steady_hold_ratio"] == pytest.approx(0.35 / 0.4)
    assert figures["resistor_share"] == pytest.approx(0.8)


@pytest.mark.parametrize("foot, worst", [(53.9e-6, "AND2 AB=10"), (66.1e-6, "AND2 AB=10")])
def test_op_figures_pick_the_worst_tail_either_way(foot, worst):
    raw = synthetic_raw()
    raw["ja10f_tail"] = foot
    figures = feasibility.op_figures(raw, 0.06, 1.0)
    print(f"a foot current of {foot * 1e6:.1f} uA is {figures['j_deviation_pct']:.2f}% off")
    assert figures["j_worst_tail"] == worst
    assert figures["j_deviation_pct"] == pytest.approx(abs(foot / 60e-6 - 1) * 100)
    assert figures["margin_least_v"] == pytest.approx(-0.04)


def test_op_figures_report_lost_states():
    raw = synthetic_raw()
    raw["lh1_out"] = -0.3
    raw["jlh0f_start"] = 0.2
    figures = feasibility.op_figures(raw, 0.06, 1.0)
    print(figures["states_lost"])
    assert "latch CK=0 Q=1, driven (against opposing data)" in figures["states_lost"]
    assert "latch CK=0 Q=0, foot (as the clock fell)" in figures["states_lost"]
    assert figures["steady_hold_ratio"] == pytest.approx(-0.75)
    assert figures["steady_hold_state"] == "latch CK=0 Q=1, driven"


def test_op_figures_refuse_a_garbled_figure():
    raw = synthetic_raw()
    raw["lt1_d"] = float("nan")
    with pytest.raises(feasibility.FeasibilityError, match="nan"):
        feasibility.op_figures(raw, 0.06, 1.0)
    raw = synthetic_raw()
    raw["lh0_start"] = 0.0
    with pytest.raises(feasibility.FeasibilityError, match="exactly 0 V"):
        feasibility.op_figures(raw, 0.06, 1.0)


# Netlist and files

def test_resistor_length_by_hand():
    print("0.4 V at 0.8 x 0.5 um x 0.06 mA/um = 24 uA: 16.67 kOhm, 2.5 x the 12.85 um reference")
    assert feasibility.resistor_length(0.4, 0.06, 0.5, 0.8) == pytest.approx(32.125)
    assert feasibility.resistor_length(0.3, 0.06, 0.5, 0.8) == pytest.approx(32.125 * 0.75)
    with pytest.raises(feasibility.FeasibilityError):
        feasibility.resistor_length(0.4, 0.0, 0.5, 0.8)


@pytest.mark.parametrize("fingers", [1, 2, 4])
def test_cells_draw_one_rppd_per_finger_and_side(fingers):
    text = feasibility.cells_text(fingers)
    load = text[text.index(".subckt STK_LOAD"):text.index(".ends STK_LOAD")]
    assert load.count(" rppd ") == 2 * fingers
    assert text.count(".subckt") == text.count(".ends") == 6
    assert " m={nf}" in text and "m=2" not in text


def test_cells_refuse_no_fingers():
    with pytest.raises(feasibility.FeasibilityError):
        feasibility.cells_text(0)


def test_load_table_of_the_sizing_table():
    load = feasibility.load_table()
    assert load["resistor"] == "rppd" and 0 < load["resistor_share"] <= 1


def test_garbled_ngspice_output_fails():
    text = (CASES / "garbled_op.out").read_text()
    with pytest.raises(sim.SimError, match="unparsed line"):
        sim.parse(text, feasibility.op_expected())


def test_missing_figures_fail():
    with pytest.raises(feasibility.FeasibilityError, match="lacks"):
        feasibility.op_figures({"vbn": 0.8}, 0.06, 1.0)


@pytest.mark.parametrize("name, message", [("no_generator.csv", "does not name its generator"),
                                           ("short_row.csv", "fields"), ("missing.csv", "cannot read")])
def test_read_csv_refuses(name, message):
    with pytest.raises(feasibility.FeasibilityError, match=message):
        feasibility.read_csv(CASES / name, feasibility.COLUMNS["mismatch"])


def test_partial_table_is_not_written(tmp_path):
    with pytest.raises(feasibility.FeasibilityError, match="missing rows"):
        feasibility.write_csv(tmp_path / "partial.csv", [{"j_ma_per_um": 0.06}, None], ["j_ma_per_um"])
    assert not (tmp_path / "partial.csv").exists()


# Simulations

@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    """The committed point again, its raw operating point, a slow hold and a small input step, three at once."""
    root = tmp_path_factory.mktemp("feasibility")
    table, load = sim.load_sizing(), feasibility.load_table()
    drop = study.output_levels()
    fingers = table["nf"][feasibility.STACK_CELL]
    corner = sim.load_corner(POINT["corner"])
    committed = [row for row in feasibility.read_csv(feasibility.STUDY / "feasibility.csv",
                                                     feasibility.COLUMNS["nominal"])
                 if row["corner"] == POINT["corner"] and float(row["j_ma_per_um"]) == POINT["j"]
                 and float(row["dv_v"]) == POINT["dv"]]
    assert len(committed) == 1
    stored = committed[0]
    vbn, vbp = float(stored["vbn_v"]), float(stored["vbp_v"])
    params = dict(feasibility.point_params(table, load, POINT["j"], POINT["dv"], fingers), vbn=vbn, vbp=vbp,
                  step=0.01)
    print(f"feasibility: simulating {POINT} again, with a slow hold and a small step beside it")
    with ThreadPoolExecutor(3) as pool:
        row = pool.submit(feasibility.nominal_point, table, load, POINT["j"], POINT["dv"], POINT["corner"], drop,
                          fingers, root / "point")
        slow = pool.submit(feasibility.hold, table, load, POINT["j"], POINT["dv"], corner, vbn, vbp, root / "slow",
                           fingers, 0.1, 2)
        step = pool.submit(feasibility.run_deck, CASES / "small_step.cir", corner, root / "step", params,
                           ["on", "off", "gm_on", "gm_off", "tail_vds", "tail_vdss", "tail_vsat"], fingers)
        raw = feasibility.operating_point(table, load, POINT["j"], POINT["dv"], corner, root / "raw", drop,
                                          fingers)[1]
        return {"stored": stored, "row": row.result(), "slow": slow.result(), "step": step.result(), "raw": raw,
                "width": fingers * table["wf_um"]}


def test_committed_point_again(fresh):
    stored, row = fresh["stored"], fresh["row"]
    for name in feasibility.COLUMNS["nominal"]:
        if name == "seconds":
            continue
        try:
            value = float(stored[name])
        except ValueError:
            assert str(row[name]) == stored[name], name
            continue
        print(f"{name}: {row[name]:.6g} against {value:.6g}")
        assert row[name] == pytest.approx(value, rel=AGREEMENT, abs=1e-5), name


def test_foot_current_against_the_tail_conductance(fresh):
    raw = fresh["raw"]
    for label, top, foot in feasibility.TAILS:
        estimate = feasibility.foot_current_estimate(raw[f"{top}_tail"], raw[f"{top}_gds"], raw[f"{top}_vds"],
                                                     raw[f"{foot}_vds"])
        change, expected = raw[f"{foot}_tail"] - raw[f"{top}_tail"], estimate - raw[f"{top}_tail"]
        print(f"{label}: the foot moves the tail by {change * 1e6:.2f} uA, gds x dV_DS gives {expected * 1e6:.2f} uA")
        assert change < 0
        assert change == pytest.approx(expected, rel=0.25)


def test_margin_against_the_model_saturation_limit(fresh):
    step = fresh["step"]
    margin = feasibility.vds_margin(step["tail_vds"], step["tail_vdss"])
    print(f"V_DS {step['tail_vds']:.4f} V less vdss {step['tail_vdss']:.4f} V is {margin:.4f} V, PSP's vsat "
          f"{step['tail_vsat']:.4f} V")
    assert step["tail_vdss"] > 0.1
    assert margin == pytest.approx(step["tail_vsat"], abs=1e-3)


def test_steady_hold_against_a_slow_transient(fresh):
    slow = fresh["slow"]
    steady, settled = fresh["row"]["steady_hold_ratio"], slow["hold_settled_v"] / slow["hold_static_v"]
    print(f"steady opposing data keeps {steady:.3f} of the stored swing, the end of a 10 ns opposing bit "
          f"{settled:.3f}, and its edges dip to {slow['hold_ratio']:.3f}")
    assert settled == pytest.approx(steady, abs=0.01)


def test_steering_at_a_small_step_against_gm(fresh):
    step = fresh["step"]
    share = feasibility.steering_share(step["on"], step["off"])
    gm = (step["gm_on"] + step["gm_off"]) / 2
    expected = gm * 0.01 / (2 * (step["on"] + step["off"]))
    print(f"a 10 mV step moves the share by {share - 0.5:.4f}, gm x step / 2 I gives {expected:.4f}")
    assert share - 0.5 == pytest.approx(expected, rel=0.15)
