"""Constraint search"""

import math
from dataclasses import dataclass

# Search of a constraint, in ns: the first bracket of a table's first point,
# the half width of the narrow bracket about a prediction, how often a search
# may widen on either side, its resolution and the most runs of one point
FIRST_BRACKET = (-1.0, 3.0)
NARROW_WIDTH = 0.01
WIDENINGS = 8
RESOLUTION = 0.002
MOST_RUNS = 30

# Share of its swing by which an output that stands, or moves once, may move back
RETREAT_LIMIT = 0.5

# Middle band of the storage node's swing
BAND = (0.25, 0.75)

# The slope handed to the next point spans at most this many resolutions
SLOPE_SPAN = 10

# A run inside a bracket lands this share of the resolution past the estimated
# limit, so that the next run on the other side can close the bracket
STEP_PAST = 0.4


class SearchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Outcome:
    passed: bool
    margin: float


@dataclass(frozen=True)
class Found:
    passing: float
    failing: float
    runs: int
    slope: float


def _checked(name, values, length=None):
    if values is None or len(values) < 2:
        raise SearchError(f"the run gave no {name} waveform")
    values = [float(value) for value in values]
    if not all(math.isfinite(value) for value in values):
        raise SearchError(f"the {name} waveform holds a value that is not a number")
    if length is not None and len(values) != length:
        raise SearchError(f"the {name} waveform has {len(values)} points, the time axis {length}")
    return values


def retreat(values, wanted, swing):
    """Largest move back from the wanted level, as a share of the swing, after the closest approach so far"""
    closest, worst = math.inf, 0.0
    for value in values:
        distance = abs(value - wanted) / swing
        closest = min(closest, distance)
        worst = max(worst, distance - closest)
    return worst


def decision(times, values, wanted, swing, timescale):
    """Signed margin of the storage node: its side at the end, scaled down by how long it last stayed in the
    middle band, which grows without bound at the limit where the latch hangs between its two states"""
    low, high = swing
    middle = (low + high) / 2
    side = 1.0 if (values[-1] > middle) == (wanted > middle) else -1.0
    bottom, top = (low + (high - low) * share for share in BAND)
    inside = [bottom < value < top for value in values]
    if not any(inside):
        return side
    last = max(k for k, flag in enumerate(inside) if flag)
    first = last
    while first > 0 and inside[first - 1]:
        first -= 1

    def crossing(outer, inner):
        edge = top if values[outer] >= top else bottom
        share = (edge - values[outer]) / (values[inner] - values[outer])
        return times[outer] + share * (times[inner] - times[outer])

    entry = crossing(first - 1, first) if first > 0 else times[0]
    leaving = crossing(last + 1, last) if last < len(values) - 1 else times[-1]
    return side * math.exp(-(leaving - entry) / timescale)


def judge(times, output, storage, output_wanted, output_swing, storage_wanted, storage_swing, timescale):
    """Whether a run passes, and a margin that is positive where it passes and shrinks towards the limit: the
    storage node must end on its wanted side, and the output must never move back by half its swing or more.
    Where the storage node ends on the wrong side, its decision alone is the margin, since the output's move
    follows from it. Times in ns, levels in V; timescale in ns scales the storage node's time in the band."""
    times = _checked("time", times)
    output = _checked("output", output, len(times))
    storage = _checked("storage", storage, len(times))
    output_size = output_swing[1] - output_swing[0]
    if output_size <= 0 or storage_swing[1] <= storage_swing[0] or timescale <= 0:
        raise SearchError("a swing must have its high level above its low level, and the time scale be positive")
    moved_back = retreat(output, output_wanted, output_size)
    stored = decision(times, storage, storage_wanted, storage_swing, timescale)
    passed = stored > 0 and moved_back < RETREAT_LIMIT
    return Outcome(passed, stored if stored < 0 else min(stored, RETREAT_LIMIT - moved_back))


