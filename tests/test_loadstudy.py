# Load study figures
import math
from pathlib import Path

import numpy as np
import pytest

from swingport import load, loadstudy, opfig, sim, study

CASES = Path(__file__).parent / "cases" / "loadstudy"
RUNS = sim.BUILD / "test" / "loadstudy"


def test_crossing_of_a_falling_line():
    print("y = 1 - x falls through 0.25 at x = 0.75")
    x = np.linspace(0, 1, 11)
    assert loadstudy.crossing(x, 1 - x, 0.25) == pytest.approx(0.75)


@pytest.mark.parametrize("y, message", [
    (np.linspace(0, 1, 11), "never falls"),
    (np.linspace(0.2, 0.1, 11), "never falls"),
    (np.array([1.0, float("nan"), 0.0]), "finite"),
])
def test_crossing_without_a_fall_fails(y, message):
    with pytest.raises(loadstudy.LoadError, match=message):
        loadstudy.crossing(np.linspace(0, 1, y.size), y, 0.5)


def test_linear_load_has_ratio_one():
    print("a 13.3 kohm resistor: ratio 1, short swing 0.906 x dV")
    drop = np.linspace(0, 1.2, 1201)
    current = drop / 13.33e3
    i_low, conductance, ratio, short = loadstudy.low_level(drop, current, 0.4)
    assert i_low == pytest.approx(0.4 / 13.33e3)
    assert ratio == pytest.approx(1.0, abs=1e-6)
    assert short == pytest.approx(0.4 * (1 - loadstudy.SHORTFALL), abs=1e-4)


def test_square_law_load_against_hand_formula():
    print("triode square law: r_small / r_large = (Vov - dV / 2) / (Vov - dV)")
    overdrive, dv = 0.6, 0.4
    drop = np.linspace(0, 0.6, 6001)
    current = 1e-4 * (overdrive * drop - drop ** 2 / 2)
    _, _, ratio, _ = loadstudy.low_level(drop, current, dv)
    assert ratio == pytest.approx((overdrive - dv / 2) / (overdrive - dv), rel=1e-3)


def test_sweep_short_of_dv_fails():
    drop = np.linspace(0, 0.395, 100)
    with pytest.raises(loadstudy.LoadError, match="does not hold dV"):
        loadstudy.low_level(drop, drop / 1e4, 0.4)


def test_ratio_input_must_be_sound():
    for args in [(0.4, 0.0, 1e-4), (0.4, 3e-5, -1e-5), (0.4, "3e-5O", 1e-4)]:
        with pytest.raises(opfig.FigureError):
            opfig.resistance_ratio(*args)


@pytest.mark.parametrize("taus", [(20e-12, 40e-12), (40e-12, 20e-12)])
def test_settle_time_picks_the_slower_edge(taus):
    print(f"edges with tau {taus[0] * 1e12:g} and {taus[1] * 1e12:g} ps: the slower one sets the figure")
    tau = max(taus)
    time = np.linspace(0, 1e-9, 4001)
    out = np.where(time < 0.5e-9, -1 + 2 * (1 - np.exp(-time / taus[0])), 1 - 2 * (1 - np.exp(-(time - 0.5e-9) / taus[1])))
    settle = loadstudy.settle_time(time, out, [(0.0, 0.499e-9), (0.5e-9, 1e-9)])
    assert settle == pytest.approx(tau * math.log(1 / loadstudy.SETTLE_SHARE), rel=0.02)


def test_unsettled_edge_fails():
    time = np.linspace(0, 1e-9, 1001)
    out = np.sin(2 * math.pi * time / 0.3e-9)
    with pytest.raises(loadstudy.LoadError, match="not settled|does not move"):
        loadstudy.settle_time(time, out, [(0.0, 1e-9)])


def test_settle_window_too_short_fails():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(loadstudy.LoadError, match="fewer than ten points"):
        loadstudy.settle_time(time, time, [(0.0, 5e-11)])


def test_rppd_length_against_the_model():
    print("the rppd length formula against an ngspice run of the kit's rppd at tt")
    table = sim.load_sizing()
    length = load.load_length(table, table["nf"]["CML_BUF_1"], 12.85)
    run = RUNS / "rppd"
    values = study.run_deck(sim.BENCHES / "load_rppd.cir", "tt", run, {"l": length * 1e-6, "w": 0.5e-6}, ["resistance"])
    print(f"l {length} um: formula {load.rppd_resistance(length, 0.5):.0f} ohm, ngspice {values['resistance']:.0f} ohm")
    assert values["resistance"] == pytest.approx(load.rppd_resistance(length, 0.5), rel=0.01)


@pytest.fixture(scope="module")
def committed():
    rows = study.read_csv(loadstudy.OUT, generator="swingport/loadstudy.py", columns=loadstudy.COLUMNS)
    assert rows, "study/load.csv is empty"
    return rows


def find(rows, name, corner, dv):
    matches = [row for row in rows if row["load"] == name and row["corner"] == corner and float(row["dv_v"]) == dv]
    assert len(matches) == 1, f"{name} {corner} {dv}: {len(matches)} rows"
    return matches[0]


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_small_signal_resistance_against_two_currents(committed, corner):
    print(f"pMOS load at {corner}: r_small from the drain current at dV +- 10 mV against the study's figure")
    row = find(committed, "pmos_0.5_0.13", corner, 0.4)
    subckt, _ = loadstudy.load_subckt(0.5, 0.13, 0.0, 0.4, 30e-6)
    currents = []
    for dv in (0.39, 0.41):
        run = RUNS / f"two-point-{corner}-{dv}"
        values = study.run_deck(CASES / "load_op.cir", corner, run, {"dv": dv, "vbp": float(row["vbp_v"])}, ["iload"],
                                extra_files={"load.inc": subckt})
        currents.append(values["iload"])
    hand = 0.02 / (currents[1] - currents[0]) / 1e3
    print(f"two-point {hand:.2f} kohm, study {float(row['r_small_kohm']):.2f} kohm")
    assert hand == pytest.approx(float(row["r_small_kohm"]), rel=0.03)


def test_committed_point_simulates_again(committed):
    print("rppd_0.8 at tt and dV 0.40 V, simulated again against study/load.csv")
    table = sim.load_sizing()
    candidate = next(c for c in loadstudy.CANDIDATES if c[0] == "rppd_0.8")
    fresh = loadstudy.point(candidate, "tt", 0.4, table, run_root=RUNS / "again")
    row = find(committed, "rppd_0.8", "tt", 0.4)
    for key in ("vbp_v", "ratio", "swing_short_v", "settle_ps"):
        print(f"  {key}: {fresh[key]:.4g} against {float(row[key]):.4g}")
        assert fresh[key] == pytest.approx(float(row[key]), rel=0.02)
