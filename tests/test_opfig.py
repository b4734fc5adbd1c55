# Operating-point figures
import math

import pytest

from swingport import opfig


def test_spread_of_known_samples():
    print("spread of 1, 2, 3, 4: mean 2.5, sigma 1.291")
    figures = opfig.spread([1, 2, 3, 4], "swing")
    assert figures["mean"] == pytest.approx(2.5)
    assert figures["sigma"] == pytest.approx(math.sqrt(5 / 3))
    assert (figures["low"], figures["high"], figures["count"]) == (1, 4, 4)
    assert figures["sigma_over_mean"] == pytest.approx(math.sqrt(5 / 3) / 2.5)


@pytest.mark.parametrize("values", [[0.30, 0.45], [0.45, 0.30]])
def test_spread_extremes_in_both_orders(values):
    figures = opfig.spread(values, "swing")
    assert (figures["low"], figures["high"]) == (0.30, 0.45)


@pytest.mark.parametrize("values, message", [
    (None, "no samples"),
    ([], "0 sample"),
    ([0.4], "1 sample"),
    ([0.4, float("nan")], "sample 2 is nan"),
    ([0.4, "0.4O"], "sample 2 is '0.4O'"),
])
def test_spread_bad_input_fails(values, message):
    with pytest.raises(opfig.FigureError, match=message):
        opfig.spread(values, "swing")


def test_spread_wrong_count_fails():
    with pytest.raises(opfig.FigureError, match="29 samples, expected 30"):
        opfig.spread([0.4] * 29, "swing", count=30)
