# Eye opening and rate search tests
import itertools
import math

import numpy as np
import pytest

from swingport import eye

BIT_TIME = 100e-12
LATENCY = 2.3
RISE = 0.2
LEVEL = 0.2
DV_MIN = 0.18

# Judged PRBS7 period with a lead-in and room for the latency search
LEAD = 8
BASE = eye.prbs7()
BITS = BASE[-LEAD:] + BASE + BASE[:eye.LATENCY_BITS + 1]


def waveform(levels, bit_time=BIT_TIME, latency=LATENCY, rise=RISE, step=1 / 64):
    """Each bit held at its level, with linear edges centred on the delayed bit boundaries, on a uniform grid."""
    corners_t, corners_v = [0.0], [levels[0]]
    for index, level in enumerate(levels):
        corners_t += [(index + latency + rise / 2) * bit_time, (index + 1 + latency - rise / 2) * bit_time]
        corners_v += [level, level]
    time = np.arange(0, corners_t[-1], step * bit_time)
    return time, np.interp(time, corners_t, corners_v)


def levels_of(bits, one=LEVEL, zero=-LEVEL):
    return [one if bit else zero for bit in bits]


def runs(bits):
    longest = {0: 0, 1: 0}
    for bit, group in itertools.groupby(bits):
        longest[bit] = max(longest[bit], len(list(group)))
    return longest


# PRBS7 pattern

def test_prbs7_period():
    print("PRBS7 must hold 64 ones and 63 zeros and repeat after 127 bits")
    bits = eye.prbs7()
    assert len(bits) == 127
    assert sum(bits) == 64 and bits.count(0) == 63
    assert eye.prbs7(254) == bits + bits
    assert all(bits[shift:] + bits[:shift] != bits for shift in range(1, 127))


def test_prbs7_longest_runs():
    print("PRBS7 must run to 7 ones and 6 zeros at most")
    assert runs(eye.prbs7(254)) == {0: 6, 1: 7}


@pytest.mark.parametrize("seed", [0x01, 0x55, 0x7F])
def test_prbs7_any_seed_is_maximal(seed):
    print(f"PRBS7 from seed {seed:#04x} must be one maximal period")
    bits = eye.prbs7(seed=seed)
    assert sum(bits) == 64
    assert eye.prbs7(254, seed=seed)[127:] == bits


@pytest.mark.parametrize("seed", [0, 128, -1])
def test_prbs7_bad_seed_fails(seed):
    print(f"PRBS7 seed {seed} must fail")
    with pytest.raises(eye.EyeError, match="nonzero 7-bit"):
        eye.prbs7(seed=seed)


def test_clock_alternates():
    print("the clock pattern must alternate from zero")
    assert eye.clock(5) == [0, 1, 0, 1, 0]


# Source points

def test_pwl_edges_centred_on_boundaries():
    print("PWL edges must be centred on the bit boundaries at the right levels")
    bits = [0, 0, 1, 1, 0, 1, 1]
    points = eye.pwl(bits, bit_time=1.0, rise_time=0.2, low=0.8, high=1.2, start=0.5)
    expected = [(0.0, 0.8), (2.4, 0.8), (2.6, 1.2), (4.4, 1.2), (4.6, 0.8), (5.4, 0.8), (5.6, 1.2)]
    assert len(points) == len(expected)
    for (time, level), (time_expected, level_expected) in zip(points, expected):
        assert time == pytest.approx(time_expected) and level == level_expected


def test_pwl_starts_high_for_a_one():
    print("PWL of a pattern opening with a one must start high")
    points = eye.pwl([1, 0], bit_time=1e-10, rise_time=2e-11, low=0.8, high=1.2)
    assert points == [(0.0, 1.2), (pytest.approx(0.9e-10), 1.2), (pytest.approx(1.1e-10), 0.8)]


@pytest.mark.parametrize("rise, verdict", [(0.0, "fail"), (-1e-12, "fail"), (1e-12, "pass"),
                                           (99e-12, "pass"), (100e-12, "fail"), (101e-12, "fail")])
def test_pwl_rise_time_limits(rise, verdict):
    print(f"a rise time of {rise * 1e12:g} ps in a 100 ps bit must {verdict}")
    if verdict == "pass":
        points = eye.pwl([0, 1, 0], BIT_TIME, rise, 0.0, 1.0)
        times = [time for time, _ in points]
        assert times == sorted(times)
    else:
        with pytest.raises(eye.EyeError, match="rise time"):
            eye.pwl([0, 1, 0], BIT_TIME, rise, 0.0, 1.0)


# Eye opening

