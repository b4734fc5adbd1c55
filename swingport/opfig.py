# Operating-point figures
import math


class FigureError(Exception):
    pass


def _finite(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise FigureError(f"{name} is {value!r}, not a number") from None
    if not math.isfinite(number):
        raise FigureError(f"{name} is {value!r}")
    return number


def spread(values, name="figure", count=None):
    """Mean, sample sigma and extremes of one figure over mismatch samples."""
    if values is None:
        raise FigureError(f"{name}: no samples")
    numbers = [_finite(value, f"{name} sample {index + 1}") for index, value in enumerate(values)]
    if count is not None and len(numbers) != count:
        raise FigureError(f"{name}: {len(numbers)} samples, expected {count}")
    if len(numbers) < 2:
        raise FigureError(f"{name}: {len(numbers)} sample(s), a spread needs two or more")
    mean = sum(numbers) / len(numbers)
    sigma = math.sqrt(sum((number - mean) ** 2 for number in numbers) / (len(numbers) - 1))
    return {"mean": mean, "sigma": sigma, "low": min(numbers), "high": max(numbers), "count": len(numbers),
            "sigma_over_mean": sigma / abs(mean) if mean else math.inf}


def resistance_ratio(v_low, i_low, conductance):
    """Small-signal over large-signal resistance of a load at its low level.

    v_low is the drop across the load, i_low its current there and conductance
    dI/dV at that point."""
    v_low = _finite(v_low, "drop")
    i_low = _finite(i_low, "current")
    conductance = _finite(conductance, "conductance")
    if v_low <= 0 or i_low <= 0:
        raise FigureError(f"drop {v_low} V and current {i_low} A must both be positive")
    if conductance <= 0:
        raise FigureError(f"conductance {conductance} S at the low level is not positive")
    return (1 / conductance) / (v_low / i_low)
