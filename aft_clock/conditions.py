"""Constraint conditions"""

from __future__ import annotations

from dataclasses import dataclass, field

import sympy
from sympy.logic.boolalg import Boolean, simplify_logic

from .equations.model import Cell, Element, ElementError, Expr, Not, PinReference, Signal, chain

KINDS = ("setup", "hold", "recovery", "removal", "non_seq_setup", "non_seq_hold", "min_pulse_width")
_WIRE_KIND = {"min_pulse_width": "mpw"}


@dataclass
class Check:
    """One timing check of a sequential element."""

    kind: str
    pin: str
    related_pin: str
    timing_type: str
    element: Element = field(repr=False)
    edges: tuple[str, ...]
    condition: Boolean
    expr: Expr | None = field(default=None, repr=False)
    when: str | None = None
    sdf_cond: str | None = None
    wire: str | None = None
    verilog: str | None = None


def condition_order(cell: Cell) -> list[str]:
    """Signal order for conditions: inputs, inouts, outputs, then internal element outputs."""
    order = list(cell.inputs) + list(cell.inouts) + list(cell.outputs)
    for name in cell.element_outputs:
        if name not in order:
            order.append(name)
    return order


def _ordered_names(condition: Boolean, order) -> list[str]:
    names = [symbol.name for symbol in condition.free_symbols]
    missing = sorted(name for name in names if name not in order)
    if missing:
        raise ValueError(f"condition {condition} uses {', '.join(missing)}, which the order does not list")
    return [name for name in order if name in names]


def assignments(condition, order) -> list[dict[str, int]]:
    """Satisfying assignments of the condition's free symbols, counting up with the first pin most significant."""
    if isinstance(order, Cell):
        order = condition_order(order)
    if isinstance(condition, Expr):
        condition = condition.sympy()
    condition = sympy.sympify(condition)

    names = _ordered_names(condition, list(order))
    symbols = [sympy.Symbol(name) for name in names]
    result = []
    for index in range(2 ** len(names)):
        values = {name: (index >> (len(names) - 1 - position)) & 1 for position, name in enumerate(names)}
        value = condition.xreplace({symbol: sympy.true if values[symbol.name] else sympy.false for symbol in symbols})
        if value is sympy.true:
            result.append(values)
        elif value is not sympy.false:
            raise ValueError(f"condition {condition} does not reduce to a constant")
    return result


def minimise(condition, order) -> Expr | None:
    """Minimised sum of products as an expression tree, None when always true."""
    if isinstance(order, Cell):
        order = condition_order(order)
    order = list(order)
    condition = sympy.sympify(condition)

    # simplify_logic returns a lone product as given, even a contradiction, so test both ends first
    if not _satisfiable(condition):
        raise ValueError(f"condition {condition} is never true")
    if not _satisfiable(~condition):
        return None
    condition = simplify_logic(condition, form="dnf", force=True)
    _ordered_names(condition, order)

    products = condition.args if isinstance(condition, sympy.Or) else (condition,)
    rows = []
    for product in products:
        literals = product.args if isinstance(product, sympy.And) else (product,)
        row = {}
        for literal in literals:
            if isinstance(literal, sympy.Not):
                row[literal.args[0].name] = 0
            else:
                row[literal.name] = 1
        rows.append(row)

    # Sort products as their assignments count up: negated literal, then plain, then absent
    rows.sort(key=lambda row: tuple(row.get(name, 2) for name in order))
    terms = []
    for row in rows:
        literals = [Signal(name) if row[name] else Not(Signal(name)) for name in order if name in row]
        terms.append(chain("and", literals))
    return chain("or", terms)


def _products(expr: Expr) -> list[list[Expr]]:
    def flatten(node, op):
        if getattr(node, "op", None) == op:
            return flatten(node.left, op) + flatten(node.right, op)
        return [node]

    return [flatten(term, "and") for term in flatten(expr, "or")]


def sdf_condition(expr: Expr) -> str:
    """SDF COND text of a sum of products."""
    products = _products(expr)
    terms = []
    for literals in products:
        parts = []
        for literal in literals:
            if isinstance(literal, Not) and isinstance(literal.operand, Signal):
                parts.append(f"{literal.operand.name} == 1'b0")
            elif isinstance(literal, Signal):
                parts.append(f"{literal.name} == 1'b1")
            else:
                raise ValueError(f"{expr} is not a sum of products of literals")
        text = " && ".join(parts)
        terms.append(f"({text})" if len(parts) > 1 and len(products) > 1 else text)
    return " || ".join(terms)


def _cofactor(function: Boolean, name: str, value: bool) -> Boolean:
    return function.xreplace({sympy.Symbol(name): sympy.true if value else sympy.false})


def _difference(function: Boolean, name: str) -> Boolean:
    """Boolean difference of a function with respect to one signal."""
    return sympy.Xor(_cofactor(function, name, True), _cofactor(function, name, False))


def _satisfiable(function: Boolean) -> bool:
    return sympy.satisfiable(function) is not False


def _reference(element: Element) -> tuple[str, bool]:
    """Input pin and polarity of an element's clock or enable."""
    try:
        reference = element.clock_reference
    except ElementError as error:
        raise ElementError(f"{error}, so its checks cannot be generated") from error
    return reference.pin, reference.inverted


