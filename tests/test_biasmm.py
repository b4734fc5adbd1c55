# CML_BIAS mismatch and IREF source test
import pytest

from swingport import bias_dc, biasmm, sim, spice

CASES = sim.ROOT / "tests" / "cases" / "biasmm"
SLOW_CORNER = "ss"


@pytest.fixture(scope="module")
def sizing():
    return sim.load_sizing()

# Netlist text

def test_resize_keeps_nodes_and_model():
    text = "* draft\nXDT dn1 IREF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2\n"
    line = biasmm.resize(text, {"XDT": "w=0.8u l=1.5u m=8"}).splitlines()[1]
    print(line)
    assert line == "XDT dn1 IREF VSS VSS sg13_lv_nmos w=0.8u l=1.5u ng=1 m=8"


@pytest.mark.parametrize("case, sizes, message", [
    ("bias_twice.spice", {"XDT": "m=4"}, "XDT found on 2 lines"),
    ("bias_twice.spice", {"XDU": "m=4"}, "XDU found on 0 lines"),
    ("bias_twice.spice", {"XCT": "m=four"}, "m=four is not a number"),
    ("bias_twice.spice", {"XCT": "large"}, "no parameters"),
    ("bias_continued.spice", {"XDT": "m=4"}, "continues on the next line"),
])
def test_resize_bad_input_fails(case, sizes, message):
    with pytest.raises(biasmm.BiasError, match=message):
        biasmm.resize((CASES / case).read_text(), sizes, case)


def test_before_patch_restores_old_sizes():
    print("the 'before' sizing must give every sized device its old size and leave the rest alone")
    (old, new), = biasmm.bias_patches(biasmm.BEFORE)
    old_devices = {words[0]: words for words in (line.split() for _, line in spice.logical_lines(old))}
    for words in (line.split() for _, line in spice.logical_lines(new)):
        if words[0] in biasmm.BEFORE:
            assert " ".join(words[6:]) == biasmm.BEFORE[words[0]]
            assert words[:6] == old_devices[words[0]][:6]
        elif not words[0].startswith("."):
            assert words == old_devices[words[0]]


def test_sized_mismatch_turns_off_every_other_device():
    (_, new), = biasmm.bias_patches({}, "sized")
    devices = [line.split() for _, line in spice.logical_lines(new) if not line.startswith(".")]
    quiet = [words[0] for words in devices if "mm_ok=0" in words]
    print(f"{len(quiet)} of {len(devices)} devices without mismatch")
    assert sorted(words[0] for words in devices if words[0] not in biasmm.SIZED) == sorted(quiet)
    assert len(quiet) < len(devices)


def test_unknown_mismatch_set_fails():
    with pytest.raises(biasmm.BiasError, match="neither 'all' nor 'sized'"):
        biasmm.bias_patches({}, "some")


def test_nominal_buffer_has_no_mismatch():
    text = (sim.CELLS / "CML_BUF_1.spice").read_text()
    nominal = biasmm.nominal_subckt(text, "CML_BUF_1", "CML_BUF_1_NOMINAL")
    devices = [line for _, line in spice.logical_lines(nominal) if line.upper().startswith("X")]
    print(f"{len(devices)} devices in the nominal copy")
    assert nominal.startswith(".subckt CML_BUF_1_NOMINAL ")
    assert devices and all(line.endswith(" mm_ok=0") for line in devices)
    assert ".ends CML_BUF_1_NOMINAL" in nominal


@pytest.mark.parametrize("case, message", [
    ("buffer_no_ends.spice", "no complete .subckt CML_BUF_1"),
    ("buffer_ideal_resistor.spice", "cannot turn off mismatch in RY"),
])
def test_nominal_buffer_bad_input_fails(case, message):
    with pytest.raises(biasmm.BiasError, match=message):
        biasmm.nominal_subckt((CASES / case).read_text(), "CML_BUF_1", "CML_BUF_1_NOMINAL", case)


def test_benches_share_one_source():
    print("bias_startup.cir must carry the source of bias_iref.cir")
    iref = biasmm.source_lines()
    startup = biasmm.source_lines(sim.BENCHES / "bias_startup.cir")
    for name in ("XSD", "XSM"):
        assert iref[name][3:] == startup[name][3:]


