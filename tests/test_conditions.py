"""Constraint condition tests"""

import os
import re
from pathlib import Path

import pytest
import sympy

from aft_clock.conditions import Check, assignments, checks, condition_order, minimise, sdf_condition
from aft_clock.equations import parse_text, read_cell

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CELLS = ROOT / "cells"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_LIBERTY = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"

RELEASE = ["dfbbp_1", "dfrtp_4", "sdfxtp_1", "edfxtp_1", "dlxtp_1", "dlclkp_4"]

D, Q, DE, SCD, SCE = sympy.symbols("D Q DE SCD SCE")
RESET_B, SET_B = sympy.symbols("RESET_B SET_B")


def release(short):
    return read_cell(CELLS / f"sky130_fd_sc_hd__{short}.eqn")


def table(cell):
    return [(c.pin, c.related_pin, c.timing_type, c.edges, c.when) for c in checks(cell)]


def find(cell, pin, timing_type, related=None):
    found = [c for c in checks(cell) if c.pin == pin and c.timing_type == timing_type
             and (related is None or c.related_pin == related)]
    assert len(found) == 1, found
    return found[0]


def equivalent(left, right):
    return sympy.simplify_logic(sympy.Xor(left, right)) is sympy.false


# Expected checks of the release cells

EXPECTED = {
    "dfbbp_1": [
        ("CLK", "CLK", "min_pulse_width", ("high", "low"), "RESET_B&SET_B"),
        ("D", "CLK", "setup_rising", ("rise", "fall"), "RESET_B&SET_B"),
        ("D", "CLK", "hold_rising", ("rise", "fall"), "RESET_B&SET_B"),
        ("RESET_B", "CLK", "recovery_rising", ("rise",), "D&SET_B"),
        ("RESET_B", "CLK", "removal_rising", ("rise",), "D&SET_B"),
        ("RESET_B", "SET_B", "non_seq_setup_rising", ("rise",), None),
        ("RESET_B", "SET_B", "non_seq_hold_rising", ("rise",), None),
        ("RESET_B", "RESET_B", "min_pulse_width", ("low",), "SET_B"),
        ("SET_B", "CLK", "recovery_rising", ("rise",), "!D&RESET_B"),
        ("SET_B", "CLK", "removal_rising", ("rise",), "!D&RESET_B"),
        ("SET_B", "RESET_B", "non_seq_setup_rising", ("rise",), None),
        ("SET_B", "RESET_B", "non_seq_hold_rising", ("rise",), None),
        ("SET_B", "SET_B", "min_pulse_width", ("low",), "RESET_B"),
    ],
    "dfrtp_4": [
        ("CLK", "CLK", "min_pulse_width", ("high", "low"), "RESET_B"),
        ("D", "CLK", "setup_rising", ("rise", "fall"), "RESET_B"),
        ("D", "CLK", "hold_rising", ("rise", "fall"), "RESET_B"),
        ("RESET_B", "CLK", "recovery_rising", ("rise",), "D"),
        ("RESET_B", "CLK", "removal_rising", ("rise",), "D"),
        ("RESET_B", "RESET_B", "min_pulse_width", ("low",), None),
    ],
    "sdfxtp_1": [
        ("CLK", "CLK", "min_pulse_width", ("high", "low"), None),
        ("D", "CLK", "setup_rising", ("rise", "fall"), "!SCE"),
        ("D", "CLK", "hold_rising", ("rise", "fall"), "!SCE"),
        ("SCD", "CLK", "setup_rising", ("rise", "fall"), "SCE"),
        ("SCD", "CLK", "hold_rising", ("rise", "fall"), "SCE"),
        ("SCE", "CLK", "setup_rising", ("rise", "fall"), "!D&SCD|D&!SCD"),
        ("SCE", "CLK", "hold_rising", ("rise", "fall"), "!D&SCD|D&!SCD"),
    ],
    "edfxtp_1": [
        ("CLK", "CLK", "min_pulse_width", ("high", "low"), "DE"),
        ("D", "CLK", "setup_rising", ("rise", "fall"), "DE"),
        ("D", "CLK", "hold_rising", ("rise", "fall"), "DE"),
        ("DE", "CLK", "setup_rising", ("rise", "fall"), "!D&Q|D&!Q"),
        ("DE", "CLK", "hold_rising", ("rise", "fall"), "!D&Q|D&!Q"),
    ],
    "dlxtp_1": [
        ("D", "GATE", "setup_falling", ("rise", "fall"), None),
        ("D", "GATE", "hold_falling", ("rise", "fall"), None),
        ("GATE", "GATE", "min_pulse_width", ("high",), None),
    ],
    "dlclkp_4": [
        ("CLK", "CLK", "min_pulse_width", ("low",), None),
        ("GATE", "CLK", "setup_rising", ("rise", "fall"), None),
        ("GATE", "CLK", "hold_rising", ("rise", "fall"), None),
    ],
}


