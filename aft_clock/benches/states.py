"""Bench states from the cell's logic"""

from dataclasses import dataclass, field

import sympy

from aft_clock.conditions import assignments


class StateError(RuntimeError):
    pass


@dataclass
class State:
    """Side-pin levels during the measured event plus the sensitising stored value."""

    levels: dict
    stored: int
    captured: int = None
    note: dict = field(default_factory=dict)
    holds: bool = False          # the correct outcome is that the output keeps its stored value
    level: int = None            # the observed output's correct level, where it is not the stored value

    def label(self):
        pins = " ".join("%s=%d" % item for item in self.levels.items())
        text = "%s stored %d" % (pins, self.stored)
        if self.holds:
            text += " holds"
        elif self.captured is not None:
            text += " captures %d" % self.captured
        for key, value in self.note.items():
            text += " %s=%s" % (key, value)
        return text.strip()


def symbol(name):
    return sympy.Symbol(name)


def asynchronous_pins(element):
    """Active levels of the element's set and reset pins, as {pin: active level}."""
    pins = {}
    for reference in (element.set_reference, element.reset_reference):
        if reference is None:
            continue
        if reference.pin in pins:
            raise StateError("%s drives both set and reset of %s" % (reference.pin, element.output))
        pins[reference.pin] = reference.active
    return pins


def inactive(element):
    """Expression that holds while the element's set and reset are inactive."""
    expr = sympy.true
    for reference in (element.set_reference, element.reset_reference):
        if reference is not None:
            expr = expr & ~reference.sympy()
    return expr


def forced_value(element, pin):
    """Value of the output while one asynchronous pin is active."""
    clear, preset = element.reset_reference, element.set_reference
    if clear is not None and clear.pin == pin:
        return 0
    if preset is not None and preset.pin == pin:
        return 1
    raise StateError("%s is neither set nor reset of %s" % (pin, element.output))


def next_state(element, stored):
    """Next-state function with the stored value substituted."""
    logic = element.next_state()
    return logic.subs(symbol(element.output), bool(stored))


def evaluate(expr, levels):
    value = expr.subs({symbol(pin): bool(level) for pin, level in levels.items()})
    if value not in (sympy.true, sympy.false):
        raise StateError("%s is not decided by %s" % (expr, levels))
    return int(bool(value))


def data_pins(cell, element):
    """Inputs other than the clock, in INORDER order."""
    return [pin for pin in cell.inputs if pin != element.clock_pin]


def storing_levels(cell, element, value):
    """First input levels that make the element capture `value` whatever it holds."""
    want = next_state(element, 0) & next_state(element, 1)
    if not value:
        want = ~next_state(element, 0) & ~next_state(element, 1)
    want = want & inactive(element)
    pins = data_pins(cell, element)
    found = assignments(want, pins)
    if not found:
        raise StateError("no input levels make %s capture %d" % (element.output, value))
    levels = {pin: 0 for pin in pins}
    levels.update(found[0])
    for pin, active in asynchronous_pins(element).items():
        levels[pin] = 1 - active
    return levels


def complete(levels, pins):
    """Fill unnamed pins with 0, keeping INORDER order."""
    return {pin: int(levels.get(pin, 0)) for pin in pins}


def data_states(cell, element, check, edge):
    """States of a setup or hold check: one per distinct captured and stored value.

    Every satisfying assignment of the written condition is a candidate, and the first of
    each (captured, stored) group is kept, so a condition such as D ^ SCD is timed for the
    flop capturing a 1 and for it capturing a 0. Only where no state changes the output (an
    enable falling) are the states kept whose correct outcome is that the output holds.
    """
    pin = check.pin
    new = 1 if edge == "rise" else 0
    captured_level = new if check.kind == "setup" else 1 - new
    order = data_pins(cell, element) + [element.output]
    pins = [p for p in data_pins(cell, element) if p != pin]
    states = []
    seen = set()
    for found in assignments(check.condition, order):
        for stored in (0, 1):
            if element.output in found and found[element.output] != stored:
                continue
            levels = complete({p: v for p, v in found.items() if p != element.output}, pins)
            levels[pin] = captured_level
            captured = evaluate(next_state(element, stored), levels)
            other = dict(levels, **{pin: 1 - captured_level})
            if evaluate(next_state(element, stored), other) == captured:
                continue
            key = (captured, stored)
            if key in seen:
                continue
            seen.add(key)
            del levels[pin]
            states.append(State(levels, stored, captured, holds=captured == stored))
    changing = [state for state in states if not state.holds]
    if changing:
        return changing
    if not states:
        raise StateError("%s %s of %s has no sensitising state" % (check.kind, edge, pin))
    return states


