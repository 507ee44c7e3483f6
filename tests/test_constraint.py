"""Constraint bench tests"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from aft_clock import spice
from aft_clock.benches import constraint
from aft_clock.benches.constraint import (refine_axis,
    AFTER,
    CHANGES,
    HOLDS,
    Judge,
    Planner,
    Point,
    Table,
    _place,
    run_table,
)
from aft_clock.benches.core import Bench, BenchError
from aft_clock.benches.states import (
    asynchronous_pins,
    clock_width_states,
    data_states,
    evaluate,
    forced_value,
    next_state,
    recovery_states,
)
from aft_clock.conditions import checks
from aft_clock.equations import read_cell
from aft_clock.measure import MeasureError

import fake_session
from fake_session import assert_bisected

CELLS = Path(__file__).resolve().parents[1] / "cells"
SUPPLY_PORTS = ["VGND", "VNB", "VPB", "VPWR"]
STORAGE = "a_1283_21"

PS = 1e-12
NS = 1e-9
VDD = 1.8

# judge waveforms
REFERENCE = 2.0 * NS
REFERENCE_START = REFERENCE - 30 * PS
STOP = 4.0 * NS
RELAXED_DELAY = 300 * PS
OUTPUT_RAMP = 80 * PS
SAMPLE = 5 * PS

# planner and run_table grid
FAST = 20 * PS
LOAD = 0.005
RELATED = [50 * PS, 200 * PS]
CONSTRAINED = [80 * PS]



def cell_of(short):
    cell = read_cell(CELLS / f"sky130_fd_sc_hd__{short}.eqn")
    assert len(cell.elements) == 1
    return cell, cell.elements[0]


def bench_of(cell):
    return Bench(cell=cell.name, netlist=Path("unused.spice"),
                 ports=list(cell.inputs) + SUPPLY_PORTS + list(cell.outputs),
                 inputs=list(cell.inputs), outputs=list(cell.outputs), corner="tt", process="tt",
                 vdd=VDD, temp=25.0, models=Path("unused.lib.spice"))


def find(cell, kind, pin):
    found = [check for check in checks(cell) if check.kind == kind and check.pin == pin]
    assert len(found) == 1, found
    return found[0]


@pytest.fixture(scope="module")
def bench():
    cell, _ = cell_of("dfrtp_4")
    return bench_of(cell)


# Judge waveforms

def window():
    return Point(None, REFERENCE, REFERENCE_START, STOP)


def level(time, corners):
    return np.interp(time, [t for t, _ in corners], [share * VDD for _, share in corners])


def waves(bench, output, storage):
    """Output and storage samples every 5 ps and at every corner, from (time, share of VDD) corners."""
    corners = [t for t, _ in output] + [t for t, _ in storage]
    time = np.union1d(np.arange(0.0, STOP, SAMPLE), corners + [STOP])
    return {"time": time, bench.node("Q"): level(time, output), bench.node(STORAGE): level(time, storage)}


def change(old, new, delay, reach=1.0, kept=None):
    """Corners of an output ramp centred `delay` after the reference, to `reach` of the swing.

    The output keeps `kept` of the swing from 0.3 ns before the window ends.
    """
    peak = old + reach * (new - old)
    end = peak if kept is None else old + kept * (new - old)
    middle = REFERENCE + delay
    return [(0.0, old), (middle - OUTPUT_RAMP / 2, old), (middle + OUTPUT_RAMP / 2, peak),
            (STOP - 0.5 * NS, peak), (STOP - 0.3 * NS, end), (STOP, end)]


def inverse(corners):
    return [(t, 1 - share) for t, share in corners]


def steady(held):
    return [(0.0, held), (STOP, held)]


def glitch(held, move, at):
    """Corners of a node at `held` that moves `move` of the swing towards the other rail."""
    toward = held + move * (1 - 2 * held)
    return [(0.0, held), (at - 50 * PS, held), (at, toward), (at + 50 * PS, held), (STOP, held)]


# Pushout

@pytest.mark.parametrize("expected", [1, 0])
@pytest.mark.parametrize("growth, passes", [(1.0999, True), (1.1001, False)], ids=["just_inside", "just_past"])
def test_pushout_limit(bench, expected, growth, passes):
    print("pushout: delay %.4f of the relaxed delay, output to %d" % (growth, expected))
    judge = Judge(bench, "Q", STORAGE, expected, CHANGES)
    judge.reference_delay = RELAXED_DELAY
    output = change(1 - expected, expected, growth * RELAXED_DELAY)
    passed, delay = judge.judge(waves(bench, output, inverse(output)), window())
    assert delay == pytest.approx(growth * RELAXED_DELAY, abs=1e-3 * PS)
    assert bool(passed) is passes


@pytest.mark.parametrize("expected", [1, 0])
def test_relaxed_trial_gives_the_reference_delay(bench, expected):
    print("relaxed trial: any delay passes and is returned")
    judge = Judge(bench, "Q", STORAGE, expected, CHANGES)
    output = change(1 - expected, expected, 5 * RELAXED_DELAY)
    passed, delay = judge.judge(waves(bench, output, inverse(output)), window())
    assert bool(passed) is True
    assert delay == pytest.approx(5 * RELAXED_DELAY, abs=1e-3 * PS)


# Level reached and held

@pytest.mark.parametrize("expected", [1, 0])
@pytest.mark.parametrize("reach, passes", [(0.9001, True), (0.8999, False)], ids=["reach_0.9001", "reach_0.8999"])
def test_output_must_reach_ninety_percent(bench, expected, reach, passes):
    print("reach: output to %d stops at %.4f of the swing" % (expected, reach))
    judge = Judge(bench, "Q", STORAGE, expected, CHANGES)
    judge.reference_delay = RELAXED_DELAY
    output = change(1 - expected, expected, RELAXED_DELAY, reach=reach)
    passed, delay = judge.judge(waves(bench, output, inverse(output)), window())
    assert delay is not None
    assert bool(passed) is passes


@pytest.mark.parametrize("expected", [1, 0])
@pytest.mark.parametrize("kept, passes", [(1.0, True), (0.9001, True), (0.8999, False)],
                         ids=["kept_1", "kept_0.9001", "kept_0.8999"])
def test_output_must_still_hold_at_the_end(bench, expected, kept, passes):
    print("held: output to %d keeps %.4f of the swing at the end" % (expected, kept))
    judge = Judge(bench, "Q", STORAGE, expected, CHANGES)
    judge.reference_delay = RELAXED_DELAY
    output = change(1 - expected, expected, RELAXED_DELAY, kept=kept)
    passed, _ = judge.judge(waves(bench, output, inverse(output)), window())
    assert bool(passed) is passes


# Removal

@pytest.mark.parametrize("held", [0, 1])
@pytest.mark.parametrize("node", ["output", "storage"])
@pytest.mark.parametrize("move, passes", [(0.0999, True), (0.1001, False)], ids=["move_0.0999", "move_0.1001"])
def test_removal_limit(bench, held, node, move, passes):
    print("removal: %s of an output held at %d moves %.4f of the swing" % (node, held, move))
    judge = Judge(bench, "Q", STORAGE, held, HOLDS)
    at = REFERENCE + 200 * PS
    output = glitch(held, move, at) if node == "output" else steady(held)
    storage = glitch(1 - held, move, at) if node == "storage" else steady(1 - held)
    passed, worst = judge.judge(waves(bench, output, storage), window())
    assert worst == pytest.approx(move * VDD)
    assert bool(passed) is passes


@pytest.mark.parametrize("held", [0, 1])
def test_removal_counts_both_nodes(bench, held):
    print("removal: the larger of two unequal moves decides, output held at %d" % held)
    judge = Judge(bench, "Q", STORAGE, held, HOLDS)
    small, large = glitch(held, 0.05, REFERENCE + 200 * PS), glitch(1 - held, 0.2, REFERENCE + 400 * PS)
    for output, storage in ((small, large), (inverse(large), inverse(small))):
        passed, worst = judge.judge(waves(bench, output, storage), window())
        assert worst == pytest.approx(0.2 * VDD)
        assert bool(passed) is False


@pytest.mark.parametrize("held", [0, 1])
def test_removal_ignores_moves_before_the_reference_edge(bench, held):
    print("removal: a move that ends before the reference edge starts is outside the window")
    judge = Judge(bench, "Q", STORAGE, held, HOLDS)
    output = glitch(held, 0.5, REFERENCE_START - 60 * PS)
    passed, worst = judge.judge(waves(bench, output, steady(1 - held)), window())
    assert worst == pytest.approx(0.0)
    assert bool(passed) is True


# Missing or garbled waveforms

@pytest.mark.parametrize("expected", [1, 0])
def test_output_without_crossing_fails(bench, expected):
    print("changes: an output that never moves fails without a delay")
    judge = Judge(bench, "Q", STORAGE, expected, CHANGES)
    judge.reference_delay = RELAXED_DELAY
    output = steady(1 - expected)
    assert judge.judge(waves(bench, output, inverse(output)), window()) == (False, None)


@pytest.mark.parametrize("expected", [1, 0])
def test_output_moving_the_wrong_way_fails(bench, expected):
    print("changes: an output that moves away from its new level fails")
    judge = Judge(bench, "Q", STORAGE, expected, CHANGES)
    output = change(expected, 1 - expected, RELAXED_DELAY)
    assert judge.judge(waves(bench, output, inverse(output)), window()) == (False, None)


def test_changes_window_past_the_waveform_fails(bench):
    print("changes: a waveform that ends before the reference edge fails")
    judge = Judge(bench, "Q", STORAGE, 1, CHANGES)
    output = change(0, 1, RELAXED_DELAY)
    late = Point(None, STOP + 1 * NS, STOP + 1 * NS - 30 * PS, STOP + 2 * NS)
    assert judge.judge(waves(bench, output, inverse(output)), late) == (False, None)


@pytest.mark.parametrize("outcome", [CHANGES, HOLDS])
def test_missing_output_vector_raises(bench, outcome):
    print("%s: a waveform without v(q) raises" % outcome)
    judge = Judge(bench, "Q", STORAGE, 1, outcome)
    output = change(0, 1, RELAXED_DELAY)
    wave = waves(bench, output, inverse(output))
    del wave[bench.node("Q")]
    with pytest.raises(BenchError, match="no v\\(q\\)"):
        judge.judge(wave, window())


def test_missing_storage_vector_raises(bench):
    print("holds: a waveform without the storage node raises")
    judge = Judge(bench, "Q", STORAGE, 1, HOLDS)
    wave = waves(bench, steady(1), steady(0))
    del wave[bench.node(STORAGE)]
    with pytest.raises(BenchError, match="the waveform has no"):
        judge.judge(wave, window())


@pytest.mark.parametrize("node", ["Q", STORAGE])
def test_removal_with_a_sample_that_is_not_a_number_fails(bench, node):
    print("holds: one NaN sample in %s must not pass" % node)
    judge = Judge(bench, "Q", STORAGE, 0, HOLDS)
    wave = waves(bench, steady(0), steady(1))
    vector = wave[bench.node(node)].copy()
    vector[len(vector) // 2] = np.nan
    wave[bench.node(node)] = vector
    with pytest.raises(MeasureError, match="not a number"):
        judge.judge(wave, window())


def test_change_with_a_sample_that_is_not_a_number_fails(bench):
    print("changes: one NaN sample after the output reaches its level must not pass")
    judge = Judge(bench, "Q", STORAGE, 1, CHANGES)
    output = change(0, 1, RELAXED_DELAY)
    wave = waves(bench, output, inverse(output))
    vector = wave[bench.node("Q")].copy()
    vector[-5] = np.nan
    wave[bench.node("Q")] = vector
    with pytest.raises(MeasureError, match="not a number"):
        judge.judge(wave, window())


@pytest.mark.parametrize("outcome", [CHANGES, HOLDS])
def test_garbled_waveform_raises(bench, outcome):
    print("%s: time and value vectors of unequal length raise" % outcome)
    judge = Judge(bench, "Q", STORAGE, 1, outcome)
    wave = waves(bench, change(0, 1, RELAXED_DELAY), steady(0))
    wave["time"] = wave["time"][:-1]
    with pytest.raises(MeasureError):
        judge.judge(wave, window())


@pytest.mark.parametrize("outcome", [CHANGES, HOLDS])
def test_single_sample_raises(bench, outcome):
    print("%s: a waveform of one sample raises" % outcome)
    judge = Judge(bench, "Q", STORAGE, 1, outcome)
    wave = {"time": np.array([REFERENCE]), bench.node("Q"): np.array([VDD]),
            bench.node(STORAGE): np.array([0.0])}
    with pytest.raises(MeasureError):
        judge.judge(wave, window())


def test_removal_window_past_the_waveform_raises(bench):
    print("holds: a waveform that ends before the reference edge raises")
    judge = Judge(bench, "Q", STORAGE, 1, HOLDS)
    late = Point(None, STOP + 1 * NS, STOP + 1 * NS - 30 * PS, STOP + 2 * NS)
    with pytest.raises(MeasureError):
        judge.judge(waves(bench, steady(1), steady(0)), late)


# Edge placement

BASE = 3.0 * NS

PLACEMENTS = [
    # before, offset, sign of (constrained - clock)
    (True, 60 * PS, -1),
    (True, -60 * PS, 1),
    (False, 60 * PS, 1),
    (False, -60 * PS, -1),
]


@pytest.mark.parametrize("half_related, half_constrained", [(20 * PS, 45 * PS), (45 * PS, 20 * PS)],
                         ids=["slower_constrained", "slower_related"])
@pytest.mark.parametrize("before, offset, sign", PLACEMENTS,
                         ids=["before_+60ps", "before_-60ps", "after_+60ps", "after_-60ps"])
def test_place(before, offset, sign, half_related, half_constrained):
    side = "before" if before else "after"
    print("place: offset %+.0f ps %s the clock, half ramps %.0f and %.0f ps"
          % (offset / PS, side, half_related / PS, half_constrained / PS))
    clock, constrained = _place(BASE, half_related, half_constrained, offset, before)
    assert np.sign(constrained - clock) == sign
    assert abs(constrained - clock) == pytest.approx(abs(offset), abs=1e-6 * PS)
    lead = clock - constrained
    assert lead == pytest.approx(offset if before else -offset, abs=1e-6 * PS)
    assert clock - half_related >= BASE - 1e-6 * PS
    assert constrained - half_constrained >= BASE - 1e-6 * PS


@pytest.mark.parametrize("before", [True, False])
def test_place_zero_offset(before):
    print("place: zero offset puts both edges together")
    clock, constrained = _place(BASE, 20 * PS, 45 * PS, 0.0, before)
    assert clock == constrained
    assert clock - 45 * PS >= BASE - 1e-6 * PS


def placed(kind, pin, edge, offset, related=RELATED[0], constrained=CONSTRAINED[0]):
    cell, element = cell_of("dfrtp_4")
    bench = bench_of(cell)
    check = find(cell, kind, pin)
    if kind in ("setup", "hold"):
        found = data_states(cell, element, check, edge)
    else:
        found = recovery_states(cell, element, check)
    table = Table(check, edge, found, [related], [constrained])
    planner = Planner(bench, cell, element, FAST, LOAD)
    return planner, table, planner.point(table, found[0], related, constrained, offset)


CHECKS = [
    ("setup", "D", "rise"),
    ("setup", "D", "fall"),
    ("hold", "D", "rise"),
    ("hold", "D", "fall"),
    ("recovery", "RESET_B", "rise"),
    ("removal", "RESET_B", "rise"),
]


@pytest.mark.parametrize("offset", [70 * PS, -70 * PS], ids=["+70ps", "-70ps"])
@pytest.mark.parametrize("kind, pin, edge", CHECKS)
def test_planner_side_of_the_constrained_edge(kind, pin, edge, offset):
    print("planner: %s of %s %s at %+.0f ps" % (kind, pin, edge, offset / PS))
    planner, table, point = placed(kind, pin, edge, offset)
    timeline = point.timeline
    clock, moved = timeline.edges["CLK"][-1], timeline.edges[pin][-1]
    assert clock.level == 1
    assert moved.level == (1 if edge == "rise" else 0)
    lead = clock.time - moved.time
    if kind in ("setup", "recovery"):
        assert lead == pytest.approx(offset, abs=1e-6 * PS)
    else:
        assert lead == pytest.approx(-offset, abs=1e-6 * PS)
    half_related = timeline.ramp(RELATED[0]) / 2
    half_constrained = timeline.ramp(CONSTRAINED[0]) / 2
    assert point.reference == clock.time
    assert point.reference_start == pytest.approx(clock.time - half_related, abs=1e-6 * PS)
    ends = max(clock.time + half_related, moved.time + half_constrained)
    assert point.stop == pytest.approx(ends + AFTER, abs=1e-6 * PS)
    earlier = [e.time + timeline.ramp(e.slew) / 2 for edges in timeline.edges.values()
               for e in edges if e is not clock and e is not moved]
    assert min(clock.time - half_related, moved.time - half_constrained) >= max(earlier, default=0.0)


@pytest.mark.parametrize("kind, pin, edge", CHECKS)
def test_planner_relaxed_offset_keeps_the_side(kind, pin, edge):
    print("planner: %s of %s %s at the relaxed offset" % (kind, pin, edge))
    planner, table, _ = placed(kind, pin, edge, 0.0)
    relaxed = planner.relaxed(table, RELATED[0], CONSTRAINED[0])
    assert relaxed > (planner.flop.new().ramp(RELATED[0]) + planner.flop.new().ramp(CONSTRAINED[0])) / 2
    _, _, point = placed(kind, pin, edge, relaxed)
    clock, moved = point.timeline.edges["CLK"][-1], point.timeline.edges[pin][-1]
    if kind in ("setup", "recovery"):
        assert moved.time < clock.time
    else:
        assert moved.time > clock.time


def test_pulse_width_floor_is_the_full_ramp():
    print("planner: a pulse width is never tried below the full ramp of its edges")
    cell, element = cell_of("dfrtp_4")
    bench = bench_of(cell)
    planner = Planner(bench, cell, element, FAST, LOAD)
    width = find(cell, "min_pulse_width", "CLK")
    setup = find(cell, "setup", "D")
    assert planner.floor(Table(width, "high", [], RELATED), RELATED[1]) == pytest.approx(RELATED[1] / bench.slew_span)
    assert planner.floor(Table(setup, "rise", [], RELATED, CONSTRAINED), RELATED[1]) is None


# Fake flip-flop and session

@dataclass
class FakeFlop:
    """Made-up flip-flop that answers a transient from the PWL points of its inputs.

    An input that moves within (setup, hold) of an active clock edge makes the output glitch
    halfway and return. Otherwise the output follows the next-state function 150 ps after the
    clock, and it keeps the forced value while a set or reset pin is active at the clock. A set
    or reset edge forces the output 150 ps later; after one, `asserted_windows` replaces
    `windows` where it is given.
    """

    bench: Bench
    element: object
    windows: object                 # input levels at the clock edge -> (setup, hold), s
    clock_to_q: float = 150 * PS
    ramp: float = 60 * PS
    asserted_windows: object = None

    def edges(self, points):
        """(50% time, new level) of every ramp of a PWL source."""
        found = []
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if v0 != v1:
                found.append(((t0 + t1) / 2, int(v1 > self.bench.vdd / 2)))
        return found

    def respond(self, sources, step, stop, vectors):
        pins = self.bench.inputs
        missing = [pin for pin in pins if "v" + pin.lower() not in sources]
        if missing:
            raise AssertionError("no PWL points for %s" % missing)
        initial = {pin: int(sources["v" + pin.lower()][0][1] > self.bench.vdd / 2) for pin in pins}
        edges = {pin: self.edges(sources["v" + pin.lower()]) for pin in pins}

        def level_at(pin, time):
            value = initial[pin]
            for middle, new in edges[pin]:
                if middle <= time:
                    value = new
            return value

        asynchronous = asynchronous_pins(self.element)
        forced = [forced_value(self.element, pin) for pin, active in asynchronous.items()
                  if initial[pin] == active]
        stored = forced[0] if forced else 0
        clock = self.element.clock_pin
        active = 0 if self.element.clock_inverted else 1
        events = sorted([(time, clock) for time, new in edges[clock] if new == active]
                        + [(time, pin) for pin, level in asynchronous.items()
                           for time, new in edges[pin] if new == level])

        # output moves as (50% time, share of VDD)
        start, moves, asserted = stored, [], False
        for time, pin in events:
            if pin != clock:
                asserted = True
                if forced_value(self.element, pin) != stored:
                    stored = forced_value(self.element, pin)
                    moves.append((time + self.clock_to_q, stored))
                continue
            levels = {pin: level_at(pin, time) for pin in pins if pin != clock}
            windows = self.asserted_windows if asserted and self.asserted_windows else self.windows
            setup, hold = windows(levels)
            if any(time - setup < middle < time + hold for pin in levels for middle, _ in edges[pin]):
                moves.append((time + self.clock_to_q, 0.5))
                moves.append((time + self.clock_to_q + 2 * self.ramp, stored))
                continue
            if any(levels[pin] == level for pin, level in asynchronous.items()):
                continue
            captured = evaluate(next_state(self.element, stored), levels)
            if captured != stored:
                moves.append((time + self.clock_to_q, captured))
                stored = captured

        # build output and storage
        corners, present = [(0.0, start)], start
        for middle, share in moves:
            corners.append((middle - self.ramp / 2, present))
            corners.append((middle + self.ramp / 2, share))
            present = share
        times = [t for t, _ in corners if t <= stop]
        time = np.union1d(np.arange(0.0, stop, step), times + [stop])
        output = level(time, corners)
        return {"time": time, vectors[0]: output, vectors[1]: self.bench.vdd - output}


def install(monkeypatch, fake):
    return fake_session.install(monkeypatch, fake, fake.element.output, STORAGE)


# Worst state

SLOW = (70 * PS, 55 * PS)
QUICK = (40 * PS, 30 * PS)


@pytest.mark.parametrize("reverse", [False, True], ids=["listed", "reversed"])
@pytest.mark.parametrize("slower", [0, 1], ids=["slower_D0", "slower_D1"])
@pytest.mark.parametrize("kind, edge, side", [("setup", "rise", 0), ("hold", "fall", 1)])
def test_run_table_writes_the_greater_state(monkeypatch, tmp_path, kind, edge, side, slower, reverse):
    cell, element = cell_of("edfxtp_1")
    bench = bench_of(cell)
    check = find(cell, kind, "DE")
    states = data_states(cell, element, check, edge)
    assert len(states) == 2 and not any(state.holds for state in states)
    if reverse:
        states = states[::-1]
    windows = {slower: SLOW, 1 - slower: QUICK}
    print("run_table: %s of DE %s, states %s, slower state D=%d"
          % (kind, edge, [state.label() for state in states], slower))
    sessions = install(monkeypatch, FakeFlop(bench, element, lambda levels: windows[levels["D"]]))
    table = Table(check, edge, states, RELATED, CONSTRAINED)
    values, trials, log, usage = run_table(bench, cell, element, table, tmp_path / "run", FAST, LOAD, STORAGE)
    print("run_table: %d trials, values %s" % (
        sum(trials.values()), {key: "%.2f ps" % (value[0] / PS) for key, value in values.items()}))
    assert len(sessions) == 1 and sessions[0].closed
    assert usage["analyses"]["tran"] == sessions[0].transients == sum(trials.values())
    slow_label = next(state.label() for state in states if state.levels["D"] == slower)
    quick_label = next(state.label() for state in states if state.levels["D"] != slower)
    assert sorted(values) == [(RELATED[0], CONSTRAINED[0]), (RELATED[1], CONSTRAINED[0])]
    for value, label, by_state in values.values():
        assert_bisected(by_state[slow_label], SLOW[side])
        assert_bisected(by_state[quick_label], QUICK[side])
        assert label == slow_label
        assert value == by_state[slow_label]


@pytest.mark.parametrize("kind, side", [("recovery", 0), ("removal", 1)])
def test_run_table_release_of_reset(monkeypatch, tmp_path, kind, side):
    cell, element = cell_of("dfrtp_4")
    bench = bench_of(cell)
    check = find(cell, kind, "RESET_B")
    states = recovery_states(cell, element, check)
    reset_window = (65 * PS, 35 * PS)
    print("run_table: %s of RESET_B, window %s ps" % (kind, [round(w / PS) for w in reset_window]))
    sessions = install(monkeypatch, FakeFlop(bench, element, lambda levels: reset_window))
    table = Table(check, "rise", states, RELATED, CONSTRAINED)
    values, trials, _, _ = run_table(bench, cell, element, table, tmp_path / "run", FAST, LOAD, STORAGE)
    print("run_table: %d trials" % sum(trials.values()))
    assert sessions[0].closed
    for value, label, by_state in values.values():
        assert_bisected(value, reset_window[side])
        assert label == states[0].label()


@pytest.mark.parametrize("asserted_worse", [True, False], ids=["asserted_worse", "plain_worse"])
@pytest.mark.parametrize("kind, side", [("recovery", 0), ("removal", 1)])
def test_run_table_writes_the_worst_history(monkeypatch, tmp_path, kind, side, asserted_worse):
    cell, element = cell_of("dfrtp_4")
    bench = bench_of(cell)
    check = find(cell, kind, "RESET_B")
    states = recovery_states(cell, element, check)
    held, asserted = (65 * PS, 35 * PS), (80 * PS, 50 * PS)
    if not asserted_worse:
        held, asserted = asserted, held
    print("run_table: %s of RESET_B, window %s ps held from the operating point, %s ps after an edge"
          % (kind, [round(w / PS) for w in held], [round(w / PS) for w in asserted]))
    install(monkeypatch, FakeFlop(bench, element, lambda levels: held, asserted_windows=lambda levels: asserted))
    table = Table(check, "rise", states, RELATED, CONSTRAINED)
    planner = Planner(bench, cell, element, FAST, LOAD, 4 * FAST)
    values, trials, log, _ = run_table(bench, cell, element, table, tmp_path / "run", FAST, LOAD, STORAGE,
                                       planner=planner)
    print("run_table: %d trials, labels %s" % (sum(trials.values()), sorted({row[2] for row in log})))
    assert len({row[2] for row in log}) == 5
    for value, label, by_state in values.values():
        assert_bisected(value, max(held[side], asserted[side]))
        assert by_state[states[0].label()] == value
        if asserted_worse:
            assert label.startswith(states[0].label() + " after stores ")
        else:
            assert label == states[0].label()


@pytest.mark.parametrize("later_ps, written_ps", [(1.0, 36.0), (-1.0, 35.0)], ids=["just_past", "just_inside"])
def test_run_table_bisects_a_history_just_past_the_plain_value(monkeypatch, tmp_path, later_ps, written_ps):
    cell, element = cell_of("dfrtp_4")
    bench = bench_of(cell)
    check = find(cell, "removal", "RESET_B")
    states = recovery_states(cell, element, check)
    held, asserted = (65 * PS, 35 * PS), (65 * PS, (35 + later_ps) * PS)
    print("run_table: removal of RESET_B, %.1f ps held from the operating point, %.1f ps after an edge"
          % (held[1] / PS, asserted[1] / PS))
    install(monkeypatch, FakeFlop(bench, element, lambda levels: held, asserted_windows=lambda levels: asserted))
    table = Table(check, "rise", states, RELATED[:1], CONSTRAINED)
    planner = Planner(bench, cell, element, FAST, LOAD)
    values, _, _, _ = run_table(bench, cell, element, table, tmp_path / "run", FAST, LOAD, STORAGE, planner=planner)
    for value, label, _ in values.values():
        print("run_table: written %.2f ps from %s" % (value / PS, label))
        assert_bisected(value, written_ps * PS)


def test_run_table_relaxed_end_with_wrong_outcome_fails(monkeypatch, tmp_path):
    print("run_table: a flop that fails at the relaxed offset stops the table")
    cell, element = cell_of("edfxtp_1")
    bench = bench_of(cell)
    check = find(cell, "setup", "DE")
    states = data_states(cell, element, check, "rise")
    sessions = install(monkeypatch, FakeFlop(bench, element, lambda levels: (20 * NS, 30 * PS)))
    table = Table(check, "rise", states, RELATED, CONSTRAINED)
    with pytest.raises(BenchError, match="relaxed offset"):
        run_table(bench, cell, element, table, tmp_path / "run", FAST, LOAD, STORAGE)
    assert sessions[0].closed
    assert sessions[0].transients == 1


def test_run_table_removal_that_never_holds_fails(monkeypatch, tmp_path):
    print("run_table: a removal whose output moves at the relaxed offset stops the table")
    cell, element = cell_of("dfrtp_4")
    bench = bench_of(cell)
    check = find(cell, "removal", "RESET_B")
    states = recovery_states(cell, element, check)
    sessions = install(monkeypatch, FakeFlop(bench, element, lambda levels: (65 * PS, 20 * NS)))
    table = Table(check, "rise", states, RELATED, CONSTRAINED)
    with pytest.raises(BenchError, match="relaxed offset"):
        run_table(bench, cell, element, table, tmp_path / "run", FAST, LOAD, STORAGE)
    assert sessions[0].closed


# Bisection resolution

# A setup window of 64.3 ps off every bisection midpoint. The first point's scan brackets it
# between 53.3 and 106.7 ps, which seven halvings bring to 0.417 ps, and a 0.4 ps resolution
# would halve once more. The second point brackets it one 33.3 ps step either side of the first
# value, which eight halvings bring to 0.260 ps, and a 0.6 ps resolution would stop at 0.521 ps.
RESOLVED_SETUP = 64.3 * PS


def test_run_table_bisects_to_half_a_picosecond(monkeypatch, tmp_path):
    cell, element = cell_of("dfrtp_4")
    bench = bench_of(cell)
    check = find(cell, "setup", "D")
    states = data_states(cell, element, check, "rise")
    assert len(states) == 1
    install(monkeypatch, FakeFlop(bench, element, lambda levels: (RESOLVED_SETUP, 35 * PS)))
    table = Table(check, "rise", states, RELATED, CONSTRAINED)
    values, trials, log, _ = run_table(bench, cell, element, table, tmp_path / "run", FAST, LOAD, STORAGE)
    label = states[0].label()
    middle = 0.5 * (RELATED[0] + RELATED[1])
    assert trials == {(RELATED[0], CONSTRAINED[0], label): 13, (RELATED[1], CONSTRAINED[0], label): 11,
                      (middle, CONSTRAINED[0], label, "screened"): 3}

    # final bracket from the logged trials, ps
    for related in RELATED:
        rows = [row for row in log if row[0] == pytest.approx(related / NS)]
        passing = min(row[3] for row in rows if row[4])
        failing = max(row[3] for row in rows if not row[4])
        width = passing - failing
        print("run_table: related %.0f ps, %d trials, bracket %.3f to %.3f ps, %.3f ps wide"
              % (related / PS, len(rows), failing, passing, width))
        assert failing < RESOLVED_SETUP / PS <= passing
        assert 0.25 < width <= 0.5
        assert values[(related, CONSTRAINED[0])][0] / PS == pytest.approx(passing, abs=1e-3)


# Pulse-width axis refinement

def floored_width(real, slew_span=0.6):
    """A made-up minimum width: a real width that grows slowly, or the full ramp where longer."""
    return lambda x: max(real + 0.2 * x, x / slew_span)


def test_refinement_adds_points_near_the_floor_kink_only():
    width = floored_width(200 * PS)
    axis = [10 * PS, 255 * PS, 500 * PS, 1000 * PS, 1500 * PS]
    measured = []

    def measure(x, guess):
        measured.append(x)
        return width(x)

    refined = refine_axis(measure, {x: width(x) for x in axis}, axis)
    print("refine: %s ps" % [round(x / PS, 1) for x in refined])
    added = [x for x in refined if x not in axis]
    assert added and all(10 * PS < x < 255 * PS for x in added)
    for low, high in zip(refined, refined[1:]):
        middle = 0.5 * (low + high)
        assert abs(0.5 * (width(low) + width(high)) - width(middle)) <= 5 * PS + 1e-18


def test_refinement_of_a_straight_axis_adds_nothing():
    axis = [10 * PS, 500 * PS, 1500 * PS]
    refined = refine_axis(lambda x, guess: 3 * x + 40 * PS, {x: 3 * x + 40 * PS for x in axis}, axis)
    assert refined == axis


def test_refinement_just_past_the_tolerance():
    axis = [0.0, 100 * PS]
    bumps = {5.01 * PS: True, 4.99 * PS: False}
    for bump, added in bumps.items():
        refined = refine_axis(lambda x, guess: bump if x == 50 * PS else 0.0, {0.0: 0.0, 100 * PS: 0.0}, axis,
                              levels=1)
        print("refine: a %.2f ps bump in the middle %s" % (bump / PS, "adds it" if added else "adds nothing"))
        assert (50 * PS in refined) == added


@pytest.mark.parametrize("bump, added", [(5.01 * PS, True), (4.99 * PS, False), (-5.01 * PS, True),
                                         (-4.99 * PS, False)], ids=["+5.01ps", "+4.99ps", "-5.01ps", "-4.99ps"])
def test_refinement_threshold_on_both_sides(bump, added):
    print("refine: the middle %+.2f ps off the straight line %s" % (bump / PS, "joins" if added else "does not join"))
    axis = [0.0, 100 * PS]
    refined = refine_axis(lambda x, guess: 300 * PS + (bump if x == 50 * PS else 0.0),
                          {0.0: 300 * PS, 100 * PS: 300 * PS}, axis)
    assert refined == ([0.0, 50 * PS, 100 * PS] if added else axis)


# A kink of a floored width on the axis 10 to 810 ps, at the middle of an interval of the given
# level: the first middle (410 ps) is level 1, 210 ps level 2, 110 ps level 3 and 60 ps level 4
KINKS = [(410, [410.0]), (210, [210.0, 410.0]), (110, [110.0, 210.0, 410.0]), (60, [110.0, 210.0, 410.0])]
WIDTH_AXIS = [10 * PS, 810 * PS]


def kinked_width(kink):
    """floored_width with its kink, where the real width meets the full ramp, at `kink` (s)."""
    return floored_width(kink * (1 / 0.6 - 0.2))


@pytest.mark.parametrize("kink_ps, added_ps", KINKS, ids=["level_1", "level_2", "level_3", "level_4"])
def test_refinement_goes_three_levels_deep(kink_ps, added_ps):
    print("refine: a kink at %g ps adds %s ps" % (kink_ps, added_ps))
    width = kinked_width(kink_ps * PS)
    refined = refine_axis(lambda x, guess: width(x), {x: width(x) for x in WIDTH_AXIS}, WIDTH_AXIS)
    assert [round(x / PS, 6) for x in refined if x not in WIDTH_AXIS] == added_ps


class WidthSession:
    """Stands in for spice.Session in a pulse-width table whose bisection is replaced."""

    def __init__(self, deck_text, folder):
        self.deck = Path(folder) / "deck.sp"
        self.transients = 0

    def __enter__(self):
        return self

    def __exit__(self, kind, value, traceback):
        return False

    def alter_pwl(self, source, points):
        pass

    def tran(self, step, stop, vectors, label):
        self.transients += 1
        return {}

    def close(self, check=True):
        pass

    def usage(self):
        return {"processes": 1, "analyses": {"tran": self.transients}, "cpu_seconds": 0.0}


class PassingJudge:
    def __init__(self, bench, output, storage, expected, outcome):
        self.reference_delay = None

    def judge(self, wave, point):
        return True, RELAXED_DELAY


@pytest.mark.parametrize("kink_ps, added_ps", KINKS, ids=["level_1", "level_2", "level_3", "level_4"])
def test_pulse_width_table_is_refined_three_levels_deep(monkeypatch, tmp_path, kink_ps, added_ps):
    print("run_table: clock pulse width with a kink at %g ps gains %s ps" % (kink_ps, added_ps))
    cell, element = cell_of("dfrtp_4")
    bench = bench_of(cell)
    check = find(cell, "min_pulse_width", "CLK")
    width = kinked_width(kink_ps * PS)

    # each related transition has its own floor, the full ramp, from which the bisection here
    # takes the made-up width
    def bisection(trial, start, step, resolution, guess=None, floor=None, max_steps=14):
        return width(floor * bench.slew_span), []

    monkeypatch.setattr(spice, "Session", WidthSession)
    monkeypatch.setattr(constraint, "Judge", PassingJudge)
    monkeypatch.setattr(constraint, "boundary", bisection)
    table = Table(check, "high", clock_width_states(cell, element, check), list(WIDTH_AXIS))
    values, _, _, _ = run_table(bench, cell, element, table, tmp_path / "run", FAST, LOAD, STORAGE)
    assert [round(x / PS, 6) for x in table.related if x not in WIDTH_AXIS] == added_ps
    assert sorted(values) == [(x, None) for x in table.related]
    for (related, _), (value, _, _) in values.items():
        assert value == pytest.approx(width(related), abs=1e-6 * PS)
