"""Cell model"""

from __future__ import annotations

from dataclasses import dataclass, field

import sympy
from sympy.logic.boolalg import Boolean, simplify_logic


class EquationError(Exception):
    """Error in an equation file, located by file, line and column."""

    def __init__(self, filename, line, column, reason):
        self.filename = str(filename)
        self.line = line
        self.column = column
        self.reason = reason
        super().__init__(f"{self.filename}:{line}:{column}: {reason}")


class ElementError(ValueError):
    """Clock, enable, set or reset of an element that is not one input pin."""


# Precedence of each dialect, tightest last
_LIBERTY = {
    "or": (1, "|"),
    "and": (2, "&"),
    "xor": (3, "^"),
    "not": (4, "!"),
}
_VERILOG = {
    "or": (1, " | "),
    "xor": (2, " ^ "),
    "xnor": (2, " ~^ "),
    "and": (3, " & "),
    "not": (4, "~"),
}
_EQUATION = {
    "or": (1, " + "),
    "and": (2, " * "),
    "xor": (3, " ^ "),
    "xnor": (3, " == "),
    "not": (4, "!"),
}
_ATOM = 5


class Expr:
    """Node of a Boolean expression read from an equation file."""

    line: int = 0
    column: int = 0

    def sympy(self) -> Boolean:
        raise NotImplementedError

    def signals(self) -> set[str]:
        raise NotImplementedError

    def liberty(self) -> str:
        return self._render(_LIBERTY)[0]

    def verilog(self) -> str:
        return self._render(_VERILOG)[0]

    def equation(self) -> str:
        return self._render(_EQUATION)[0]

    def _render(self, dialect) -> tuple[str, int]:
        raise NotImplementedError

    def __str__(self):
        return self.equation()


class Signal(Expr):
    def __init__(self, name: str, line: int = 0, column: int = 0):
        self.name = name
        self.line = line
        self.column = column

    def sympy(self):
        return sympy.Symbol(self.name)

    def signals(self):
        return {self.name}

    def _render(self, dialect):
        return self.name, _ATOM

    def __repr__(self):
        return f"Signal({self.name!r})"

    def __eq__(self, other):
        return isinstance(other, Signal) and other.name == self.name

    def __hash__(self):
        return hash(("Signal", self.name))


class Constant(Expr):
    def __init__(self, value: int, line: int = 0, column: int = 0):
        self.value = int(value)
        self.line = line
        self.column = column

    def sympy(self):
        return sympy.true if self.value else sympy.false

    def signals(self):
        return set()

    def _render(self, dialect):
        if dialect is _VERILOG:
            return f"1'b{self.value}", _ATOM
        return str(self.value), _ATOM

    def __repr__(self):
        return f"Constant({self.value})"

    def __eq__(self, other):
        return isinstance(other, Constant) and other.value == self.value

    def __hash__(self):
        return hash(("Constant", self.value))


class Not(Expr):
    def __init__(self, operand: Expr, line: int = 0, column: int = 0):
        self.operand = operand
        self.line = line
        self.column = column

    def sympy(self):
        return sympy.Not(self.operand.sympy())

    def signals(self):
        return self.operand.signals()

    def _render(self, dialect):
        precedence, symbol = dialect["not"]
        text, inner = self.operand._render(dialect)
        if inner < precedence:
            text = f"({text})"
        return symbol + text, precedence

    def __repr__(self):
        return f"Not({self.operand!r})"

    def __eq__(self, other):
        return isinstance(other, Not) and other.operand == self.operand

    def __hash__(self):
        return hash(("Not", self.operand))


