# PRBS7 patterns, eye opening and rate search
import math

import numpy as np

# Sample phases tried in each bit, and the latest sampling point tried
PHASES_PER_BIT = 32
LATENCY_BITS = 8


class EyeError(Exception):
    pass


def prbs7(length=127, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1) from a nonzero 7-bit seed."""
    if not 0 < seed < 128:
        raise EyeError(f"a PRBS7 seed must be a nonzero 7-bit value, not {seed}")
    state, bits = seed, []
    for _ in range(length):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def clock(length):
    return [index % 2 for index in range(length)]


def pwl(bits, bit_time, rise_time, low, high, start=0.0):
    """Points of a piecewise-linear source that sends the bits, each edge centred on its bit boundary."""
    if rise_time <= 0 or rise_time >= bit_time:
        raise EyeError("the rise time must lie between zero and one bit time")
    level = [low, high]
    points = [(0.0, level[bits[0]])]
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            continue
        edge = start + index * bit_time
        points.append((edge - rise_time / 2, level[bits[index - 1]]))
        points.append((edge + rise_time / 2, level[bits[index]]))
    return points


def opening(time, signal, bits, bit_time, first, count, start=0.0):
    """Vertical eye opening of a signal carrying bits, at the best sampling delay.

    The bits first to first + count - 1 are judged, each sampled at its start
    plus a delay that is searched over LATENCY_BITS bit times in steps of
    1 / PHASES_PER_BIT bit. The opening is the least sample of a one less
    the greatest sample of a zero, so a closed eye gives a negative figure.
    Returns the opening and the delay that gives it.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if len(time) != len(signal) or len(time) < 2:
        raise EyeError("the waveform needs as many times as values, and at least two")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise EyeError("the waveform holds values that are not finite")
    if np.any(np.diff(time) < 0):
        raise EyeError("the waveform's times do not rise")
    if first < 0 or count < 2 or first + count > len(bits):
        raise EyeError(f"bits {first} to {first + count - 1} are not all in a pattern of {len(bits)}")
    judged = np.array(bits[first:first + count])
    if judged.min() == judged.max():
        raise EyeError("the judged bits are all ones or all zeros")

    # Sampling times of every judged bit at every delay tried
    delays = np.arange(LATENCY_BITS * PHASES_PER_BIT) * bit_time / PHASES_PER_BIT
    starts = start + (first + np.arange(count)) * bit_time
    last = starts[-1] + delays[-1]
    if starts[0] < time[0] or last > time[-1]:
        raise EyeError(f"the waveform from {time[0]:g} s to {time[-1]:g} s does not cover {starts[0]:g} s to {last:g} s")
    samples = np.interp(starts[None, :] + delays[:, None], time, signal)

    ones = samples[:, judged == 1].min(axis=1)
    zeros = samples[:, judged == 0].max(axis=1)
    openings = ones - zeros
    best = int(np.argmax(openings))
    return float(openings[best]), float(delays[best])


def search_rate(passes, low, high, steps):
    """Highest rate that passes, by bisection in log rate over a fixed number of steps.

    passes(rate) runs one simulation. The low end must pass and the high end
    fail. Returns None where the low end already fails, with the trials made.
    """
    if not 0 < low < high:
        raise EyeError("the rate range must be positive and rising")
    if steps < 1:
        raise EyeError("the search needs at least one step")
    trials = []

    def judge(rate):
        verdict = bool(passes(rate))
        trials.append((rate, verdict))
        return verdict

    if not judge(low):
        return None, trials
    if judge(high):
        raise EyeError(f"the eye is still open at {high:g}, the top of the searched range")
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if judge(middle):
            low = middle
        else:
            high = middle
    return low, trials
