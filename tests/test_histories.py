"""Written constraints against states reached by real input sequences"""

from pathlib import Path

import pytest

from aft_clock import planning
from aft_clock.benches import constraint
from aft_clock.benches.constraint import AFTER, History, Point, _place
from aft_clock.benches.core import BenchError
from aft_clock.benches.flop import RELAXED
from aft_clock.studies.constraints import own_tables

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
FIXTURES = ROOT / "tests" / "fixtures"
LIBRARY = ROOT / "liberty" / "aftclock_tt.lib"

NS = 1e-9
PS = 1e-12
BOUND_PS = 10.0          # between-points bound of every constraint class
SPACING = 1.0 * NS       # from the end of one set-up edge to the start of the next


class Sequence(constraint.Planner):
    """A planner that reaches the bench state by storing a value with one clock pulse and then
    moving pins one at a time, each by its own edge, before the measured clock and pin edges."""

    def __init__(self, context, stored, steps):
        load = context.loads(context.observed)[0]
        super().__init__(context.bench, context.cell, context.element, context.fast, load)
        self.stored = stored
        self.steps = steps              # (pin, new level, 20-80% transition in s)

    def histories(self, table, state):
        return [constraint.History()]

    def point(self, table, state, related, constrained, offset, history=None):
        flop, timeline = self.flop, self.flop.new()
        start = flop.store(timeline, self.stored, self.load)
        for pin, level, slew in self.steps:
            ramp = timeline.ramp(slew)
            timeline.edge(pin, start + ramp / 2, level, slew)
            start += ramp + SPACING
        half_related = timeline.ramp(related) / 2
        half_constrained = timeline.ramp(constrained) / 2
        clock, edge = _place(start, half_related, half_constrained, offset, False)
        timeline.edge(flop.clock, clock, flop.active, related)
        timeline.edge(table.check.pin, edge, 1 if table.edge == "rise" else 0, constrained)
        return Point(timeline, clock, clock - half_related, max(clock + half_related, edge + half_constrained) + AFTER)


def bisected(short, kind, pin, edge, state_label, stored, steps, folder):
    """One table point bisected after a given sequence, with the written value, both in ps."""
    cell = "sky130_fd_sc_hd__%s" % short
    context = planning.Context(CELLS / ("%s.eqn" % cell), "tt", str(FIXTURES / ("%s.extracted.spice" % cell)))
    number = [n for n, check in enumerate(context.checks) if check.kind == kind and check.pin == pin]
    assert len(number) == 1, number
    table = context.table(number[0], edge, [1.5 * NS], [1.5 * NS])
    table.states = [state for state in table.states if state.label() == state_label]
    assert len(table.states) == 1, [state.label() for state in table.states]
    planner = Sequence(context, stored, steps)
    load = context.loads(context.observed)[0]
    print("%s %s %s %s after %s" % (short, kind, pin, edge, steps))
    values, _, _, _ = constraint.run_table(context.bench, context.cell, context.element, table, folder,
                                           context.fast, load, context.storage, refine=False, planner=planner)
    value = values[(1.5 * NS, 1.5 * NS)][0] / PS

    check = context.checks[number[0]]
    written = [found for key, found in own_tables(LIBRARY, cell).items()
               if key.pin == pin and key.timing_type == check.timing_type
               and key.table == ("rise_constraint" if edge == "rise" else "fall_constraint")]
    assert len(written) == 1
    last = written[0]
    assert last.index_1[-1] == pytest.approx(1.5) and last.index_2[-1] == pytest.approx(1.5)
    return value, last.values[-1][-1] * 1000


def test_removal_after_a_fast_assertion_edge(tmp_path):
    """RESET_B asserted by a 10 ps edge after the flop stored 1, D already at 1."""
    value, written = bisected("dfrtp_4", "removal", "RESET_B", "rise", "D=1 stored 0 captures 1", 1,
                              [("RESET_B", 0, 10 * PS)], tmp_path)
    print("dfrtp_4 RESET_B removal at 1.5/1.5 ns: bisected %.1f ps, written %.1f ps" % (value, written))
    assert value - written <= BOUND_PS


def test_de_hold_after_d_moves_first(tmp_path):
    """edfxtp_1 stores 1 with DE high, then D falls, then DE falls, each by its own fast edge."""
    fast = 10 * PS
    value, written = bisected("edfxtp_1", "hold", "DE", "rise", "D=0 stored 1 holds", 1,
                              [("D", 0, fast), ("DE", 0, fast)], tmp_path)
    print("edfxtp_1 DE hold rise at 1.5/1.5 ns: bisected %.1f ps, written %.1f ps" % (value, written))
    assert value - written <= BOUND_PS


# histories that the planner gives each state

def context_of(short):
    cell = "sky130_fd_sc_hd__%s" % short
    fixture = FIXTURES / ("%s.extracted.spice" % cell)
    return planning.Context(CELLS / ("%s.eqn" % cell), "tt", str(fixture) if fixture.is_file() else "")


def table_of(context, kind, pin, edge):
    number = [n for n, check in enumerate(context.checks) if check.kind == kind and check.pin == pin]
    assert len(number) == 1, number
    return context.table(number[0], edge)


def state_of(table, label):
    found = [state for state in table.states if state.label() == label]
    assert len(found) == 1, [state.label() for state in table.states]
    return found[0]


def labels(context, table, state):
    planner = context.planner(context.loads(context.observed)[0])
    found = [history.label() for history in planner.histories(table, state)]
    print("%s %s %s (%s): %s" % (table.check.kind, table.check.pin, table.edge, state.label(), found))
    return found


