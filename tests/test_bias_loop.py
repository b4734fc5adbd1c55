# Bias loop stability bench
import math
import re
import time
from pathlib import Path

import numpy as np
import pytest

from swingport import loop, sim

CASES = Path(__file__).parent / "cases" / "loop"
RUNS = sim.ROOT / "build" / "loop" / "test"
REVIEW = sim.BENCHES / "review_cases.toml"


def loads_on(lines, net):
    """The load instances whose VBN pin is on `net`."""
    found = []
    for line in lines:
        words = line.split()
        if words and words[-1] == loop.BUFFER and words[1 + loop.BUFFER_PORTS.index("VBN")] == net:
            found.append(words)
    return found


# Load generator

@pytest.mark.parametrize("count", [1, 16, 64])
def test_one_line_for_each_load(count):
    lines = loop.load_lines(count, tag="7")
    print(f"{count} loads: {len(lines)} lines")
    loads = loads_on(lines, "vbn7")
    assert len(loads) == count
    assert all(words[1 + loop.BUFFER_PORTS.index("VBP")] == "vbp7" for words in loads)
    assert not any("m=" in line.lower() for line in lines)
    assert len({line.split()[0] for line in lines}) == len(lines)

    # Each load drives the next one's inputs, and the first sits at the levels
    assert loads[0][1:3] == ["high", "low"]
    for earlier, later in zip(loads, loads[1:]):
        assert later[1:3] == earlier[3:5]

    # The chain ends on a buffer that loads neither bias net
    end = [line.split() for line in lines if line.startswith("XT7 ")]
    assert len(end) == 1 and end[0][1:3] == loads[-1][3:5]
    assert end[0][5:7] == ["vbnt7", "vbpt7"]


@pytest.mark.parametrize("count", [0, -1, 2.5, "16", True, None, loop.MAX_LOADS + 1])
def test_bad_load_count_fails(count):
    print(f"load count {count!r} must fail")
    with pytest.raises(loop.LoopError, match="a load count must be a whole number"):
        loop.load_lines(count)


def test_ports_follow_the_netlist_order():
    ports = ["VBN", "VBP", "A", "A_N", "Y", "Y_N", "VDD", "VSS"]
    words = loop.load_lines(1, ports)[0].split()
    assert words[1:9] == ["vbn", "vbp", "high", "low", "y_1", "yn_1", "vdd", "0"]


def test_missing_buffer_port_fails():
    with pytest.raises(loop.LoopError, match="has ports A A_N Y Y_N VBN VDD VSS"):
        loop.load_lines(1, ["A", "A_N", "Y", "Y_N", "VBN", "VDD", "VSS"])


def test_committed_deck_is_current():
    loop.check_deck()
    text = loop.DECK.read_text()
    lines = text.splitlines()
    for count in loop.COUNTS:
        assert len(loads_on(lines, f"vbn{count}")) == count
    assert not re.search(r"(?im)^x.*\bm\s*=", text)


def test_stale_deck_fails(tmp_path):
    stale = tmp_path / "bias_loop.cir"
    stale.write_text(loop.DECK.read_text().replace("XL16_16 ", "* XL16_16 "))
    with pytest.raises(loop.LoopError, match="is not what the load generator writes"):
        loop.check_deck(stale)


def test_netlist_without_buffer_fails():
    with pytest.raises(loop.LoopError, match="0 definitions of .subckt CML_BUF_1"):
        loop.buffer_ports(CASES / "netlist_no_buffer.spice")
    with pytest.raises(loop.LoopError, match="CML_BUF_1 has ports"):
        loop.buffer_ports(CASES / "netlist_buffer_ports.spice")


def test_extracted_bias_matches_its_schematic():
    loop.check_same_devices(CASES / "bias_small.spice", CASES / "extracted_small.spice")


def test_stale_extracted_bias_fails():
    with pytest.raises(loop.LoopError, match=re.escape("sg13_lv_nmos 500/130 nm: 2 drawn, 0 extracted")):
        loop.check_same_devices(CASES / "bias_small.spice", CASES / "extracted_stale.spice")
    with pytest.raises(loop.LoopError, match="no .subckt CML_BIAS"):
        loop.check_same_devices(CASES / "bias_small.spice", CASES / "buffer_only.spice")


# Opened CML_BIAS

def normalized(text):
    return [" ".join(line.split()) for line in text.splitlines() if line.strip()]


