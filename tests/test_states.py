"""Bench state tests"""

from pathlib import Path

import pytest
import sympy

from aft_clock.benches.states import (
    StateError,
    arc_states_asynchronous,
    asynchronous_width_states,
    clock_width_states,
    data_states,
    evaluate,
    next_state,
    recovery_states,
    storing_levels,
)
from aft_clock.conditions import checks
from aft_clock.equations import read_cell

CELLS = Path(__file__).resolve().parents[1] / "cells"


def release(short):
    cell = read_cell(CELLS / f"sky130_fd_sc_hd__{short}.eqn")
    assert len(cell.elements) == 1
    return cell, cell.elements[0]


def find(cell, kind, pin):
    found = [check for check in checks(cell) if check.kind == kind and check.pin == pin]
    assert len(found) == 1, found
    return found[0]


def summary(states):
    return [(state.levels, state.stored, state.captured) for state in states]


# dfrtp_4 data checks

def test_dfrtp_setup_rise():
    cell, element = release("dfrtp_4")
    states = data_states(cell, element, find(cell, "setup", "D"), "rise")
    assert summary(states) == [({"RESET_B": 1}, 0, 1)]
    assert states[0].label() == "RESET_B=1 stored 0 captures 1"


def test_dfrtp_setup_fall():
    cell, element = release("dfrtp_4")
    states = data_states(cell, element, find(cell, "setup", "D"), "fall")
    assert summary(states) == [({"RESET_B": 1}, 1, 0)]


def test_dfrtp_hold_rise():
    cell, element = release("dfrtp_4")
    states = data_states(cell, element, find(cell, "hold", "D"), "rise")
    assert summary(states) == [({"RESET_B": 1}, 1, 0)]


def test_dfrtp_hold_fall():
    cell, element = release("dfrtp_4")
    states = data_states(cell, element, find(cell, "hold", "D"), "fall")
    assert summary(states) == [({"RESET_B": 1}, 0, 1)]


# dfrtp_4 reset checks

@pytest.mark.parametrize("kind", ["recovery", "removal"])
def test_dfrtp_release_of_reset(kind):
    cell, element = release("dfrtp_4")
    check = find(cell, kind, "RESET_B")
    assert check.edges == ("rise",)
    states = recovery_states(cell, element, check)
    assert summary(states) == [({"D": 1}, 0, 1)]


def test_dfrtp_clock_pulse_width():
    cell, element = release("dfrtp_4")
    check = [c for c in checks(cell) if c.kind == "min_pulse_width" and c.pin == "CLK"][0]
    states = clock_width_states(cell, element, check)
    assert summary(states) == [({"D": 1, "RESET_B": 1}, 0, 1), ({"D": 0, "RESET_B": 1}, 1, 0)]


def test_dfrtp_reset_pulse_width():
    cell, element = release("dfrtp_4")
    check = find(cell, "min_pulse_width", "RESET_B")
    states = asynchronous_width_states(cell, element, check)
    assert summary(states) == [({"CLK": 0, "D": 1}, 1, None), ({"CLK": 1, "D": 1}, 1, None)]


def test_dfrtp_clear_arc():
    cell, element = release("dfrtp_4")
    states = arc_states_asynchronous(cell, element, "RESET_B")
    levels = [state.levels for state in states]
    assert levels == [{"CLK": 0, "D": 0}, {"CLK": 0, "D": 1}, {"CLK": 1, "D": 0}, {"CLK": 1, "D": 1}]
    assert {(state.stored, state.captured) for state in states} == {(1, 0)}


# dfbbp_1 set and reset

@pytest.mark.parametrize("pin, other, stored", [("SET_B", "RESET_B", 0), ("RESET_B", "SET_B", 1)])
def test_dfbbp_asynchronous_arc(pin, other, stored):
    cell, element = release("dfbbp_1")
    states = arc_states_asynchronous(cell, element, pin)
    print(f"{pin} arc states: {[state.label() for state in states]}")
    expected = [{"CLK": clock, "D": data, other: 1} for clock in (0, 1) for data in (0, 1)]
    assert sorted(sorted(state.levels.items()) for state in states) == sorted(sorted(levels.items()) for levels in expected)
    assert {(state.stored, state.captured) for state in states} == {(stored, 1 - stored)}


