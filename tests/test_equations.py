"""Equation reader tests"""

import os
import re
from pathlib import Path

import pytest
import sympy

from aft_clock.equations import Binary, EquationError, Not, Signal, parse_text, read_cell
from aft_clock.equations.model import ElementError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIXTURES = ROOT / "tests" / "fixtures"
CELLS = ROOT / "cells"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
POWER = {"VPWR", "VGND", "VPB", "VNB"}

RELEASE = ["dfbbp_1", "dfrtp_4", "sdfxtp_1", "edfxtp_1", "dlxtp_1", "dlclkp_4"]

A, B, C, D = sympy.symbols("A B C D")


def expression(text):
    cell = parse_text(f"NAME = t;\nINORDER = A B C D;\nOUTORDER = Y;\nEQUATION\nY = {text};\nENDEQUATION;\n", "t.eqn")
    return cell.equations["Y"]


def equivalent(left, right):
    return sympy.simplify_logic(sympy.Xor(left, right)) is sympy.false


def fails(text, where, words):
    with pytest.raises(EquationError) as info:
        parse_text(text, "t.eqn")
    message = str(info.value)
    assert message.startswith(f"t.eqn:{where}: "), message
    assert words in message, message
    return info.value


FLOP = "NAME = t;\nINORDER = CLK D S R;\nOUTORDER = Q QN;\nEQUATION\n{}\nENDEQUATION;\n"


# Precedence and associativity

@pytest.mark.parametrize(
    "text, tree, function",
    [
        ("A + B * C", Binary("or", Signal("A"), Binary("and", Signal("B"), Signal("C"))), A | (B & C)),
        ("A * B + C", Binary("or", Binary("and", Signal("A"), Signal("B")), Signal("C")), (A & B) | C),
        ("A ^ B * C", Binary("and", Binary("xor", Signal("A"), Signal("B")), Signal("C")), (A ^ B) & C),
        ("A * B ^ C", Binary("and", Signal("A"), Binary("xor", Signal("B"), Signal("C"))), A & (B ^ C)),
        ("!A ^ B", Binary("xor", Not(Signal("A")), Signal("B")), ~A ^ B),
        ("A ^ !B", Binary("xor", Signal("A"), Not(Signal("B"))), A ^ ~B),
        ("!(A ^ B)", Not(Binary("xor", Signal("A"), Signal("B"))), ~(A ^ B)),
        ("A == B ^ C", Binary("xor", Binary("xnor", Signal("A"), Signal("B")), Signal("C")), ~(A ^ B) ^ C),
        ("A ^ B == C", Binary("xnor", Binary("xor", Signal("A"), Signal("B")), Signal("C")), ~((A ^ B) ^ C)),
        ("A + B + C * D", Binary("or", Binary("or", Signal("A"), Signal("B")), Binary("and", Signal("C"), Signal("D"))),
         A | B | (C & D)),
        ("(A + B) * C", Binary("and", Binary("or", Signal("A"), Signal("B")), Signal("C")), (A | B) & C),
        ("A * (B + C)", Binary("and", Signal("A"), Binary("or", Signal("B"), Signal("C"))), A & (B | C)),
    ],
)
def test_precedence(text, tree, function):
    expr = expression(text)
    assert expr == tree
    assert equivalent(expr.sympy(), function)


def test_left_associative():
    assert expression("A + B + C") == Binary("or", Binary("or", Signal("A"), Signal("B")), Signal("C"))
    assert expression("A * B * C") == Binary("and", Binary("and", Signal("A"), Signal("B")), Signal("C"))
    assert expression("A ^ B != C") == Binary("xor", Binary("xor", Signal("A"), Signal("B")), Signal("C"))


def test_xor_and_xnor_operators():
    assert equivalent(expression("A != B").sympy(), A ^ B)
    assert equivalent(expression("A ^ B").sympy(), A ^ B)
    assert equivalent(expression("A == B").sympy(), ~(A ^ B))
    assert expression("A != B") == expression("A ^ B")