@pytest.mark.parametrize("name", ["vbn", "vbp"])
def test_opened_cell_matches_review_patches(name):
    runs = [run for run in sim.load_runs(REVIEW) if run["name"] == f"loop-{name}"]
    assert runs, f"no run loop-{name} in {REVIEW}"
    source = sim.CELLS / "CML_BIAS.spice"
    patched = sim.patch(source.read_text(), runs[0]["patches"]["CML_BIAS"], source)
    opened = loop.open_bias(source.read_text(), name)
    assert normalized(opened) == normalized(patched)
    assert f".subckt {loop.OPEN_BIAS} IREF VBN VBP VDD VSS INJ" in opened


def test_opened_cell_lines():
    opened = normalized(loop.open_bias((CASES / "bias_small.spice").read_text(), "vbn"))
    assert opened[1:] == [
        ".subckt CML_BIAS_OPEN IREF VBN VBP VDD VSS INJ",
        "XPL ptop VBP VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=2",
        "LOPEN OPENED VBN 1e6", "COPEN OPENED INJ 1", "VDRIVEN DRIVEN VBN 0",
        "XNT nn1 OPENED VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2",
        ".ends CML_BIAS_OPEN",
    ]


@pytest.mark.parametrize("case, name, message", [
    ("bias_wrong_gate.spice", "vbn", "the gate of XNT is on IREF, not VBN"),
    ("bias_no_replica.spice", "vbn", "0 lines of device XNT"),
    ("bias_two_replicas.spice", "vbn", "2 lines of device XNT"),
    ("bias_no_ends.spice", "vbn", "has no .ends"),
    ("bias_resistor_replica.spice", "vbp", "XPL is no MOS device"),
    ("bias_ports.spice", "vbp", "has ports VBN VBP IREF VDD VSS"),
    ("bias_small.spice", "iref", "no loop named 'iref'"),
])
def test_bad_bias_netlist_fails(case, name, message):
    print(f"{case}, {name} loop: must fail with '{message}'")
    with pytest.raises(loop.LoopError, match=re.escape(message)):
        loop.open_bias((CASES / case).read_text(), name, case)


# Loop gain figures

def two_pole(margin, unity=100e6, first_pole=1e6):
    """A loop K / ((1 + jf/p1)(1 + jf/p2)) that crosses 0 dB at `unity` with phase margin `margin`."""
    second_pole = unity / math.tan(math.radians(180 - margin) - math.atan(unity / first_pole))
    gain = math.hypot(1, unity / first_pole) * math.hypot(1, unity / second_pole)
    frequency = np.logspace(3, 10, 281)
    return frequency, gain / ((1 + 1j * frequency / first_pole) * (1 + 1j * frequency / second_pole)), gain


@pytest.mark.parametrize("margin", [60.2, 59.8, 45.0, 85.0])
def test_two_pole_margin(margin):
    frequency, values, gain = two_pole(margin)
    found = loop.loop_figures(frequency, values)
    print(f"margin {margin}: found {found}")
    assert found["margin_deg"] == pytest.approx(margin, abs=0.05)
    assert found["unity_hz"] == pytest.approx(100e6, rel=0.01)
    assert found["gain_db"] == pytest.approx(20 * math.log10(gain), abs=0.01)
    assert found["crossings"] == 1


def test_margin_just_past_the_limit():
    results = {}
    for count, margin in ((1, 60.2), (16, 59.8)):
        found = loop.loop_figures(*two_pole(margin)[:2])
        results[("vbn", count)] = {"ac": found, "step": {"margin_deg": 70.0}}
    missed = loop.misses(results)
    print(missed)
    assert missed == ["vbn with 16 loads: ac margin 59.8 deg, below 60"]


def crossing_twice(first, second):
    """Gain that falls through 0 dB, rises and falls again, with the phase margin given at each crossing."""
    frequency = np.logspace(3, 9, 61)
    gain_db = np.interp(np.log10(frequency), [3, 5, 6, 7, 9], [20, -5, 5, -5, -40])
    phase = np.interp(np.log10(frequency), [3, 4, 6, 6.2, 9], [0, first - 180, first - 180, second - 180, second - 180])
    return frequency, 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first, second", [(50.0, 70.0), (70.0, 50.0)])
def test_least_margin_of_several_crossings(first, second):
    found = loop.loop_figures(*crossing_twice(first, second))
    print(f"crossings at {first} and {second} deg: {found}")
    assert found["crossings"] == 3
    assert found["margin_deg"] == pytest.approx(min(first, second), abs=0.5)


def test_missing_crossing_fails():
    frequency, values, _ = two_pole(60.0)
    with pytest.raises(loop.LoopError, match="does not fall to 0 dB"):
        loop.loop_figures(frequency[:200], values[:200])
    with pytest.raises(loop.LoopError, match="there is no unity-gain crossing"):
        loop.loop_figures(frequency, values / 1e6)


