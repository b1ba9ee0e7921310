"""Constraint search tests"""

import math

import pytest

from damask import constraints
from damask.constraints import Outcome, SearchError

VDD = 3.3
TIMES = [0.1 * k for k in range(61)]
RESOLUTION = constraints.RESOLUTION


def bump(time, share, at, width=0.3):
    """A triangle of the given share of VDD centred at a time, in ns"""
    return VDD * share * max(0.0, 1 - abs(time - at) / width)


def step(time, at, low, high):
    """A straight edge from low to high over 0.2 ns centred at a time"""
    return low + (high - low) * min(1.0, max(0.0, (time - at + 0.1) / 0.2))


def hold_run(glitch, storage_end=VDD):
    """Q stands at 0 with one glitch; the storage node dips into the middle band and ends at storage_end"""
    output = [bump(t, glitch, 2.0) for t in TIMES]
    storage = [step(t, 3.0, VDD - bump(t, 0.4, 2.0), storage_end) if t > 2.5 else VDD - bump(t, 0.4, 2.0)
               for t in TIMES]
    return constraints.judge(TIMES, output, storage, 0.0, (0.0, VDD), VDD, (0.0, VDD), 0.1)


def setup_run(dip):
    """Q rises once at 1 ns, then moves back by a share of its swing at 3 ns; the storage node falls once"""
    output = [step(t, 1.0, 0.0, VDD) - bump(t, dip, 3.0) for t in TIMES]
    storage = [step(t, 1.0, VDD, 0.0) for t in TIMES]
    return constraints.judge(TIMES, output, storage, VDD, (0.0, VDD), 0.0, (0.0, VDD), 0.1)


# Judging one run

def test_output_glitch_just_under_half_its_swing_passes():
    outcome = hold_run(0.49)
    assert outcome.passed and outcome.margin == pytest.approx(0.01)


def test_output_glitch_just_past_half_its_swing_fails():
    outcome = hold_run(0.51)
    assert not outcome.passed and outcome.margin == pytest.approx(-0.01)


def test_output_that_moves_back_just_under_half_passes():
    assert setup_run(0.49).passed


def test_output_that_moves_back_just_past_half_fails():
    assert not setup_run(0.51).passed


@pytest.mark.parametrize("first, second", [(0.3, 0.45), (0.45, 0.3)])
def test_largest_move_back_is_taken_in_either_order(first, second):
    values = [bump(t, first, 1.5) + bump(t, second, 4.0) for t in TIMES]
    assert constraints.retreat(values, 0.0, VDD) == pytest.approx(0.45)


def test_storage_node_on_the_wrong_side_fails_and_its_decision_is_the_margin():
    outcome = hold_run(0.1, storage_end=0.0)
    assert not outcome.passed
    assert -1 < outcome.margin < 0


def test_margin_shrinks_as_the_storage_node_stays_longer_in_the_band():
    quick = [step(t, 1.0, VDD, 0.0) for t in TIMES]
    slow = [VDD * 0.5 if 1.0 <= t <= 2.0 else step(t, 1.0, VDD, 0.0) if t < 1.0 else step(t, 2.0, VDD / 2, 0.0)
            for t in TIMES]
    margins = [constraints.decision(TIMES, values, 0.0, (0.0, VDD), 0.1) for values in (quick, slow)]
    print(f"margins: quick {margins[0]:.4g}, slow {margins[1]:.4g}")
    assert 0 < margins[1] < margins[0] <= 1


@pytest.mark.parametrize("output, storage, words", [
    (None, [VDD] * 61, "no output waveform"),
    ([0.0] * 61, [], "no storage waveform"),
    ([0.0] * 61, [VDD] * 60, "storage waveform has 60 points"),
    ([0.0] * 60 + [math.nan], [VDD] * 61, "not a number"),
])
def test_missing_or_garbled_waveform_stops_the_run(output, storage, words):
    with pytest.raises(SearchError, match=words):
        constraints.judge(TIMES, output, storage, 0.0, (0.0, VDD), VDD, (0.0, VDD), 0.1)


# The search on made-up limits