def test_clean_eye_opening():
    print("a clean eye of +/-0.2 V must open by 0.4 V inside the flat part of the bit")
    time, signal = waveform(levels_of(BITS))
    opening, delay = eye.opening(time, signal, BITS, BIT_TIME, LEAD, len(BASE))
    assert opening == pytest.approx(2 * LEVEL, abs=1e-9)
    assert (LATENCY + RISE / 2) * BIT_TIME - 1e-15 <= delay <= (LATENCY + 1 - RISE / 2) * BIT_TIME + 1e-15


def test_clean_eye_with_start_offset():
    print("a pattern sent from a later start must give the same opening and delay")
    offset = 3 * BIT_TIME
    time, signal = waveform(levels_of(BITS))
    opening, delay = eye.opening(time, signal, BITS, BIT_TIME, LEAD, len(BASE))
    moved = eye.opening(time + offset, signal, BITS, BIT_TIME, LEAD, len(BASE), start=offset)
    assert moved == pytest.approx((opening, delay))


def weakened(one_at, zero_at, one_level, zero_level):
    levels = levels_of(BITS)
    assert BITS[one_at] == 1 and BITS[zero_at] == 0
    levels[one_at], levels[zero_at] = one_level, zero_level
    return waveform(levels)


def judged_index(bit, nth):
    return [index for index in range(LEAD, LEAD + len(BASE)) if BITS[index] == bit][nth]


def isolated_index(bit, nth):
    """Judged bit standing alone between two opposite bits, whose edges can only make it worse."""
    return [index for index in range(LEAD, LEAD + len(BASE))
            if BITS[index] == bit and BITS[index - 1] != bit and BITS[index + 1] != bit][nth]


@pytest.mark.parametrize("order", ["one first", "zero first"])
@pytest.mark.parametrize("margin, verdict", [(0.001, True), (-0.001, False)])
def test_opening_just_around_dv_min(order, margin, verdict):
    print(f"worst one and zero {DV_MIN + margin:.3f} V apart ({order}) must give opening >= dV_MIN {verdict}")
    ones, zeros = (1, 10) if order == "one first" else (10, 1)
    one_at, zero_at = isolated_index(1, ones), isolated_index(0, zeros)
    assert (one_at < zero_at) == (order == "one first")

    # Lower one one and raise one zero so that they set the opening
    time, signal = weakened(one_at, zero_at, 0.1, 0.1 - (DV_MIN + margin))
    opening, _ = eye.opening(time, signal, BITS, BIT_TIME, LEAD, len(BASE))
    assert opening == pytest.approx(DV_MIN + margin, abs=1e-6)
    assert (opening >= DV_MIN) is verdict


@pytest.mark.parametrize("inside", [True, False])
def test_weak_bit_counts_only_inside_window(inside):
    where = "first one inside" if inside else "last one before"
    print(f"a weak {where} the judged bits must {'narrow' if inside else 'leave'} the eye")
    if inside:
        one_at = next(index for index in range(LEAD, len(BITS)) if BITS[index] == 1)
    else:
        one_at = max(index for index in range(LEAD) if BITS[index] == 1)
    time, signal = weakened(one_at, judged_index(0, 0), 0.0, -LEVEL)
    opening, _ = eye.opening(time, signal, BITS, BIT_TIME, LEAD, len(BASE))
    assert opening == pytest.approx(LEVEL if inside else 2 * LEVEL, abs=1e-9)


def test_closed_eye_is_negative():
    print("a one below every zero must give a negative opening")
    time, signal = weakened(isolated_index(1, 5), judged_index(0, 0), -LEVEL - 0.05, -LEVEL)
    opening, _ = eye.opening(time, signal, BITS, BIT_TIME, LEAD, len(BASE))
    assert opening == pytest.approx(-0.05, abs=1e-9)


def test_inverted_eye_is_negative():
    print("a signal carrying the inverted bits must give a negative opening")
    time, signal = waveform(levels_of(BITS))
    opening, _ = eye.opening(time, -signal, BITS, BIT_TIME, LEAD, len(BASE))
    assert opening < 0


def last_sample(first=LEAD, count=len(BASE)):
    delays = (eye.LATENCY_BITS * eye.PHASES_PER_BIT - 1) / eye.PHASES_PER_BIT
    return (first + count - 1 + delays) * BIT_TIME


@pytest.mark.parametrize("end, verdict", [(1 + 1e-9, "pass"), (1 - 1e-6, "fail")])
def test_waveform_end_limit(end, verdict):
    stop = last_sample() * end
    print(f"a waveform ending at {stop * 1e9:.6f} ns for a last sample at {last_sample() * 1e9:.6f} ns must {verdict}")
    time, signal = waveform(levels_of(BITS))
    keep = time < stop
    time, signal = np.append(time[keep], stop), np.append(signal[keep], np.interp(stop, time, signal))
    if verdict == "pass":
        assert eye.opening(time, signal, BITS, BIT_TIME, LEAD, len(BASE))[0] == pytest.approx(2 * LEVEL, abs=1e-9)
    else:
        with pytest.raises(eye.EyeError, match="does not cover"):
            eye.opening(time, signal, BITS, BIT_TIME, LEAD, len(BASE))