def test_garbled_loop_gain_fails():
    frequency, values, _ = two_pole(60.0)
    spoiled = values.copy()
    spoiled[100] = np.nan
    with pytest.raises(loop.LoopError, match="not finite"):
        loop.loop_figures(frequency, spoiled)
    with pytest.raises(loop.LoopError, match="must be positive and rise"):
        loop.loop_figures(frequency[::-1], values)
    with pytest.raises(loop.LoopError, match="differ in length"):
        loop.loop_figures(frequency, values[:-1])
    with pytest.raises(loop.LoopError, match="only 10 frequencies"):
        loop.loop_figures(frequency[:10], values[:10])


def test_swapped_sense_fails():
    frequency, values, _ = two_pole(60.0)
    with pytest.raises(loop.LoopError, match="the loop's sense is swapped"):
        loop.loop_figures(frequency, -values)


def test_ac_file_reads():
    frequency, (first, second) = loop.read_columns(CASES / "ac_good.txt", 2)
    assert list(frequency) == [1e3, 1e4]
    assert first[1] == pytest.approx(29 - 1j)
    assert second[0] == pytest.approx(20 - 0.01j)


@pytest.mark.parametrize("case, message", [
    ("ac_garbled.txt", "unreadable number"),
    ("ac_columns.txt", "5 columns, not 6"),
    ("ac_nan.txt", "not finite"),
    ("ac_scales.txt", "the scale columns differ"),
    ("ac_empty.txt", "no data"),
    ("ac_missing.txt", "cannot read"),
])
def test_bad_ac_file_fails(case, message):
    print(f"{case} must fail with '{message}'")
    with pytest.raises(loop.LoopError, match=message):
        loop.read_columns(CASES / case, 2)


# Step response figures

def test_step_margin_by_hand():
    # Mp = 10%: ln 0.1 = -2.302585, z = 2.302585 / sqrt(9.869604 + 5.301898) = 0.591155,
    # sqrt(1 + 4 z^4) = 1.220041, minus 2 z^2 = 0.521113, root 0.721882,
    # PM = atan(1.182310 / 0.721882) = 58.593 deg
    zeta, margin = loop.step_margin(0.10)
    assert zeta == pytest.approx(0.591155, abs=1e-6)
    assert margin == pytest.approx(58.593, abs=1e-3)

    # No overshoot is critical damping, z = 1: PM = atan(2 / sqrt(sqrt(5) - 2)) = 76.345 deg
    assert loop.step_margin(0.0) == pytest.approx((1.0, 76.345), abs=1e-3)
    assert loop.step_margin(1.0) == (0.0, 0.0)


def test_step_margin_just_past_the_limit():
    # PM = 60 deg at z = 0.6124, where Mp = 8.77%
    assert loop.step_margin(0.0865)[1] == pytest.approx(60.14, abs=0.01)
    assert loop.step_margin(0.0895)[1] == pytest.approx(59.79, abs=0.01)
    results = {("vbp", 1): {"ac": {"margin_deg": 70.0}, "step": {"margin_deg": loop.step_margin(0.0895)[1]}},
               ("vbp", 16): {"ac": {"margin_deg": 70.0}, "step": {"margin_deg": loop.step_margin(0.0865)[1]}}}
    assert loop.misses(results) == ["vbp with 1 loads: step margin 59.8 deg, below 60"]


@pytest.mark.parametrize("overshoot", [-0.01, math.nan, math.inf, "ten"])
def test_bad_overshoot_fails(overshoot):
    with pytest.raises(loop.LoopError):
        loop.step_margin(overshoot)


def second_order(zeta, start=1.0, stop=30.0, points=30001):
    """Unit step response of wn^2 / (s^2 + 2 z wn s + wn^2) with wn = 1, delayed to `start`."""
    time_s = np.linspace(0, stop, points)
    t = np.clip(time_s - start, 0, None)
    damped = math.sqrt(1 - zeta ** 2)
    value = 1 - np.exp(-zeta * t) / damped * np.sin(damped * t + math.acos(zeta))
    return time_s, value


@pytest.mark.parametrize("zeta", [0.4, 0.6124, 0.8])
def test_second_order_step_gives_its_damping(zeta):
    time_s, value = second_order(zeta)
    found = loop.step_figures(time_s, 0.5 + 0.01 * value, 1.0, 0.5, 0.51)
    expected = math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    print(f"z {zeta}: {found}")
    assert found["overshoot"] == pytest.approx(expected, rel=1e-3)
    assert found["zeta"] == pytest.approx(zeta, abs=1e-3)


