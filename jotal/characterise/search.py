import math
from dataclasses import dataclass
from numbers import Real

FIRST_STEP = 4                # first warm-start step in tolerances
REACH = 2.0                   # warm-start overshoot past the chord's zero
SLOW_STEPS = 2                # steps short of halving the bracket before a bisection


class SearchError(RuntimeError):
    def __init__(self, message, offset=None):
        super().__init__(message)
        self.offset = offset


@dataclass
class Outcome:
    delay: float | None       # clock-to-Q in s, None when Q never switched
    kept: bool                # Q held the captured value up to the next rising edge


@dataclass
class Result:
    offset: float
    simulations: int


@dataclass
class _Point:
    offset: float
    passed: bool
    excess: float | None      # delay over the push-out limit, None when the secant cannot use it


def _ps(seconds):
    return f"{seconds * 1e12:.2f} ps"


class _Runner:
    def __init__(self, simulate, judge, max_steps):
        self.simulate = simulate
        self.judge = judge
        self.max_steps = max_steps
        self.count = 0

    def __call__(self, offset):
        if self.count >= self.max_steps:
            raise SearchError(f"no answer within {self.max_steps} simulations (next at {_ps(offset)})", offset)
        self.count += 1
        try:
            value = self.simulate(offset)
        except Exception as error:
            raise SearchError(f"simulation at {_ps(offset)} failed: {error}", offset) from error
        return self.judge(value, offset)


def _number(value):
    return isinstance(value, Real) and not isinstance(value, bool) and math.isfinite(value)


def _check_range(low, high, start, tolerance, max_steps):
    for name, value in (("low", low), ("high", high), ("tolerance", tolerance)):
        if not _number(value):
            raise ValueError(f"{name} must be a finite number, not {value!r}")
    if not low < high:
        raise ValueError(f"low {_ps(low)} must lie below high {_ps(high)}")
    if tolerance <= 0:
        raise ValueError(f"tolerance must be positive, not {tolerance!r}")
    if isinstance(max_steps, bool) or not isinstance(max_steps, int) or max_steps < 1:
        raise ValueError(f"max_steps must be a positive count, not {max_steps!r}")
    if start is not None and not low <= start <= high:
        raise ValueError(f"start {_ps(start)} lies outside {_ps(low)} to {_ps(high)}")


def _bracket(run, low, high, start, tolerance):
    # COLD START
    if start is None:
        passing = run(high)
        if not passing.passed:
            raise SearchError(f"no bracket: fails at the passing end {_ps(high)}", high)
        failing = run(low)
        if failing.passed:
            raise SearchError(f"no bracket: passes at the failing end {_ps(low)}", low)
        return failing, passing

    # WARM START
    # Step out from the start toward the boundary, doubling the step on each
    # miss, so that a good start never spends simulations on the range ends.
    # Where the last two points both have a push-out, the step follows their
    # chord instead.
    points = [run(start)]
    step = FIRST_STEP * tolerance
    while True:
        inner = points[-1]
        end = low if inner.passed else high
        if inner.offset == end:
            side = "passes at the failing" if inner.passed else "fails at the passing"
            raise SearchError(f"no bracket: {side} end {_ps(end)}", end)

        distance = step
        if len(points) > 1 and inner.excess is not None and points[-2].excess is not None:
            slope = (inner.excess - points[-2].excess) / (inner.offset - points[-2].offset)
            if slope < 0:
                distance = min(REACH * abs(inner.excess / slope) + tolerance / 2, 4 * step)
        offset = inner.offset - distance if inner.passed else inner.offset + distance
        point = run(min(max(offset, low), high))

        if point.passed != inner.passed:
            return (inner, point) if point.passed else (point, inner)
        points.append(point)
        step *= 2


def constraint(simulate, reference, low, high, start=None, push_out=0.10, tolerance=1e-12, max_steps=30):
    """Offset where the Outcome of simulate(offset) turns from fail at low to pass at high."""
    _check_range(low, high, start, tolerance, max_steps)
    if not _number(reference) or reference <= 0:
        raise ValueError(f"reference clock-to-Q must be a positive number, not {reference!r}")
    if not _number(push_out) or push_out < 0:
        raise ValueError(f"push_out must be a share of zero or more, not {push_out!r}")
    limit = reference * (1 + push_out)

    def judge(outcome, offset):
        if not isinstance(outcome, Outcome):
            raise SearchError(f"simulation at {_ps(offset)} gave {outcome!r}, not an Outcome", offset)
        if outcome.kept not in (True, False):
            raise SearchError(f"simulation at {_ps(offset)} gave kept = {outcome.kept!r}", offset)
        if outcome.delay is None:
            return _Point(offset, False, None)
        if not _number(outcome.delay):
            raise SearchError(f"simulation at {_ps(offset)} gave delay {outcome.delay!r}", offset)
        delay = float(outcome.delay)
        passed = bool(outcome.kept) and delay <= limit
        # A point that lost the captured value fails however fast Q switched,
        # so its delay says nothing about the distance to the boundary.
        return _Point(offset, passed, delay - limit if outcome.kept else None)

    run = _Runner(simulate, judge, max_steps)
    failing, passing = _bracket(run, low, high, start, tolerance)

    # NARROW
    # Regula falsi while the failing end failed by push-out alone, bisection
    # otherwise. A point is kept about one tolerance inside either end, so a
    # good estimate closes the bracket on the next simulation. The Illinois
    # halving stops one end from stalling, and a run of steps that fail to
    # halve the bracket ends in a bisection to bound the worst case.
    closing = 0.99 * tolerance
    failing_excess, passing_excess = failing.excess, passing.excess
    retained = None
    slow_steps = 0
    while passing.offset - failing.offset > tolerance:
        a, b = failing.offset, passing.offset
        if failing_excess is None or slow_steps >= SLOW_STEPS:
            offset = (a + b) / 2
            slow_steps = 0
        else:
            offset = b - passing_excess * (b - a) / (passing_excess - failing_excess)
        inside = sorted((a + closing, b - closing))
        point = run(min(max(offset, inside[0]), inside[1]))

        if point.passed:
            passing, passing_excess = point, point.excess
            if retained == "failing" and failing_excess is not None:
                failing_excess /= 2
            retained = "failing"
        else:
            failing, failing_excess = point, point.excess
            if retained == "passing":
                passing_excess /= 2
            retained = "passing"
        slow_steps = slow_steps + 1 if passing.offset - failing.offset > (b - a) / 2 else 0

    return Result(passing.offset, run.count)


def pass_fail(simulate_pass, low, high, tolerance=1e-12, max_steps=30, start=None):
    """Offset where simulate_pass(offset) turns from False at low to True at high."""
    _check_range(low, high, start, tolerance, max_steps)

    def judge(passed, offset):
        if passed not in (True, False):
            raise SearchError(f"simulation at {_ps(offset)} gave {passed!r}, not pass or fail", offset)
        return _Point(offset, bool(passed), None)

    run = _Runner(simulate_pass, judge, max_steps)
    failing, passing = _bracket(run, low, high, start, tolerance)

    # BISECT
    while passing.offset - failing.offset > tolerance:
        point = run((failing.offset + passing.offset) / 2)
        if point.passed:
            passing = point
        else:
            failing = point
    return Result(passing.offset, run.count)


def worst(results):
    """The largest offset, with the simulations of every search."""
    results = list(results)
    if not results:
        raise ValueError("worst of no searches")
    largest = max(results, key=lambda result: result.offset)
    return Result(largest.offset, sum(result.simulations for result in results))