@pytest.mark.parametrize("case, message", [
    ("source_no_output.cir", "no XSM"),
    ("source_twice.cir", "XSM appears twice"),
    ("no_such_bench.cir", "cannot read"),
])
def test_source_bad_bench_fails(case, message):
    with pytest.raises(biasmm.BiasError, match=message):
        biasmm.source_lines(CASES / case)


def test_source_bench_follows_sizing_table(sizing):
    assert bias_dc.check_deck(sizing, biasmm.SOURCE_DECK) == []

# Spread and its limits

def summaries_at(dvref_pct, j_pct):
    """Summaries whose limited figures have the given sigma over mean."""
    def samples(percent_dvref, percent_j):
        rows = []
        for sign in [1, -1] * 15:
            row = {name: 1.0 for name in biasmm.FIGURE_NAMES}
            row["dvref"] = 0.4 * (1 + sign * percent_dvref / 100 * (29 / 30) ** 0.5)
            row["j_loop"] = 0.06 * (1 + sign * percent_j / 100 * (29 / 30) ** 0.5)
            rows.append(row)
        return biasmm.summarize(rows)
    return {("after", "all"): samples(dvref_pct, 5.0), ("after", "sized"): samples(1.0, j_pct)}


def test_spread_of_built_samples():
    found = summaries_at(1.5, 1.8)
    print(f"dvref {found[('after', 'all')]['dvref']['sigma_over_mean'] * 100:.3f}%")
    assert found[("after", "all")]["dvref"]["sigma_over_mean"] == pytest.approx(0.015, rel=1e-6)
    assert found[("after", "sized")]["j_loop"]["sigma_over_mean"] == pytest.approx(0.018, rel=1e-6)
    assert biasmm.judge_spread(found) == []


@pytest.mark.parametrize("figure", ["dvref", "j_loop"])
def test_spread_just_past_limit_fails(figure):
    limit = {"dvref": 2.0, "j_loop": 2.0}[figure]
    inside = summaries_at(limit - 0.01, 1.0) if figure == "dvref" else summaries_at(1.0, limit - 0.01)
    outside = summaries_at(limit + 0.01, 1.0) if figure == "dvref" else summaries_at(1.0, limit + 0.01)
    print(f"{figure} at {limit + 0.01:.2f}% must fail")
    assert biasmm.judge_spread(inside) == []
    failures = biasmm.judge_spread(outside)
    assert len(failures) == 1 and f"sigma of {figure} is {limit + 0.01:.2f}%" in failures[0]


def test_spread_without_variant_fails():
    found = summaries_at(1.0, 1.0)
    del found[("after", "sized")]
    with pytest.raises(biasmm.BiasError, match="no spread of j_loop for after"):
        biasmm.judge_spread(found)


def test_sample_without_figure_fails():
    rows = [{name: 1.0 for name in biasmm.FIGURE_NAMES} for _ in range(30)]
    del rows[7]["vbn"]
    with pytest.raises(biasmm.BiasError, match="a sample lacks vbn"):
        biasmm.summarize(rows)


def test_too_few_samples_fail():
    rows = [{name: 1.0 + index for name in biasmm.FIGURE_NAMES} for index in range(29)]
    with pytest.raises(biasmm.BiasError, match="29 samples, expected 30"):
        biasmm.summarize(rows)

# Study file

def test_study_file_round_trip(tmp_path):
    found = summaries_at(1.5, 1.8)
    path = tmp_path / "bias_mismatch.csv"
    biasmm.write_csv(path, biasmm.csv_rows(found))
    rows = biasmm.read_csv(path)
    assert len(rows) == 2 * len(biasmm.FIGURE_NAMES)
    dvref = next(row for row in rows if row["sizing"] == "after" and row["mismatch"] == "all" and row["figure"] == "dvref")
    assert dvref["sigma_pct"] == pytest.approx(1.5, rel=1e-5)


@pytest.mark.parametrize("case, message", [
    ("mismatch_garbled.csv", "unreadable number"),
    ("mismatch_no_generator.csv", "does not name its generator"),
    ("mismatch_no_mismatch_column.csv", "columns"),
    ("no_such_file.csv", "cannot read"),
])
def test_study_file_bad_input_fails(case, message):
    with pytest.raises(biasmm.BiasError, match=message):
        biasmm.read_csv(CASES / case)


