"""Flip-flop timelines"""

from itertools import permutations

from aft_clock.benches.core import BenchError
from aft_clock.benches.states import asynchronous_pins, evaluate, forced_value, next_state, storing_levels
from aft_clock.benches.stimulus import Timeline

PROLOGUE_EDGE = 0.1e-9     # first clock edge
PROLOGUE_PULSE = 0.3e-9    # its pulse width
RELAXED = 1.0e-9           # margin between edges at the relaxed offset


class FlopTimeline:
    """Builds the earlier edges that put a flip-flop into a bench state.

    Set-up steps are spaced by the relaxed offset of the constraint benches: the next edge's
    ramp starts RELAXED after the previous edge's ramp ends, so no set-up step is timed
    against a setup or hold limit (a scan mux needs far more than 100 ps).
    """

    kind = "flipflop"

    def __init__(self, bench, cell, element, fast_slew):
        if element.kind != self.kind:
            raise BenchError("%s: %s %s needs a %s bench, not a %s bench"
                             % (cell.name, element.kind, element.output, element.kind, self.kind))
        self.bench = bench
        self.cell = cell
        self.element = element
        self.fast = fast_slew
        self.clock = element.clock_pin
        self.active = 0 if element.clock_inverted else 1

    def new(self):
        return Timeline(self.bench.vdd, self.bench.slew_span)

    def ready(self, edge_time):
        """Earliest start of the next ramp after a fast edge at `edge_time`."""
        return edge_time + self.new().ramp(self.fast) / 2 + RELAXED

    def store(self, timeline, stored, load_pf, clock_high_after=False):
        """Store a value by one clock edge; returns the earliest start of the next ramp."""
        levels = storing_levels(self.cell, self.element, stored)
        for pin in self.cell.inputs:
            timeline.set(pin, levels.get(pin, 1 - self.active if pin == self.clock else 0))
        timeline.edge(self.clock, PROLOGUE_EDGE, self.active, self.fast)
        settled = PROLOGUE_EDGE + self.bench.settle(load_pf)
        if clock_high_after:
            return max(settled, self.ready(PROLOGUE_EDGE))
        timeline.edge(self.clock, PROLOGUE_EDGE + PROLOGUE_PULSE, 1 - self.active, self.fast)
        return max(settled, self.ready(PROLOGUE_EDGE + PROLOGUE_PULSE))

    def force(self, timeline, pin, load_pf):
        """Start with an asynchronous pin active; returns the time when the output has settled."""
        active = asynchronous_pins(self.element)[pin]
        for other in self.cell.inputs:
            timeline.set(other, 1 - self.active if other == self.clock else 0)
        timeline.initial[pin] = active
        for other, other_active in asynchronous_pins(self.element).items():
            if other != pin:
                timeline.initial[other] = 1 - other_active
        return PROLOGUE_EDGE + self.bench.settle(load_pf)

    def move(self, timeline, levels, start, order=()):
        """Clock first, then the other pins together, so that no set-up step captures new data;
        with an `order`, each pin that changes moves alone, in that order.

        `start` is the earliest start of a ramp; returns the same for the next edge.
        """
        half = timeline.ramp(self.fast) / 2
        if order:
            moved = sorted(pin for pin, level in levels.items() if timeline.level(pin) != int(level))
            if sorted(order) != moved:
                raise BenchError("order %s does not name the pins that move, %s" % (list(order), moved))
            for pin in order:
                timeline.edge(pin, start + half, levels[pin], self.fast)
                start = self.ready(start + half)
            return start
        if self.clock in levels and timeline.level(self.clock) != levels[self.clock]:
            timeline.edge(self.clock, start + half, levels[self.clock], self.fast)
            start = self.ready(start + half)
        moved = False
        for pin, level in levels.items():
            if pin != self.clock and timeline.level(pin) != int(level):
                timeline.edge(pin, start + half, level, self.fast)
                moved = True
        return self.ready(start + half) if moved else start

    def stored_levels(self, stored, clock_high_after=False):
        """Input levels after `store`."""
        levels = storing_levels(self.cell, self.element, stored)
        clock = self.active if clock_high_after else 1 - self.active
        return {pin: clock if pin == self.clock else levels.get(pin, 0) for pin in self.cell.inputs}

    def assert_pins(self, timeline, pins, start, slew, load_pf):
        """Assert asynchronous pins one at a time by edges of `slew`; returns the earliest start of
        the next ramp, once the output has settled."""
        active = asynchronous_pins(self.element)
        half = timeline.ramp(slew) / 2
        for pin in pins:
            time = start + half
            timeline.edge(pin, time, active[pin], slew)
            start = max(time + half + RELAXED, time + self.bench.settle(load_pf))
        return start

    def orders(self, levels, target, stored):
        """Orders in which the pins that differ between `levels` and `target` can move one at a
        time without changing the stored value at any step; none where fewer than two move."""
        moved = [pin for pin in target if levels[pin] != int(target[pin])]
        if len(moved) < 2:
            return []
        return [order for order in permutations(moved) if self.keeps(levels, order, target, stored)]

    def keeps(self, levels, order, target, stored):
        levels = dict(levels)
        asynchronous = asynchronous_pins(self.element)
        for pin in order:
            levels[pin] = int(target[pin])
            active = [other for other, level in asynchronous.items() if levels[other] == level]
            if len(active) > 1:
                return False
            if active:
                value = forced_value(self.element, active[0])
            elif self.samples(pin, levels):
                value = evaluate(next_state(self.element, stored), levels)
            else:
                continue
            if value != stored:
                return False
        return True

    def samples(self, pin, levels):
        """Whether the step that moved `pin` lets the data into the element: a capturing edge."""
        return pin == self.clock and levels[self.clock] == self.active
