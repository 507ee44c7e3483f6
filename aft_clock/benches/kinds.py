"""Bench kinds of sequential elements"""

from aft_clock.benches import clockgate, latch, states
from aft_clock.benches.constraint import Planner
from aft_clock.benches.core import Arc, BenchError
from aft_clock.benches.flop import FlopTimeline


class FlopKind:
    """Arcs, bench states and timelines of a flip-flop."""

    name = "flipflop"
    timeline_class = FlopTimeline
    planner_class = Planner

    def timeline(self, bench, cell, element, fast_slew):
        return self.timeline_class(bench, cell, element, fast_slew)

    def planner(self, bench, cell, element, fast_slew, load_pf, slow_slew=None):
        return self.planner_class(bench, cell, element, fast_slew, load_pf, slow_slew)

    def arcs(self, cell, element, outputs):
        """Output arcs of the element on the driven outputs, one per related edge and output edge."""
        result = []
        for output in element.outputs:
            if output not in outputs:
                continue
            result += self.reference_arcs(cell, element, output)
            result += self.asynchronous_arcs(cell, element, output)
        return result

    def reference_arcs(self, cell, element, output):
        """Arcs from the clock or enable edge that lets new data through."""
        invert = output != element.output
        clock_edge = "fall" if element.clock_inverted else "rise"
        timing = "falling_edge" if element.clock_inverted else "rising_edge"
        result = []
        for edge in ("rise", "fall"):
            captured = edge if not invert else ("fall" if edge == "rise" else "rise")
            result.append(Arc(output, element.clock_pin, timing, "non_unate", clock_edge, edge,
                              states.arc_states_clock(cell, element, captured)))
        return result

    def asynchronous_arcs(self, cell, element, output):
        invert = output != element.output
        result = []
        for pin, active in states.asynchronous_pins(element).items():
            forced = states.forced_value(element, pin)
            level = forced if not invert else 1 - forced
            edge = "rise" if level else "fall"
            related_edge = "rise" if active else "fall"
            sense = "positive_unate" if related_edge == edge else "negative_unate"
            result.append(Arc(output, pin, "preset" if level else "clear", sense, related_edge, edge,
                              states.arc_states_asynchronous(cell, element, pin)))
        return result

    def table_states(self, cell, element, check, edge):
        """Bench states of one check and edge."""
        if check.kind in ("setup", "hold"):
            return states.data_states(cell, element, check, edge)
        return self.other_states(cell, element, check)

    def other_states(self, cell, element, check):
        if check.kind in ("recovery", "removal"):
            return states.recovery_states(cell, element, check)
        if check.kind == "min_pulse_width" and check.pin == element.clock_pin:
            return states.clock_width_states(cell, element, check)
        if check.kind == "min_pulse_width":
            return states.asynchronous_width_states(cell, element, check)
        if check.kind in ("non_seq_setup", "non_seq_hold"):
            return states.non_sequential_states(cell, element, check)
        raise BenchError("%s: no bench for %s checks yet" % (cell.name, check.kind))

    def pin_state(self, cell, element, pin):
        """State in which a data pin's capacitance is measured: the clock inactive."""
        return states.arc_states_clock(cell, element, "rise")[0]

    def observed(self, cell, element):
        """The output port that the benches load and judge."""
        return element.output

    def reveal(self, timeline, flop, time):
        """Edges after a capturing edge at `time` that make the observed output show the stored
        value; returns the time of the last edge."""
        return time


class LatchKind(FlopKind):
    """Arcs, bench states and timelines of a latch: the data passes while the enable is
    active, and setup and hold are timed against the closing edge."""

    name = "latch"
    timeline_class = latch.LatchTimeline
    planner_class = latch.LatchPlanner

    def arcs(self, cell, element, outputs):
        result = []
        for output in element.outputs:
            if output not in outputs:
                continue
            result += latch.transparent_arcs(cell, element, output)
            result += self.reference_arcs(cell, element, output)
            result += self.asynchronous_arcs(cell, element, output)
        return result

    def table_states(self, cell, element, check, edge):
        if check.kind in ("setup", "hold"):
            return latch.data_states(cell, element, check, edge)
        return self.other_states(cell, element, check)

    def pin_state(self, cell, element, pin):
        """A data pin's capacitance is measured while the latch is open, as its arcs run."""
        found = latch.pin_state(cell, element, pin)
        return found if found is not None else super().pin_state(cell, element, pin)


class ClockGateKind(LatchKind):
    """An integrated clock gate: a latch on the enable, open while the clock is low, whose
    output is a TEMP signal that the gated clock ANDs with the clock."""

    name = "clock_gate"
    timeline_class = clockgate.ClockGateTimeline
    planner_class = clockgate.ClockGatePlanner

    def arcs(self, cell, element, outputs):
        return clockgate.clock_arcs(cell, element, outputs)

    def table_states(self, cell, element, check, edge):
        if check.kind in ("setup", "hold"):
            return clockgate.enable_states(cell, element, check, edge)
        if check.kind == "min_pulse_width" and check.pin == element.clock_pin:
            return clockgate.clock_pulse_states(cell, element, check)
        return self.other_states(cell, element, check)

    def observed(self, cell, element):
        return clockgate.gated_output(cell, element)

    def reveal(self, timeline, flop, time):
        """Close the latch, because the gated clock shows the latched value only while the
        clock is high."""
        closing = flop.ready(time) + timeline.ramp(flop.fast) / 2
        timeline.edge(flop.clock, closing, 1 - flop.active, flop.fast)
        return closing


KINDS = {kind.name: kind for kind in (FlopKind(), LatchKind(), ClockGateKind())}


def of(element):
    """Bench kind of a sequential element; a latch that drives a TEMP signal is a clock gate."""
    if element.kind == "latch" and element.cell is not None and element.output in element.cell.temps:
        clockgate.check_pulse(element.cell, element)
        return KINDS["clock_gate"]
    if element.kind not in KINDS:
        raise BenchError("%s %s has no bench kind; known: %s" % (element.kind, element.output, ", ".join(KINDS)))
    return KINDS[element.kind]
