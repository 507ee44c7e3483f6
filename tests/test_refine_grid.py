"""Refinement of two-dimensional constraint grids"""

import pytest

from aft_clock.benches.constraint import (GRID_REFINE_SECONDS, REFINE_LEVELS, RESOLUTION, Bracket, Table,
                                          bilinear, middles, refine_grid, run_table)
from aft_clock.benches.states import data_states

import test_constraint as bench_tests

PS = 1e-12
NS = 1e-9
AXIS = [10 * PS, 255 * PS, 500 * PS]


def plane(x, y):
    return 100 * PS + 0.3 * x - 0.2 * y


def screen_of(boundary, tried):
    """A screen that answers each trial from a made-up boundary, as run_table's does."""
    def screen(x, y, estimate, bracket):
        bracket = bracket or Bracket()
        for offset in (estimate + GRID_REFINE_SECONDS, estimate - GRID_REFINE_SECONDS):
            tried.append((x, y, offset))
            if offset < boundary(x, y):
                return bracket.fails(offset, "made-up state")
            bracket = bracket.passes(offset)
        return bracket
    return screen


def refined(boundary, related=AXIS, constrained=AXIS, levels=REFINE_LEVELS):
    tried, measured = [], []

    def measure(x, y, guess):
        measured.append((x, y))
        return boundary(x, y)

    known = {(x, y): boundary(x, y) for x in related for y in constrained}
    found = refine_grid(measure, screen_of(boundary, tried), known, related, constrained, levels)
    print("refine_grid: related %s ps, constrained %s ps, %d screening trials, %d bisections"
          % ([round(x / PS, 3) for x in found[0]], [round(y / PS, 3) for y in found[1]], len(tried), len(measured)))
    return found, measured


def test_bilinear_off_the_grid_in_both_axes_and_in_the_last_interval():
    related, constrained = [1.0, 2.0, 4.0], [10.0, 20.0, 50.0]
    corners = {(1.0, 10.0): 3.0, (2.0, 10.0): 5.0, (4.0, 10.0): 11.0, (1.0, 20.0): 7.0, (2.0, 20.0): 13.0,
               (4.0, 20.0): 17.0, (1.0, 50.0): 19.0, (2.0, 50.0): 23.0, (4.0, 50.0): 29.0}
    # hand values: first cell at (1.5, 15), last cell at (3.5, 44), last related interval on a grid column
    assert bilinear(corners, related, constrained, 1.5, 15.0) == pytest.approx(7.0)
    assert bilinear(corners, related, constrained, 3.5, 44.0) == pytest.approx(25.2)
    assert bilinear(corners, related, constrained, 3.0, 20.0) == pytest.approx(15.0)
    assert bilinear(corners, related, constrained, 4.0, 50.0) == pytest.approx(29.0)


def test_bilinear_of_a_grid_without_a_corner_fails():
    corners = {(1.0, 10.0): 3.0, (2.0, 10.0): 5.0, (1.0, 20.0): 7.0}
    with pytest.raises(KeyError):
        bilinear(corners, [1.0, 2.0], [10.0, 20.0], 1.5, 15.0)


def test_middles_of_every_interval_and_cell():
    found = middles(AXIS, AXIS[:2])
    assert len(found) == 2 * 2 + 3 * 1 + 2 * 1
    assert (132.5 * PS, 10 * PS) in found and (10 * PS, 132.5 * PS) in found and (377.5 * PS, 132.5 * PS) in found


def test_a_plane_gains_no_point_and_brackets_every_middle():
    (related, constrained, brackets), measured = refined(plane)
    assert related == AXIS and constrained == AXIS and not measured
    assert sorted(brackets) == sorted(middles(AXIS, AXIS))
    for (x, y), bracket in brackets.items():
        assert bracket.low < plane(x, y) <= bracket.high
        assert bracket.high - bracket.low == pytest.approx(2 * GRID_REFINE_SECONDS)


def bumped(at, size):
    return lambda x, y: plane(x, y) + (size if (x, y) == at else 0.0)


@pytest.mark.parametrize("size, added", [(9.51 * PS, True), (9.49 * PS, False), (-9.51 * PS, True),
                                         (-9.49 * PS, False)], ids=["+9.51ps", "+9.49ps", "-9.51ps", "-9.49ps"])
@pytest.mark.parametrize("where", ["constrained", "related", "cell"])
def test_a_middle_just_past_the_tolerance_adds_its_axes(where, size, added):
    middle = 0.5 * (AXIS[0] + AXIS[1])
    x = middle if where in ("related", "cell") else AXIS[1]
    y = middle if where in ("constrained", "cell") else AXIS[1]
    (related, constrained, brackets), measured = refined(bumped((x, y), size))
    print("a %+.2f ps bump at %s/%s ps %s" % (size / PS, x / PS, y / PS, "adds it" if added else "adds nothing"))
    assert [v for v in related if v not in AXIS] == ([x] if added and where != "constrained" else [])
    assert [v for v in constrained if v not in AXIS] == ([y] if added and where != "related" else [])
    if added:
        assert (x, y) in measured
        assert (x, y) not in brackets
    else:
        assert not measured
        assert brackets[(x, y)].within(plane(x, y), GRID_REFINE_SECONDS)


