"""Clock, set and reset through TEMP signals"""

import time
from pathlib import Path

import numpy as np
import pytest
import sympy

from aft_clock import spice
from aft_clock.benches import direct, states
from aft_clock.benches.flop import FlopTimeline
from aft_clock.characterize import Context
from aft_clock.conditions import checks
from aft_clock.equations import EquationError, Not, Signal, parse_text, read_cell
from aft_clock.equations.model import Element, ElementError, PinReference
from aft_clock.liberty import sequential_groups

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TEMP_CLOCK = CASES / "temp_clock.eqn"
PLAIN = CASES / "temp_clock_plain.eqn"
CELL = "sky130_fd_sc_hd__dfrtn_1"

RESET_B, SET_B = sympy.symbols("RESET_B SET_B")


def element_of(path):
    cell = read_cell(path)
    assert len(cell.elements) == 1
    return cell, cell.elements[0]


def temp_cell(equations, temps, field="CLOCK = C"):
    """One-flop cell with the given TEMP equations and clock, set or reset fields."""
    text = (f"NAME = t;\nINORDER = CLK_N D RESET_B;\nOUTORDER = Q;\nTEMP = {temps};\nEQUATION\n"
            f"{equations}\nQ = FLIPFLOP(DATA = D, {field});\nENDEQUATION;\n")
    cell = parse_text(text, "t.eqn")
    return cell, cell.elements[0]


def table(cell):
    return [(c.kind, c.pin, c.related_pin, c.timing_type, c.edges, c.when, c.sdf_cond, c.wire)
            for c in checks(cell)]


@pytest.fixture(scope="module")
def context():
    return Context(TEMP_CLOCK, "tt")


# Resolution of the element

def test_element_resolves_clock_and_reset():
    cell, element = element_of(TEMP_CLOCK)
    print(f"{cell.name}: clock {element.clock_reference}, reset {element.reset_reference}")
    assert element.clock == Signal("C") and element.reset == Signal("R")
    assert element.clock_pin == "CLK_N" and element.clock_inverted
    assert element.clock_reference == PinReference("CLK_N", True)
    assert element.reset_reference == PinReference("RESET_B", True)
    assert element.reset_reference.active == 0
    assert element.set_reference is None


def test_resolution_matches_file_without_temps():
    _, temp = element_of(TEMP_CLOCK)
    _, plain = element_of(PLAIN)
    assert plain.clock == Not(Signal("CLK_N"))
    assert temp.clock_reference == plain.clock_reference
    assert temp.reset_reference == plain.reset_reference


@pytest.mark.parametrize("equations, temps, field, pin, inverted", [
    ("C = !CLK_N;", "C", "CLOCK = C", "CLK_N", True),
    ("C = !CLK_N;", "C", "CLOCK = !C", "CLK_N", False),
    ("C = CLK_N;", "C", "CLOCK = !C", "CLK_N", True),
    ("B = !CLK_N;\nC = B;", "B C", "CLOCK = C", "CLK_N", True),
    ("C = (CLK_N * D) + (CLK_N * !D);", "C", "CLOCK = C", "CLK_N", False),
    ("C = CLK_N ^ 1;", "C", "CLOCK = C", "CLK_N", True),
])
def test_clock_through_temps(equations, temps, field, pin, inverted):
    cell, element = temp_cell(equations, temps, field)
    print(f"{field} with {equations!r} resolves to {element.clock_reference}")
    assert (element.clock_pin, element.clock_inverted) == (pin, inverted)


@pytest.mark.parametrize("equations, expanded", [
    ("C = CLK_N * D;", "CLK_N \\* D"),
    ("C = CLK_N ^ D;", "CLK_N \\^ D"),
    ("C = CLK_N + !CLK_N;", "CLK_N \\+ !CLK_N"),
    ("C = 1;", "1"),
    ("C = 0;", "0"),
])
def test_clock_that_is_not_one_pin_fails(equations, expanded):
    cell, element = temp_cell(equations, "C")
    message = f"t: CLOCK of Q is C, which expands to {expanded}, not a single input pin"
    for read in (lambda: element.clock_pin, lambda: element.clock_inverted):
        with pytest.raises(ElementError, match=message):
            read()


