import math

import pytest

from jotal.characterise.search import Outcome, Result, SearchError, constraint, pass_fail, worst

PS = 1e-12
REFERENCE = 100 * PS
TOLERANCE = 1 * PS
LOW, HIGH = -100 * PS, 300 * PS

# Push-out reaches 10 ps where 20 ps exp(-(x - 30 ps)/8 ps) = 10 ps
PUSH_OUT_AT = (30 + 8 * math.log(2)) * PS
KEPT_FROM = 60 * PS           # pulsed latch loses the captured value below this


class Model:
    """Clock-to-Q of 100 ps + 20 ps exp(-(x - centre)/8 ps), with the simulations counted."""

    def __init__(self, centre=30 * PS, kept_from=None, capture=200 * PS):
        self.centre = centre
        self.kept_from = kept_from
        self.capture = capture
        self.offsets = []

    def __call__(self, offset):
        self.offsets.append(offset)
        extra = 20 * PS * math.exp(min(-(offset - self.centre) / (8 * PS), 700))
        if extra > self.capture:
            return Outcome(None, True)
        kept = self.kept_from is None or offset >= self.kept_from
        return Outcome(REFERENCE + extra, kept)


class Step:
    def __init__(self, edge):
        self.edge = edge
        self.offsets = []

    def __call__(self, offset):
        self.offsets.append(offset)
        return offset >= self.edge


def assert_passing_edge(result, boundary):
    assert 0 <= result.offset - boundary <= TOLERANCE


# PUSH-OUT

def test_push_out_found_within_tolerance():
    model = Model()
    result = constraint(model, REFERENCE, LOW, HIGH, tolerance=TOLERANCE)
    assert_passing_edge(result, PUSH_OUT_AT)
    assert result.simulations == len(model.offsets)


@pytest.mark.parametrize("miss", [3 * PS, -3 * PS, 5 * PS, -15 * PS])
def test_warm_start_uses_fewer_simulations(miss):
    cold = constraint(Model(), REFERENCE, LOW, HIGH, tolerance=TOLERANCE)
    model = Model()
    warm = constraint(model, REFERENCE, LOW, HIGH, start=PUSH_OUT_AT + miss, tolerance=TOLERANCE)
    assert_passing_edge(warm, PUSH_OUT_AT)
    assert model.offsets[0] == PUSH_OUT_AT + miss
    assert warm.simulations < cold.simulations


@pytest.mark.parametrize("inset", [0.5 * PS, 1.5 * PS])
@pytest.mark.parametrize("end", ["low", "high"])
def test_boundary_next_to_an_end(inset, end):
    boundary = LOW + inset if end == "low" else HIGH - inset
    model = Model(centre=boundary - (PUSH_OUT_AT - 30 * PS))
    result = constraint(model, REFERENCE, LOW, HIGH, tolerance=TOLERANCE)
    assert_passing_edge(result, boundary)


def test_steep_push_out_without_capture_failure():
    model = Model(capture=math.inf)
    result = constraint(model, REFERENCE, -300 * PS, 300 * PS, tolerance=TOLERANCE)
    assert_passing_edge(result, PUSH_OUT_AT)


# PULSED LATCH

@pytest.mark.parametrize("start", [None, PUSH_OUT_AT, KEPT_FROM + 10 * PS])
def test_latch_gives_kept_boundary(start):
    result = constraint(Model(kept_from=KEPT_FROM), REFERENCE, LOW, HIGH, start=start, tolerance=TOLERANCE)
    assert_passing_edge(result, KEPT_FROM)


def test_latch_with_nominal_delay():
    def simulate(offset):
        return Outcome(REFERENCE, offset >= KEPT_FROM)

    assert_passing_edge(constraint(simulate, REFERENCE, LOW, HIGH, tolerance=TOLERANCE), KEPT_FROM)


# PASS OR FAIL

@pytest.mark.parametrize("start", [None, 20 * PS, 140 * PS])
def test_pass_fail_step(start):
    step = Step(87.3 * PS)
    result = pass_fail(step, LOW, HIGH, tolerance=TOLERANCE, start=start)
    assert_passing_edge(result, 87.3 * PS)
    assert result.simulations == len(step.offsets)


def test_pass_fail_mirrored():
    # A search that passes below the edge is run on negated offsets
    result = pass_fail(lambda offset: -offset <= 87.3 * PS, -HIGH, -LOW, tolerance=TOLERANCE)
    assert 0 <= 87.3 * PS - -result.offset <= TOLERANCE