class _Asynchronous:
    """The pin of a set or reset field."""

    def __init__(self, element: Element, reference: PinReference, role: str):
        self.pin = reference.pin
        self.role = role
        self.other = element.reset_function() if role == "set" else element.set_function()
        self.forced = sympy.true if role == "set" else sympy.false
        self.active = bool(reference.active)
        self.released = not self.active
        self.release_edge = "rise" if self.released else "fall"
        self.pulse = "high" if self.active else "low"


def _asynchronous_pins(cell: Cell, element: Element) -> list[_Asynchronous]:
    found = {}
    for role, reference in (("set", element.set_reference), ("reset", element.reset_reference)):
        if reference is None:
            continue
        if reference.pin in found:
            raise ValueError(f"{cell.name}: {reference.pin} drives both SET and RESET of {element.output}")
        found[reference.pin] = _Asynchronous(element, reference, role)
    pins = list(cell.inputs) + list(cell.inouts)
    return [found[pin] for pin in pins if pin in found]


def _element_checks(cell: Cell, element: Element) -> list[tuple]:
    clock, inverted = _reference(element)
    if element.kind == "flipflop":
        edge = "falling" if inverted else "rising"
        clock_pulses = ("high", "low")
    else:
        # A latch captures on its closing edge and needs only its transparent pulse
        edge = "rising" if inverted else "falling"
        clock_pulses = ("low",) if inverted else ("high",)

    inactive = ~element.set_function() & ~element.reset_function()
    next_state = element.next_state()
    asynchronous = _asynchronous_pins(cell, element)
    asynchronous_names = {item.pin for item in asynchronous}
    found = []

    # Data pins
    for pin in list(cell.inputs) + list(cell.inouts):
        if pin == clock or pin in asynchronous_names:
            continue
        if sympy.Symbol(pin) not in next_state.free_symbols:
            continue
        condition = inactive & _difference(next_state, pin)
        if not _satisfiable(condition):
            continue
        for kind in ("setup", "hold"):
            found.append((kind, pin, clock, f"{kind}_{edge}", ("rise", "fall"), condition))

    # Asynchronous pins against the clock, and their own pulses
    for item in asynchronous:
        release = ~item.other & sympy.Xor(next_state, item.forced)
        if _satisfiable(release):
            for kind in ("recovery", "removal"):
                found.append((kind, item.pin, clock, f"{kind}_{edge}", (item.release_edge,), release))
        pulse = ~item.other
        found.append(("min_pulse_width", item.pin, item.pin, "min_pulse_width", (item.pulse,), pulse))

    # Release of set against reset decides the stored value
    for item in asynchronous:
        for related in asynchronous:
            if related.role == item.role:
                continue
            related_edge = "rising" if related.release_edge == "rise" else "falling"
            for kind in ("non_seq_setup", "non_seq_hold"):
                found.append((kind, item.pin, related.pin, f"{kind}_{related_edge}", (item.release_edge,), sympy.true))

    # Clock pulses apply where a pulse can change the stored value, the stored value being the
    # sensitising choice: DE for an enable flop, whose mux otherwise feeds the stored value back
    changes = sympy.Xor(next_state, sympy.Symbol(element.output))
    sensitised = _cofactor(changes, element.output, False) | _cofactor(changes, element.output, True)
    found.append(("min_pulse_width", clock, clock, "min_pulse_width", clock_pulses, inactive & sensitised))
    return found


def _write(cell: Cell, check: Check, order: list[str]):
    check.expr = minimise(check.condition, order)
    if check.expr is None:
        check.condition = sympy.true
        return
    check.condition = check.expr.sympy()

    internal = sorted(name for name in check.expr.signals() if name not in cell.pins)
    if internal:
        raise ValueError(
            f"{cell.name}: {check.kind} condition of {check.pin} uses {', '.join(internal)}, which no pin shows"
        )
    check.when = check.expr.liberty()
    check.sdf_cond = sdf_condition(check.expr)
    check.verilog = check.expr.verilog()


def checks(cell: Cell) -> list[Check]:
    """Timing checks of every sequential element of a cell, with written conditions."""
    order = condition_order(cell)
    result = []
    for element in cell.elements:
        for kind, pin, related, timing_type, edges, condition in _element_checks(cell, element):
            check = Check(kind, pin, related, timing_type, element, edges, condition)
            _write(cell, check, order)
            result.append(check)

    rank = {name: index for index, name in enumerate(order)}
    result.sort(key=lambda check: (rank[check.pin], KINDS.index(check.kind), rank[check.related_pin]))

    # Name wires, adding the related pin where one name would serve two reference pins
    names: dict[str, set[str]] = {}
    for check in result:
        if check.verilog is not None:
            base = f"cond_{_WIRE_KIND.get(check.kind, check.kind)}_{check.pin}"
            names.setdefault(base, set()).add(check.related_pin)
    for check in result:
        if check.verilog is None:
            continue
        base = f"cond_{_WIRE_KIND.get(check.kind, check.kind)}_{check.pin}"
        check.wire = base if len(names[base]) == 1 else f"{base}_{check.related_pin}"
    return result