def test_alternative_and_or_symbols():
    assert expression("A & B | C") == expression("A * B + C")
    assert expression("A | B & C") == expression("A + B * C")


def test_double_negation_and_constants():
    assert equivalent(expression("!!A").sympy(), A)
    assert expression("A * 1").sympy() == A
    assert expression("A + 0").sympy() == A
    fails("NAME = t;\nINORDER = A;\nOUTORDER = Y;\nEQUATION\nY = A * 2;\nENDEQUATION;\n", "5:9", "constant 2")


@pytest.mark.parametrize(
    "text, liberty, verilog",
    [
        ("A + B * C", "A|B&C", "A | B & C"),
        ("(A + B) * C", "(A|B)&C", "(A | B) & C"),
        ("A ^ B * C", "A^B&C", "(A ^ B) & C"),
        ("A * B ^ C", "A&B^C", "A & (B ^ C)"),
        ("!(A * B)", "!(A&B)", "~(A & B)"),
        ("!A ^ B", "!A^B", "~A ^ B"),
        ("A == B", "!(A^B)", "A ~^ B"),
        ("A * (B * C)", "A&B&C", "A & B & C"),
        ("A ^ (B == C)", "A^!(B^C)", "A ^ (B ~^ C)"),
    ],
)
def test_written_forms(text, liberty, verilog):
    expr = expression(text)
    assert expr.liberty() == liberty
    assert expr.verilog() == verilog
    assert equivalent(expression(expr.equation()).sympy(), expr.sympy())


def test_comments_and_layout():
    cell = parse_text(
        "# title\nNAME = t; # the name\nINORDER = CLK D # split\n  E;\nOUTORDER = Q;\nEQUATION\n"
        "Q = FLIPFLOP(DATA = D, # data\n  CLOCK = CLK);  # clock\nENDEQUATION;  # end\n",
        "t.eqn",
    )
    assert cell.inputs == ["CLK", "D", "E"]
    assert cell.elements[0].line == 7


def test_keywords_as_signal_names():
    cell = parse_text(
        "NAME = t;\nINORDER = DATA CLOCK SET NAME;\nOUTORDER = Q;\nEQUATION\n"
        "Q = FLIPFLOP(DATA = DATA, CLOCK = CLOCK, SET = SET);\nENDEQUATION;\n",
        "t.eqn",
    )
    element = cell.elements[0]
    assert element.clock_pin == "CLOCK"
    assert element.set == Signal("SET")


def test_expression_positions():
    expr = expression("A + (B * C)")
    assert (expr.line, expr.column) == (5, 5)
    assert (expr.right.line, expr.right.column) == (5, 10)
    assert (expr.right.right.line, expr.right.right.column) == (5, 14)


# Constructs and fields

def test_flipflop_all_fields():
    cell = parse_text(FLOP.format(
        "Q = FLIPFLOP(DATA = !D, CLOCK = !CLK, SET = !S, RESET = R, SET_RESET_ACTIVE = 01, COMPLEMENT = QN);"), "t.eqn")
    element = cell.elements[0]
    assert element.kind == "flipflop"
    assert (element.output, element.complement) == ("Q", "QN")
    assert element.data == Not(Signal("D"))
    assert element.next_state() == ~sympy.Symbol("D")
    assert element.clock_pin == "CLK" and element.clock_inverted
    assert element.set == Not(Signal("S")) and element.reset == Signal("R")
    assert element.set_reset_active == "01"
    assert element.dominance() == (0, 1)
    assert element.line == 5
    assert cell.equations == {}


def test_flipflop_minimal_fields():
    cell = parse_text(FLOP.format("Q = FLIPFLOP(CLOCK = CLK, DATA = D);\nQN = !Q;"), "t.eqn")
    element = cell.elements[0]
    assert element.set is None and element.reset is None
    assert element.set_reset_active is None and element.complement is None
    assert not element.clock_inverted
    assert cell.function("QN") == ~sympy.Symbol("Q")


