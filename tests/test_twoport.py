# Two-port figures of merit tests
import math

import numpy as np
import pytest

from swingport import twoport

# Sweep of the device study, 20 points per decade
FREQUENCY = np.logspace(8, 13, 101)
F0 = 1e9

# Small-signal device close to a few sg13_lv_nmos fingers
GM = 2e-3
CGS = 2.0e-15
CGD = 0.6e-15
GDS = 0.15e-3
RG = 30.0

FT_HAND = GM / (2 * math.pi * (CGS + CGD))
FMAX_HAND = FT_HAND / (2 * math.sqrt(RG * (GDS + 2 * math.pi * FT_HAND * CGD)))


def mosfet_y(frequency, rg=RG):
    """Y parameters of gm, Cgs, Cgd and gds with a series gate resistance added through Z."""
    omega = 2 * np.pi * np.asarray(frequency)
    y = np.empty((len(omega), 2, 2), dtype=complex)
    y[:, 0, 0] = 1j * omega * (CGS + CGD)
    y[:, 0, 1] = -1j * omega * CGD
    y[:, 1, 0] = GM - 1j * omega * CGD
    y[:, 1, 1] = GDS + 1j * omega * CGD

    # Put rg in series with the gate
    if rg:
        z = np.linalg.inv(y)
        z[:, 0, 0] += rg
        y = np.linalg.inv(z)
    return {"y11": y[:, 0, 0], "y12": y[:, 0, 1], "y21": y[:, 1, 0], "y22": y[:, 1, 1]}


def line(slope, gain_at_f0=40.0, frequency=FREQUENCY):
    """Gain in dB falling at a fixed slope per decade through a level at F0."""
    return gain_at_f0 + slope * np.log10(frequency / F0)


def wrdata_text(frequency, vectors):
    """Text as ngspice's wrdata writes it with wr_singlescale and wr_vecnames."""
    names = [name for name in vectors for _ in range(2)]
    lines = [" " + "".join(f"{name:<20}" for name in ["frequency"] + names)]
    for index, value in enumerate(frequency):
        words = [value]
        for vector in vectors.values():
            words += [vector[index].real, vector[index].imag]
        lines.append(" ".join(f"{word: .12e}" for word in words) + " ")
    return "\n".join(lines) + "\n"


def write_ports(folder, frequency, y):
    port1, port2 = folder / "port1.txt", folder / "port2.txt"
    port1.write_text(wrdata_text(frequency, {"y11": y["y11"], "y21": y["y21"]}))
    port2.write_text(wrdata_text(frequency, {"y12": y["y12"], "y22": y["y22"]}))
    return port1, port2


# Figures of a known device

def test_hand_figures_recovered():
    print(f"fT {FT_HAND / 1e9:.1f} GHz and fMAX {FMAX_HAND / 1e9:.1f} GHz from the hand formulas")
    y = mosfet_y(FREQUENCY)
    assert twoport.ft(FREQUENCY, y, F0) == pytest.approx(FT_HAND, rel=0.05)
    assert twoport.fmax(FREQUENCY, y, F0) == pytest.approx(FMAX_HAND, rel=0.05)
    assert twoport.fmax_from_gain(FREQUENCY, y) == pytest.approx(FMAX_HAND, rel=0.05)


def test_gate_resistance_leaves_h21_alone():
    print("a series gate resistance must not change h21")
    with_rg, without_rg = mosfet_y(FREQUENCY), mosfet_y(FREQUENCY, rg=0)
    assert np.allclose(twoport.h21(with_rg), twoport.h21(without_rg), rtol=1e-9, atol=0)
    assert not np.allclose(with_rg["y11"], without_rg["y11"], rtol=1e-3, atol=0)


def test_gate_resistance_lowers_fmax():
    print("fMAX must fall as the gate resistance rises")
    low, high = mosfet_y(FREQUENCY, rg=10.0), mosfet_y(FREQUENCY, rg=100.0)
    assert twoport.fmax(FREQUENCY, low, F0) > twoport.fmax(FREQUENCY, high, F0)


# Reading wrdata files

def test_ports_read_back(tmp_path):
    print("Y parameters written as wrdata files must read back")
    y = mosfet_y(FREQUENCY)
    frequency, read = twoport.read_y(*write_ports(tmp_path, FREQUENCY, y))
    assert np.allclose(frequency, FREQUENCY, rtol=1e-11, atol=0)
    assert sorted(read) == ["y11", "y12", "y21", "y22"]
    for name in read:
        assert np.allclose(read[name], y[name], rtol=1e-11, atol=0)
    assert twoport.ft(frequency, read, F0) == pytest.approx(FT_HAND, rel=0.05)