def test_the_quarter_points_are_checked_after_a_middle_joins():
    middle = 0.5 * (AXIS[0] + AXIS[1])
    (related, constrained, brackets), _ = refined(bumped((AXIS[0], middle), 12 * PS))
    assert related == AXIS and constrained == sorted(AXIS + [middle])
    for y in (0.5 * (AXIS[0] + middle), 0.5 * (middle + AXIS[1])):
        assert (AXIS[0], y) in brackets


def kinked(x, y):
    """A boundary with a kink in the constrained axis at 11 ps, close to its first point, so
    every halving of the first interval misses."""
    return plane(x, y) + 400.0 * max(0.0, 11 * PS - y)


def test_a_middle_still_missed_at_the_last_level_is_bisected():
    (related, constrained, brackets), measured = refined(kinked, levels=2)
    half = 0.5 * (AXIS[0] + AXIS[1])
    quarter = 0.5 * (AXIS[0] + half)
    eighth = 0.5 * (AXIS[0] + quarter)
    assert related == AXIS and constrained == sorted(AXIS + [quarter, half])
    for x in AXIS:
        last = brackets[(x, eighth)]
        assert last.exact and last.high == pytest.approx(kinked(x, eighth))
        assert last.high - last.low == pytest.approx(RESOLUTION)
    assert not any(bracket.exact for point, bracket in brackets.items() if point[1] != eighth)


@pytest.mark.parametrize("reverse", [False, True], ids=["listed", "reversed"])
@pytest.mark.parametrize("slower", [0, 1], ids=["slower_D0", "slower_D1"])
def test_a_middle_is_bracketed_by_the_slower_state(monkeypatch, tmp_path, slower, reverse):
    cell, element = bench_tests.cell_of("edfxtp_1")
    bench = bench_tests.bench_of(cell)
    check = bench_tests.find(cell, "setup", "DE")
    states = data_states(cell, element, check, "rise")
    if reverse:
        states = states[::-1]
    windows = {slower: bench_tests.SLOW, 1 - slower: bench_tests.QUICK}
    sessions = bench_tests.install(monkeypatch, bench_tests.FakeFlop(bench, element,
                                                                     lambda levels: windows[levels["D"]]))
    grid = [50 * PS, 200 * PS]
    table = Table(check, "rise", states, list(grid), list(grid))
    values, trials, _, usage = run_table(bench, cell, element, table, tmp_path / "run", bench_tests.FAST,
                                         bench_tests.LOAD, bench_tests.STORAGE)
    slow_label = next(state.label() for state in states if state.levels["D"] == slower)
    print("middles: %s" % {point: (round(b.low / PS, 2), round(b.high / PS, 2), b.label)
                           for point, b in table.middles.items()})
    assert usage["analyses"]["tran"] == sessions[0].transients == sum(trials.values())
    assert table.related == grid and table.constrained == grid
    assert sorted(table.middles) == sorted(middles(grid, grid))
    for bracket in table.middles.values():
        assert bracket.label == slow_label
        assert bracket.low < bench_tests.SLOW[0] <= bracket.high


class SlewFlop(bench_tests.FakeFlop):
    """The made-up flip-flop with a setup window that follows the full ramp of the last active
    clock edge."""

    def respond(self, sources, step, stop, vectors):
        points = sources["v" + self.element.clock_pin.lower()]
        self.clock_ramp = [t1 - t0 for (t0, v0), (t1, v1) in zip(points, points[1:]) if v1 > v0][-1]
        return super().respond(sources, step, stop, vectors)


@pytest.mark.parametrize("bump", [14 * PS, -14 * PS], ids=["above", "below"])
def test_a_curved_boundary_gains_the_middle_of_its_related_interval(monkeypatch, tmp_path, bump):
    cell, element = bench_tests.cell_of("dfrtp_4")
    bench = bench_tests.bench_of(cell)
    check = bench_tests.find(cell, "setup", "D")
    states = data_states(cell, element, check, "rise")
    grid = [50 * PS, 200 * PS]
    peak = 0.5 * (grid[0] + grid[1]) / bench.slew_span

    def windows(levels):
        tent = max(0.0, 1.0 - abs(flop.clock_ramp - peak) / (50 * PS))
        return 40 * PS + bump * tent, 20 * PS

    flop = SlewFlop(bench, element, windows)
    bench_tests.install(monkeypatch, flop)
    table = Table(check, "rise", states, list(grid), [80 * PS])
    values, _, _, _ = run_table(bench, cell, element, table, tmp_path / "run", bench_tests.FAST, bench_tests.LOAD,
                                bench_tests.STORAGE)
    middle = 0.5 * (grid[0] + grid[1])
    print("a %+.0f ps bump in the middle: related %s ps, values %s ps" % (
        bump / PS, [round(x / PS, 2) for x in table.related],
        [round(values[(x, 80 * PS)][0] / PS, 2) for x in table.related]))
    assert table.related == [grid[0], middle, grid[1]]
    assert values[(middle, 80 * PS)][0] == pytest.approx(40 * PS + bump, abs=1 * PS)
    quarters = [0.5 * (grid[0] + middle), 0.5 * (middle + grid[1])]
    assert sorted(x for x, _ in table.middles) == quarters
    for bracket in table.middles.values():
        assert bracket.low < 40 * PS <= bracket.high + RESOLUTION
