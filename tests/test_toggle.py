# Buffer chain toggle bench tests
import math
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from swingport import sim, toggle
from swingport.study import StudyError

CASES = Path(__file__).parent / "cases" / "toggle"
RUNS = sim.ROOT / "build" / "toggle" / "test"


def sine(amplitudes, period=1e-9, points=200, offset=0.6):
    """One sine cycle of each amplitude in turn, sampled on its peaks."""
    time_points, values = [], []
    for index, amplitude in enumerate(amplitudes):
        phase = np.arange(points) / points
        time_points.append((index + phase) * period)
        values.append(offset + amplitude * np.sin(2 * math.pi * phase))
    time_points.append([len(amplitudes) * period])
    values.append([offset])
    return np.concatenate(time_points), np.concatenate(values)


# Swing measure

def test_differential_swing_is_half_the_peak_to_peak():
    print("a 0.2 V sine gives 0.4 V peak-to-peak: 0.2 V differential, 0.4 V single-ended")
    time_points, values = sine([0.2, 0.2, 0.2])
    assert toggle.settled_swing(time_points, values, 1e-9, 1e-9, 2, differential=True) == pytest.approx(0.2)
    assert toggle.settled_swing(time_points, values, 1e-9, 1e-9, 2, differential=False) == pytest.approx(0.4)


@pytest.mark.parametrize("share, verdict", [(0.801, True), (0.799, False)])
def test_pass_rule_just_past_80_percent(share, verdict):
    print(f"a swing of {share:.1%} of the low-rate swing must {'pass' if verdict else 'fail'}")
    reference = toggle.settled_swing(*sine([0.2, 0.2]), 1e-9, 0.0, 2, differential=True)
    swing = toggle.settled_swing(*sine([0.2 * share] * 2), 1e-9, 0.0, 2, differential=True)
    assert toggle.passes(swing, reference) is verdict


@pytest.mark.parametrize("amplitudes", [[0.2, 0.2, 0.199], [0.2, 0.199, 0.2]])
def test_least_cycle_is_taken_in_either_order(amplitudes):
    print(f"cycles of {amplitudes[1:]} V give the lesser swing")
    time_points, values = sine(amplitudes)
    assert toggle.settled_swing(time_points, values, 1e-9, 1e-9, 2, differential=False) == pytest.approx(0.398)


@pytest.mark.parametrize("last, settled", [(0.4955, True), (0.4945, False)])
def test_output_that_still_moves_fails(last, settled):
    print(f"cycles of 0.5 V and {last} V: {'settled' if settled else 'not settled'} within 1%")
    time_points, values = sine([0.5, 0.5, last])
    if settled:
        toggle.settled_swing(time_points, values, 1e-9, 1e-9, 2, differential=False)
    else:
        with pytest.raises(toggle.ToggleError, match="not settled"):
            toggle.settled_swing(time_points, values, 1e-9, 1e-9, 2, differential=False)


@pytest.mark.parametrize("last, settled", [(0.0024, True), (0.0026, False)])
def test_a_stopped_output_is_settled_within_the_floor(last, settled):
    print(f"cycles of 0 V and {last} V: the 5 mV floor {'holds' if settled else 'is passed'}")
    time_points, values = sine([0.0, 0.0, last])
    if settled:
        assert toggle.settled_swing(time_points, values, 1e-9, 1e-9, 2, differential=False) == 0.0
    else:
        with pytest.raises(toggle.ToggleError, match="not settled"):
            toggle.settled_swing(time_points, values, 1e-9, 1e-9, 2, differential=False)


def test_swing_refuses_a_bad_waveform():
    time_points, values = sine([0.2, 0.2, 0.2])
    print("a window past the waveform, a value that is not finite, times that fall and sparse points must fail")
    with pytest.raises(toggle.ToggleError, match="does not cover"):
        toggle.cycle_swings(time_points, values, 1e-9, 1.5e-9, 2)
    broken = values.copy()
    broken[300] = np.nan
    with pytest.raises(toggle.ToggleError, match="not finite"):
        toggle.cycle_swings(time_points, broken, 1e-9, 1e-9, 2)
    with pytest.raises(toggle.ToggleError, match="do not rise"):
        toggle.cycle_swings(time_points[::-1], values, 1e-9, 1e-9, 2)
    with pytest.raises(toggle.ToggleError, match="fewer than"):
        toggle.cycle_swings(time_points[::40], values[::40], 1e-9, 1e-9, 2)
    with pytest.raises(toggle.ToggleError):
        toggle.passes(0.3, 0.0)


def test_measuring_window():
    print("CML runs skip 8 ns for the bias, kit runs 2 ns, both at least one cycle")
    params, start = toggle.timing("cml", 1.0)
    assert start == pytest.approx(8e-9)
    assert params["tstep"] == pytest.approx(10e-12)
    assert params["tstart"] < start and params["tstop"] > start + 2e-9
    params, start = toggle.timing("kit", 0.1)
    assert start == pytest.approx(10e-9)
    assert params["tstep"] == pytest.approx(5e-12)
    params, start = toggle.timing("kit", 25.6)
    assert params["edge"] == pytest.approx(toggle.EDGE_SHARE / 25.6e9)
    assert params["tstep"] == pytest.approx(1 / 25.6e9 / toggle.POINTS_PER_CYCLE)