def drop_column(lines):
    lines[5] = " ".join(lines[5].split()[:-1])
    return lines


def replace_word(lines, word):
    words = lines[5].split()
    words[2] = word
    lines[5] = " ".join(words)
    return lines


def swap_rows(lines):
    lines[5], lines[6] = lines[6], lines[5]
    return lines


def zero_frequency(lines):
    lines[1] = " ".join(["0"] + lines[1].split()[1:])
    return lines


GARBLED = {
    "empty file": (lambda lines: [], "empty file"),
    "header only": (lambda lines: lines[:1], "fewer than two frequencies"),
    "one frequency": (lambda lines: lines[:2], "fewer than two frequencies"),
    "names not repeated": (lambda lines: [" frequency y11 y21"] + lines[1:], "header 'frequency y11 y21'"),
    "names exchanged": (lambda lines: [" frequency y21 y21 y11 y11"] + lines[1:], "expected 'frequency y11 y11"),
    "missing column": (drop_column, r"port1.txt:6: 4 columns, expected 5"),
    "not a number": (lambda lines: replace_word(lines, "2.5e-1O"), r"port1.txt:6: unparsed line"),
    "nan": (lambda lines: replace_word(lines, "nan"), r"port1.txt:6: a value is not finite"),
    "infinity": (lambda lines: replace_word(lines, "inf"), r"port1.txt:6: a value is not finite"),
    "rows exchanged": (swap_rows, "frequencies are not positive and rising"),
    "zero frequency": (zero_frequency, "frequencies are not positive and rising"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_port_file_fails(tmp_path, case):
    print(f"a port file with {case} must fail")
    port1, port2 = write_ports(tmp_path, FREQUENCY, mosfet_y(FREQUENCY))
    garble, message = GARBLED[case]
    port1.write_text("".join(line + "\n" for line in garble(port1.read_text().splitlines())))
    with pytest.raises(twoport.TwoPortError, match=message):
        twoport.read_y(port1, port2)


def test_missing_port_file_fails(tmp_path):
    print("a missing port file must fail")
    port1, port2 = write_ports(tmp_path, FREQUENCY, mosfet_y(FREQUENCY))
    port2.unlink()
    with pytest.raises(twoport.TwoPortError, match="cannot read .*port2.txt"):
        twoport.read_y(port1, port2)


def test_port_file_with_other_names_fails(tmp_path):
    print("port files given in the wrong order must fail on their header")
    port1, port2 = write_ports(tmp_path, FREQUENCY, mosfet_y(FREQUENCY))
    with pytest.raises(twoport.TwoPortError, match="header 'frequency y12 y12 y22 y22'"):
        twoport.read_y(port2, port1)


@pytest.mark.parametrize("shift, verdict", [(1e-12, "pass"), (1e-7, "fail")])
def test_port_frequencies_must_agree(tmp_path, shift, verdict):
    print(f"port 2 swept {shift:g} off port 1 must {verdict}")
    y = mosfet_y(FREQUENCY)
    port1, _ = write_ports(tmp_path, FREQUENCY, y)
    port2 = tmp_path / "port2.txt"
    port2.write_text(wrdata_text(FREQUENCY * (1 + shift), {"y12": y["y12"], "y22": y["y22"]}))
    if verdict == "pass":
        twoport.read_y(port1, port2)
    else:
        with pytest.raises(twoport.TwoPortError, match="have different frequencies"):
            twoport.read_y(port1, port2)


def test_port_sweeps_of_different_length_fail(tmp_path):
    print("a port 2 sweep one point shorter must fail")
    y = mosfet_y(FREQUENCY)
    port1, _ = write_ports(tmp_path, FREQUENCY, y)
    port2 = tmp_path / "port2.txt"
    port2.write_text(wrdata_text(FREQUENCY[:-1], {"y12": y["y12"][:-1], "y22": y["y22"][:-1]}))
    with pytest.raises(twoport.TwoPortError, match="have different frequencies"):
        twoport.read_y(port1, port2)


# Reaching unity

@pytest.mark.parametrize("points, verdict", [(62, "fail"), (63, "pass")])
def test_sweep_ending_near_ft(points, verdict):
    frequency = FREQUENCY[:points]
    print(f"a sweep ending at {frequency[-1] / 1e9:.1f} GHz with fT {FT_HAND / 1e9:.1f} GHz must {verdict}")
    y = mosfet_y(frequency)
    if verdict == "pass":
        assert twoport.ft(frequency, y, F0) == pytest.approx(FT_HAND, rel=0.05)
    else:
        with pytest.raises(twoport.TwoPortError, match=r"\|h21\| never reaches unity in the sweep"):
            twoport.ft(frequency, y, F0)


def test_flat_gain_fails():
    print("a gain that does not fall must fail the slope check")
    with pytest.raises(twoport.TwoPortError, match="U falls at 0.0 dB per decade"):
        twoport.extrapolated(FREQUENCY, line(0.0), F0, "U")

    # Give the device a resistive input so that h21 stays flat
    y = mosfet_y(FREQUENCY)
    y["y11"] = np.full(len(FREQUENCY), 1e-4, dtype=complex)
    with pytest.raises(twoport.TwoPortError, match=r"\|h21\| falls at -?0.0 dB per decade"):
        twoport.ft(FREQUENCY, y, F0)


def test_gain_below_unity_at_f0_fails():
    print("a gain already below unity at f0 must fail")
    with pytest.raises(twoport.TwoPortError, match="below unity at 1e\\+09 Hz"):
        twoport.extrapolated(FREQUENCY, line(-20.0, gain_at_f0=-1.0), F0, "U")


def test_f0_off_the_sweep_fails():
    print("an f0 between two sweep points must fail")
    y = mosfet_y(FREQUENCY)
    with pytest.raises(twoport.TwoPortError, match="no point at 1.05e\\+09 Hz"):
        twoport.ft(FREQUENCY, y, 1.05e9)


def test_f0_at_sweep_end_fails():
    print("an f0 at the last sweep point must fail")
    y = mosfet_y(FREQUENCY)
    with pytest.raises(twoport.TwoPortError, match="the sweep ends at 1e\\+13 Hz"):
        twoport.fmax(FREQUENCY, y, FREQUENCY[-1])

    # Check that the point before the end still gives a figure
    gain = 1.0 - 20 * np.log10(FREQUENCY / FREQUENCY[-2])
    assert twoport.extrapolated(FREQUENCY, gain, FREQUENCY[-2], "U") == pytest.approx(FREQUENCY[-2] * 10 ** (1 / 20))


# Slope limit

@pytest.mark.parametrize("sign", [1, -1])
def test_slope_just_inside_tolerance_passes(sign):
    slope = twoport.SLOPE_DB_PER_DECADE + sign * (twoport.SLOPE_TOLERANCE_DB - 0.1)
    print(f"a gain falling at {slope:.1f} dB per decade must pass")
    assert twoport.extrapolated(FREQUENCY, line(slope), F0, "U") == pytest.approx(F0 * 100)


@pytest.mark.parametrize("sign", [1, -1])
def test_slope_just_past_tolerance_fails(sign):
    slope = twoport.SLOPE_DB_PER_DECADE + sign * (twoport.SLOPE_TOLERANCE_DB + 0.1)
    print(f"a gain falling at {slope:.1f} dB per decade must fail")
    with pytest.raises(twoport.TwoPortError, match=f"U falls at {slope:.1f} dB per decade"):
        twoport.extrapolated(FREQUENCY, line(slope), F0, "U")


def test_gain_missing_after_f0_fails():
    print("a gain with no value just after f0 must fail")
    gain = line(-20.0)
    gain[np.flatnonzero(np.isclose(FREQUENCY, F0))[0] + 1] = np.nan
    with pytest.raises(twoport.TwoPortError):
        twoport.extrapolated(FREQUENCY, gain, F0, "U")


# Crossing unity

def test_crossing_interpolates_in_log_frequency():
    print("a gain of +6 dB at 1 GHz and -14 dB at 10 GHz crosses at 10^9.3 Hz")
    assert twoport.crossing(np.array([1e8, 1e9, 1e10]), np.array([26.0, 6.0, -14.0]), "MAG") == \
        pytest.approx(10 ** 9.3, rel=1e-9)


def test_crossing_takes_first_fall():
    print("a gain that falls through unity twice gives the first crossing")
    frequency = np.array([1e9, 1e10, 1e11, 1e12])
    assert twoport.crossing(frequency, np.array([10.0, -10.0, 10.0, -10.0]), "MAG") == \
        pytest.approx(10 ** 9.5, rel=1e-9)


def test_crossing_below_unity_at_start_fails():
    print("a gain below unity at the first point must fail")
    with pytest.raises(twoport.TwoPortError, match="MAG is below unity already at 1e\\+08 Hz"):
        twoport.crossing(FREQUENCY, line(-20.0, gain_at_f0=-21.0), "MAG")


def test_crossing_never_reached_fails():
    print("a gain still above unity at the end must fail")
    with pytest.raises(twoport.TwoPortError, match="MAG never reaches unity: still 20.0 dB at 1e\\+13 Hz"):
        twoport.crossing(FREQUENCY, line(-20.0, gain_at_f0=100.0), "MAG")


def test_crossing_with_missing_gain_fails():
    print("a gain with a missing value before its crossing must fail")
    with pytest.raises(twoport.TwoPortError):
        twoport.crossing(np.array([1e9, 1e10, 1e11]), np.array([10.0, np.nan, -10.0]), "MAG")


# Peak of a curve

DENSITY = np.geomspace(0.005, 0.6, 21)


def test_smooth_peak_found_at_vertex():
    print("a parabola in log J must give its vertex")
    vertex, top = 0.21, 310.0
    values = top - 40 * np.log(DENSITY / vertex) ** 2
    x, value = twoport.peak(DENSITY, values)
    assert x == pytest.approx(vertex, rel=1e-9)
    assert value == pytest.approx(top, rel=1e-9)


@pytest.mark.parametrize("order", ["higher first", "higher second"])
def test_higher_of_two_peaks_wins(order):
    print(f"two unequal peaks, {order}, must give the higher")
    low_vertex, high_vertex = (0.1, 0.3) if order == "higher second" else (0.3, 0.1)
    values = np.maximum(200 - 40 * np.log(DENSITY / low_vertex) ** 2, 250 - 40 * np.log(DENSITY / high_vertex) ** 2)
    x, value = twoport.peak(DENSITY, values)
    assert x == pytest.approx(high_vertex, rel=0.02)
    assert value == pytest.approx(250, rel=0.01)


@pytest.mark.parametrize("end", ["first", "last"])
def test_greatest_value_at_end_fails(end):
    print(f"a curve greatest at its {end} point must fail")
    values = np.linspace(300, 100, len(DENSITY))
    if end == "last":
        values = values[::-1]
    with pytest.raises(twoport.TwoPortError, match="lies at the end of the sweep"):
        twoport.peak(DENSITY, values)


def test_peak_next_to_end_passes():
    print("a curve greatest at its second point has a peak")
    values = np.linspace(300, 100, len(DENSITY))
    values[0] = 250
    x, value = twoport.peak(DENSITY, values)
    assert DENSITY[0] < x < DENSITY[2] and value >= 290


@pytest.mark.parametrize("case", ["two points", "lengths differ", "x not rising", "x zero", "x negative", "nan"])
def test_garbled_peak_input_fails(case):
    print(f"a peak search with {case} must fail")
    x, values = [0.1, 0.2, 0.3, 0.4], [1.0, 3.0, 2.0, 1.0]
    if case == "two points":
        x, values = x[:2], values[:2]
    elif case == "lengths differ":
        values = values[:3]
    elif case == "x not rising":
        x = [0.1, 0.3, 0.2, 0.4]
    elif case == "x zero":
        x = [0.0, 0.2, 0.3, 0.4]
    elif case == "x negative":
        x = [-0.1, 0.2, 0.3, 0.4]
    else:
        values = [1.0, 3.0, np.nan, 1.0]
    with pytest.raises(twoport.TwoPortError):
        twoport.peak(x, values)


# Gate resistance

# Numerical examples (i) and (ii) of the HF transistors lecture, gate resistance section
LECTURE = {"sheet_ohm": 10.0, "contact_ohm": 20.0, "contacts": 1, "length_um": 0.065, "extension_um": 0.15}


@pytest.mark.parametrize("sides, finger_um, fingers, expected", [
    (1, 1.0, 10, 9.4),
    (1, 2.0, 5, 29.23),
    (2, 1.0, 10, 3.43),
    (2, 2.0, 5, 9.4),
])
def test_gate_resistance_matches_lecture(sides, finger_um, fingers, expected):
    print(f"Rg of {fingers} x {finger_um} um fingers contacted on {sides} side(s) must be {expected} ohm")
    resistance = twoport.gate_resistance(finger_um=finger_um, fingers=fingers, sides=sides, **LECTURE)
    assert resistance == pytest.approx(expected, rel=0.005)


@pytest.mark.parametrize("change", [{"sides": 3}, {"sides": 0}, {"length_um": 0.0}, {"contacts": 0},
                                    {"fingers": 0}, {"finger_um": -1.0}, {"sheet_ohm": 0.0}])
def test_bad_gate_sizes_fail(change):
    print(f"gate resistance with {change} must fail")
    values = {**LECTURE, "finger_um": 1.0, "fingers": 10, "sides": 1, **change}
    with pytest.raises(twoport.TwoPortError):
        twoport.gate_resistance(**values)