@pytest.mark.parametrize("short", RELEASE)
def test_release_checks(short):
    print(f"generating checks of {short}")
    assert table(release(short)) == EXPECTED[short]


def test_dfrtp_4_conditions():
    cell = release("dfrtp_4")
    for timing_type in ("setup_rising", "hold_rising"):
        assert find(cell, "D", timing_type).condition == RESET_B
    assert find(cell, "RESET_B", "recovery_rising").condition == D
    assert find(cell, "RESET_B", "removal_rising").condition == D
    assert find(cell, "CLK", "min_pulse_width").condition == RESET_B
    assert find(cell, "RESET_B", "min_pulse_width").condition is sympy.true


def test_sdfxtp_1_conditions():
    cell = release("sdfxtp_1")
    assert find(cell, "SCD", "setup_rising").condition == SCE
    assert find(cell, "D", "setup_rising").condition == ~SCE
    assert equivalent(find(cell, "SCE", "setup_rising").condition, D ^ SCD)
    assert equivalent(find(cell, "SCE", "hold_rising").condition, D ^ SCD)


def test_edfxtp_1_conditions():
    cell = release("edfxtp_1")
    assert find(cell, "D", "setup_rising").condition == DE
    assert equivalent(find(cell, "DE", "hold_rising").condition, D ^ Q)


def test_dfbbp_1_conditions():
    cell = release("dfbbp_1")
    assert find(cell, "D", "setup_rising").condition == RESET_B & SET_B
    assert find(cell, "RESET_B", "recovery_rising").condition == D & SET_B
    assert find(cell, "SET_B", "removal_rising").condition == ~D & RESET_B
    assert find(cell, "RESET_B", "min_pulse_width").condition == SET_B
    assert find(cell, "SET_B", "non_seq_setup_rising").condition is sympy.true


def test_conditions_are_boolean_differences():
    for short in RELEASE:
        cell = release(short)
        for check in checks(cell):
            if check.kind not in ("setup", "hold"):
                continue
            element = check.element
            next_state = element.next_state()
            high = next_state.xreplace({sympy.Symbol(check.pin): sympy.true})
            low = next_state.xreplace({sympy.Symbol(check.pin): sympy.false})
            inactive = ~element.set_function() & ~element.reset_function()
            assert equivalent(check.condition, inactive & (high ^ low)), (short, check.pin)


def test_written_forms_of_a_product():
    check = find(release("dfbbp_1"), "D", "setup_rising")
    assert check.when == "RESET_B&SET_B"
    assert check.sdf_cond == "RESET_B == 1'b1 && SET_B == 1'b1"
    assert check.wire == "cond_setup_D"
    assert check.verilog == "RESET_B & SET_B"
    assert find(release("dfbbp_1"), "D", "hold_rising").wire == "cond_hold_D"


def test_written_forms_of_a_sum():
    check = find(release("sdfxtp_1"), "SCE", "setup_rising")
    assert check.when == "!D&SCD|D&!SCD"
    assert check.sdf_cond == "(D == 1'b0 && SCD == 1'b1) || (D == 1'b1 && SCD == 1'b0)"
    assert check.wire == "cond_setup_SCE"
    assert check.verilog == "~D & SCD | D & ~SCD"


def test_written_forms_of_a_negated_literal():
    check = find(release("sdfxtp_1"), "D", "hold_rising")
    assert (check.when, check.sdf_cond, check.wire, check.verilog) == ("!SCE", "SCE == 1'b0", "cond_hold_D", "~SCE")