# Waveform files

def test_waveform_file_gives_the_swing(tmp_path):
    print("a written 0.5 V sine at 1 GHz reads back as 1.0 V single-ended")
    time_points, values = sine([0.5] * 5)
    path = tmp_path / "wave.txt"
    path.write_text(" time out\n" + "".join(f"{t:.9e} {v:.9e}\n" for t, v in zip(time_points, values)))
    assert toggle.wave_swing(path, "kit", 1.0) == pytest.approx(1.0, rel=1e-6)
    print("a written 0.5 V sine at 0.125 GHz reads back as 0.5 V differential")
    time_points, values = sine([0.5] * 4, period=8e-9)
    path.write_text(" time out\n" + "".join(f"{t:.9e} {v:.9e}\n" for t, v in zip(time_points, values)))
    assert toggle.wave_swing(path, "cml", 0.125) == pytest.approx(0.5, rel=1e-6)


@pytest.mark.parametrize("name", ["absent", "short", "header", "garbled", "nan", "columns"])
def test_bad_waveform_file_fails(name):
    print(f"wave_{name}.txt must fail")
    with pytest.raises((toggle.ToggleError, StudyError)):
        toggle.wave_swing(CASES / f"wave_{name}.txt", "kit", 1.0)


# Search

@pytest.mark.parametrize("side", [1 + 1e-6, 1 - 1e-6])
def test_search_edge_either_side_of_a_trial(side):
    trial = toggle.search(lambda rate: rate < 1.0, 0.2, 12.8, 8).trials[4][0]
    edge = trial * side
    print(f"an edge {'just above' if side > 1 else 'just below'} the trial at {trial:.6g} GHz")
    found = toggle.search(lambda rate: rate <= edge, 0.2, 12.8, 8)
    assert found.outcome == "found"
    assert found.rate <= edge < found.failing
    assert found.failing / found.rate == pytest.approx(64 ** (1 / 256), rel=1e-9)
    assert (found.rate == trial) is (side > 1)
    assert len(found.trials) == 10
    assert found.trials[:2] == [(0.2, True), (12.8, False)]


def test_search_whose_low_bound_fails():
    print("a chain that fails at the low bound is reported below it, after one run")
    found = toggle.search(lambda rate: False, 0.2, 12.8, 8)
    assert (found.outcome, found.rate, found.failing, len(found.trials)) == ("below", None, 0.2, 1)
    lines, problems = toggle.figures({"cml": {"reference": 0.4, "search": found, "swing": None, "runs": 2}})
    assert not any(line.startswith("chain_toggle_ghz") for line in lines)
    assert "already at 0.2 GHz" in problems[0]


def test_search_whose_high_bound_passes():
    print("a chain that passes at the high bound is reported above it, never clipped to it")
    found = toggle.search(lambda rate: True, 0.2, 12.8, 8)
    assert (found.outcome, len(found.trials)) == ("above", 2)
    lines, problems = toggle.figures({"kit": {"reference": 1.2, "search": found, "swing": None, "runs": 3}})
    assert not any(line.startswith("kit_toggle_ghz") for line in lines)
    assert "still at 12.8 GHz" in problems[0]
    assert "runs = 3" in lines


@pytest.mark.parametrize("low, high, steps", [(1.0, 1.0, 8), (2.0, 1.0, 8), (0.2, 12.8, 0)])
def test_search_refuses_a_bad_range(low, high, steps):
    with pytest.raises(toggle.ToggleError):
        toggle.search(lambda rate: True, low, high, steps)


def test_figures_of_two_found_chains():
    print("the ratio is the CML rate over the kit rate")
    chain = toggle.Search("found", rate=0.5, failing=0.51)
    kit = toggle.Search("found", rate=5.0, failing=5.1)
    lines, problems = toggle.figures({"cml": {"reference": 0.4, "search": chain, "swing": 0.33, "runs": 11},
                                      "kit": {"reference": 1.2, "search": kit, "swing": 1.0, "runs": 11}})
    assert not problems
    assert "toggle_ratio = 0.1" in lines and "runs = 22" in lines
    assert "chain_swing_share = 0.825" in lines
    for line in lines:
        assert sim.MEASUREMENT.match(line)


# Netlists and decks

def schematic_cells():
    """The bench's two cells from their schematics, in one file as signoff hands them over."""
    path = RUNS / "schematic" / "cells.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join((sim.CELLS / f"{cell}.spice").read_text() + "\n" for cell in ("CML_BUF_1", "CML_BIAS")))
    return path


def test_cells_are_found_with_continued_ports():
    toggle.check_cells(CASES / "continued.spice", ["CML_BUF_1", "CML_BIAS"])
    toggle.check_cells(schematic_cells(), ["CML_BUF_1", "CML_BIAS"])