def test_committed_study_meets_targets():
    rows = biasmm.read_csv(biasmm.CSV_PATH)
    table = {(row["sizing"], row["mismatch"], row["figure"]): row for row in rows}
    for (name, mismatch, figure), limit in biasmm.SIGMA_LIMITS_PCT.items():
        row = table[(name, mismatch, figure)]
        print(f"{name}, {mismatch}: {figure} sigma {row['sigma_pct']:.2f}% (limit {limit:g}%), "
              f"before {table[('before', mismatch, figure)]['sigma_pct']:.2f}%")
        assert row["count"] == len(biasmm.SEEDS)
        assert row["sigma_pct"] <= limit
        assert table[("before", mismatch, figure)]["sigma_pct"] > limit

# Source bench figures

def source_values(sizing, j_high=None, j_low=None, delivered=1.0):
    width = sizing["nf"]["CML_BUF_1"] * sizing["wf_um"]
    iref = sim.reference_current(sizing)
    j_high = sizing["j_ma_per_um"] if j_high is None else j_high
    j_low = sizing["j_ma_per_um"] if j_low is None else j_low
    return {"j_1": j_high, "j_0": j_low, "itail_1": j_high * width * 1e-3, "itail_0": j_low * width * 1e-3,
            "isupplied": delivered * iref, "delivered": delivered, "vpin": 0.65, "vsd": 0.43,
            "swing_1": 0.4, "swing_0": 0.4, "vbn": 0.9, "vbp": 0.46, "vref": 0.68, "dvref": 0.4, "vsupply": 1.08}


def j_at(sizing, percent):
    return sizing["j_ma_per_um"] * (1 + percent / 100)


def test_source_nominal_passes(sizing):
    result, failures = biasmm.evaluate_source(source_values(sizing), sizing)
    assert failures == [] and result["delivered_pct"] == pytest.approx(0)


@pytest.mark.parametrize("state", ["high", "low"])
@pytest.mark.parametrize("sign", [1, -1])
def test_source_j_just_past_tolerance_fails(sizing, state, sign):
    tolerance = sizing["j_tolerance_pct"]
    inside = {f"j_{state}": j_at(sizing, sign * (tolerance - 0.05))}
    outside = {f"j_{state}": j_at(sizing, sign * (tolerance + 0.05))}
    print(f"J {sign * (tolerance + 0.05):+.2f}% with A {state} must fail")
    assert biasmm.evaluate_source(source_values(sizing, **inside), sizing)[1] == []
    failures = biasmm.evaluate_source(source_values(sizing, **outside), sizing)[1]
    assert len(failures) == 1 and failures[0].startswith(f"A {state}: J ")


@pytest.mark.parametrize("high, low, worst", [(5.0, -7.0, "A low"), (-7.0, 5.0, "A high")])
def test_source_worst_state_in_both_orders(sizing, high, low, worst):
    result, _ = biasmm.evaluate_source(source_values(sizing, j_at(sizing, high), j_at(sizing, low)), sizing)
    print(f"A high {high:+}%, A low {low:+}%: worst {result['worst']['state']}")
    assert result["worst"]["state"] == worst
    assert result["worst"]["deviation_pct"] == pytest.approx(-7.0)


@pytest.mark.parametrize("share, fails", [(0.9799, True), (0.9801, False), (1.0199, False), (1.0201, True)])
def test_source_delivered_limit(sizing, share, fails):
    failures = biasmm.evaluate_source(source_values(sizing, delivered=share), sizing)[1]
    print(f"source at {share:.4f} of IREF: {failures or 'pass'}")
    assert (failures != []) == fails
    if fails:
        assert len(failures) == 1 and "outside +-2%" in failures[0]


def test_source_deck_figures_disagreeing_fail(sizing):
    values = source_values(sizing)
    values["j_0"] *= 2
    values["delivered"] = 0.5
    failures = biasmm.evaluate_source(values, sizing)[1]
    print(failures)
    assert len(failures) == 2
    assert "the deck prints j_0" in failures[0] and "the deck prints delivered" in failures[1]


def test_source_missing_measurement_fails(sizing):
    values = source_values(sizing)
    del values["isupplied"]
    with pytest.raises(biasmm.BiasError, match="missing measurements: isupplied"):
        biasmm.evaluate_source(values, sizing)

# Simulations

@pytest.fixture(scope="module")
def slow_bench(sizing):
    return biasmm.measure_source(SLOW_CORNER, sim.BUILD / "test" / "biasmm")


def test_source_bench_at_slow_corner(sizing, slow_bench):
    result, failures = biasmm.evaluate_source(slow_bench, sizing)
    biasmm.report_source(SLOW_CORNER, result)
    assert failures == []


