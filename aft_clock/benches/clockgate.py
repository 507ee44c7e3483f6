"""Integrated clock gate timelines and constraint points"""

import sympy

from aft_clock.benches.constraint import Point
from aft_clock.benches.core import Arc, BenchError
from aft_clock.benches.flop import RELAXED
from aft_clock.benches.latch import LatchPlanner, LatchTimeline
from aft_clock.benches.states import State, data_pins, evaluate


def gated_output(cell, element):
    """The one output port whose function reads the latch, which the benches observe."""
    found = [pin for pin in cell.outputs if pin not in cell.element_outputs
             and sympy.Symbol(element.output) in cell.function(pin).free_symbols]
    if len(found) != 1:
        raise BenchError("%s: %d outputs read the latch %s, not one" % (cell.name, len(found), element.output))
    return found[0]


def clock_levels(cell, element):
    """Output level of the gated clock by (clock level, latched value)."""
    output = gated_output(cell, element)
    function = cell.function(output)
    levels = {}
    for clock in (0, 1):
        for stored in (0, 1):
            levels[(clock, stored)] = evaluate(function, {element.clock_pin: clock, element.output: stored})
    return levels


def check_pulse(cell, element):
    """The gated output must pulse with the clock while the latch holds 1 and stay low while it
    holds 0, the AND of a latch_posedge cell."""
    levels = clock_levels(cell, element)
    if levels != {(0, 0): 0, (0, 1): 0, (1, 0): 0, (1, 1): 1}:
        raise BenchError("%s: %s is not the clock ANDed with the latch %s"
                         % (cell.name, gated_output(cell, element), element.output))
    if not element.clock_inverted:
        raise BenchError("%s: the latch %s must be open while %s is low" % (cell.name, element.output,
                                                                            element.clock_pin))


class ClockGateTimeline(LatchTimeline):
    """A latch timeline whose set-up edges wait for the gated clock to settle at the largest load,
    because a clock edge that sets up a state moves the gated clock too."""

    def ready(self, edge_time):
        settle = self.bench.settle(self.bench.largest_load)
        return edge_time + self.new().ramp(self.fast) / 2 + max(RELAXED, settle)


class ClockGatePlanner(LatchPlanner):
    """Enable setup and hold against the clock edge that closes the latch, and the clock's low
    pulse. The gated output follows the clock, so every delay is timed from a clock edge: the
    closing edge for the enable checks, and the rising edge that ends a low pulse."""

    timeline_class = ClockGateTimeline

    def __init__(self, bench, cell, element, fast_slew, load_pf, slow_slew=None):
        super().__init__(bench, cell, element, fast_slew, load_pf, slow_slew)
        self.output = gated_output(cell, element)

    def _data(self, table, state, related, constrained, offset, history):
        point = super()._data(table, state, related, constrained, offset, history)
        closing = [edge for edge in point.timeline.edges[self.flop.clock]][-1].time
        return Point(point.timeline, closing, point.reference_start, point.stop)

    def _clock_pulse(self, table, state, related, width, history):
        point = super()._clock_pulse(table, state, related, width, history)
        ending = point.timeline.edges[self.flop.clock][-1]
        half = point.timeline.ramp(ending.slew) / 2
        return Point(point.timeline, ending.time, ending.time - half, point.stop)


def enable_states(cell, element, check, edge):
    """States of an enable setup or hold: the enable moving from the old value to the new one
    against the closing clock edge. Where the value that the correct outcome latches is 1, the
    gated clock pulses and its delay is timed; where it is 0, the pulse is blocked and the gated
    clock must hold low."""
    pin = check.pin
    if pin not in data_pins(cell, element) or len(data_pins(cell, element)) != 1:
        raise BenchError("%s: the clock gate's enable must be its one data pin, not %s" % (cell.name, pin))
    new = 1 if edge == "rise" else 0
    old = 1 - new
    latched = new if check.kind == "setup" else old
    if latched:
        return [State({}, old, 1, level=1)]
    return [State({}, old, 0, holds=True, level=0)]


def clock_pulse_states(cell, element, check):
    """The latch at 0 with the enable at 1: a low clock pulse must let the 1 through, and the
    gated clock rises with the clock edge that ends the pulse."""
    return [State({data_pins(cell, element)[0]: 1}, 0, 1, level=1)]


def clock_arcs(cell, element, outputs):
    """Clock-to-gated-clock arcs with the enable latched high, one per edge."""
    output = gated_output(cell, element)
    if output not in outputs:
        return []
    enable = data_pins(cell, element)[0]
    result = []
    for edge in ("rise", "fall"):
        before = 0 if edge == "rise" else 1
        levels = {element.clock_pin: before, enable: 1}
        result.append(Arc(output, element.clock_pin, "combinational", "positive_unate", edge, edge,
                          [State(levels, 1, 1, level=1 - before)]))
    return result
