"""Pin capacitance by charge"""

from dataclasses import dataclass

import numpy as np

from aft_clock import spice
from aft_clock.benches.core import BenchError
from aft_clock.benches import kinds
from aft_clock.benches.states import (arc_states_asynchronous, arc_states_clock, asynchronous_pins, evaluate,
                                      next_state)

CHARGE_WINDOW = 0.5e-9      # after an edge's ramp ends
SPACING = 0.1e-9            # between one charge window and the next ramp


@dataclass
class PinPlan:
    pin: str
    timeline: object
    windows: dict          # "rise"/"fall" -> (start, stop), s
    state: str = ""


def charge(time, current, start, stop):
    mask = (time >= start) & (time <= stop)
    if mask.sum() < 2:
        raise BenchError("no current samples between %.4g and %.4g s" % (start, stop))
    return float(np.trapezoid(current[mask], time[mask]))


def deck_text(bench, load_pf, folder):
    return bench.deck("pin capacitance by charge", {pin: load_pf for pin in bench.outputs}, folder)


def measure_pins(bench, plans, folder, load_pf):
    """Rise and fall capacitance of each planned pin, in pF, from one ngspice process."""
    with spice.Session(deck_text(bench, load_pf, folder), folder) as session:
        results = {}
        for number, plan in enumerate(plans):
            bench.apply(session, plan.timeline)
            vector = "i(v%s)" % plan.pin.lower()
            stop = max(window[1] for window in plan.windows.values())
            wave = session.tran(bench.step, stop, [vector], "pin%d" % number)
            values = {}
            for edge, (start, end) in plan.windows.items():
                try:
                    drawn = abs(charge(wave["time"], wave[vector], start, end))
                except BenchError as error:
                    raise BenchError("%s: %s %s: %s" % (session.deck, plan.pin, edge, error)) from None
                values[edge] = drawn / bench.vdd * 1e12
            results[plan.pin] = dict(values, state=plan.state)
        session.close()
    return results, session.usage()


def edge_pair(timeline, pin, first_level, time, slew):
    """A first edge to `first_level` and a second one back; returns both charge windows."""
    ramp = timeline.ramp(slew)
    first = time + ramp / 2
    second = first + ramp + CHARGE_WINDOW + SPACING
    timeline.edge(pin, first, first_level, slew)
    timeline.edge(pin, second, 1 - first_level, slew)
    name = {1: "rise", 0: "fall"}
    return {name[first_level]: (first - ramp / 2, first + ramp / 2 + CHARGE_WINDOW),
            name[1 - first_level]: (second - ramp / 2, second + ramp / 2 + CHARGE_WINDOW)}


def data_pin_state(kind, cell, element, pin):
    """State of a data pin: a flip-flop's pin in the first state of the rising clock arc in which
    it is the data that the element takes, so that a scan flop's D is measured with the mux
    passing D; a latch's pin as its kind gives it."""
    if kind.name == "flipflop":
        for state in arc_states_clock(cell, element, "rise"):
            flipped = dict(state.levels, **{pin: 1 - state.levels[pin]})
            if evaluate(next_state(element, state.stored), flipped) != state.captured:
                return state
    return kind.pin_state(cell, element, pin)


def flop_plans(bench, cell, element, slew, fast_slew, load_pf):
    """Each input in the state that its arcs use: the clock capturing new data, a data pin
    while the clock is inactive and the element takes it, an asynchronous pin forcing the
    stored value."""
    kind = kinds.of(element)
    flop = kind.timeline(bench, cell, element, fast_slew)
    plans = []
    for pin in cell.inputs:
        timeline = flop.new()
        if pin == element.clock_pin:
            state = arc_states_clock(cell, element, "rise")[0]
            settled = flop.store(timeline, state.stored, load_pf)
            time = flop.move(timeline, state.levels, settled)
            windows = edge_pair(timeline, pin, flop.active, time, slew)
        elif pin in asynchronous_pins(element):
            state = arc_states_asynchronous(cell, element, pin)[0]
            settled = flop.store(timeline, state.stored, load_pf)
            time = flop.move(timeline, state.levels, settled)
            windows = edge_pair(timeline, pin, asynchronous_pins(element)[pin], time, slew)
        else:
            state = data_pin_state(kind, cell, element, pin)
            settled = flop.store(timeline, state.stored, load_pf)
            levels = {p: v for p, v in state.levels.items() if p != pin}
            time = flop.move(timeline, levels, settled)
            windows = edge_pair(timeline, pin, 1 - timeline.level(pin), time, slew)
        plans.append(PinPlan(pin, timeline, windows, state.label()))
    return plans
