"""Bracket scan and bisection tests"""

import pytest

from aft_clock.bisect import BracketError, Search, boundary

PS = 1e-12
NS = 1e-9
RESOLUTION = 0.5 * PS
STEP = 1.67 * PS

# Rounding of the midpoints may add a few ulps to the final bracket
SLACK = 1e-9 * RESOLUTION


class Counter:
    """Pass-fail function that passes at and above a boundary and records every call."""

    def __init__(self, edge):
        self.edge = edge
        self.calls = []

    def __call__(self, offset):
        self.calls.append(offset)
        return offset >= self.edge


def assert_within(value, edge, resolution=RESOLUTION):
    assert value >= edge, "result %.6g lies below the boundary %.6g" % (value, edge)
    assert value - edge <= resolution + SLACK, "result %.6g is %.4g above the boundary %.6g" % (
        value, value - edge, edge)


# Resolution limit

def test_bisect_boundary_just_past_resolution_above_low_end():
    outcome = Counter(0.51 * PS)
    value = Search(outcome, RESOLUTION).bisect(0.0, 1.0 * PS)
    assert_within(value, 0.51 * PS)
    assert value == pytest.approx(1.0 * PS)


def test_bisect_boundary_just_inside_resolution_below_high_end():
    outcome = Counter(0.49 * PS)
    value = Search(outcome, RESOLUTION).bisect(0.0, 1.0 * PS)
    assert_within(value, 0.49 * PS)
    assert value == pytest.approx(0.5 * PS)


def test_bisect_bracket_just_wider_than_resolution_is_halved():
    outcome = Counter(0.01 * PS)
    value = Search(outcome, RESOLUTION).bisect(0.0, 0.51 * PS)
    assert_within(value, 0.01 * PS)
    assert len(outcome.calls) == 1


def test_bisect_bracket_of_resolution_needs_no_trial():
    outcome = Counter(0.01 * PS)
    value = Search(outcome, RESOLUTION).bisect(0.0, RESOLUTION)
    assert value == RESOLUTION
    assert outcome.calls == []


def test_scan_boundary_just_past_resolution():
    value, trials = boundary(Counter(0.51 * PS), 0.0, 1.0 * PS, RESOLUTION)
    assert_within(value, 0.51 * PS)
    assert [offset for offset, _ in trials][:2] == [0.0, 1.0 * PS]


def test_bisect_refuses_reversed_bracket():
    with pytest.raises(BracketError, match="not above"):
        Search(Counter(0.0)).bisect(2 * PS, 1 * PS)


# Both sides of zero

@pytest.mark.parametrize("edge_ps", [-40, -3.0, -0.3, 0.0, 0.3, 3.0, 40])
def test_scan_from_zero_on_both_sides(edge_ps):
    edge = edge_ps * PS
    print("scanning for a boundary at %.3g ps" % (edge / PS))
    value, trials = boundary(Counter(edge), 0.0, STEP, RESOLUTION)
    assert_within(value, edge)
    for offset, result in trials:
        assert result == (offset >= edge)


@pytest.mark.parametrize("edge_ps", [-2.2, -0.26, 0.0, 0.26, 2.2])
def test_bisect_bracket_straddling_zero(edge_ps):
    edge = edge_ps * PS
    outcome = Counter(edge)
    value = Search(outcome, RESOLUTION).bisect(-5 * PS, 5 * PS)
    assert_within(value, edge)
    assert 0.0 in outcome.calls


def test_scan_start_passing_goes_down():
    outcome = Counter(-10 * PS)
    search = Search(outcome, RESOLUTION)
    low, high = search.scan(0.0, STEP)
    assert low < -10 * PS <= high
    assert all(offset <= 0.0 for offset in outcome.calls)


def test_scan_start_failing_goes_up():
    outcome = Counter(10 * PS)
    search = Search(outcome, RESOLUTION)
    low, high = search.scan(0.0, STEP)
    assert low < 10 * PS <= high
    assert all(offset >= 0.0 for offset in outcome.calls)


# Long scans

@pytest.mark.parametrize("edge_ns", [4.2, 6.0, 13.0, -4.2])
def test_scan_finds_boundary_beyond_four_ns(edge_ns):
    edge = edge_ns * NS
    print("scanning for a boundary at %.3g ns from a %.3g ps step" % (edge / NS, STEP / PS))
    outcome = Counter(edge)
    value, trials = boundary(outcome, 0.0, STEP, RESOLUTION)
    assert_within(value, edge)
    assert len(trials) == len(outcome.calls)
    assert len(trials) < 40


def test_scan_beyond_its_steps_raises():
    with pytest.raises(BracketError, match="14 steps"):
        boundary(Counter(20 * NS), 0.0, STEP, RESOLUTION)


# Outcomes that never change

@pytest.mark.parametrize("result, word", [(True, "pass"), (False, "fail")])
def test_scan_without_change_raises(result, word):
    calls = []

    def outcome(offset):
        calls.append(offset)
        return result

    with pytest.raises(BracketError, match="outcome %s throughout" % word):
        boundary(outcome, 0.0, STEP, RESOLUTION)
    assert len(calls) == 15


