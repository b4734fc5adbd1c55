# ngspice runner and parser
import shutil
from pathlib import Path

import pytest

from swingport import sim

CASES = Path(__file__).parent / "cases" / "sim"
RUNS = sim.BUILD / "test" / "sim"
NAMES = ["itail_1", "itail_0", "ignd_1", "ignd_0", "vy_1", "vyn_1", "vy_0", "vyn_0",
         "ireplica", "vbn", "vbp", "vref", "vsupply"]


def read(case):
    return (CASES / case).read_text()


def test_parse_good_output():
    print("a complete measurement block parses")
    values = sim.parse(read("good.out"), NAMES)
    assert values["itail_1"] == pytest.approx(5.003663e-05)
    assert values["vsupply"] == pytest.approx(1.2)
    assert len(values) == len(NAMES)


@pytest.mark.parametrize("case, message", [
    ("missing.out", "missing measurements: vbp"),
    ("garbled.out", "unparsed line in the measurements: 'vbp = 3.68O839e-01'"),
    ("error.out", "ngspice reported: Error: unknown subckt"),
    ("aborted.out", "ngspice reported: doAnalyses: OP:  Timestep too small"),
    ("nan.out", "measurement vbn is nan"),
    ("unterminated.out", "no '@@end'"),
    ("twice.out", "vbn printed twice"),
])
def test_bad_output_fails(case, message):
    print(f"{case} must fail with '{message}'")
    with pytest.raises(sim.SimError, match=message.replace("(", r"\(").replace(")", r"\)")):
        sim.parse(read(case), NAMES)


def test_output_without_block_fails():
    with pytest.raises(sim.SimError, match="expected one '@@measurements' line, found 0"):
        sim.parse("Note: No compatibility mode selected!\n", ["vbn"])


def test_corners_from_limits():
    tt, ss = sim.load_corner("tt"), sim.load_corner("ss")
    print(f"corners: {tt}, {ss}")
    assert (tt.vdd, tt.temp, tt.mos, tt.res, tt.cap) == (1.2, 25, "mos_tt", "res_typ", "cap_typ")
    assert (ss.vdd, ss.temp, ss.mos, ss.res, ss.cap) == (1.08, 125, "mos_ss", "res_wcs", "cap_wcs")


def test_unknown_corner_fails():
    with pytest.raises(sim.SimError, match="no corner named 'fs'"):
        sim.load_corner("fs")


def test_extra_corner_from_configuration():
    print("the configuration adds ff at -40 C and 1.32 V")
    ff = sim.load_corner("ff")
    assert (ff.vdd, ff.temp, ff.mos, ff.res, ff.cap) == (1.32, -40, "mos_ff", "res_bcs", "cap_bcs")
    with pytest.raises(sim.SimError, match="no corner named 'ff'"):
        sim.load_corner("ff", extra=None)


def test_garbled_configuration_fails(tmp_path):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]\nname = ")
    with pytest.raises(sim.SimError, match="cannot parse corner table"):
        sim.load_corner("tt", extra=garbled)


def test_mismatch_sample_header():
    print("a sample takes the kit's mismatch sections and its own seed")
    corner = sim.sample(sim.load_corner("tt"), 7)
    text = sim.corner_include(corner)
    assert ".lib cornerMOSlv.lib mos_tt_mismatch" in text
    assert ".lib cornerRES.lib res_typ_mismatch" in text
    assert ".option seed=7" in text
    assert "mismatch" not in sim.corner_include(sim.load_corner("tt"))
    with pytest.raises(sim.SimError, match="seed must be 1 or more"):
        sim.sample(corner, 0)


def test_wrong_kit_fails():
    with pytest.raises(sim.SimError, match="kit 'nokit' is not ihp-sg13g2"):
        sim.load_corner("tt", CASES / "nokit.limits.toml")


def test_sizing_without_tolerance_fails():
    with pytest.raises(sim.SimError, match="missing or unreadable key 'j_tolerance_pct'"):
        sim.load_sizing(CASES / "no_tolerance.sizing.toml")