def test_clock_from_another_element_fails():
    cell, element = temp_cell("C = FLIPFLOP(DATA = D, CLOCK = CLK_N);", "C")
    assert cell.elements[0].clock_pin == "CLK_N"
    with pytest.raises(ElementError, match="CLOCK of Q is C, not a single input pin"):
        cell.elements[1].clock_pin


def test_latch_enable_through_temp():
    cell = parse_text("NAME = t;\nINORDER = D GATE_N;\nOUTORDER = Q;\nTEMP = E;\nEQUATION\n"
                      "E = !GATE_N;\nQ = LATCH(DATA = D, ENABLE = E);\nENDEQUATION;\n", "t.eqn")
    element = cell.elements[0]
    assert element.clock_field == "ENABLE"
    assert (element.clock_pin, element.clock_inverted) == ("GATE_N", True)
    assert sequential_groups(cell)[0]["attributes"] == [("enable", "!GATE_N"), ("data_in", "D")]
    with pytest.raises(ElementError, match="latch Q has no CLOCK field"):
        element.resolve("CLOCK")


def test_unknown_field_fails():
    _, element = element_of(TEMP_CLOCK)
    with pytest.raises(ElementError, match="DATA is not a clock, enable, set or reset field"):
        element.resolve("DATA")


def test_element_outside_a_cell_gives_its_own_signal_and_no_pin():
    element = Element("flipflop", "Q", Signal("D"), Not(Signal("C")))
    assert element.cell is None
    assert element.clock_signal == "C"
    with pytest.raises(ElementError, match="before its cell is known"):
        element.clock_pin


@pytest.mark.parametrize("equations, field, pin, active", [
    ("R = !RESET_B;", "CLOCK = !CLK_N, RESET = R", "RESET_B", 0),
    ("R = RESET_B;", "CLOCK = !CLK_N, RESET = R", "RESET_B", 1),
    ("R = RESET_B;", "CLOCK = !CLK_N, RESET = !R", "RESET_B", 0),
])
def test_reset_through_temp(equations, field, pin, active):
    cell, element = temp_cell(equations, "R", field)
    print(f"{field} with {equations!r}: reset {element.reset_reference}")
    assert element.reset_reference == PinReference(pin, active == 0)
    assert states.asynchronous_pins(element) == {pin: active}
    assert states.forced_value(element, pin) == 0
    released = sympy.Symbol(pin) if active == 0 else ~sympy.Symbol(pin)
    assert states.inactive(element) == released


def test_set_and_reset_through_temps():
    cell, element = element_of(CASES / "temp_set_reset.eqn")
    assert element.set_reference == PinReference("SET_B", True)
    assert element.reset_reference == PinReference("RESET_B", True)
    assert states.asynchronous_pins(element) == {"SET_B": 0, "RESET_B": 0}
    assert states.forced_value(element, "SET_B") == 1
    assert states.forced_value(element, "RESET_B") == 0
    assert states.inactive(element) == RESET_B & SET_B
    assert sequential_groups(cell)[0]["attributes"] == [
        ("clocked_on", "!CLK_N"), ("next_state", "D"), ("clear", "!RESET_B"), ("preset", "!SET_B"),
        ("clear_preset_var1", "H"), ("clear_preset_var2", "L")]


def test_forced_value_of_a_pin_that_is_neither_fails():
    _, element = element_of(TEMP_CLOCK)
    with pytest.raises(states.StateError, match="D is neither set nor reset of Q"):
        states.forced_value(element, "D")


def test_one_pin_for_set_and_reset_fails():
    cell, element = temp_cell("S = !RESET_B;\nR = !RESET_B;", "S R", "CLOCK = !CLK_N, SET = S, RESET = R")
    with pytest.raises(states.StateError, match="RESET_B drives both set and reset of Q"):
        states.asynchronous_pins(element)
    with pytest.raises(ValueError, match="RESET_B drives both SET and RESET of Q"):
        checks(cell)


# Checks and Liberty groups