def test_latch_all_fields():
    cell = parse_text(FLOP.format(
        "Q = LATCH(DATA = D, ENABLE = !CLK, SET = !S, RESET = !R, SET_RESET_ACTIVE = 1, COMPLEMENT = QN);"), "t.eqn")
    element = cell.elements[0]
    assert element.kind == "latch"
    assert element.clock == Not(Signal("CLK"))
    assert element.clock_pin == "CLK" and element.clock_inverted
    assert element.set_reset_active == "1"
    assert element.dominance() == (1, 0)


@pytest.mark.parametrize("value, dominance", [("10", (1, 0)), ("01", (0, 1)), ("00", (0, 0)), ("11", (1, 1)),
                                              ("0", (0, 1)), ("1", (1, 0))])
def test_set_reset_active_values(value, dominance):
    cell = parse_text(FLOP.format(
        f"Q = FLIPFLOP(DATA = D, CLOCK = CLK, SET = !S, RESET = !R, SET_RESET_ACTIVE = {value}, COMPLEMENT = QN);"),
        "t.eqn")
    assert cell.elements[0].set_reset_active == value
    assert cell.elements[0].dominance() == dominance


@pytest.mark.parametrize("value, column", [("2", 33), ("100", 33), ("12", 33), ("001", 33), ("X", 33), ("!S", 33)])
def test_bad_set_reset_active(value, column):
    text = FLOP.format(
        "Q = FLIPFLOP(DATA = D, CLOCK = CLK, SET = !S, RESET = !R,\n"
        f"             SET_RESET_ACTIVE = {value}, COMPLEMENT = QN);")
    fails(text, f"6:{column}", "bad SET_RESET_ACTIVE value")


def test_enable_flop_feedback_is_not_a_loop():
    cell = read_cell(CELLS / "sky130_fd_sc_hd__edfxtp_1.eqn")
    Q, DE, D_ = sympy.symbols("Q DE D")
    assert equivalent(cell.elements[0].next_state(), (D_ & DE) | (Q & ~DE))


def test_feedback_through_latch_is_not_a_loop():
    cell = parse_text(
        "NAME = t;\nINORDER = G A;\nOUTORDER = Y;\nTEMP = L M;\nEQUATION\n"
        "L = LATCH(DATA = M, ENABLE = G);\nM = L * A;\nY = M;\nENDEQUATION;\n", "t.eqn")
    assert cell.function("Y") == sympy.Symbol("L") & sympy.Symbol("A")


def test_temp_clock_of_two_inputs_is_read_but_has_no_clock_pin():
    cell = parse_text(
        "NAME = t;\nINORDER = CLK EN D;\nOUTORDER = Q;\nTEMP = C;\nEQUATION\n"
        "C = CLK * EN;\nQ = FLIPFLOP(DATA = D, CLOCK = C);\nENDEQUATION;\n", "t.eqn")
    assert cell.elements[0].clock_signal == "C"
    assert cell.expand(cell.elements[0].clock) == sympy.Symbol("CLK") & sympy.Symbol("EN")
    with pytest.raises(ElementError, match="CLOCK of Q is C, which expands to CLK \\* EN"):
        cell.elements[0].clock_pin


def test_inouts_and_cell_fields():
    cell = parse_text(
        "NAME = t;\nINORDER = A B;\nIOORDER = P;\nOUTORDER = Y Z;\nTEMP = M;\nEQUATION\n"
        "M = A * P;\nY = M + B;\nZ = !Y;\nENDEQUATION;\n", "t.eqn")
    assert cell.inouts == ["P"]
    assert cell.pins == ["A", "B", "P", "Y", "Z"]
    assert cell.temps == ["M"]
    assert sorted(cell.equations) == ["M", "Y", "Z"]
    assert cell.path == "t.eqn"
    P = sympy.Symbol("P")
    assert equivalent(cell.function("Z"), ~((A & P) | B))
    assert equivalent(cell.expand("Y"), (A & P) | B)


# Errors

def test_syntax_error_missing_semicolon():
    fails("NAME = t;\nINORDER = A B;\nOUTORDER = Y;\nEQUATION\nY = A * B\nENDEQUATION;\n", "6:1",
          "syntax error: unexpected 'ENDEQUATION'")