def test_written_forms_with_output_pin():
    check = find(release("edfxtp_1"), "DE", "setup_rising")
    assert check.when == "!D&Q|D&!Q"
    assert check.sdf_cond == "(D == 1'b0 && Q == 1'b1) || (D == 1'b1 && Q == 1'b0)"
    assert check.verilog == "~D & Q | D & ~Q"


def test_wire_names_by_kind():
    cell = release("dfrtp_4")
    wires = {(c.pin, c.timing_type): c.wire for c in checks(cell)}
    assert wires[("RESET_B", "recovery_rising")] == "cond_recovery_RESET_B"
    assert wires[("RESET_B", "removal_rising")] == "cond_removal_RESET_B"
    assert wires[("CLK", "min_pulse_width")] == "cond_mpw_CLK"


def test_unconditional_checks_write_nothing():
    check = find(release("dfrtp_4"), "RESET_B", "min_pulse_width")
    assert check.condition is sympy.true
    assert (check.when, check.sdf_cond, check.wire, check.verilog) == (None, None, None, None)
    assert isinstance(check, Check)


def test_dtb10_matches_paper_conditions():
    # The paper's Appendix checks CLRZ against CLK when D is 1 and PREZ when D is 0
    cell = read_cell(CASES / "dtb10.eqn")
    assert find(cell, "CLRZ", "recovery_rising").when == "D&PREZ"
    assert find(cell, "PREZ", "recovery_rising").when == "CLRZ&!D"
    assert find(cell, "D", "setup_rising").when == "CLRZ&PREZ"
    assert find(cell, "PREZ", "min_pulse_width").when == "CLRZ"
    assert find(cell, "CLRZ", "min_pulse_width").when == "PREZ"


# Comparison with the kit's timing groups

def kit_constraints(cell):
    text = KIT_LIBERTY.read_text()
    start = text.index(f'cell ("{cell}")')
    found = set()
    pin, timing, depth, timing_depth = None, None, 0, None
    for line in text[start:].splitlines():
        stripped = line.strip()
        match = re.match(r'pin \("(\w+)"\)', stripped)
        if match and depth == 1:
            pin = match.group(1)
        if stripped.startswith("timing ()"):
            timing, timing_depth = {"groups": set()}, depth
        elif timing is not None:
            attribute = re.match(r'(related_pin|timing_type) : "(\w+)";', stripped)
            if attribute:
                timing[attribute.group(1)] = attribute.group(2)
            group = re.match(r"(rise|fall)_constraint", stripped)
            if group:
                timing["groups"].add(group.group(1))
        depth += line.count("{") - line.count("}")
        if timing is not None and depth == timing_depth:
            kind = timing.get("timing_type", "")
            if re.match(r"(setup|hold|recovery|removal|non_seq|min_pulse_width)", kind):
                if kind == "min_pulse_width":
                    edges = tuple(edge for group, edge in (("rise", "high"), ("fall", "low")) if group in timing["groups"])
                else:
                    edges = tuple(edge for edge in ("rise", "fall") if edge in timing["groups"])
                found.add((pin, timing["related_pin"], kind, edges))
            timing = None
        if depth == 0:
            return found
    raise AssertionError(f"unterminated cell group {cell} in the kit Liberty")


@pytest.mark.parametrize("short", RELEASE)
def test_checks_match_kit_timing_groups(short):
    name = f"sky130_fd_sc_hd__{short}"
    print(f"comparing checks of {name} with the kit")
    ours = {(c.pin, c.related_pin, c.timing_type, c.edges) for c in checks(release(short))}
    kit = kit_constraints(name)
    assert kit, f"no constraint groups read for {name}"
    assert ours == kit, f"only ours: {sorted(ours - kit)}, only the kit: {sorted(kit - ours)}"


# Assignments and minimisation