def test_falling_step_reads_as_rising():
    time_s, value = second_order(0.5)
    rising = loop.step_figures(time_s, 0.5 + 0.01 * value, 1.0, 0.5, 0.51)
    falling = loop.step_figures(time_s, 0.5 - 0.01 * value, 1.0, 0.5, 0.49)
    assert falling["overshoot"] == pytest.approx(rising["overshoot"], rel=1e-9)


def test_settling_of_a_first_order_step():
    # 1 - exp(-t / tau) stays within 1% from tau ln 100 = 4.605 tau
    time_s = np.linspace(0, 20e-9, 20001)
    value = 0.7 + 0.01 * (1 - np.exp(-np.clip(time_s - 2e-9, 0, None) / 1e-9))
    found = loop.step_figures(time_s, value, 2e-9, 0.7, 0.71)
    assert found["settling_s"] == pytest.approx(4.605e-9, abs=2e-12)
    assert found["overshoot"] == 0
    assert found["margin_deg"] == pytest.approx(76.345, abs=1e-3)


def test_bad_step_response_fails():
    time_s, value = second_order(0.3, stop=8.0)
    with pytest.raises(loop.LoopError, match="not within 1% of the operating point"):
        loop.step_figures(time_s, value, 1.0, 0.0, 1.0)
    time_s, value = second_order(0.6)
    with pytest.raises(loop.LoopError, match="not within 1% of the operating point"):
        loop.step_figures(time_s, value, 1.0, 0.0, 1.05)
    noisy = value.copy()
    noisy[10] = 0.2
    with pytest.raises(loop.LoopError, match="not at rest before the step"):
        loop.step_figures(time_s, noisy, 1.0, 0.0, 1.0)
    noisy[10] = np.nan
    with pytest.raises(loop.LoopError, match="not finite"):
        loop.step_figures(time_s, noisy, 1.0, 0.0, 1.0)
    with pytest.raises(loop.LoopError, match="changes nothing"):
        loop.step_figures(time_s, value, 1.0, 0.0, 0.0)
    with pytest.raises(loop.LoopError, match="lies outside the run"):
        loop.step_figures(time_s, value, 40.0, 0.0, 1.0)
    with pytest.raises(loop.LoopError, match="time does not rise"):
        loop.step_figures(time_s[::-1], value, 1.0, 0.0, 1.0)


# Command bench

def test_signoff_mode_needs_its_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert loop.main(["--signoff"]) == 1
    assert "SIGNOFF_CORNER, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR not set" in capsys.readouterr().out


def test_signoff_mode_fails_without_buffer(monkeypatch, tmp_path, capsys):
    header = tmp_path / "header.spice"
    header.write_text(loop.header_text(sim.load_corner("tt")))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "netlist_no_buffer.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loop.main(["--signoff"]) == 1
    output = capsys.readouterr().out
    assert "0 definitions of .subckt CML_BUF_1" in output
    assert not re.search(r"(?m)^\w+ = ", output)


# Both methods at one point

def test_loop_gain_and_step_agree():
    """VBN with one load at ff, schematic cells: the step's margin estimate must be near the loop gain's.

    ff is the corner where this loop's step still overshoots clearly."""
    started = time.monotonic()
    corner = sim.load_corner("ff")
    RUNS.mkdir(parents=True, exist_ok=True)
    header = RUNS / "header.spice"
    header.write_text(loop.header_text(corner))
    netlist = RUNS / "cells.spice"
    netlist.write_text("".join((sim.CELLS / f"{cell}.spice").read_text() + "\n" for cell in (loop.BIAS, loop.BUFFER)))
    ports = loop.buffer_ports(netlist)
    params = sim.bench_params(sim.load_sizing())

    gain = loop.run_ac("vbn", header, netlist, sim.CELLS / "CML_BIAS.spice", RUNS / "ac", params, (1,), ports)[1]
    step = loop.run_step("vbn", 1, gain["unity_hz"], header, netlist, RUNS / "step", params, ports)
    print(f"ff, VBN, 1 load: loop gain {gain}, step {step}, {time.monotonic() - started:.1f} s")
    # Above 74 deg the step barely overshoots and its estimate only bounds the margin
    assert gain["margin_deg"] < 74 and step["overshoot"] > 0.001, "this point no longer tells the methods apart"
    assert abs(step["margin_deg"] - gain["margin_deg"]) <= 4.0
