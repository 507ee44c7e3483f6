"""Scan flop recognition tests"""

import copy
from pathlib import Path

import pytest

from aft_clock.equations import EquationError, parse_text, read_cell
from aft_clock.liberty import RecordError, ScanMux, check_record, scan_mux, scan_test_cell, sequential_groups

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CELLS = ROOT / "cells"


def flop(inputs, data, fields="", outputs="Q"):
    """One flip-flop fed through the TEMP M; fields go after its CLOCK."""
    text = ("NAME = nokit_scan;\nINORDER = CLK %s;\nOUTORDER = %s;\nTEMP = M;\nEQUATION\nM = %s;\n"
            "Q = FLIPFLOP(DATA = M, CLOCK = CLK%s);\nENDEQUATION;\n" % (inputs, outputs, data, fields))
    return parse_text(text, "nokit_scan.eqn")


def signal_pins(cell):
    """Signal pins in the form that cell_record gives them, with made-up capacitances."""
    groups = sequential_groups(cell)
    variables = {}
    for group in groups:
        variables[group["output"]] = group["variable1"]
        if group["complement"]:
            variables[group["complement"]] = group["variable2"]
    pins = [{"name": name, "direction": "input", "rise_capacitance": 0.0017, "fall_capacitance": 0.0016}
            for name in cell.inputs]
    pins += [{"name": name, "direction": "output", "function": variables[name]} for name in cell.outputs]
    return groups, pins


def roles(test_cell):
    return {pin["name"]: pin.get("signal_type") for pin in test_cell["pins"]}


# Recognition

@pytest.mark.parametrize("inputs, data, found", [
    ("D SCD SCE", "(D * !SCE) + (SCD * SCE)", ScanMux("D", "SCD", "SCE")),
    ("D SCD SCE", "(SCD * SCE) + (D * !SCE)", ScanMux("D", "SCD", "SCE")),
    ("A D SCD", "(D * !A) + (SCD * A)", ScanMux("D", "SCD", "A")),
    ("D SCD SCE", "(D * !SCE) + (SCD * SCE) + (D * SCD)", ScanMux("D", "SCD", "SCE")),
    # The select's other polarity reads as the same mux with its legs swapped
    ("D SCD SCE_B", "(D * SCE_B) + (SCD * !SCE_B)", ScanMux("SCD", "D", "SCE_B")),
], ids=["sky130_order", "legs_swapped", "select_sorts_first", "consensus_term", "select_low"])
def test_scan_mux_is_recognised(inputs, data, found):
    cell = flop(inputs, data)
    print("scan mux %s: %s" % (data, scan_mux(cell)))
    assert scan_mux(cell) == found


@pytest.mark.parametrize("inputs, data", [
    ("D DE", "(D * DE) + (Q * !DE)"),
    ("D", "D"),
    ("D SCE", "D * !SCE"),
    ("D SCE", "(D * !SCE) + (D * SCE)"),
    ("D SCD SCE", "(D * SCD) + (D * SCE) + (SCD * SCE)"),
    ("D SCD SCE", "D ^ SCD ^ SCE"),
    ("D SCD SCE", "(!D * !SCE) + (SCD * SCE)"),
    ("D SCD SCE X", "(D * !SCE) + (SCD * SCE * X)"),
], ids=["enable_flop", "plain", "two_inputs", "same_pin_legs", "majority", "xor", "inverted_leg", "four_inputs"])
def test_other_functions_are_no_scan_flop(inputs, data):
    cell = flop(inputs, data)
    print("no scan mux in %s" % data)
    assert scan_mux(cell) is None


def test_release_cells():
    found = {name: scan_mux(read_cell(CELLS / ("sky130_fd_sc_hd__%s.eqn" % name)))
             for name in ("sdfxtp_1", "edfxtp_1", "dfrtp_4", "dfbbp_1", "dlxtp_1", "dlclkp_4")}
    print("release cells: %s" % found)
    assert found == {"sdfxtp_1": ScanMux("D", "SCD", "SCE"), "edfxtp_1": None, "dfrtp_4": None,
                     "dfbbp_1": None, "dlxtp_1": None, "dlclkp_4": None}


def test_reset_pin_in_the_data_is_held_inactive():
    cell = flop("D RESET_B SCD SCE", "((D * !SCE) + (SCD * SCE)) * RESET_B", ", RESET = !RESET_B")
    assert scan_mux(cell) == ScanMux("D", "SCD", "SCE")


def test_set_pin_in_the_data_is_held_inactive():
    cell = flop("D SCD SCE SET", "(D * !SCE) + (SCD * SCE) + SET", ", SET = SET")
    assert scan_mux(cell) == ScanMux("D", "SCD", "SCE")


def test_scan_mux_in_front_of_a_latch_is_no_scan_flop():
    cell = parse_text("NAME = nokit_scan;\nINORDER = G D SCD SCE;\nOUTORDER = Q;\nTEMP = M;\nEQUATION\n"
                      "M = (D * !SCE) + (SCD * SCE);\nQ = LATCH(DATA = M, ENABLE = G);\nENDEQUATION;\n")
    assert scan_mux(cell) is None


def test_two_flip_flops_are_no_scan_flop():
    cell = parse_text("NAME = nokit_scan;\nINORDER = CLK D SCD SCE;\nOUTORDER = Q R;\nTEMP = M;\nEQUATION\n"
                      "M = (D * !SCE) + (SCD * SCE);\nQ = FLIPFLOP(DATA = M, CLOCK = CLK);\n"
                      "R = FLIPFLOP(DATA = Q, CLOCK = CLK);\nENDEQUATION;\n")
    assert scan_mux(cell) is None