class Binary(Expr):
    """Binary operator: "and", "or", "xor" or "xnor"."""

    OPERATORS = ("and", "or", "xor", "xnor")

    def __init__(self, op: str, left: Expr, right: Expr, line: int = 0, column: int = 0):
        if op not in self.OPERATORS:
            raise ValueError(f"unknown operator {op!r}")
        self.op = op
        self.left = left
        self.right = right
        self.line = line
        self.column = column

    def sympy(self):
        left, right = self.left.sympy(), self.right.sympy()
        if self.op == "and":
            return sympy.And(left, right)
        if self.op == "or":
            return sympy.Or(left, right)
        if self.op == "xor":
            return sympy.Xor(left, right)
        return sympy.Not(sympy.Xor(left, right))

    def signals(self):
        return self.left.signals() | self.right.signals()

    def _render(self, dialect):
        # Liberty has no XNOR operator, so XNOR is written as a negated XOR
        if self.op == "xnor" and "xnor" not in dialect:
            return Not(Binary("xor", self.left, self.right))._render(dialect)

        precedence, symbol = dialect[self.op]
        left, left_precedence = self.left._render(dialect)
        right, right_precedence = self.right._render(dialect)
        if left_precedence < precedence:
            left = f"({left})"
        same_op = isinstance(self.right, Binary) and self.right.op == self.op
        if right_precedence < precedence or (right_precedence == precedence and not same_op):
            right = f"({right})"
        return left + symbol + right, precedence

    def __repr__(self):
        return f"Binary({self.op!r}, {self.left!r}, {self.right!r})"

    def __eq__(self, other):
        return (
            isinstance(other, Binary)
            and other.op == self.op
            and other.left == self.left
            and other.right == self.right
        )

    def __hash__(self):
        return hash(("Binary", self.op, self.left, self.right))


def chain(op: str, operands: list[Expr]) -> Expr:
    """Join operands left to right with one operator."""
    if not operands:
        raise ValueError("chain needs at least one operand")
    result = operands[0]
    for operand in operands[1:]:
        result = Binary(op, result, operand)
    return result


@dataclass(frozen=True)
class PinReference:
    """Input pin that a field of an element comes down to, and whether the field inverts it."""

    pin: str
    inverted: bool

    @property
    def active(self) -> int:
        """Pin level at which the field is true."""
        return 0 if self.inverted else 1

    def sympy(self) -> Boolean:
        symbol = sympy.Symbol(self.pin)
        return ~symbol if self.inverted else symbol


def _literal(function: Boolean) -> tuple[str, bool] | None:
    if isinstance(function, sympy.Symbol):
        return function.name, False
    if isinstance(function, sympy.Not) and isinstance(function.args[0], sympy.Symbol):
        return function.args[0].name, True
    return None


def _from_sympy(function: Boolean) -> Expr:
    if function is sympy.true or function is sympy.false:
        return Constant(function is sympy.true)
    if isinstance(function, sympy.Symbol):
        return Signal(function.name)
    if isinstance(function, sympy.Not):
        return Not(_from_sympy(function.args[0]))
    operators = {sympy.And: "and", sympy.Or: "or", sympy.Xor: "xor"}
    for kind, op in operators.items():
        if isinstance(function, kind):
            operands = sorted(function.args, key=str)
            return chain(op, [_from_sympy(operand) for operand in operands])
    raise ValueError(f"no equation form for {function}")