def test_checks_match_file_without_temps():
    ours = table(read_cell(TEMP_CLOCK))
    print(f"{len(ours)} checks from {TEMP_CLOCK.name}")
    assert ours == table(read_cell(PLAIN))
    assert ours == [
        ("min_pulse_width", "CLK_N", "CLK_N", "min_pulse_width", ("high", "low"), "RESET_B",
         "RESET_B == 1'b1", "cond_mpw_CLK_N"),
        ("setup", "D", "CLK_N", "setup_falling", ("rise", "fall"), "RESET_B", "RESET_B == 1'b1", "cond_setup_D"),
        ("hold", "D", "CLK_N", "hold_falling", ("rise", "fall"), "RESET_B", "RESET_B == 1'b1", "cond_hold_D"),
        ("recovery", "RESET_B", "CLK_N", "recovery_falling", ("rise",), "D", "D == 1'b1", "cond_recovery_RESET_B"),
        ("removal", "RESET_B", "CLK_N", "removal_falling", ("rise",), "D", "D == 1'b1", "cond_removal_RESET_B"),
        ("min_pulse_width", "RESET_B", "RESET_B", "min_pulse_width", ("low",), None, None, None),
    ]


def test_sequential_groups_write_resolved_pins():
    groups = sequential_groups(read_cell(TEMP_CLOCK))
    print(f"ff group: {groups[0]['attributes']}")
    assert groups == sequential_groups(read_cell(PLAIN))
    assert groups == [{"kind": "ff", "variable1": "IQ", "variable2": "IQ_N",
                       "attributes": [("clocked_on", "!CLK_N"), ("next_state", "D"), ("clear", "!RESET_B")],
                       "output": "Q", "complement": None}]


# Bench timelines

def falling_edge_at(points, time, ramp, vdd):
    """True when the last two PWL points ramp from vdd to 0 centred on `time`."""
    (start, high), (end, low) = points[-2:]
    centred = start == pytest.approx(time - ramp / 2) and end == pytest.approx(time + ramp / 2)
    return (high, low) == (vdd, 0.0) and centred


def test_arcs_of_the_temp_clock(context):
    arcs = {arc.name(): arc for arc in context.arcs()}
    assert sorted(arcs) == ["CLK_N_Q_fall", "CLK_N_Q_rise", "RESET_B_Q_fall"]
    for name in ("CLK_N_Q_rise", "CLK_N_Q_fall"):
        assert (arcs[name].related_pin, arcs[name].timing_type, arcs[name].related_edge) == (
            "CLK_N", "falling_edge", "fall")
    assert [state.label() for state in arcs["CLK_N_Q_rise"].states] == ["D=1 RESET_B=1 stored 0 captures 1"]


def test_flop_timeline_stores_on_falling_clk_n(context):
    flop = FlopTimeline(context.bench, context.cell, context.element, context.fast)
    assert (flop.clock, flop.active) == ("CLK_N", 0)
    timeline = flop.new()
    flop.store(timeline, 1, context.loads("Q")[0])
    first = timeline.edges["CLK_N"][0]
    print(f"storing edges of CLK_N: {timeline.edges['CLK_N']}")
    assert timeline.initial["CLK_N"] == 1 and first.level == 0
    assert timeline.level("D", first.time) == 1 and timeline.level("RESET_B", first.time) == 1
    points = timeline.pwl("CLK_N")
    assert points[0] == (0.0, context.bench.vdd)
    assert falling_edge_at(points[:3], first.time, timeline.ramp(context.fast), context.bench.vdd)


@pytest.mark.parametrize("name", ["CLK_N_Q_rise", "CLK_N_Q_fall"])
def test_clock_arc_timeline_falls_at_the_measured_time(context, name):
    arc = context.arc(name)
    flop = FlopTimeline(context.bench, context.cell, context.element, context.fast)
    slew = context.transitions[2]
    timeline, start = direct.timeline_for(flop, arc, arc.states[0], slew, context.loads("Q")[2])
    points = timeline.pwl("CLK_N")
    print(f"{name}: CLK_N falls at {start:.4g} s, points {points}")
    assert falling_edge_at(points, start, timeline.ramp(slew), context.bench.vdd)
    assert timeline.level("CLK_N", start - timeline.ramp(slew)) == 1
    for pin, level in arc.states[0].levels.items():
        assert timeline.level(pin, start) == level


