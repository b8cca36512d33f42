"""Opamp need search tests."""

import math

import pytest

from leida.system.needs import (LOSS_LIMIT_DB, NeedError, amplitudes_around, bisect_need, check_scatter, loss_db,
                               worst_column)
from leida.system.scaling import AMPLITUDES_DBFS


def step_loss(threshold, below, above):
    """A loss of `below` dB under the threshold figure and `above` dB from it up."""
    return lambda value: below if value < threshold else above


# Bisection

def test_need_found_between_probes():
    need, probes = bisect_need(lambda value: max(0.0, 40.0 - value) / 10, 20.0, 100.0, 4)
    print(f"need {need:g} from {probes}")
    assert need == 40.0
    assert [value for value, _ in probes] == [100.0, 60.0, 40.0, 30.0, 35.0]


@pytest.mark.parametrize("loss, need", [
    pytest.param(LOSS_LIMIT_DB + 1e-9, 100.0, id="just-over-the-limit-fails"),
    pytest.param(LOSS_LIMIT_DB, 100.0, id="at-the-limit-fails"),
    pytest.param(LOSS_LIMIT_DB - 1e-9, 25.0, id="just-under-the-limit-passes"),
])
def test_loss_just_past_the_limit(loss, need):
    # The top passes with no loss, and every lower probe reads the same loss
    found, probes = bisect_need(lambda value: 0.0 if value == 100.0 else loss, 20.0, 100.0, 4)
    print(f"loss {loss!r}: need {found:g}, probes {[value for value, _ in probes]}")
    assert found == need


def test_geometric_bracket_halves_in_ratio():
    clock = 20e6
    need, probes = bisect_need(step_loss(60e6, 1.0, 0.0), 0.5 * clock, 32 * clock, 4, geometric=True)
    print(f"need {need / 1e6:.2f} MHz from {[round(value / 1e6, 2) for value, _ in probes]}")
    assert probes[1][0] == pytest.approx(80e6)
    assert probes[2][0] == pytest.approx(math.sqrt(10e6 * 80e6))
    assert 60e6 <= need < 60e6 * 64 ** (1 / 16)


def test_unstable_probe_fails():
    need, probes = bisect_need(lambda value: math.inf if value < 50 else 0.0, 20.0, 100.0, 3)
    print(f"need {need:g} from {probes}")
    assert need == 50.0 and probes[2] == (40.0, math.inf)


def test_failing_top_is_refused():
    with pytest.raises(NeedError, match=r"loses 0\.71 dB of peak SNDR even at 100 dB, where the search must start"):
        bisect_need(lambda value: 0.71, 20.0, 100.0, 4, describe=lambda value: f"{value:g} dB")


def test_unstable_top_is_refused():
    with pytest.raises(NeedError, match="unstable at every amplitude"):
        bisect_need(lambda value: math.inf, 20.0, 100.0, 4)


@pytest.mark.parametrize("low, high, steps, geometric", [
    pytest.param(100.0, 20.0, 4, False, id="falling-bracket"),
    pytest.param(20.0, 20.0, 4, False, id="empty-bracket"),
    pytest.param(math.nan, 100.0, 4, False, id="nan-bottom"),
    pytest.param(20.0, math.inf, 4, False, id="infinite-top"),
    pytest.param("20", 100.0, 4, False, id="text-bottom"),
    pytest.param(0.0, 100.0, 4, True, id="geometric-from-zero"),
    pytest.param(20.0, 100.0, -1, False, id="negative-steps"),
    pytest.param(20.0, 100.0, 2.0, False, id="float-steps"),
    pytest.param(20.0, 100.0, True, False, id="bool-steps"),
])
def test_garbled_bracket_is_refused(low, high, steps, geometric):
    with pytest.raises(ValueError) as caught:
        bisect_need(lambda value: 0.0, low, high, steps, geometric=geometric)
    print(f"refused: {caught.value}")


@pytest.mark.parametrize("value", [None, math.nan, "0.1", True])
def test_garbled_loss_is_refused(value):
    with pytest.raises(ValueError, match="loss at 100"):
        bisect_need(lambda figure: value, 20.0, 100.0, 4)


# Losses and the worst column

def test_loss_takes_the_peak_of_the_stable_runs():
    assert loss_db(74.0, [72.0, None, 73.5]) == pytest.approx(0.5)
    assert loss_db(74.0, [None, None]) == math.inf


@pytest.mark.parametrize("reference, values", [(None, [73.0]), (math.nan, [73.0]), (74.0, [math.nan])])
def test_garbled_sndr_is_refused(reference, values):
    with pytest.raises(ValueError):
        loss_db(reference, values)


@pytest.mark.parametrize("losses, worst", [
    ({"x0.683 tuned": 0.2, "tuned, 85 C": 0.9}, "tuned, 85 C"),
    ({"tuned, 85 C": 0.9, "x0.683 tuned": 0.2}, "tuned, 85 C"),
    ({"tuned, -40 C": -0.3, "x1.445 tuned": -0.1}, "x1.445 tuned"),
    ({"x1.445 tuned": -0.1, "tuned, -40 C": -0.3}, "x1.445 tuned"),
    ({"tuned, 85 C": 3.0, "tuned, -40 C": math.inf}, "tuned, -40 C"),
])
def test_worst_column_has_the_largest_loss(losses, worst):
    print(f"{losses} -> {worst_column(losses)}")
    assert worst_column(losses) == worst


@pytest.mark.parametrize("losses", [{}, {"x1": None}, {"x1": math.nan}, {"x1": "0.5"}])
def test_garbled_column_losses_are_refused(losses):
    with pytest.raises(ValueError):
        worst_column(losses)


# Amplitudes around the nominal peak

@pytest.mark.parametrize("peak, top, chosen", [
    (-1.5, -0.5, [-2.0, -1.5, -1.0]),
    (-0.5, -0.5, [-1.5, -1.0, -0.5]),
    (-12.0, 0.0, [-12.0, -9.0, -6.0]),
])
def test_amplitudes_around_the_peak(peak, top, chosen):
    assert amplitudes_around(AMPLITUDES_DBFS, peak, top) == chosen


@pytest.mark.parametrize("peak, top, count", [(-0.5, -1.0, 3), (-1.25, 0.0, 3), (None, 0.0, 3), (-12.0, -9.0, 3),
                                              (-1.5, 0.0, 0)])
def test_garbled_amplitudes_are_refused(peak, top, count):
    with pytest.raises(ValueError):
        amplitudes_around(AMPLITUDES_DBFS, peak, top, count)


# Near-ideal opamp against ideal integrators

@pytest.mark.parametrize("near_ideal, fails", [
    (74.0 - 0.99, False),
    (74.0 - 1.0, True),
    (74.0 - 1.01, True),
    (74.0 + 0.99, False),
    (74.0 + 1.01, True),
    (None, True),
])
def test_near_ideal_opamp_within_the_scatter(near_ideal, fails):
    if fails:
        with pytest.raises(NeedError) as caught:
            check_scatter(74.0, near_ideal, "a 100 dB, 640 MHz opamp")
        print(f"refused: {caught.value}")
    else:
        print(f"near-ideal {near_ideal:.2f} dB: {check_scatter(74.0, near_ideal, 'an opamp'):+.2f} dB")


@pytest.mark.parametrize("ideal, near_ideal", [(None, 73.0), (74.0, math.nan), (math.nan, 73.0)])
def test_garbled_scatter_input_is_refused(ideal, near_ideal):
    with pytest.raises(ValueError):
        check_scatter(ideal, near_ideal, "an opamp")
