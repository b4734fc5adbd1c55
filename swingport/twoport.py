# Two-port figures of merit
import math
from pathlib import Path

import numpy as np

# Both figures are read where the gain should fall at 20 dB per decade, and
# the local slope there must be within this much of it.
SLOPE_DB_PER_DECADE = -20.0
SLOPE_TOLERANCE_DB = 3.0


class TwoPortError(Exception):
    pass


def read_wrdata(path, names):
    """Frequency and complex vectors from an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise TwoPortError(f"cannot read {path}: {error.strerror}") from None
    if not lines:
        raise TwoPortError(f"{path}: empty file")

    # Expect the scale, then a real and an imaginary column for each vector
    header = lines[0].split()
    expected = ["frequency"] + [name for name in names for _ in range(2)]
    if header != expected:
        raise TwoPortError(f"{path}: header {' '.join(header)!r}, expected {' '.join(expected)!r}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(expected):
            raise TwoPortError(f"{path}:{number}: {len(words)} columns, expected {len(expected)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise TwoPortError(f"{path}:{number}: unparsed line {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise TwoPortError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise TwoPortError(f"{path}: fewer than two frequencies")

    table = np.array(rows)
    frequency = table[:, 0]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise TwoPortError(f"{path}: frequencies are not positive and rising")
    vectors = {name: table[:, 1 + 2 * index] + 1j * table[:, 2 + 2 * index] for index, name in enumerate(names)}
    return frequency, vectors


def read_y(port1, port2):
    """Y matrix over frequency from the two AC runs: gate driven (y11, y21), then drain driven (y12, y22)."""
    frequency, first = read_wrdata(port1, ["y11", "y21"])
    other, second = read_wrdata(port2, ["y12", "y22"])
    if len(other) != len(frequency) or not np.allclose(other, frequency, rtol=1e-9):
        raise TwoPortError(f"{port1} and {port2} have different frequencies")
    return frequency, {**first, **second}


def h21(y):
    return y["y21"] / y["y11"]


def mason_u(y):
    """Mason's unilateral power gain."""
    numerator = np.abs(y["y21"] - y["y12"]) ** 2
    denominator = 4 * (y["y11"].real * y["y22"].real - y["y12"].real * y["y21"].real)
    with np.errstate(divide="ignore", invalid="ignore"):
        return np.where(denominator > 0, numerator / denominator, np.inf)


def maximum_gain(y):
    """Maximum available gain where the two-port is stable (k > 1), else the maximum stable gain."""
    product = y["y12"] * y["y21"]
    k = (2 * y["y11"].real * y["y22"].real - product.real) / np.abs(product)
    msg = np.abs(y["y21"] / y["y12"])
    with np.errstate(invalid="ignore"):
        mag = msg * (k - np.sqrt(np.maximum(k * k - 1, 0)))
    return np.where(k > 1, mag, msg)


def _index_of(frequency, f0):
    matches = np.flatnonzero(np.isclose(frequency, f0, rtol=1e-6))
    if len(matches) != 1:
        raise TwoPortError(f"the sweep has no point at {f0:g} Hz")
    index = int(matches[0])
    if index + 1 >= len(frequency):
        raise TwoPortError(f"the sweep ends at {f0:g} Hz, so no slope can be read there")
    return index


def crossing(frequency, gain_db, what):
    """First frequency where a gain in dB falls through 0 dB, interpolated in log frequency."""
    if not np.all(np.isfinite(gain_db)):
        raise TwoPortError(f"{what} has values that are not finite")
    below = np.flatnonzero(gain_db <= 0)
    if len(below) == 0:
        raise TwoPortError(f"{what} never reaches unity: still {gain_db[-1]:.1f} dB at {frequency[-1]:g} Hz")
    index = int(below[0])
    if index == 0:
        raise TwoPortError(f"{what} is below unity already at {frequency[0]:g} Hz")
    x0, x1 = math.log10(frequency[index - 1]), math.log10(frequency[index])
    g0, g1 = gain_db[index - 1], gain_db[index]
    return 10 ** (x0 + (x1 - x0) * g0 / (g0 - g1))


def extrapolated(frequency, gain_db, f0, what):
    """Frequency where the 20 dB per decade line through the gain at f0 crosses 0 dB."""
    index = _index_of(frequency, f0)
    if not np.all(np.isfinite(gain_db[index:index + 2])):
        raise TwoPortError(f"{what} is not finite at {f0:g} Hz or the point after it")
    decades = math.log10(frequency[index + 1] / frequency[index])
    slope = (gain_db[index + 1] - gain_db[index]) / decades
    if abs(slope - SLOPE_DB_PER_DECADE) > SLOPE_TOLERANCE_DB:
        raise TwoPortError(f"{what} falls at {slope:.1f} dB per decade at {f0:g} Hz, not at 20")
    if gain_db[index] <= 0:
        raise TwoPortError(f"{what} is below unity at {f0:g} Hz")
    unity = f0 * 10 ** (gain_db[index] / 20.0)
    if unity > frequency[-1]:
        raise TwoPortError(f"{what} never reaches unity in the sweep: its line crosses at {unity:g} Hz, "
                           f"beyond {frequency[-1]:g} Hz")
    return unity


def ft(frequency, y, f0):
    return extrapolated(frequency, 20 * np.log10(np.abs(h21(y))), f0, "|h21|")


def fmax(frequency, y, f0):
    return extrapolated(frequency, 10 * np.log10(mason_u(y)), f0, "U")


def fmax_from_gain(frequency, y):
    """fMAX as the frequency where the maximum available gain falls to unity, a second method."""
    return crossing(frequency, 10 * np.log10(maximum_gain(y)), "MAG")


def peak(x, values):
    """Greatest value of a sampled curve, refined by a parabola through it and its neighbours in log x."""
    x = np.asarray(x, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(x) != len(values):
        raise TwoPortError(f"a peak needs as many values ({len(values)}) as abscissae ({len(x)})")
    if len(x) < 3:
        raise TwoPortError("a peak needs at least three points")
    if np.any(x <= 0) or np.any(np.diff(x) <= 0):
        raise TwoPortError("peak abscissae must be positive and rising")
    if not np.all(np.isfinite(values)):
        raise TwoPortError("a peak cannot be found on a curve with missing values")
    index = int(np.argmax(values))
    if index == 0 or index == len(x) - 1:
        raise TwoPortError(f"the greatest value lies at the end of the sweep (x = {x[index]:g}), so it is no peak")

    # Fit the vertex in log x
    u = np.log(x[index - 1:index + 2])
    a, b, c = np.polyfit(u, values[index - 1:index + 2], 2)
    if a >= 0:
        return float(x[index]), float(values[index])
    vertex = -b / (2 * a)
    return float(math.exp(vertex)), float(c - b * b / (4 * a))


def gate_resistance(sheet_ohm, contact_ohm, contacts, length_um, extension_um, finger_um, fingers, sides):
    """Gate resistance of parallel fingers, contacted at one end or both (HF transistors lecture, gate resistance)."""
    if sides not in (1, 2):
        raise TwoPortError(f"a finger is contacted on one side or two, not {sides}")
    if min(sheet_ohm, length_um, finger_um) <= 0 or contact_ohm < 0 or extension_um < 0 or contacts < 1 or fingers < 1:
        raise TwoPortError("gate resistance needs positive sizes and at least one contact and finger")
    distributed = finger_um / (3 * sides)
    return (contact_ohm / contacts + sheet_ohm / length_um * (extension_um + distributed)) / (sides * fingers)