def test_assignments_order():
    assert assignments(D ^ SCD, ["CLK", "D", "SCD", "SCE"]) == [{"D": 0, "SCD": 1}, {"D": 1, "SCD": 0}]
    assert assignments(D ^ SCD, ["SCD", "D"]) == [{"SCD": 0, "D": 1}, {"SCD": 1, "D": 0}]
    A, B = sympy.symbols("A B")
    assert assignments(A | B, ["A", "B"]) == [{"A": 0, "B": 1}, {"A": 1, "B": 0}, {"A": 1, "B": 1}]
    assert assignments(A | B, ["B", "A"]) == [{"B": 0, "A": 1}, {"B": 1, "A": 0}, {"B": 1, "A": 1}]
    assert assignments(A & ~B, ["A", "B"]) == [{"A": 1, "B": 0}]


def test_assignments_of_constants_and_cells():
    assert assignments(sympy.true, ["A"]) == [{}]
    assert assignments(sympy.false, ["A"]) == []
    cell = release("dfbbp_1")
    check = find(cell, "SET_B", "recovery_rising")
    assert assignments(check.condition, cell) == [{"D": 0, "RESET_B": 1}]
    assert assignments(find(cell, "D", "setup_rising").condition, condition_order(cell))[0] == {"RESET_B": 1, "SET_B": 1}


def test_assignments_reject_unknown_signal():
    with pytest.raises(ValueError, match="X"):
        assignments(sympy.Symbol("X") & D, ["D"])


def test_minimise_order():
    A, B = sympy.symbols("A B")
    assert minimise(B & A, ["A", "B"]).liberty() == "A&B"
    assert minimise(B & A, ["B", "A"]).liberty() == "B&A"
    assert minimise(B | A, ["A", "B"]).liberty() == "A|B"
    assert minimise(B | A, ["B", "A"]).liberty() == "B|A"
    assert minimise((A & B) | (A & ~B), ["A", "B"]).liberty() == "A"
    assert minimise(sympy.true, ["A"]) is None
    with pytest.raises(ValueError, match="never true"):
        minimise(A & ~A, ["A"])


def test_sdf_condition_of_single_literal():
    assert sdf_condition(minimise(~SCE, ["SCE"])) == "SCE == 1'b0"
    assert sdf_condition(minimise(SCE | D, ["D", "SCE"])) == "D == 1'b1 || SCE == 1'b1"


# Other element shapes

def test_falling_edge_flop_with_active_high_reset():
    cell = parse_text(
        "NAME = t;\nINORDER = CLK D R;\nOUTORDER = Q;\nEQUATION\n"
        "Q = FLIPFLOP(DATA = D, CLOCK = !CLK, RESET = R);\nENDEQUATION;\n", "t.eqn")
    assert table(cell) == [
        ("CLK", "CLK", "min_pulse_width", ("high", "low"), "!R"),
        ("D", "CLK", "setup_falling", ("rise", "fall"), "!R"),
        ("D", "CLK", "hold_falling", ("rise", "fall"), "!R"),
        ("R", "CLK", "recovery_falling", ("fall",), "D"),
        ("R", "CLK", "removal_falling", ("fall",), "D"),
        ("R", "R", "min_pulse_width", ("high",), None),
    ]


def test_latch_with_reset_checks_closing_edge():
    cell = parse_text(
        "NAME = t;\nINORDER = D GATE RESET_B;\nOUTORDER = Q;\nEQUATION\n"
        "Q = LATCH(DATA = D, ENABLE = GATE, RESET = !RESET_B);\nENDEQUATION;\n", "t.eqn")
    assert table(cell) == [
        ("D", "GATE", "setup_falling", ("rise", "fall"), "RESET_B"),
        ("D", "GATE", "hold_falling", ("rise", "fall"), "RESET_B"),
        ("GATE", "GATE", "min_pulse_width", ("high",), "RESET_B"),
        ("RESET_B", "GATE", "recovery_falling", ("rise",), "D"),
        ("RESET_B", "GATE", "removal_falling", ("rise",), "D"),
        ("RESET_B", "RESET_B", "min_pulse_width", ("low",), None),
    ]


def test_pin_that_cannot_change_the_state_gets_no_check():
    cell = parse_text(
        "NAME = t;\nINORDER = CLK D E;\nOUTORDER = Q;\nTEMP = M;\nEQUATION\n"
        "M = (D * E) + (D * !E);\nQ = FLIPFLOP(DATA = M, CLOCK = CLK);\nENDEQUATION;\n", "t.eqn")
    assert {c.pin for c in checks(cell)} == {"CLK", "D"}