@pytest.mark.parametrize("result", [True, False])
def test_around_without_change_raises(result):
    with pytest.raises(BracketError, match="no bracket around"):
        boundary(lambda offset: result, 0.0, STEP, RESOLUTION, guess=5 * PS)


def test_floor_with_no_passing_width_raises():
    with pytest.raises(BracketError):
        boundary(lambda offset: False, 0.0, STEP, RESOLUTION, floor=10 * PS)


@pytest.mark.parametrize("step", [0.0, -STEP])
def test_non_positive_step_raises(step):
    with pytest.raises(BracketError, match="step must be positive"):
        boundary(Counter(1 * PS), 0.0, step, RESOLUTION)
    with pytest.raises(BracketError, match="step must be positive"):
        boundary(Counter(1 * PS), 0.0, step, RESOLUTION, guess=1 * PS)


# Neighbour bracket

@pytest.mark.parametrize("place, guess_ps", [
    ("above", 57.3),
    ("far above", 300),
    ("below", 48.1),
    ("far below", -200),
    ("on", 52.4),
])
def test_around_guess(place, guess_ps):
    guess = guess_ps * PS
    print("bracketing around a guess %s the boundary" % place)
    edge = 52.4 * PS
    outcome = Counter(edge)
    value, trials = boundary(outcome, 0.0, STEP, RESOLUTION, guess=guess)
    assert_within(value, edge)
    for offset, result in trials:
        assert result == (offset >= edge)


@pytest.mark.parametrize("guess_ps", [51.0, 52.4, 53.9])
def test_neighbour_bracket_saves_trials(guess_ps):
    guess = guess_ps * PS
    edge = 52.4 * PS
    fresh_value, fresh = boundary(Counter(edge), 0.0, STEP, RESOLUTION)
    near_value, near = boundary(Counter(edge), 0.0, STEP, RESOLUTION, guess=guess)
    print("fresh scan %d trials, neighbour bracket %d trials" % (len(fresh), len(near)))
    assert_within(fresh_value, edge)
    assert_within(near_value, edge)
    assert len(near) < len(fresh)


def test_trials_are_not_repeated():
    outcome = Counter(7.3 * PS)
    boundary(outcome, 0.0, STEP, RESOLUTION, guess=7.3 * PS)
    assert len(outcome.calls) == len(set(outcome.calls))


# Pulse width floor

def test_floor_passing_is_returned_after_one_trial():
    outcome = Counter(20 * PS)
    value, trials = boundary(outcome, 0.0, STEP, RESOLUTION, floor=25 * PS)
    assert value == 25 * PS
    assert trials == [(25 * PS, True)]
    assert outcome.calls == [25 * PS]


def test_floor_passing_is_returned_with_a_guess():
    outcome = Counter(20 * PS)
    value, trials = boundary(outcome, 0.0, STEP, RESOLUTION, guess=60 * PS, floor=25 * PS)
    assert value == 25 * PS
    assert outcome.calls == [25 * PS]


def test_floor_just_failing():
    floor = 25 * PS
    edge = floor + 0.01 * PS
    outcome = Counter(edge)
    value, trials = boundary(outcome, 0.0, STEP, RESOLUTION, floor=floor)
    assert_within(value, edge)
    assert value > floor
    assert min(outcome.calls) == floor


@pytest.mark.parametrize("guess_ps", [None, 40, 31, 25, 23, 12, -5])
def test_floor_failing_never_tries_below_floor(guess_ps):
    guess = None if guess_ps is None else guess_ps * PS
    floor = 25 * PS
    edge = 31.2 * PS
    outcome = Counter(edge)
    value, trials = boundary(outcome, 0.0, STEP, RESOLUTION, guess=guess, floor=floor)
    print("guess %s: trials %s" % (guess, ["%.3g" % (offset / PS) for offset in outcome.calls]))
    assert_within(value, edge)
    assert value > floor
    assert outcome.calls[0] == floor
    below = [offset for offset in outcome.calls if offset < floor]
    assert below == [], "offsets below the floor %.3g ps were tried: %s" % (
        floor / PS, ["%.3g ps" % (offset / PS) for offset in below])


# Sweep of boundaries

@pytest.mark.parametrize("shift_ps", [None, -30, -2, 0.0, 2, 30])
def test_result_never_below_and_within_resolution(shift_ps):
    guess_shift = None if shift_ps is None else shift_ps * PS
    edges = [k * 37.7 * PS for k in range(-30, 31)] + [k * 0.113 * PS for k in range(-20, 21)]
    print("checking %d boundaries" % len(edges))
    for edge in edges:
        guess = None if guess_shift is None else edge + guess_shift
        value, trials = boundary(Counter(edge), 0.0, STEP, RESOLUTION, guess=guess)
        assert_within(value, edge)
        passing = [offset for offset, result in trials if result]
        assert value == min(passing)