@dataclass
class Element:
    """Sequential element: a FLIPFLOP or LATCH statement."""

    kind: str
    output: str
    data: Expr
    clock: Expr
    set: Expr | None = None
    reset: Expr | None = None
    set_reset_active: str | None = None
    complement: str | None = None
    line: int = 0
    column: int = 0
    cell: Cell | None = field(default=None, repr=False, compare=False)

    @property
    def clock_field(self) -> str:
        return "ENABLE" if self.kind == "latch" else "CLOCK"

    @property
    def clock_signal(self) -> str:
        """Signal named in the clock or enable field itself, which may be a TEMP."""
        node = self.clock
        while isinstance(node, Not):
            node = node.operand
        return node.name

    def resolve(self, field_name: str) -> PinReference | None:
        """Input pin and polarity of a CLOCK, ENABLE, SET or RESET field, None for an absent one."""
        field_name = field_name.upper()
        if field_name in ("CLOCK", "ENABLE"):
            if field_name != self.clock_field:
                raise ElementError(f"{self.kind} {self.output} has no {field_name} field")
            expr = self.clock
        elif field_name in ("SET", "RESET"):
            expr = self.set if field_name == "SET" else self.reset
            if expr is None:
                return None
        else:
            raise ElementError(f"{field_name} is not a clock, enable, set or reset field")

        if self.cell is None:
            raise ElementError(f"{field_name} of {self.output} is read before its cell is known")

        function = self.cell.expand(expr)
        found = _literal(function)
        if found is None and function not in (sympy.true, sympy.false):
            found = _literal(simplify_logic(function))
        pins = set(self.cell.inputs) | set(self.cell.inouts)
        if found is None or found[0] not in pins:
            expanded = _from_sympy(function).equation()
            written = expr.equation()
            described = expanded if written == expanded else f"{written}, which expands to {expanded}"
            raise ElementError(
                f"{self.cell.name}: {field_name} of {self.output} is {described}, not a single input pin"
            )
        return PinReference(*found)

    @property
    def clock_reference(self) -> PinReference:
        return self.resolve(self.clock_field)

    @property
    def clock_pin(self) -> str:
        """Input pin of the clock or enable."""
        return self.clock_reference.pin

    @property
    def clock_inverted(self) -> bool:
        """True when a flip-flop captures on the falling edge, or a latch is transparent while low."""
        return self.clock_reference.inverted

    @property
    def set_reference(self) -> PinReference | None:
        return self.resolve("SET")

    @property
    def reset_reference(self) -> PinReference | None:
        return self.resolve("RESET")

    @property
    def enable(self) -> Expr:
        return self.clock

    @property
    def outputs(self) -> list[str]:
        return [name for name in (self.output, self.complement) if name]

    def next_state(self) -> Boolean:
        return self.cell.expand(self.data)

    def set_function(self) -> Boolean:
        return self.cell.expand(self.set) if self.set is not None else sympy.false

    def reset_function(self) -> Boolean:
        return self.cell.expand(self.reset) if self.reset is not None else sympy.false

    def dominance(self) -> tuple[int, int] | None:
        """Output and complement values while set and reset are both active."""
        value = self.set_reset_active
        if value is None:
            return None
        if len(value) == 1:
            return int(value), 1 - int(value)
        return int(value[0]), int(value[1])


@dataclass
class Cell:
    """One cell read from an equation file."""

    name: str
    inputs: list[str]
    outputs: list[str]
    inouts: list[str]
    temps: list[str]
    equations: dict[str, Expr]
    elements: list[Element]
    path: str | None = None

    def __post_init__(self):
        for element in self.elements:
            element.cell = self

    @property
    def pins(self) -> list[str]:
        return self.inputs + self.inouts + self.outputs

    @property
    def element_outputs(self) -> list[str]:
        return [name for element in self.elements for name in element.outputs]

    def element_of(self, signal: str) -> Element | None:
        for element in self.elements:
            if signal in element.outputs:
                return element
        return None

    def expand(self, expr) -> Boolean:
        """Substitute plain equations recursively, down to pins and element outputs."""
        if isinstance(expr, str):
            expr = Signal(expr)
        result = expr.sympy() if isinstance(expr, Expr) else sympy.sympify(expr)

        # An acyclic set of equations is fully substituted within one round per equation
        for _ in range(len(self.equations) + 1):
            targets = {
                symbol: self.equations[symbol.name].sympy()
                for symbol in result.free_symbols
                if symbol.name in self.equations
            }
            if not targets:
                return result
            result = result.xreplace(targets)
        raise ValueError(f"{self.name}: combinational loop in the equations")

    def function(self, output: str) -> Boolean:
        """Combinational function of an output, in pins and element outputs."""
        if output in self.element_outputs:
            raise ValueError(f"{self.name}: {output} is driven by a sequential element, not by an equation")
        if output not in self.equations:
            raise ValueError(f"{self.name}: no equation drives {output}")
        return self.expand(self.equations[output])