def test_waveform_starting_late_fails():
    print("a waveform that starts after the first judged bit must fail")
    time, signal = waveform(levels_of(BITS))
    keep = time > (LEAD + 0.5) * BIT_TIME
    with pytest.raises(eye.EyeError, match="does not cover"):
        eye.opening(time[keep], signal[keep], BITS, BIT_TIME, LEAD, len(BASE))


def garbled(case):
    time, signal = waveform(levels_of(BITS))
    first, count, bits = LEAD, len(BASE), BITS
    if case == "times not rising":
        time[100], time[101] = time[101], time[100]
    elif case == "nan value":
        signal[500] = np.nan
    elif case == "nan time":
        time[500] = np.nan
    elif case == "lengths differ":
        signal = signal[:-1]
    elif case == "one point":
        time, signal = time[:1], signal[:1]
    elif case == "window past the pattern":
        first = len(BITS) - count + 1
    elif case == "negative first bit":
        first = -1
    elif case == "one bit judged":
        count = 1
    elif case == "all ones":
        run = next(index for index in range(LEAD, len(BITS)) if BITS[index:index + 7] == [1] * 7)
        first, count = run, 7
    elif case == "all zeros":
        first, count, bits = LEAD, len(BASE), [0] * len(BITS)
    return time, signal, bits, first, count


GARBLED = {
    "times not rising": "times do not rise",
    "nan value": "not finite",
    "nan time": "not finite",
    "lengths differ": "as many times as values",
    "one point": "at least two",
    "window past the pattern": "are not all in a pattern",
    "negative first bit": "are not all in a pattern",
    "one bit judged": "are not all in a pattern",
    "all ones": "all ones or all zeros",
    "all zeros": "all ones or all zeros",
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_eye_input_fails(case):
    print(f"an eye with {case} must fail")
    time, signal, bits, first, count = garbled(case)
    with pytest.raises(eye.EyeError, match=GARBLED[case]):
        eye.opening(time, signal, bits, BIT_TIME, first, count)


# Rate search

STEPS = 9
LOW, HIGH = 0.1, 40.0
BRACKET = (HIGH / LOW) ** (1 / 2 ** STEPS)


@pytest.mark.parametrize("threshold", [3.7, 0.1001, 0.25, 39.9, 40.0])
def test_search_finds_threshold(threshold):
    print(f"a pass below {threshold:g} Gb/s must be found within one final bracket")
    rate, trials = eye.search_rate(lambda rate: rate < threshold, LOW, HIGH, STEPS)
    assert rate < threshold or math.isclose(rate, threshold)
    assert threshold / rate <= BRACKET * (1 + 1e-12)
    assert len(trials) == 2 + STEPS
    assert trials[:2] == [(LOW, True), (HIGH, False)]
    assert all(verdict == (tried < threshold) for tried, verdict in trials)


def test_search_returns_a_passing_rate():
    print("the rate returned must be one that passed")
    rate, trials = eye.search_rate(lambda rate: rate < 3.7, LOW, HIGH, STEPS)
    assert (rate, True) in trials
    assert max(tried for tried, verdict in trials if verdict) == rate


@pytest.mark.parametrize("threshold", [0.1, 0.05])
def test_search_low_end_failing(threshold):
    print(f"a pass below {threshold:g} Gb/s must fail at the low end after one trial")
    rate, trials = eye.search_rate(lambda rate: rate < threshold, LOW, HIGH, STEPS)
    assert rate is None
    assert trials == [(LOW, False)]


@pytest.mark.parametrize("threshold", [40.0 * (1 + 1e-9), 100.0])
def test_search_high_end_passing_fails(threshold):
    print(f"a pass below {threshold:g} Gb/s must fail as still open at the top")
    with pytest.raises(eye.EyeError, match="still open at 40"):
        eye.search_rate(lambda rate: rate < threshold, LOW, HIGH, STEPS)


@pytest.mark.parametrize("low, high, steps", [(40.0, 0.1, 9), (5.0, 5.0, 9), (0.0, 40.0, 9), (0.1, 40.0, 0)])
def test_search_bad_range_fails(low, high, steps):
    print(f"a search from {low:g} to {high:g} in {steps} steps must fail")
    trials = []
    with pytest.raises(eye.EyeError):
        eye.search_rate(lambda rate: trials.append(rate) or True, low, high, steps)
    assert trials == []


def test_search_single_step():
    print("one step must try the geometric middle")
    rate, trials = eye.search_rate(lambda rate: rate < 3.0, 1.0, 4.0, 1)
    assert rate == pytest.approx(2.0)
    assert [tried for tried, _ in trials] == pytest.approx([1.0, 4.0, 2.0])