@pytest.mark.parametrize("name, message", [("no_bias", "no .subckt CML_BIAS"), ("swapped_ports", "has the ports"),
                                           ("absent", "cannot read")])
def test_cells_refused(name, message):
    print(f"{name}.spice must fail")
    with pytest.raises(toggle.ToggleError, match=message):
        toggle.check_cells(CASES / f"{name}.spice", ["CML_BUF_1", "CML_BIAS"])


def test_deck_puts_includes_under_the_title_and_parameters_last(tmp_path):
    text = toggle.deck_text(toggle.TEMPLATES["cml"], [tmp_path / "header.spice", tmp_path / "cells.spice"],
                            {"period": 1e-9})
    lines = text.splitlines()
    assert lines[0].startswith("* CML_BUF_1")
    assert lines[1] == f'.include "{tmp_path / "header.spice"}"'
    assert lines[-2:] == [".param period=1e-09", ".end"]
    assert text.count(".end\n") == 1
    bad = tmp_path / "bad.cir"
    bad.write_text(".param x=1\n")
    with pytest.raises(toggle.ToggleError, match="title"):
        toggle.deck_text(bad, [], {})


def test_command_without_inputs_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER"):
        monkeypatch.delenv(name, raising=False)
    print("no netlist and no header: the command exits 1")
    assert toggle.main(["--out", str(RUNS / "bare")]) == 1
    assert "give --out and --netlist" in capsys.readouterr().err
    assert toggle.main(["--out", str(RUNS / "bare"), "--netlist", str(CASES / "no_bias.spice"), "--corner", "tt"]) == 1
    assert "no .subckt CML_BIAS" in capsys.readouterr().err
    assert toggle.main(["--out", str(RUNS / "bare"), "--netlist", str(schematic_cells())]) == 1
    assert "give --corner" in capsys.readouterr().err


# Second method: direct runs at the found rate and 1.2 times it

def direct_swing(kind, rate_ghz, header, folder):
    """Peak-to-peak of stage 5 over two cycles after 10 ns, by ngspice's own measure."""
    cycle = 1 / (rate_ghz * 1e9)
    start = math.ceil(10e-9 / cycle) * cycle
    step = min({"cml": 10e-12, "kit": 5e-12}[kind], cycle / 50)
    run_dir = folder / f"{kind}-{rate_ghz:.6g}"
    run_dir.mkdir(parents=True, exist_ok=True)
    init = sim.kit_root() / sim.KIT / "libs.tech" / "ngspice" / ".spiceinit"
    (run_dir / ".spiceinit").write_text(init.read_text() + "\nset num_threads=1\n")
    includes = [header, schematic_cells()] if kind == "cml" else [header, toggle.kit_cells()]
    table = sim.load_sizing()
    params = {"cload": 2e-15, "period": cycle, "edge": min(20e-12, cycle / 8), "tstep": step, "tstart": 0.0,
              "tstop": start + 2 * cycle, "iref": sim.reference_current(table), "dv": table["dv_v"]}
    text = toggle.deck_text(toggle.TEMPLATES[kind], includes, params)
    text = text.replace("wrdata wave.txt out", f"meas tran out_pp pp out from={start:.9g} to={start + 2 * cycle:.9g}")
    deck = run_dir / "direct.cir"
    deck.write_text(text)
    output = sim.run(deck)
    found = re.findall(rf"^out_pp\s*=\s*({sim.NUMBER})", output, re.MULTILINE)
    assert len(found) == 1, f"{deck}: no out_pp in the output"
    return float(found[0])


def test_found_rates_against_direct_runs():
    """The rates that the command found at tt on the schematic cells, checked by runs at them and 1.2 times them."""
    with (CASES / "found_tt.toml").open("rb") as handle:
        found = tomllib.load(handle)
    header = RUNS / "header_tt.spice"
    header.parent.mkdir(parents=True, exist_ok=True)
    header.write_text(toggle.standalone_header(sim.load_corner("tt")))
    jobs = [(kind, rate) for kind, name in (("cml", "chain_toggle_ghz"), ("kit", "kit_toggle_ghz"))
            for rate in (0.1, found[name], 1.2 * found[name])]
    with ThreadPoolExecutor(2) as pool:
        swings = list(pool.map(lambda job: direct_swing(*job, header, RUNS / "direct"), jobs))
    shares = {}
    for index in range(0, len(jobs), 3):
        kind, reference = jobs[index][0], swings[index]
        for (_, rate), swing in zip(jobs[index + 1:index + 3], swings[index + 1:index + 3]):
            shares[kind, rate] = swing / reference
            print(f"{kind} at {rate:.4g} GHz keeps {swing / reference:.1%} of its peak-to-peak at 0.1 GHz")
    for kind, name in (("cml", "chain_toggle_ghz"), ("kit", "kit_toggle_ghz")):
        assert shares[kind, found[name]] >= 0.78
        assert shares[kind, 1.2 * found[name]] < 0.8