def test_syntax_error_bad_character():
    fails("NAME = t;\nINORDER = A B;\nOUTORDER = Y;\nEQUATION\nY = A $ B;\nENDEQUATION;\n", "5:7",
          "unexpected character '$'")


def test_syntax_error_missing_operator():
    fails("NAME = t;\nINORDER = A B;\nOUTORDER = Y;\nEQUATION\nY = A B;\nENDEQUATION;\n", "5:7", "unexpected 'B'")


def test_syntax_error_end_of_file():
    fails("NAME = t;\nINORDER = A B;\nOUTORDER = Y;\nEQUATION\nY = A;\n", "6:1", "unexpected end of file")
    fails("", "1:1", "unexpected end of file")


def test_syntax_error_after_block():
    fails("NAME = t;\nINORDER = A;\nOUTORDER = Y;\nEQUATION\nY = A;\nENDEQUATION;\nNAME = u;\n", "7:1",
          "unexpected 'NAME'")


def test_undeclared_signal_in_expression():
    fails("NAME = t;\nINORDER = A B;\nOUTORDER = Y;\nEQUATION\nY = A * Z;\nENDEQUATION;\n", "5:9",
          "undeclared signal Z")


def test_undeclared_signal_in_field():
    fails(FLOP.format("Q = FLIPFLOP(DATA = D, CLOCK = CK);\nQN = !Q;"), "5:32", "undeclared signal CK")


def test_undeclared_target():
    fails("NAME = t;\nINORDER = A;\nOUTORDER = Y;\nEQUATION\nY = A;\nW = A;\nENDEQUATION;\n", "6:1",
          "undeclared signal W")


def test_signal_driven_twice():
    fails("NAME = t;\nINORDER = A B;\nOUTORDER = Y;\nEQUATION\nY = A;\nY = B;\nENDEQUATION;\n", "6:1",
          "signal Y driven twice (first driven at line 5)")


def test_complement_driven_twice():
    fails(FLOP.format("Q = FLIPFLOP(DATA = D, CLOCK = CLK, COMPLEMENT = QN);\nQN = D;"), "6:1",
          "signal QN driven twice")


def test_input_driven():
    fails("NAME = t;\nINORDER = A B;\nOUTORDER = Y;\nEQUATION\nA = B;\nY = A;\nENDEQUATION;\n", "5:1",
          "input A cannot be driven")


def test_signal_declared_twice():
    fails("NAME = t;\nINORDER = A B A;\nOUTORDER = Y;\nEQUATION\nY = A;\nENDEQUATION;\n", "2:15",
          "signal A declared twice")
    fails("NAME = t;\nINORDER = A B;\nOUTORDER = Y B;\nEQUATION\nY = A;\nENDEQUATION;\n", "3:14",
          "signal B declared twice (already in INORDER)")


def test_declaration_given_twice():
    fails("NAME = t;\nNAME = u;\nINORDER = A;\nOUTORDER = Y;\nEQUATION\nY = A;\nENDEQUATION;\n", "2:1",
          "NAME given twice")
    fails("NAME = t;\nINORDER = A;\nINORDER = B;\nOUTORDER = Y;\nEQUATION\nY = A;\nENDEQUATION;\n", "3:1",
          "INORDER given twice")


def test_missing_name():
    fails("INORDER = A;\nOUTORDER = Y;\nEQUATION\nY = A;\nENDEQUATION;\n", "1:1", "missing NAME")


def test_output_never_driven():
    fails("NAME = t;\nINORDER = A;\nOUTORDER = Y Z;\nEQUATION\nY = A;\nENDEQUATION;\n", "6:1",
          "output Z is never driven")


def test_combinational_loop():
    fails("NAME = t;\nINORDER = A B;\nOUTORDER = Y;\nTEMP = M N;\nEQUATION\n"
          "M = N * A;\nN = M + B;\nY = N;\nENDEQUATION;\n", "7:5", "combinational loop: M -> N -> M")