def source_alone_deck(source, vpin):
    return "\n".join([
        "* pMOS IREF source alone",
        ".param iref=60u",
        "VDD vdd 0 {vdd}",
        "ISET sg 0 {iref}",
        " ".join(["XSD", "sg", "sg"] + source["XSD"][3:]),
        " ".join(["XSM", "sout", "sg"] + source["XSM"][3:]),
        f"VPIN sout 0 {vpin:.6g}",
        ".control",
        "op",
        "let iout = i(vpin)",
        "let vsg = v(vdd) - v(sg)",
        "let vsd = v(vdd) - v(sout)",
        "let lambda_out = @n.xsm.nsg13_lv_pmos[gds] / abs(@n.xsm.nsg13_lv_pmos[ids])",
        "let lambda_diode = @n.xsd.nsg13_lv_pmos[gds] / abs(@n.xsd.nsg13_lv_pmos[ids])",
        "echo @@measurements",
        "print iout vsg vsd lambda_out lambda_diode",
        "echo @@end",
        ".endc",
        ".end",
    ]) + "\n"


def test_delivered_current_matches_mirror_by_hand(sizing, slow_bench, tmp_path):
    print("the source's current at the ss pin, from the finger ratio and the output conductance at both V_SD")
    source = biasmm.source_lines()
    fingers = [spice.number(dict(word.split("=") for word in source[name][6:])["m"]) for name in ("XSD", "XSM")]
    deck = tmp_path / "source_alone.cir"
    deck.write_text(source_alone_deck(source, slow_bench["vpin"]))
    alone = sim.simulate(deck, SLOW_CORNER, tmp_path / "run", ["iout", "vsg", "vsd", "lambda_out", "lambda_diode"])

    # Hand figure: mirror ratio, then the mean conductance across the V_SD step
    iset = sim.reference_current(sizing)
    slope = (alone["lambda_out"] + alone["lambda_diode"]) / 2
    hand = iset * fingers[1] / fingers[0] * (1 + slope * (alone["vsd"] - alone["vsg"]))
    print(f"V_SG {alone['vsg']:.3f} V, V_SD {alone['vsd']:.3f} V: hand {hand * 1e6:.2f} uA, "
          f"source alone {alone['iout'] * 1e6:.2f} uA, bench {slow_bench['isupplied'] * 1e6:.2f} uA")
    assert alone["iout"] == pytest.approx(slow_bench["isupplied"], rel=1e-3)
    assert alone["iout"] == pytest.approx(hand, abs=0.005 * iset)
    assert alone["vsd"] < alone["vsg"] and alone["iout"] < iset


def test_mismatch_samples(tmp_path):
    print("two seeds: a nominal own buffer follows the loop's exactly, a sampled one does not")
    variants = (("after", "all"), ("after", "sized"))
    samples = biasmm.run_mismatch(variants, seeds=(1, 2), jobs=2, run_root=tmp_path)
    sampled, quiet = samples[("after", "all")], samples[("after", "sized")]
    for row in quiet:
        assert row["j"] == row["j_loop"] and row["swing"] == row["swing_loop"]
    assert all(row["j"] != row["j_loop"] for row in sampled)
    assert sampled[0]["dvref"] != sampled[1]["dvref"]
    again = biasmm.run_mismatch((("after", "all"),), seeds=(1,), jobs=1, run_root=tmp_path / "again")
    assert again[("after", "all")][0] == sampled[0]
    for row in sampled:
        print(f"dvref {row['dvref']:.4f} V, J {row['j']:.4f} mA/um, J of the loop {row['j_loop']:.4f} mA/um")
        dv = sim.load_sizing()["dv_v"]
        assert 0.75 * dv < row["dvref"] < 1.25 * dv and 0.045 < row["j_loop"] < 0.075


def test_device_names_of_the_bias_cell():
    names = biasmm.device_names((sim.CELLS / "CML_BIAS.spice").read_text(), "CML_BIAS")
    print(f"{len(names)} devices in CML_BIAS")
    assert "XDT" in names and "XRC" in names and len(names) == len(set(names))
    with pytest.raises(biasmm.BiasError, match="has no .ends"):
        biasmm.device_names((CASES / "buffer_no_ends.spice").read_text(), "CML_BUF_1", "buffer_no_ends.spice")
