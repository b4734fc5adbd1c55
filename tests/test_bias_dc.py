# CML_BIAS DC test
import pytest

from swingport import bias_dc, sim


@pytest.fixture(scope="module")
def sizing():
    return sim.load_sizing()


def figures(sizing, j_high=None, j_low=None, swing_high=None, swing_low=None):
    """Measurements of a buffer at J and dV in both states, with chosen departures."""
    wf, nf = sizing["wf_um"], sizing["nf"]["CML_BUF_1"]
    vdd = 1.2

    def j_of(j):
        return j if j is not None else sizing["j_ma_per_um"]

    high_swing = swing_high if swing_high is not None else sizing["dv_v"]
    low_swing = swing_low if swing_low is not None else sizing["dv_v"]
    return {
        "j_1": j_of(j_high), "itail_1": j_of(j_high) * nf * wf * 1e-3,
        "j_0": j_of(j_low), "itail_0": j_of(j_low) * nf * wf * 1e-3,
        "swing_1": high_swing, "swing_0": low_swing,
        "vy_1": vdd, "vyn_1": vdd - high_swing,
        "vy_0": vdd - low_swing, "vyn_0": vdd,
        "vbn": 0.75, "vbp": 0.37, "vref": vdd - sizing["dv_v"], "vsupply": vdd,
    }


def j_at(sizing, percent):
    return sizing["j_ma_per_um"] * (1 + percent / 100)


def test_nominal_passes(sizing):
    rows, failures = bias_dc.evaluate(figures(sizing), sizing)
    assert failures == []
    assert [row["state"] for row in rows] == ["A high", "A low"]


@pytest.mark.parametrize("state", ["high", "low"])
@pytest.mark.parametrize("sign", [1, -1])
def test_j_just_past_tolerance_fails(sizing, state, sign):
    tolerance = sizing["j_tolerance_pct"]
    inside = {f"j_{state}": j_at(sizing, sign * (tolerance - 0.05))}
    outside = {f"j_{state}": j_at(sizing, sign * (tolerance + 0.05))}
    print(f"J {sign * (tolerance + 0.05):+.2f}% with A {state} must fail")
    assert bias_dc.evaluate(figures(sizing, **inside), sizing)[1] == []
    failures = bias_dc.evaluate(figures(sizing, **outside), sizing)[1]
    assert len(failures) == 1
    assert failures[0].startswith(f"A {state}: J ")


@pytest.mark.parametrize("state", ["high", "low"])
def test_swing_just_outside_band_fails(sizing, state):
    low, high = sizing["swing_min_v"], sizing["swing_max_v"]
    for swing, verdict in ((low + 0.001, None), (low - 0.001, "below"), (high - 0.001, None), (high + 0.001, "above")):
        failures = bias_dc.evaluate(figures(sizing, **{f"swing_{state}": swing}), sizing)[1]
        print(f"A {state}, swing {swing:.3f} V: {failures or 'pass'}")
        if verdict is None:
            assert failures == []
        else:
            assert len(failures) == 1 and verdict in failures[0] and failures[0].startswith(f"A {state}")


def test_outputs_exchanged_fail(sizing):
    print("Y and Y_N exchanged give a negative swing, which must fail")
    values = figures(sizing)
    values["vy_1"], values["vyn_1"] = values["vyn_1"], values["vy_1"]
    failures = bias_dc.evaluate(values, sizing)[1]
    assert any(f"A high: swing {-sizing['dv_v']:.3f} V is below" in failure for failure in failures)


@pytest.mark.parametrize("state", ["1", "0"])
def test_tail_current_off_by_two_fails(sizing, state):
    print(f"a deck J twice the one its tail current gives must fail (state {state})")
    values = figures(sizing)
    values[f"j_{state}"] *= 2
    failures = bias_dc.evaluate(values, sizing)[1]
    assert len(failures) == 1 and f"the deck prints j_{state}" in failures[0]


@pytest.mark.parametrize("state", ["1", "0"])
def test_deck_swing_disagreeing_fails(sizing, state):
    print(f"a deck swing that its levels do not give must fail (state {state})")
    values = figures(sizing)
    values[f"swing_{state}"] += 0.01
    failures = bias_dc.evaluate(values, sizing)[1]
    assert len(failures) == 1 and f"the deck prints swing_{state}" in failures[0]


def test_deck_follows_sizing_table(sizing):
    print("the deck's IREF and dV must be the sizing table's")
    assert bias_dc.check_deck(sizing) == []


def test_deck_with_other_iref_fails(sizing, tmp_path):
    print("a deck whose IREF differs from nf x Wf x J must fail")
    deck = tmp_path / "bias_dc.sp"
    line = f".param dv={sizing['dv_v']:g} iref=60u"
    deck.write_text(bias_dc.DECK.read_text().replace(line, f".param dv={sizing['dv_v']:g} iref=30u"))
    faults = bias_dc.check_deck(sizing, deck)
    assert len(faults) == 1 and "iref" in faults[0]


def test_deck_without_dv_fails(sizing, tmp_path):
    print("a deck that sets no dV must fail")
    deck = tmp_path / "bias_dc.sp"
    deck.write_text(bias_dc.DECK.read_text().replace(f".param dv={sizing['dv_v']:g} iref=60u", ".param iref=60u"))
    assert bias_dc.check_deck(sizing, deck) == [f"{deck} sets no dv"]


def test_missing_measurement_fails(sizing):
    values = figures(sizing)
    del values["itail_0"]
    with pytest.raises(sim.SimError, match="missing measurements: itail_0"):
        bias_dc.evaluate(values, sizing)


@pytest.fixture(scope="module")
def measured(sizing):
    return {corner: bias_dc.measure(corner, sizing, sim.BUILD / "test" / "bias_dc" / corner) for corner in ("tt", "ss")}


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_bias_drives_buffer_at_j_and_dv(sizing, measured, corner):
    print(f"CML_BIAS with CML_BUF_1 at {corner}")
    values = measured[corner]
    rows, failures = bias_dc.evaluate(values, sizing)
    bias_dc.report(corner, values, rows, failures, sizing)
    assert failures == []
    for row in rows:
        assert row["high"] == pytest.approx(values["vsupply"], abs=0.01)


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_tail_carries_iref(sizing, measured, corner):
    rows, _ = bias_dc.evaluate(measured[corner], sizing)

    # Compare with the hand figure: the buffer has the bias's nf, so its tail carries IREF
    for row in rows:
        print(f"{corner}, {row['state']}: tail {row['itail'] * 1e6:.2f} uA against IREF "
              f"{sim.reference_current(sizing) * 1e6:.2f} uA")
        assert row["itail"] == pytest.approx(sim.reference_current(sizing), rel=0.05)