def test_combinational_self_loop():
    fails("NAME = t;\nINORDER = A;\nOUTORDER = Y;\nTEMP = M;\nEQUATION\nM = A * M;\nY = M;\nENDEQUATION;\n",
          "6:9", "combinational loop: M -> M")


def test_combinational_loop_through_output():
    fails("NAME = t;\nINORDER = A;\nOUTORDER = Y;\nTEMP = M;\nEQUATION\nY = M;\nM = !Y + A;\nENDEQUATION;\n",
          "7:6", "combinational loop: Y -> M -> Y")


def test_clock_temp_depends_on_own_output():
    text = ("NAME = t;\nINORDER = CLK D;\nOUTORDER = Q;\nTEMP = C;\nEQUATION\n"
            "C = CLK * Q;\nQ = FLIPFLOP(DATA = D, CLOCK = C);\nENDEQUATION;\n")
    fails(text, "7:32", "CLOCK of Q comes from C, which depends on its own output Q")
    fails(text.replace("CLOCK = C", "CLOCK = !C"), "7:33", "depends on its own output Q")


def test_clock_temp_depends_on_own_complement_through_temps():
    fails("NAME = t;\nINORDER = CLK D;\nOUTORDER = Q QN;\nTEMP = C N;\nEQUATION\n"
          "N = !QN;\nC = CLK * N;\nQ = FLIPFLOP(DATA = D, CLOCK = C, COMPLEMENT = QN);\nENDEQUATION;\n",
          "8:32", "depends on its own output QN")


def test_latch_enable_depends_on_own_output():
    fails("NAME = t;\nINORDER = G D;\nOUTORDER = Q;\nTEMP = E;\nEQUATION\n"
          "E = G * !Q;\nQ = LATCH(DATA = D, ENABLE = E);\nENDEQUATION;\n", "7:30",
          "ENABLE of Q comes from E")


def test_clock_is_own_output():
    fails(FLOP.format("Q = FLIPFLOP(DATA = D, CLOCK = Q);\nQN = !Q;"), "5:32", "CLOCK of Q is its own output Q")


def test_unknown_construct():
    fails("NAME = t;\nINORDER = A B;\nOUTORDER = Y;\nEQUATION\nY = MUX(DATA = A, CLOCK = B);\nENDEQUATION;\n",
          "5:5", "unknown construct MUX")


def test_unknown_field():
    fails(FLOP.format("Q = FLIPFLOP(DATA = D, ENABLE = CLK);\nQN = !Q;"), "5:24", "unknown field ENABLE in FLIPFLOP")
    fails(FLOP.format("Q = LATCH(DATA = D, CLOCK = CLK);\nQN = !Q;"), "5:21", "unknown field CLOCK in LATCH")
    fails(FLOP.format("Q = FLIPFLOP(DATA = D, CLOCK = CLK, PRESET = S);\nQN = !Q;"), "5:37", "unknown field PRESET")


def test_repeated_field():
    fails(FLOP.format("Q = FLIPFLOP(DATA = D, CLOCK = CLK, DATA = D);\nQN = !Q;"), "5:37", "field DATA given twice")


def test_missing_required_field():
    fails(FLOP.format("Q = FLIPFLOP(DATA = D);\nQN = !Q;"), "5:5", "FLIPFLOP needs a CLOCK field")
    fails(FLOP.format("Q = FLIPFLOP(CLOCK = CLK);\nQN = !Q;"), "5:5", "FLIPFLOP needs a DATA field")
    fails(FLOP.format("Q = LATCH(DATA = D);\nQN = !Q;"), "5:5", "LATCH needs a ENABLE field")


def test_field_value_kinds():
    fails(FLOP.format("Q = FLIPFLOP(DATA = 1, CLOCK = CLK);\nQN = !Q;"), "5:21", "field DATA takes a signal name")
    fails(FLOP.format("Q = FLIPFLOP(DATA = D, CLOCK = CLK, COMPLEMENT = !QN);"), "5:50",
          "field COMPLEMENT takes a plain signal name")
    fails(FLOP.format("Q = FLIPFLOP(DATA = D * S, CLOCK = CLK);\nQN = !Q;"), "5:23", "syntax error")


