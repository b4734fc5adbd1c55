# Finger count under mismatch
import pytest

from swingport import load, oppoint, sim, study


@pytest.fixture(scope="module")
def table():
    return sim.load_sizing()


@pytest.mark.parametrize("nf", [1, 4])
def test_buffer_netlist_scales_fingers_and_load(table, nf):
    print(f"CML_BUF_1 rewritten for {nf} fingers")
    text = oppoint.buffer_netlist(nf, table)
    length = load.load_length(table, nf, oppoint.reference_length())
    assert text.count(f"ng=1 m={nf}\n") == 6
    assert text.count(f"rppd w=0.5u l={length:g}u m=1 b=0") == 2
    assert ".subckt CML_BUF_X " in text and "CML_BUF_1" not in text


def test_buffer_netlist_of_another_cell_fails(table, tmp_path):
    source = tmp_path / "CML_BUF_1.spice"
    source.write_text((sim.CELLS / "CML_BUF_1.spice").read_text().replace("m=2\n", "m=3\n", 1))
    with pytest.raises(oppoint.PointError, match="expected 6 MOS lines at m=2"):
        oppoint.buffer_netlist(1, table, source)


def test_summary_needs_every_sample():
    rows = [{"nf": 2, "corner": "tt", "seed": seed, "j": 0.06} for seed in range(1, 30)]
    with pytest.raises(Exception, match="29 samples, expected 30"):
        oppoint.summary(rows, 2, "j")


def test_nominal_point_against_the_bias_bench(table):
    print("nf 2 at tt: the generated buffer against bias_dc.sp with the cell itself")
    fresh = oppoint.point(2, "tt", 0, table, run_root=sim.BUILD / "test" / "oppoint")
    values = sim.simulate(sim.BENCHES / "bias_dc.sp", "tt", sim.BUILD / "test" / "oppoint" / "bias_dc", ["j_1", "swing_1"],
                          cells=["CML_BIAS", "CML_BUF_1"], params=sim.bench_params(table))
    print(f"J {fresh['j']:.5f} against {values['j_1']:.5f}, swing {fresh['swing']:.4f} against {values['swing_1']:.4f}")
    assert fresh["j"] == pytest.approx(values["j_1"], rel=1e-3)
    assert fresh["swing"] == pytest.approx(values["swing_1"], rel=1e-3)


def test_committed_rows_are_complete():
    rows = study.read_csv(oppoint.OUT, generator="swingport/oppoint.py", columns=oppoint.COLUMNS)
    for nf in oppoint.FINGERS:
        seeds = sorted(int(row["seed"]) for row in rows if int(row["nf"]) == nf and row["corner"] == "tt")
        assert seeds == [0] + list(oppoint.SEEDS), f"nf {nf}: seeds {seeds}"