# test_cell data

def test_test_cell_of_the_scan_flop():
    cell = read_cell(CELLS / "sky130_fd_sc_hd__sdfxtp_1.eqn")
    groups, pins = signal_pins(cell)
    test_cell = scan_test_cell(cell, groups, pins)
    print("sdfxtp_1 test_cell: %s" % test_cell)
    assert [group["kind"] for group in test_cell["sequential"]] == ["ff"]
    assert test_cell["sequential"][0]["attributes"] == [("clocked_on", "CLK"), ("next_state", "D")]
    assert roles(test_cell) == {"CLK": None, "D": None, "SCD": "test_scan_in", "SCE": "test_scan_enable",
                                "Q": "test_scan_out"}
    assert [pin["direction"] for pin in test_cell["pins"]] == ["input"] * 4 + ["output"]
    assert test_cell["pins"][-1]["function"] == "IQ"
    assert groups[0]["attributes"][1] == ("next_state", "(D&!SCE)|(SCD&SCE)")


def test_test_cell_keeps_the_clear_and_marks_the_complement():
    cell = flop("D RESET_B SCD SCE", "(D * !SCE) + (SCD * SCE)", ", RESET = !RESET_B, COMPLEMENT = Q_N",
                outputs="Q Q_N")
    groups, pins = signal_pins(cell)
    test_cell = scan_test_cell(cell, groups, pins)
    assert test_cell["sequential"][0]["attributes"] == [("clocked_on", "CLK"), ("next_state", "D"),
                                                        ("clear", "!RESET_B")]
    assert roles(test_cell) == {"CLK": None, "D": None, "RESET_B": None, "SCD": "test_scan_in",
                                "SCE": "test_scan_enable", "Q": "test_scan_out", "Q_N": "test_scan_out_inverted"}


def test_enable_flop_has_no_test_cell():
    cell = read_cell(CELLS / "sky130_fd_sc_hd__edfxtp_1.eqn")
    groups, pins = signal_pins(cell)
    assert scan_test_cell(cell, groups, pins) is None
    assert groups[0]["attributes"] == [("clocked_on", "CLK"), ("next_state", "(D&DE)|(IQ&!DE)")]


@pytest.mark.xfail(strict=True, reason="a 2:1 mux reads the same with its select inverted and its legs swapped, "
                                       "so the logic cannot tell an active-low scan enable")
def test_active_low_scan_enable_is_marked_inverted():
    cell = flop("D SCD SCE_B", "(D * SCE_B) + (SCD * !SCE_B)")
    groups, pins = signal_pins(cell)
    test_cell = scan_test_cell(cell, groups, pins)
    print("SCE_B test_cell roles: %s" % roles(test_cell))
    assert roles(test_cell)["SCE_B"] == "test_scan_enable_inverted"
    assert roles(test_cell)["SCD"] == "test_scan_in"


# Garbled test_cell data

def scan_record():
    cell = read_cell(CELLS / "sky130_fd_sc_hd__sdfxtp_1.eqn")
    groups, pins = signal_pins(cell)
    for pin in pins:
        pin.setdefault("max_capacitance", 0.1)
    return {"cell": cell.name, "pins": pins, "arcs": [], "checks": [], "sequential": groups,
            "test_cell": scan_test_cell(cell, groups, pins)}


def test_scan_record_passes_the_check():
    check_record(scan_record())


def drop_pin(test_cell):
    del test_cell["pins"][1]


def second_ff(test_cell):
    test_cell["sequential"].append(copy.deepcopy(test_cell["sequential"][0]))


def no_ff(test_cell):
    test_cell["sequential"] = []


def latch(test_cell):
    test_cell["sequential"][0]["kind"] = "latch"


def no_next_state(test_cell):
    test_cell["sequential"][0]["attributes"] = [("clocked_on", "CLK")]


def set_role(name, role):
    def change(test_cell):
        for pin in test_cell["pins"]:
            if pin["name"] == name:
                if role is None:
                    pin.pop("signal_type", None)
                else:
                    pin["signal_type"] = role
    return change


@pytest.mark.parametrize("garble, words", [
    (drop_pin, "are not the cell's pins"),
    (second_ff, "2 sequential groups"),
    (no_ff, "0 sequential groups"),
    (latch, "not one ff"),
    (no_next_state, "no next_state"),
    (set_role("SCD", "test_scan_bogus"), "unknown signal_type test_scan_bogus"),
    (set_role("D", "test_scan_in"), "2 test_scan_in pins"),
    (set_role("SCD", None), "0 test_scan_in pins"),
    (set_role("SCE", None), "0 test_scan_enable pins"),
    (set_role("Q", None), "no scan output"),
], ids=["missing_pin", "two_ff", "no_ff", "latch", "no_next_state", "unknown_role", "two_scan_inputs",
        "no_scan_input", "no_scan_enable", "no_scan_output"])
def test_garbled_test_cell_fails(garble, words):
    record = scan_record()
    garble(record["test_cell"])
    print("garbled test_cell: %s" % words)
    with pytest.raises(RecordError, match=words):
        check_record(record)


# Equation file errors

def test_scan_mux_with_an_undeclared_pin_fails():
    path = CASES / "scan_undeclared.eqn"
    print("reading %s, whose mux reads SCX" % path)
    with pytest.raises(EquationError) as info:
        read_cell(path)
    assert str(info.value) == f"{path}:7:19: undeclared signal SCX"
    assert (info.value.filename, info.value.line, info.value.column) == (str(path), 7, 19)
