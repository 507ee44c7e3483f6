"""Latch timelines and constraint points"""

from aft_clock.benches.constraint import AFTER, Planner, Point, _place
from aft_clock.benches.core import Arc, BenchError
from aft_clock.benches.flop import PROLOGUE_EDGE, FlopTimeline
from aft_clock.benches.states import (State, assignments, asynchronous_pins, data_pins, evaluate,
                                      next_state, storing_levels)


class LatchTimeline(FlopTimeline):
    """Builds the earlier edges that put a latch into a bench state.

    The latch starts transparent, so the operating point itself gives the stored value through
    the data path, and the enable closes once before any measured edge. The enable's active
    level plays the part of a flip-flop's capturing edge in `move`.
    """

    kind = "latch"

    def store(self, timeline, stored, load_pf, clock_high_after=False):
        """Store a value while transparent; with `clock_high_after` the latch stays open.

        Returns the earliest start of the next ramp."""
        levels = storing_levels(self.cell, self.element, stored)
        for pin in self.cell.inputs:
            timeline.set(pin, levels.get(pin, self.active if pin == self.clock else 0))
        settled = PROLOGUE_EDGE + self.bench.settle(load_pf)
        if clock_high_after:
            return settled
        timeline.edge(self.clock, PROLOGUE_EDGE, 1 - self.active, self.fast)
        return max(settled, self.ready(PROLOGUE_EDGE))

    def samples(self, pin, levels):
        """An open latch passes every step."""
        return levels[self.clock] == self.active


class LatchPlanner(Planner):
    """Setup and hold of a latch's data against its closing edge.

    Setup is timed from the data edge, because the correct outcome is that the data passes:
    the transparent delay to the output must stay within the pushout, and the output must
    still hold the new value after the latch closes. Hold keeps the level stored before the
    data edge, which may come before the closing edge.
    """

    timeline_class = LatchTimeline

    def reached(self, table, state):
        if table.check.kind in ("setup", "hold"):
            new = 1 if table.edge == "rise" else 0
            start = self.flop.stored_levels(state.stored, clock_high_after=True)
            return start, dict(state.levels, **{table.check.pin: 1 - new})
        return super().reached(table, state)

    def _data(self, table, state, related, constrained, offset, history):
        latch, timeline = self.flop, self.flop.new()
        pin = table.check.pin
        new = 1 if table.edge == "rise" else 0

        # open from the start with the old level on the pin, or with the levels that store it
        levels = dict(state.levels, **{pin: 1 - new})
        if history.order:
            start = latch.stored_levels(state.stored, clock_high_after=True)
            for other in self.cell.inputs:
                timeline.set(other, start[other])
            base = latch.move(timeline, levels, PROLOGUE_EDGE + self.bench.settle(self.load), history.order)
        else:
            for other in self.cell.inputs:
                timeline.set(other, levels.get(other, latch.active if other == latch.clock else 0))
            base = PROLOGUE_EDGE + self.bench.settle(self.load)

        half_related = timeline.ramp(related) / 2
        half_constrained = timeline.ramp(constrained) / 2
        setup = table.check.kind == "setup"
        closing, data = _place(base, half_related, half_constrained, offset, setup)
        timeline.edge(latch.clock, closing, 1 - latch.active, related)
        timeline.edge(pin, data, new, constrained)
        start = min(closing - half_related, data - half_constrained)
        stop = max(closing + half_related, data + half_constrained) + AFTER
        return Point(timeline, data if setup else closing, start, stop)


def data_states(cell, element, check, edge):
    """States of a latch's setup or hold: the old value stored while transparent, the new one
    passing (setup) or held off (hold).

    Every satisfying assignment of the written condition, with the pins that it leaves free at
    every level, is a candidate, and the first of each (old, new) pair of stored values is kept,
    so a pin that moves the output up in one state and down in another is timed in both.
    """
    pin = check.pin
    level = 1 if edge == "rise" else 0
    pins = [p for p in data_pins(cell, element) if p != pin]
    order = data_pins(cell, element) + [element.output]
    found = []
    seen = set()
    for assignment in assignments(check.condition, order):
        for levels in _completions(assignment, pins):
            old = evaluate(next_state(element, 0), dict(levels, **{pin: 1 - level}))
            new = evaluate(next_state(element, old), dict(levels, **{pin: level}))
            if old == new or evaluate(next_state(element, old), dict(levels, **{pin: 1 - level})) != old:
                continue
            if element.output in assignment and assignment[element.output] != old:
                continue
            if (old, new) in seen:
                continue
            seen.add((old, new))
            if check.kind == "setup":
                found.append(State(levels, old, new))
            else:
                found.append(State(levels, old, old, holds=True))
    if not found:
        raise BenchError("%s %s of %s has no state where it alone moves %s"
                         % (check.kind, edge, pin, element.output))
    return found


def transparent_states(cell, element, pin, output_edge, pin_edge):
    """Side states of a data-to-output arc while the latch is open: every level of the other
    data pins, with the asynchronous pins inactive, in which the pin's edge moves the stored
    value by `output_edge`. The old value is stored."""
    captured = 1 if output_edge == "rise" else 0
    new = 1 if pin_edge == "rise" else 0
    others = [p for p in data_pins(cell, element) if p != pin]
    active = asynchronous_pins(element)
    logic = next_state(element, 1 - captured)
    found = []
    for bits in _levels(len(others)):
        levels = dict(zip(others, bits))
        if any(levels[p] == level for p, level in active.items()):
            continue
        if evaluate(logic, dict(levels, **{pin: 1 - new})) != 1 - captured:
            continue
        if evaluate(logic, dict(levels, **{pin: new})) != captured:
            continue
        levels[element.clock_pin] = 0 if element.clock_inverted else 1
        found.append(State(levels, 1 - captured, captured))
    return found


def transparent_arcs(cell, element, output):
    """Data-to-output arcs while the latch is open, one per data pin and output edge.

    A pin that moves the output both ways in different side states would need a non-unate
    arc with an edge of each kind, which the direct sweep does not run, so it is an error."""
    invert = output != element.output
    result = []
    for pin in data_pins(cell, element):
        if pin in asynchronous_pins(element):
            continue
        for edge in ("rise", "fall"):
            captured = edge if not invert else ("fall" if edge == "rise" else "rise")
            by_edge = {related: transparent_states(cell, element, pin, captured, related)
                       for related in ("rise", "fall")}
            moving = [related for related, found in by_edge.items() if found]
            if len(moving) > 1:
                raise BenchError("%s: %s moves %s %s on both of its edges, so its arc is not unate"
                                 % (cell.name, pin, output, edge))
            if not moving:
                continue
            related = moving[0]
            sense = "positive_unate" if related == edge else "negative_unate"
            result.append(Arc(output, pin, "combinational", sense, related, edge, by_edge[related]))
    return result


def pin_state(cell, element, pin):
    """State of a data pin's capacitance: the latch open, as its arcs run; None for a pin
    that moves no output while open."""
    for edge in ("rise", "fall"):
        found = transparent_states(cell, element, pin, "rise", edge)
        if found:
            return found[0]
    return None


def _completions(assignment, pins):
    """Every level of the pins that an assignment leaves free, counting up in pin order."""
    free = [pin for pin in pins if pin not in assignment]
    for bits in _levels(len(free)):
        levels = dict(zip(free, bits))
        yield {pin: int(assignment[pin]) if pin in assignment else levels[pin] for pin in pins}


def _levels(count):
    return [tuple((number >> (count - 1 - k)) & 1 for k in range(count)) for number in range(2 ** count)]