@pytest.mark.parametrize("pin, data", [("RESET_B", 1), ("SET_B", 0)])
def test_dfbbp_asynchronous_pulse_width(pin, data):
    cell, element = release("dfbbp_1")
    other = "SET_B" if pin == "RESET_B" else "RESET_B"
    states = asynchronous_width_states(cell, element, find(cell, "min_pulse_width", pin))
    assert summary(states) == [({"CLK": 0, "D": data, other: 1}, data, None),
                               ({"CLK": 1, "D": data, other: 1}, data, None)]


@pytest.mark.parametrize("pin, data, captured", [("RESET_B", 1, 1), ("SET_B", 0, 0)])
def test_dfbbp_recovery(pin, data, captured):
    cell, element = release("dfbbp_1")
    other = "SET_B" if pin == "RESET_B" else "RESET_B"
    states = recovery_states(cell, element, find(cell, "recovery", pin))
    assert summary(states) == [({"D": data, other: 1}, 1 - captured, captured)]


# sdfxtp_1 scan enable

@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_sdfxtp_scan_enable(kind, edge):
    cell, element = release("sdfxtp_1")
    check = find(cell, kind, "SCE")
    assert edge in check.edges
    states = data_states(cell, element, check, edge)
    print(f"{kind} {edge} of SCE: {[state.label() for state in states]}")
    assert len(states) == 2
    assert sorted(state.captured for state in states) == [0, 1]
    for state in states:
        assert set(state.levels) == {"D", "SCD"}
        assert state.levels["D"] != state.levels["SCD"]
        assert state.stored == 1 - state.captured


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_sdfxtp_scan_enable_captures_selected_input(edge):
    cell, element = release("sdfxtp_1")
    new = 1 if edge == "rise" else 0
    for state in data_states(cell, element, find(cell, "setup", "SCE"), edge):
        selected = state.levels["SCD"] if new else state.levels["D"]
        assert state.captured == selected


# edfxtp_1 data enable

@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_edfxtp_data_enable(kind, edge):
    cell, element = release("edfxtp_1")
    check = find(cell, kind, "DE")
    assert edge in check.edges
    states = data_states(cell, element, check, edge)
    print(f"{kind} {edge} of DE: {[state.label() for state in states]}")
    assert sorted(state.levels["D"] for state in states) == [0, 1]
    for state in states:
        assert state.stored == 1 - state.levels["D"]


def test_edfxtp_data_setup():
    cell, element = release("edfxtp_1")
    states = data_states(cell, element, find(cell, "setup", "D"), "rise")
    assert summary(states) == [({"DE": 1}, 0, 1)]


# Storing levels

@pytest.mark.parametrize("short", ["dfrtp_4", "sdfxtp_1", "edfxtp_1", "dfbbp_1"])
@pytest.mark.parametrize("value", [0, 1])
def test_storing_levels_capture_whatever_was_held(short, value):
    cell, element = release(short)
    levels = storing_levels(cell, element, value)
    print(f"{short} stores {value} with {levels}")
    assert element.clock_pin not in levels
    for held in (0, 1):
        assert evaluate(next_state(element, held), levels) == value


def test_storing_levels_release_asynchronous_pins():
    cell, element = release("dfbbp_1")
    for value in (0, 1):
        levels = storing_levels(cell, element, value)
        assert levels["RESET_B"] == 1 and levels["SET_B"] == 1


def test_data_states_never_true_condition_raises():
    cell, element = release("dfrtp_4")
    check = find(cell, "setup", "D")
    check.condition = sympy.false
    with pytest.raises(StateError, match="no sensitising state"):
        data_states(cell, element, check, "rise")