# One ngspice run of the clock arc

def test_sweep_of_the_clock_arc(context, tmp_path, monkeypatch):
    arc = context.arc("CLK_N_Q_rise")
    slew, load = context.transitions[2], context.loads("Q")[2]
    waves = []
    tran = spice.Session.tran

    def recording_tran(session, *args, **kwargs):
        wave = tran(session, *args, **kwargs)
        waves.append(wave)
        return wave

    monkeypatch.setattr(spice.Session, "tran", recording_tran)
    print(f"sweeping {arc.name()} of {CELL} at {slew:.4g} s and {load} pF")
    started = time.time()
    outcome = direct.sweep(context.bench, context.cell, context.element, arc, [slew], [load],
                           tmp_path / "direct", context.fast)
    results, usage = outcome[0], outcome[-1]
    print(f"ngspice took {time.time() - started:.1f} s: {results}, {usage}")

    assert len(results) == 1
    delay, transition = results[0]["delay"][0][0], results[0]["transition"][0][0]
    assert delay > 0 and transition > 0

    # Q must hold its stored 0 through the rising CLK_N edge and the move of D, then rise after CLK_N falls
    flop = FlopTimeline(context.bench, context.cell, context.element, context.fast)
    timeline, start = direct.timeline_for(flop, arc, arc.states[0], slew, load)
    rising = [edge for edge in timeline.edges["CLK_N"] if edge.level == 1]
    assert rising and rising[-1].time < start
    vdd = context.bench.vdd
    wave = waves[-1]
    times, q = wave["time"], wave[context.bench.node("Q")]
    before = (times > rising[-1].time + timeline.ramp(context.fast)) & (times < start - timeline.ramp(slew) / 2)
    assert before.any() and q[before].max() < 0.1 * vdd
    after = np.flatnonzero((q > 0.5 * vdd) & (times > start - timeline.ramp(slew) / 2))
    assert after.size and after[0] > 0
    k = after[0]
    crossing = times[k - 1] + (0.5 * vdd - q[k - 1]) * (times[k] - times[k - 1]) / (q[k] - q[k - 1])
    print(f"Q crosses half the supply {(crossing - start) * 1e12:.1f} ps after CLK_N falls")
    assert crossing > start
    assert crossing - start == pytest.approx(delay, abs=1e-12)
    assert q[-1] > 0.9 * vdd


# Errors

def test_clock_of_two_pins_fails_everywhere():
    cell, element = element_of(CASES / "temp_clock_two_pins.eqn")
    message = f"{CELL}: CLOCK of Q is C, which expands to CLK_N \\* D, not a single input pin"
    with pytest.raises(ElementError, match=message):
        element.clock_pin
    with pytest.raises(ElementError, match=message + ", so its checks cannot be generated"):
        checks(cell)
    with pytest.raises(ElementError, match=message):
        sequential_groups(cell)
    with pytest.raises(ElementError, match=message):
        Context(CASES / "temp_clock_two_pins.eqn", "tt")


def test_constant_reset_fails_everywhere():
    cell, element = element_of(CASES / "temp_reset_constant.eqn")
    assert element.clock_pin == "CLK_N" and element.clock_inverted
    message = f"{CELL}: RESET of Q is R, which expands to 0, not a single input pin"
    for name, call in (("reset_reference", lambda: element.reset_reference),
                       ("asynchronous_pins", lambda: states.asynchronous_pins(element)),
                       ("inactive", lambda: states.inactive(element)),
                       ("forced_value", lambda: states.forced_value(element, "RESET_B")),
                       ("sequential_groups", lambda: sequential_groups(cell)),
                       ("checks", lambda: checks(cell))):
        print(f"constant reset through {name}")
        with pytest.raises(ElementError, match=message):
            call()


def test_undriven_clock_temp_fails():
    with pytest.raises(EquationError, match="TEMP C is never driven"):
        read_cell(CASES / "temp_clock_undriven.eqn")


def test_missing_equation_file_fails():
    with pytest.raises(EquationError, match="cannot read equation file"):
        read_cell(CASES / "nokit_temp_clock.eqn")