def recovery_states(cell, element, check):
    """States of a recovery or removal check: captured data opposite to the forced value."""
    forced = forced_value(element, check.pin)
    order = data_pins(cell, element) + [element.output]
    pins = [p for p in data_pins(cell, element) if p != check.pin]
    states = []
    seen = set()
    for found in assignments(check.condition, order):
        levels = complete(found, pins)
        levels[check.pin] = 1 - asynchronous_pins(element)[check.pin]
        captured = evaluate(next_state(element, forced), levels)
        if captured == forced or captured in seen:
            continue
        seen.add(captured)
        del levels[check.pin]
        states.append(State(levels, forced, captured))
    if not states:
        raise StateError("%s of %s has no state where the clock changes the output" % (check.kind, check.pin))
    return states


def clock_width_states(cell, element, check):
    """States of a clock pulse width: the flop capturing a 1 and capturing a 0."""
    pins = [p for p in data_pins(cell, element)]
    states = []
    for captured in (1, 0):
        want = (next_state(element, 1 - captured) if captured else ~next_state(element, 1 - captured))
        want = want & check.condition & inactive(element)
        found = assignments(want, pins)
        if not found:
            continue
        states.append(State(complete(found[0], pins), 1 - captured, captured))
    if not states:
        raise StateError("clock pulse width of %s has no state that changes the output" % check.pin)
    return states


def asynchronous_width_states(cell, element, check):
    """States of a set or reset pulse width: both clock levels, data agreeing with the old value."""
    forced = forced_value(element, check.pin)
    stored = 1 - forced
    pins = [p for p in cell.inputs if p != check.pin]
    states = []
    for clock_level in (0, 1):
        want = check.condition & sympy.Symbol(element.clock_pin) if clock_level else check.condition & ~sympy.Symbol(element.clock_pin)
        candidates = assignments(want & _data_agrees(element, stored), pins)
        if not candidates:
            candidates = assignments(want, pins)
        if not candidates:
            continue
        levels = complete(candidates[0], pins)
        states.append(State(levels, stored, None))
    if not states:
        raise StateError("pulse width of %s has no state" % check.pin)
    return states


def non_sequential_states(cell, element, check):
    """States of a release of set against reset: every level of the other inputs, with both
    asserted before the release; the pin released last must decide the stored value."""
    active = asynchronous_pins(element)
    if set(active) != {check.pin, check.related_pin}:
        raise StateError("%s against %s is not a set and reset pair of %s"
                         % (check.pin, check.related_pin, element.output))
    last = check.related_pin if check.kind == "non_seq_setup" else check.pin
    forced = forced_value(element, last)
    dominance = element.dominance()
    if dominance is None:
        raise StateError("%s has set and reset but no SET_RESET_ACTIVE" % element.output)
    asserted = dominance[0]
    others = [p for p in cell.inputs if p not in active]
    return [State(levels, asserted, forced, note={"last": last}) for levels in _all_levels(others)]


def _data_agrees(element, stored):
    logic = next_state(element, stored)
    return logic if stored else ~logic


def arc_states_clock(cell, element, output_edge):
    """Side states of a clock-to-output arc: every data assignment that moves the output."""
    captured = 1 if output_edge == "rise" else 0
    pins = data_pins(cell, element)
    want = next_state(element, 1 - captured)
    want = (want if captured else ~want) & inactive(element)
    states = [State(complete(found, pins), 1 - captured, captured) for found in assignments(want, pins)]
    if not states:
        raise StateError("no state moves %s %s from the clock" % (element.output, output_edge))
    return states


def arc_states_asynchronous(cell, element, pin):
    """Side states of a set or reset arc: every level of the other inputs."""
    forced = forced_value(element, pin)
    others = [p for p in cell.inputs if p != pin]
    want = sympy.true
    for other, active in asynchronous_pins(element).items():
        if other != pin:
            want = want & (~symbol(other) if active else symbol(other))
    found = [levels for levels in _all_levels(others) if evaluate(want, levels)]
    return [State(levels, 1 - forced, forced) for levels in found]


def _all_levels(pins):
    result = []
    for number in range(2 ** len(pins)):
        result.append({pin: (number >> (len(pins) - 1 - k)) & 1 for k, pin in enumerate(pins)})
    return result