def test_removal_asserts_after_each_stored_value_at_both_ends_of_the_grid():
    context = context_of("dfrtp_4")
    table = table_of(context, "removal", "RESET_B", "rise")
    assert labels(context, table, table.states[0]) == [
        "plain", "stores 0, asserts RESET_B in 0.01 ns", "stores 0, asserts RESET_B in 1.5 ns",
        "stores 1, asserts RESET_B in 0.01 ns", "stores 1, asserts RESET_B in 1.5 ns"]


def test_side_pins_move_one_at_a_time_in_each_order():
    context = context_of("edfxtp_1")
    table = table_of(context, "hold", "DE", "rise")
    assert labels(context, table, state_of(table, "D=0 stored 1 holds")) == [
        "plain", "moves D then DE", "moves DE then D"]


def test_one_moving_pin_gives_the_plain_history_alone():
    context = context_of("dfrtp_4")
    table = table_of(context, "setup", "D", "rise")
    assert labels(context, table, table.states[0]) == ["plain"]


def test_an_order_that_captures_other_data_is_left_out():
    context = context_of("dfbbp_1")
    table = table_of(context, "non_seq_setup", "RESET_B", "rise")
    state = state_of(table, "CLK=1 D=0 stored 1 captures 1 last=SET_B")
    found = labels(context, table, state)
    assert len(found) == 9
    assert [label for label in found if label.startswith("stores 1,")] == [
        "stores 1, moves CLK then D, asserts %s in %s ns" % (pins, slew)
        for slew in ("0.01", "1.5") for pins in ("SET_B then RESET_B", "RESET_B then SET_B")]
    flop = context.planner(0.0005).flop
    start, target = flop.stored_levels(1), {"CLK": 1, "D": 0}
    assert flop.keeps(start, ("CLK", "D"), target, 1)
    assert not flop.keeps(start, ("D", "CLK"), target, 1)


def edges_of(point, pin):
    return point.timeline.edges.get(pin, [])


def test_pins_of_an_order_move_alone_in_that_order():
    context = context_of("edfxtp_1")
    table = table_of(context, "hold", "DE", "rise")
    state = state_of(table, "D=0 stored 1 holds")
    planner = context.planner(context.loads(context.observed)[0])
    point = planner.point(table, state, 0.5 * NS, 0.5 * NS, 100 * PS, History(order=("D", "DE")))
    d_edge, de_fall = edges_of(point, "D")[0], edges_of(point, "DE")[0]
    ramp = point.timeline.ramp(context.fast)
    print("D falls at %.3f ns, DE at %.3f ns" % (d_edge.time / NS, de_fall.time / NS))
    assert (d_edge.level, de_fall.level) == (0, 0)
    assert de_fall.time - ramp / 2 >= d_edge.time + ramp / 2 + RELAXED - 1e-15
    other = planner.point(table, state, 0.5 * NS, 0.5 * NS, 100 * PS, History(order=("DE", "D")))
    assert edges_of(other, "DE")[0].time < edges_of(other, "D")[0].time
    together = planner.point(table, state, 0.5 * NS, 0.5 * NS, 100 * PS, History())
    assert edges_of(together, "D")[0].time == edges_of(together, "DE")[0].time


def test_an_asserting_history_settles_before_the_measured_edges():
    context = context_of("dfrtp_4")
    table = table_of(context, "removal", "RESET_B", "rise")
    planner = context.planner(context.loads(context.observed)[0])
    history = History((), 1, 1.5 * NS, ("RESET_B",))
    point = planner.point(table, table.states[0], 0.5 * NS, 0.01 * NS, 100 * PS, history)
    assertion, release = edges_of(point, "RESET_B")
    clocks = edges_of(point, "CLK")
    print("RESET_B falls at %.3f ns in 1.5 ns, CLK rises at %.3f ns"
          % (assertion.time / NS, clocks[-1].time / NS))
    assert (assertion.level, assertion.slew, release.level) == (0, 1.5 * NS, 1)
    assert point.timeline.initial["RESET_B"] == 1 and point.timeline.initial["D"] == 1
    assert len(clocks) == 3 and clocks[0].time < assertion.time
    clock_start = clocks[-1].time - point.timeline.ramp(0.5 * NS) / 2
    assert clock_start >= assertion.time + point.timeline.ramp(1.5 * NS) / 2 + RELAXED - 1e-15
    assert release.time - clocks[-1].time == pytest.approx(100 * PS)


def test_the_plain_history_is_the_default():
    context = context_of("dfrtp_4")
    table = table_of(context, "removal", "RESET_B", "rise")
    planner = context.planner(context.loads(context.observed)[0])
    first = planner.point(table, table.states[0], 0.5 * NS, 0.5 * NS, 100 * PS)
    second = planner.point(table, table.states[0], 0.5 * NS, 0.5 * NS, 100 * PS, History())
    assert all(first.timeline.pwl(pin) == second.timeline.pwl(pin) for pin in context.cell.inputs)
    assert first.timeline.initial["RESET_B"] == 0


def test_an_order_that_names_other_pins_fails():
    context = context_of("edfxtp_1")
    table = table_of(context, "hold", "DE", "rise")
    state = state_of(table, "D=0 stored 1 holds")
    planner = context.planner(context.loads(context.observed)[0])
    with pytest.raises(BenchError, match="does not name the pins that move"):
        planner.point(table, state, 0.5 * NS, 0.5 * NS, 100 * PS, History(order=("D",)))