@pytest.mark.parametrize("field, where, words", [
    ("ENABLE = & CLK", "5:30", "syntax error: unexpected '&'"),
    ("ENABLE = ", "5:30", "syntax error: unexpected ')'"),
    ("ENABLE CLK", "5:28", "syntax error: unexpected 'CLK', expected '='"),
    ("ENABLE = CLK CLK", "5:34", "syntax error: unexpected 'CLK'"),
    ("ENABLE = CLK * D", "5:34", "syntax error: unexpected '*'"),
    ("ENABLE = !!CLK", "5:31", "syntax error: unexpected '!'"),
    ("ENABLE = 1", "5:30", "field ENABLE takes a signal name, not 1"),
    ("ENABLE = CK", "5:30", "undeclared signal CK"),
    ("ENABEL = CLK", "5:21", "unknown field ENABEL in LATCH"),
    ("ENABLE = CLK, ENABLE = D", "5:35", "field ENABLE given twice"),
], ids=["operator", "empty", "no_equals", "two_names", "expression", "double_negation", "number", "undeclared",
        "misspelt", "twice"])
def test_garbled_latch_enable(field, where, words):
    print("latch with ENABLE field %r" % field)
    fails(FLOP.format(f"Q = LATCH(DATA = D, {field});\nQN = !Q;"), where, words)


@pytest.mark.parametrize("name, where, words", [
    ("latch_garbled_enable.eqn", "6:30", "syntax error: unexpected '&'"),
    ("latch_misspelt_enable.eqn", "6:21", "unknown field ENABEL in LATCH"),
])
def test_garbled_latch_enable_file_fails(name, where, words):
    path = CASES / name
    print("reading %s" % path)
    with pytest.raises(EquationError) as info:
        read_cell(path)
    message = str(info.value)
    assert message.startswith(f"{path}:{where}: "), message
    assert words in message, message
    assert (info.value.filename, f"{info.value.line}:{info.value.column}") == (str(path), where)


def test_clock_gate_output_with_an_undeclared_signal_fails():
    path = CASES / "clock_gate_undeclared.eqn"
    print("reading %s, whose GCLK reads LL" % path)
    with pytest.raises(EquationError) as info:
        read_cell(path)
    assert str(info.value) == f"{path}:8:14: undeclared signal LL"
    assert (info.value.filename, info.value.line, info.value.column) == (str(path), 8, 14)


def test_missing_file(tmp_path):
    path = tmp_path / "missing.eqn"
    with pytest.raises(EquationError) as info:
        read_cell(path)
    assert str(info.value).startswith(f"{path}:1:1: ")
    assert "No such file" in str(info.value)


def test_garbled_scan_fails():
    path = FIXTURES / "garbled_dtb10.eqn"
    with pytest.raises(EquationError) as info:
        read_cell(path)
    assert str(info.value).startswith(f"{path}:5:1: syntax error: unexpected 'CLRZ'")


def test_binary_file_fails(tmp_path):
    path = tmp_path / "binary.eqn"
    path.write_bytes(b"NAME = x;\n\xff\xfe\x00\x01\n")
    with pytest.raises(EquationError) as info:
        read_cell(path)
    assert str(info.value).startswith(f"{path}:2:1: not a text file")


# DTB10 and the release cells

def test_dtb10():
    cell = read_cell(CASES / "dtb10.eqn")
    assert cell.name == "DTB10"
    assert cell.inputs == ["CLK", "CLRZ", "D", "PREZ"]
    assert cell.outputs == ["Q", "QZ"]
    (element,) = cell.elements
    assert element.kind == "flipflop"
    assert (element.output, element.complement) == ("Q", "QZ")
    assert element.set == Not(Signal("PREZ"))
    assert element.reset == Not(Signal("CLRZ"))
    assert element.set_reset_active == "0"
    assert element.dominance() == (0, 1)
    assert element.next_state() == sympy.Symbol("D")