def test_patch_must_match_once():
    assert sim.patch("a b c", [("b", "x")], "text") == "a x c"
    with pytest.raises(sim.SimError, match="found 0 times"):
        sim.patch("a b c", [("d", "x")], "text")
    with pytest.raises(sim.SimError, match="found 2 times"):
        sim.patch("a b b", [("b", "x")], "text")


def test_spice_numbers():
    assert sim.spice_number("0.5u") == pytest.approx(0.5e-6)
    assert sim.spice_number("15.48u") == pytest.approx(15.48e-6)
    assert sim.spice_number("2meg") == pytest.approx(2e6)
    assert sim.spice_number("3") == 3.0
    with pytest.raises(ValueError):
        sim.spice_number("two")


@pytest.fixture
def ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")


def test_failing_deck_fails(ngspice):
    print("a deck with an unknown subcircuit must fail")
    deck = sim.prepare(CASES / "broken.cir", sim.load_corner("tt"), RUNS / "broken")
    with pytest.raises(sim.SimError, match="NO_SUCH_CELL|no_such_cell"):
        sim.parse(sim.run(deck), ["v(vdd)"], where=str(deck))


def test_timeout_fails(ngspice):
    print("a run past its time-out must fail")
    deck = sim.prepare(sim.BENCHES / "bias_dc.sp", sim.load_corner("tt"), RUNS / "timeout",
                       cells=("CML_BIAS", "CML_BUF_1"), params={"dv": 0.4, "iref": 50e-6})
    with pytest.raises(sim.SimError, match="timed out after 0.01 s"):
        sim.run(deck, timeout=0.01)


def test_missing_cell_netlist_fails():
    with pytest.raises(sim.SimError, match="cannot read cell netlist"):
        sim.prepare(sim.BENCHES / "bias_dc.sp", sim.load_corner("tt"), RUNS / "missing", cells=("CML_NONE",))


def test_run_table(tmp_path):
    print("a run table expands its sweeps and patches")
    table = tmp_path / "runs.toml"
    table.write_text('[[run]]\nname = "one"\ndeck = "bias_dc.sp"\ncorners = ["tt", "ss"]\nexpect = ["vbn"]\n'
                     '[run.sweep]\na = [1, 2]\nb = [3]\n'
                     '[[run.patch]]\ncell = "CML_BIAS"\nold = "x"\nnew = "y"\n')
    runs = sim.load_runs(table)
    assert [(r["corner"], r["params"]) for r in runs] == [
        ("tt", {"a": 1, "b": 3}), ("tt", {"a": 2, "b": 3}), ("ss", {"a": 1, "b": 3}), ("ss", {"a": 2, "b": 3})]
    assert runs[0]["patches"] == {"CML_BIAS": [("x", "y")]}
    empty = tmp_path / "empty.toml"
    empty.write_text("")
    with pytest.raises(sim.SimError, match="no \\[\\[run\\]\\] entries"):
        sim.load_runs(empty)


def test_deck_defaults_and_run_parameters(ngspice):
    print("the deck's own .param holds, and a run's parameter overrides it")
    deck = sim.prepare(CASES / "param_order.cir", sim.load_corner("tt"), RUNS / "default")
    assert sim.parse(sim.run(deck), ["va"])["va"] == pytest.approx(0.3)
    deck = sim.prepare(CASES / "param_order.cir", sim.load_corner("tt"), RUNS / "override", params={"level": 0.7})
    assert sim.parse(sim.run(deck), ["va"])["va"] == pytest.approx(0.7)


def test_deck_without_title_fails(tmp_path):
    print("a deck whose first line is a statement must fail")
    deck = tmp_path / "untitled.cir"
    deck.write_text(".param level=0.3\nVA a 0 {level}\n.end\n")
    with pytest.raises(sim.SimError, match="title"):
        sim.prepare(deck, sim.load_corner("tt"), RUNS / "untitled")