def limit_at(limit, slope=20.0, saturate=1.0, calls=None):
    """An evaluation that passes above a known limit, with a margin straight near it"""
    def evaluate(offset):
        if calls is not None:
            calls.append(offset)
        distance = offset - limit
        return Outcome(distance > 0, math.copysign(min(saturate, abs(slope * distance)), distance) or -1e-9)
    return evaluate


@pytest.mark.parametrize("limit", [0.5, 2.7, -3.0, -2.99, 40.0])
def test_search_from_the_first_bracket_finds_known_limits(limit):
    calls = []
    found = constraints.search(limit_at(limit, calls=calls))
    print(f"limit {limit}: {found.passing:.6g} in {found.runs} runs")
    assert calls[:2] == list(constraints.FIRST_BRACKET)
    assert limit < found.passing < limit + RESOLUTION
    assert found.failing <= limit < found.passing
    assert found.passing - found.failing < RESOLUTION


def test_search_from_a_close_prediction_with_the_right_slope_takes_two_runs():
    found = constraints.search(limit_at(0.3), prediction=0.3005, slope=20.0)
    assert found.runs == 2 and 0.3 < found.passing < 0.3 + RESOLUTION


@pytest.mark.parametrize("miss", [-0.2, -0.03, 0.004, 0.05, 0.4])
def test_search_from_a_missed_prediction_widens_and_closes(miss):
    found = constraints.search(limit_at(0.3, saturate=0.3), prediction=0.3 + miss, slope=25.0)
    print(f"miss {miss * 1e3:g} ps: {found.runs} runs")
    assert 0.3 < found.passing < 0.3 + RESOLUTION


def test_widening_doubles_from_the_first_bracket():
    calls = []
    with pytest.raises(SearchError):
        constraints.search(lambda offset: calls.append(offset) or Outcome(False, -1.0))
    assert calls[:6] == [-1.0, 3.0, 5.0, 9.0, 17.0, 33.0]


def test_search_that_never_passes_stops_after_its_widenings():
    calls = []
    with pytest.raises(SearchError, match=f"never closed its bracket within {constraints.WIDENINGS} widenings"):
        constraints.search(lambda offset: calls.append(offset) or Outcome(False, -1.0))
    assert len(calls) == 2 + constraints.WIDENINGS


def test_search_past_its_most_runs_stops():
    # A margin that barely passes everywhere above the limit keeps the secant at the passing end
    with pytest.raises(SearchError, match=f"took {constraints.MOST_RUNS} runs"):
        constraints.search(lambda offset: Outcome(offset > 300, 1e-12 if offset > 300 else -1.0))


def test_runs_that_pass_below_a_failing_one_stop_the_search():
    with pytest.raises(SearchError, match="fails above it"):
        constraints.search(lambda offset: Outcome(offset < 0, 1.0 if offset < 0 else -1.0))


@pytest.mark.parametrize("order", [0, 1])
def test_slope_handed_on_spans_the_limit_from_the_passing_end(order):
    runs = [(0.310, Outcome(True, 0.2)), (0.25, Outcome(False, -0.5)), (0.296, Outcome(False, -0.08)),
            (0.305, Outcome(False, -0.05))]
    if order:
        runs.reverse()
    assert constraints._slope(runs, 0.310, RESOLUTION) == pytest.approx(20.0)


# Predictions from neighbours

SLEWS = (0.05, 0.2, 0.8, 3.2)


def test_prediction_takes_the_bilinear_step_of_three_neighbours():
    found = {(0, 0): 0.24, (0, 1): 0.30, (1, 0): 0.25}
    assert constraints.predict(found, 1, 1, SLEWS, SLEWS) == pytest.approx(0.31)


def test_prediction_along_a_row_is_a_straight_line_in_slew():
    found = {(0, 0): 0.24, (0, 1): 0.30}
    assert constraints.predict(found, 0, 2, SLEWS, SLEWS) == pytest.approx(0.30 + 0.06 * 0.6 / 0.15)


def test_prediction_with_one_neighbour_is_its_value_and_none_without():
    assert constraints.predict({(0, 0): 0.24}, 1, 0, SLEWS, SLEWS) == 0.24
    assert constraints.predict({}, 0, 0, SLEWS, SLEWS) is None