@pytest.mark.parametrize("inset", [0.5 * PS, 1.5 * PS])
@pytest.mark.parametrize("end", ["low", "high"])
def test_pass_fail_next_to_an_end(inset, end):
    edge = LOW + inset if end == "low" else HIGH - inset
    assert_passing_edge(pass_fail(Step(edge), LOW, HIGH, tolerance=TOLERANCE), edge)


# WORST

def test_worst_in_both_orders():
    small, large = Result(20 * PS, 7), Result(45 * PS, 5)
    assert worst([small, large]) == Result(45 * PS, 12)
    assert worst([large, small]) == Result(45 * PS, 12)


def test_worst_of_nothing():
    with pytest.raises(ValueError):
        worst([])


# FAILURES

@pytest.mark.parametrize("low, high, start", [
    (50 * PS, HIGH, None),
    (50 * PS, HIGH, 100 * PS),
    (LOW, 20 * PS, None),
    (LOW, 20 * PS, 0.0),
], ids=["pass-cold", "pass-warm", "fail-cold", "fail-warm"])
def test_no_bracket(low, high, start):
    with pytest.raises(SearchError, match="no bracket"):
        constraint(Model(), REFERENCE, low, high, start=start, tolerance=TOLERANCE)
    with pytest.raises(SearchError, match="no bracket"):
        pass_fail(Step(35 * PS), low, high, start=start, tolerance=TOLERANCE)


def test_simulation_error_names_offset():
    def simulate(offset):
        if offset < 100 * PS:
            raise RuntimeError("timestep too small")
        return Outcome(REFERENCE, True)

    with pytest.raises(SearchError, match=r"-100\.00 ps.*timestep too small") as caught:
        constraint(simulate, REFERENCE, LOW, HIGH, tolerance=TOLERANCE)
    assert isinstance(caught.value.__cause__, RuntimeError)
    assert caught.value.offset == LOW


@pytest.mark.parametrize("outcome", [
    Outcome(math.nan, True),
    Outcome(math.inf, True),
    Outcome("105e-12", True),
    Outcome(REFERENCE, None),
    105e-12,
    None,
])
def test_garbled_outcome(outcome):
    model = Model()

    def simulate(offset):
        return model(offset) if len(model.offsets) < 3 else outcome

    with pytest.raises(SearchError, match="gave"):
        constraint(simulate, REFERENCE, LOW, HIGH, tolerance=TOLERANCE)


@pytest.mark.parametrize("answer", [None, "pass", 0.5])
def test_garbled_pass_fail(answer):
    step = Step(35 * PS)

    def simulate(offset):
        return step(offset) if len(step.offsets) < 3 else answer

    with pytest.raises(SearchError, match="gave"):
        pass_fail(simulate, LOW, HIGH, tolerance=TOLERANCE)


def test_max_steps():
    needed = constraint(Model(), REFERENCE, LOW, HIGH, tolerance=TOLERANCE).simulations
    assert constraint(Model(), REFERENCE, LOW, HIGH, tolerance=TOLERANCE, max_steps=needed).simulations == needed
    with pytest.raises(SearchError, match=f"within {needed - 1} simulations"):
        constraint(Model(), REFERENCE, LOW, HIGH, tolerance=TOLERANCE, max_steps=needed - 1)

    needed = pass_fail(Step(87.3 * PS), LOW, HIGH, tolerance=TOLERANCE).simulations
    assert pass_fail(Step(87.3 * PS), LOW, HIGH, tolerance=TOLERANCE, max_steps=needed).simulations == needed
    with pytest.raises(SearchError, match=f"within {needed - 1} simulations"):
        pass_fail(Step(87.3 * PS), LOW, HIGH, tolerance=TOLERANCE, max_steps=needed - 1)


@pytest.mark.parametrize("arguments", [
    dict(low=HIGH, high=LOW),
    dict(start=HIGH + PS),
    dict(tolerance=0.0),
    dict(max_steps=0),
    dict(reference=math.nan),
    dict(reference=0.0),
    dict(low=None),
])
def test_bad_arguments(arguments):
    settings = dict(reference=REFERENCE, low=LOW, high=HIGH, tolerance=TOLERANCE) | arguments
    with pytest.raises(ValueError):
        constraint(Model(), **settings)