def kit_ports(cell):
    text = (KIT / "spice" / "sky130_fd_sc_hd.spice").read_text()
    match = re.search(rf"^\.subckt {cell} (.*)$", text, re.MULTILINE | re.IGNORECASE)
    assert match, f"no .subckt line for {cell} in the kit netlist"
    return [port for port in match.group(1).split() if port not in POWER]


def kit_cell_block(cell):
    text = (KIT / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib").read_text()
    start = text.index(f'cell ("{cell}")')
    depth = 0
    for index in range(text.index("{", start), len(text)):
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        if depth == 0:
            return text[start:index + 1]
    raise AssertionError(f"unterminated cell group {cell} in the kit Liberty")


def kit_function(text, ports):
    """Liberty function text as a sympy expression, with IQ read as Q."""
    inputs = " ".join(sorted(set(re.findall(r"[A-Za-z_]\w*", text)) | set(ports)))
    cell = parse_text(f"NAME = k;\nINORDER = {inputs};\nOUTORDER = Y_;\nEQUATION\nY_ = {text};\nENDEQUATION;\n",
                      "kit")
    return cell.function("Y_").xreplace({sympy.Symbol("IQ"): sympy.Symbol("Q")})


@pytest.mark.parametrize("short", RELEASE)
def test_release_cell_ports_match_kit(short):
    name = f"sky130_fd_sc_hd__{short}"
    print(f"checking ports of {name}")
    cell = read_cell(CELLS / f"{name}.eqn")
    assert cell.name == name
    ports = kit_ports(name)
    assert sorted(cell.pins) == sorted(ports)
    assert cell.inputs == [port for port in ports if port in cell.inputs]


@pytest.mark.parametrize("short", ["dfbbp_1", "dfrtp_4", "sdfxtp_1", "edfxtp_1"])
def test_release_flop_functions_match_kit(short):
    name = f"sky130_fd_sc_hd__{short}"
    print(f"checking ff group of {name}")
    cell = read_cell(CELLS / f"{name}.eqn")
    block = kit_cell_block(name)
    (element,) = cell.elements
    assert element.kind == "flipflop"

    group = re.search(r'\bff \("IQ","IQ_N"\) \{(.*?)\}', block, re.DOTALL).group(1)
    fields = dict(re.findall(r'(\w+) : "([^"]*)";', group))
    assert fields["clocked_on"] == element.clock_pin and not element.clock_inverted
    assert equivalent(element.next_state(), kit_function(fields["next_state"], cell.pins))
    for key, function in (("clear", element.reset_function()), ("preset", element.set_function())):
        if key in fields:
            assert equivalent(function, kit_function(fields[key], cell.pins))
        else:
            assert function is sympy.false
    if "clear_preset_var1" in fields:
        levels = {"H": 1, "L": 0}
        assert element.dominance() == (levels[fields["clear_preset_var1"]], levels[fields["clear_preset_var2"]])


def test_release_latch_matches_kit():
    name = "sky130_fd_sc_hd__dlxtp_1"
    cell = read_cell(CELLS / f"{name}.eqn")
    group = re.search(r'\blatch \("IQ","IQ_N"\) \{(.*?)\}', kit_cell_block(name), re.DOTALL).group(1)
    fields = dict(re.findall(r'(\w+) : "([^"]*)";', group))
    (element,) = cell.elements
    assert element.kind == "latch"
    assert fields["enable"] == element.clock_pin and not element.clock_inverted
    assert equivalent(element.next_state(), kit_function(fields["data_in"], cell.pins))


def test_release_clock_gate():
    cell = read_cell(CELLS / "sky130_fd_sc_hd__dlclkp_4.eqn")
    (element,) = cell.elements
    assert element.kind == "latch"
    assert element.output == "L" and "L" in cell.temps
    assert element.clock == Not(Signal("CLK"))
    assert element.clock_pin == "CLK" and element.clock_inverted
    assert element.next_state() == sympy.Symbol("GATE")
    assert cell.function("GCLK") == sympy.Symbol("CLK") & sympy.Symbol("L")
    with pytest.raises(ValueError):
        cell.function("L")