def test_wire_names_split_by_reference_pin():
    cell = parse_text(
        "NAME = t;\nINORDER = C1 C2 D;\nOUTORDER = Q1 Q2;\nEQUATION\n"
        "Q1 = FLIPFLOP(DATA = D, CLOCK = C1);\nQ2 = FLIPFLOP(DATA = D, CLOCK = C2);\nENDEQUATION;\n", "t.eqn")
    # Both flops are unconditional, so only the table shape is checked here
    assert [(c.pin, c.related_pin, c.timing_type) for c in checks(cell) if c.pin == "D"] == [
        ("D", "C1", "setup_rising"), ("D", "C2", "setup_rising"),
        ("D", "C1", "hold_rising"), ("D", "C2", "hold_rising"),
    ]
    cell = parse_text(
        "NAME = t;\nINORDER = C1 C2 D R;\nOUTORDER = Q1 Q2;\nEQUATION\n"
        "Q1 = FLIPFLOP(DATA = D, CLOCK = C1, RESET = !R);\nQ2 = FLIPFLOP(DATA = D, CLOCK = C2, RESET = !R);\n"
        "ENDEQUATION;\n", "t.eqn")
    wires = {(c.related_pin, c.timing_type): c.wire for c in checks(cell) if c.pin == "D"}
    assert wires[("C1", "setup_rising")] == "cond_setup_D_C1"
    assert wires[("C2", "hold_rising")] == "cond_hold_D_C2"


def test_condition_on_internal_signal_fails():
    cell = parse_text(
        "NAME = t;\nINORDER = CLK D DE;\nOUTORDER = Q;\nTEMP = M S;\nEQUATION\n"
        "M = (D * DE) + (S * !DE);\nS = FLIPFLOP(DATA = M, CLOCK = CLK);\nQ = S;\nENDEQUATION;\n", "t.eqn")
    with pytest.raises(ValueError, match="uses S, which no pin shows"):
        checks(cell)


def test_clock_that_is_not_a_pin_fails():
    cell = parse_text(
        "NAME = t;\nINORDER = CLK EN D;\nOUTORDER = Q;\nTEMP = C;\nEQUATION\n"
        "C = CLK * EN;\nQ = FLIPFLOP(DATA = D, CLOCK = C);\nENDEQUATION;\n", "t.eqn")
    with pytest.raises(ValueError, match="not a single input pin"):
        checks(cell)


def test_inverted_temp_clock_resolves_to_pin():
    cell = parse_text(
        "NAME = t;\nINORDER = CLK D;\nOUTORDER = Q;\nTEMP = C;\nEQUATION\n"
        "C = !CLK;\nQ = FLIPFLOP(DATA = D, CLOCK = C);\nENDEQUATION;\n", "t.eqn")
    assert {c.timing_type for c in checks(cell) if c.pin == "D"} == {"setup_falling", "hold_falling"}


def test_clock_pulse_applies_where_a_pulse_can_change_the_stored_value(tmp_path):
    """With DE low the enable flop's mux feeds Q back, so a clock pulse changes nothing; a flop
    whose next state ignores the stored value needs its pulses everywhere."""
    cell = release("edfxtp_1")
    check = find(cell, "CLK", "min_pulse_width")
    print("edfxtp_1 clock pulse width when", check.when, "sdf_cond", check.sdf_cond)
    assert check.when == "DE" and check.sdf_cond == "DE == 1'b1" and check.wire == "cond_mpw_CLK"
    assert find(release("sdfxtp_1"), "CLK", "min_pulse_width").when is None

    # the stored value fed back in either sense: DE low keeps Q, DE high inverts it
    path = tmp_path / "toggle.eqn"
    path.write_text("NAME = nokit_toggle;\nINORDER = CLK T;\nOUTORDER = Q;\nTEMP = M;\nEQUATION\n"
                    "M = (T * !Q) + (!T * Q);\nQ = FLIPFLOP(DATA = M, CLOCK = CLK);\nENDEQUATION;\n")
    toggle = read_cell(path)
    assert find(toggle, "CLK", "min_pulse_width").when == "T"