def search(evaluate, prediction=None, slope=None, width=NARROW_WIDTH, resolution=RESOLUTION):
    """Least passing offset in ns, where larger offsets pass and evaluate(offset) gives an Outcome.
    Without a prediction the search starts from the first bracket. With one it runs there first, and steps
    towards the limit by the slope of the margin that a neighbouring point ended with, at most by the narrow
    bracket's half width at first."""
    runs = []

    def run(offset):
        if len(runs) >= MOST_RUNS:
            raise SearchError(f"the search took {MOST_RUNS} runs without closing its bracket "
                              f"to {resolution * 1e3:g} ps")
        outcome = evaluate(offset)
        runs.append((offset, outcome))
        return outcome

    if prediction is None:
        for offset in FIRST_BRACKET:
            run(offset)
        width = (FIRST_BRACKET[1] - FIRST_BRACKET[0]) / 2
    else:
        run(prediction)
    widenings = {True: 0, False: 0}
    widths = []
    last, streak = None, 0

    while True:
        passes = sorted((offset, outcome.margin) for offset, outcome in runs if outcome.passed)
        fails = sorted((offset, outcome.margin) for offset, outcome in runs if not outcome.passed)

        # Widen towards the side that no run has reached yet, by the margin's trend where it has one
        if not passes or not fails:
            upwards = not passes
            if widenings[upwards] >= WIDENINGS and prediction is not None:
                # A prediction that missed by more than the narrow bracket's widenings reach gives way to
                # the first bracket
                found = search(evaluate, None, None, width, resolution)
                return Found(found.passing, found.failing, found.runs + len(runs), found.slope)
            if widenings[upwards] >= WIDENINGS:
                raise SearchError(f"the search never closed its bracket within {WIDENINGS} widenings")
            nearest = fails[-2:] if upwards else passes[1::-1]
            sign = 1 if upwards else -1
            step = width
            estimate = _extrapolate(nearest, slope)
            if estimate is not None:
                # A margin that flattens makes the secant fall short, so after the second widening the step
                # is at least half the doubled width
                least = width / 2 if widenings[upwards] >= 2 else 2 * STEP_PAST * resolution
                step = min(width, max(least, sign * (estimate - nearest[-1][0]) + STEP_PAST * resolution))
            widenings[upwards] += 1
            run(nearest[-1][0] + sign * step)
            width *= 2
            continue

        low, low_margin = fails[-1]
        high, high_margin = passes[0]
        if high < low:
            raise SearchError(f"a run passes at {high:.6g} ns and one fails above it at {low:.6g} ns")
        if high - low < resolution:
            break

        # Close the bracket by regula falsi, halving the weight of an end kept again (Illinois), and land
        # a little past the estimate so that the next run can close it from the other side. Where a run
        # has not halved the bracket, the margin is far from straight there, and the next run halves it.
        widths.append(high - low)
        if len(widths) >= 2 and widths[-1] > widths[-2] / 2:
            offset = (low + high) / 2
            widths.clear()
        else:
            scale = 0.5 ** max(0, streak - 1)
            low_weight = low_margin * (scale if last == "high" else 1.0)
            high_weight = high_margin * (scale if last == "low" else 1.0)
            estimate = low - (high - low) * low_weight / (high_weight - low_weight)
            offset = estimate + (1 if estimate - low < high - estimate else -1) * STEP_PAST * resolution
        guard = 0.05 * resolution
        moved = "high" if run(min(max(offset, low + guard), high - guard)).passed else "low"
        streak = streak + 1 if moved == last else 1
        last = moved

    return Found(high, low, len(runs), _slope(runs, high, resolution))


def _extrapolate(side, slope):
    """Offset where the margin of the runs on one side reaches zero: by the secant of the two nearest the
    limit, or by a neighbour's slope where only one has run there. Saturated margins give none."""
    if len(side) == 2:
        (a, margin_a), (b, margin_b) = side
        secant = (margin_b - margin_a) / (b - a)
        return b - margin_b / secant if secant > 0 else None
    if slope and slope > 0:
        offset, margin = side[-1]
        return offset - margin / slope
    return None


def _slope(runs, passing, resolution):
    """Margin per ns across the limit, from the passing end to the farthest failing run within a few
    resolutions of it, which a margin that steps at the limit does not inflate as the closing pair would"""
    margin = next(outcome.margin for offset, outcome in runs if offset == passing)
    near = [(offset, outcome.margin) for offset, outcome in runs
            if not outcome.passed and passing - offset <= SLOPE_SPAN * resolution]
    offset, other = min(near)
    return (margin - other) / (passing - offset)


def predict(found, i, j, rows, columns):
    """A table point's value from its searched neighbours: the bilinear step from three of them, else a
    straight line through two along a row or a column, else the one neighbour"""
    if (i - 1, j) in found and (i, j - 1) in found and (i - 1, j - 1) in found:
        return found[(i - 1, j)] + found[(i, j - 1)] - found[(i - 1, j - 1)]
    for axis, index, previous in ((columns, j, lambda k: (i, k)), (rows, i, lambda k: (k, j))):
        if index >= 2 and previous(index - 1) in found and previous(index - 2) in found:
            a, b = found[previous(index - 2)], found[previous(index - 1)]
            return b + (b - a) * (axis[index] - axis[index - 1]) / (axis[index - 1] - axis[index - 2])
        if index >= 1 and previous(index - 1) in found:
            return found[previous(index - 1)]
    return None
