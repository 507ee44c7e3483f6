"""Equation file reader"""

from __future__ import annotations

from pathlib import Path

from lark import Lark, Token, Tree
from lark.exceptions import UnexpectedCharacters, UnexpectedInput, UnexpectedToken

from .model import Binary, Cell, Constant, Element, EquationError, Expr, Not, Signal

GRAMMAR = Path(__file__).with_name("equations.lark")

_parser = Lark(
    GRAMMAR.read_text(encoding="utf-8"),
    parser="lalr",
    propagate_positions=True,
    maybe_placeholders=False,
)

_OPERATORS = {
    "+": "or",
    "|": "or",
    "*": "and",
    "&": "and",
    "^": "xor",
    "!=": "xor",
    "==": "xnor",
}

_FIELDS = {
    "flipflop": ("DATA", "CLOCK", "SET", "RESET", "SET_RESET_ACTIVE", "COMPLEMENT"),
    "latch": ("DATA", "ENABLE", "SET", "RESET", "SET_RESET_ACTIVE", "COMPLEMENT"),
}
_CLOCK_FIELD = {"flipflop": "CLOCK", "latch": "ENABLE"}
_SET_RESET_ACTIVE = ("10", "01", "00", "11", "0", "1")

_TERMINALS = {
    "IDENT": ["a signal name"],
    "DIGITS": ["a number"],
    "NAME_KW": ["NAME"],
    "ORDER_KW": ["INORDER", "OUTORDER", "IOORDER", "TEMP"],
    "EQUATION_KW": ["EQUATION"],
    "ENDEQUATION_KW": ["ENDEQUATION"],
    "OR_OP": ["'+'", "'|'"],
    "AND_OP": ["'*'", "'&'"],
    "XOR_OP": ["'^'", "'!='", "'=='"],
    "NOT": ["'!'"],
    "$END": ["end of file"],
}


def read_cell(path) -> Cell:
    """Read one equation file."""
    path = Path(path)
    try:
        raw = path.read_bytes()
    except OSError as error:
        raise EquationError(path, 1, 1, f"cannot read equation file: {error.strerror}") from None

    try:
        text = raw.decode("utf-8")
    except UnicodeDecodeError as error:
        line, column = _position(raw[: error.start].decode("utf-8", "replace"))
        raise EquationError(path, line, column, f"not a text file (byte 0x{raw[error.start]:02x} is not UTF-8)") from None

    return parse_text(text, str(path))


def parse_text(text: str, filename: str = "<text>") -> Cell:
    """Read one cell from the text of an equation file."""
    try:
        tree = _parser.parse(text)
    except UnexpectedInput as error:
        raise _syntax_error(error, text, filename) from None
    return _Builder(filename).build(tree)


def _position(text: str) -> tuple[int, int]:
    """Line and column just past the end of text."""
    line = text.count("\n") + 1
    column = len(text) - (text.rfind("\n") + 1) + 1
    return line, column


def _describe(terminal: str) -> list[str]:
    if terminal in _TERMINALS:
        return _TERMINALS[terminal]
    try:
        pattern = _parser.get_terminal(terminal).pattern
    except KeyError:
        return [terminal]
    return [f"'{pattern.value}'" if pattern.type == "str" else terminal]


def _expected(names) -> str:
    items = sorted({item for name in names for item in _describe(name)})
    if not items:
        return ""
    if len(items) == 1:
        return f", expected {items[0]}"
    return f", expected one of {', '.join(items)}"


def _syntax_error(error: UnexpectedInput, text: str, filename: str) -> EquationError:
    if isinstance(error, UnexpectedCharacters):
        character = text[error.pos_in_stream] if error.pos_in_stream < len(text) else ""
        return EquationError(
            filename, error.line, error.column,
            f"syntax error: unexpected character {character!r}{_expected(error.allowed or ())}",
        )

    if isinstance(error, UnexpectedToken) and error.token.type != "$END":
        token = error.token
        return EquationError(
            filename, token.line, token.column,
            f"syntax error: unexpected {token.value!r}{_expected(error.expected)}",
        )

    expected = getattr(error, "expected", None) or ()
    line, column = _position(text)
    return EquationError(filename, line, column, f"syntax error: unexpected end of file{_expected(expected)}")


class _Builder:
    """Turn a parse tree into a checked cell model."""

    def __init__(self, filename: str):
        self.filename = filename
        self.name: str | None = None
        self.orders: dict[str, list[str]] = {"INORDER": [], "OUTORDER": [], "IOORDER": [], "TEMP": []}
        self.declared: dict[str, str] = {}
        self.equations: dict[str, Expr] = {}
        self.elements: list[Element] = []
        self.drivers: dict[str, Token] = {}
        self.statements: list[tuple[str, Token]] = []

    def error(self, where, reason: str) -> EquationError:
        line = getattr(where, "line", None) or 1
        column = getattr(where, "column", None) or 1
        return EquationError(self.filename, line, column, reason)

    def build(self, tree: Tree) -> Cell:
        seen_orders: set[str] = set()
        for node in tree.children[:-1]:
            if node.data == "name_statement":
                keyword, value = node.children
                if self.name is not None:
                    raise self.error(keyword, "NAME given twice")
                self.name = str(value)
            else:
                keyword, *names = node.children
                if str(keyword) in seen_orders:
                    raise self.error(keyword, f"{keyword} given twice")
                seen_orders.add(str(keyword))
                for token in names:
                    self.declare(token, str(keyword))

        if self.name is None:
            raise EquationError(self.filename, 1, 1, "missing NAME statement")

        block = tree.children[-1]
        for statement in block.children[1:-1]:
            if statement.data == "assignment":
                self.assignment(statement)
            else:
                self.construct(statement)

        self.check_driven(block.children[-1])
        self.check_loops()
        self.check_clocks()

        return Cell(
            name=self.name,
            inputs=list(self.orders["INORDER"]),
            outputs=list(self.orders["OUTORDER"]),
            inouts=list(self.orders["IOORDER"]),
            temps=list(self.orders["TEMP"]),
            equations=dict(self.equations),
            elements=list(self.elements),
            path=self.filename,
        )

    # Declarations and drivers

    def declare(self, token: Token, order: str):
        name = str(token)
        if name in self.declared:
            raise self.error(token, f"signal {name} declared twice (already in {self.declared[name]})")
        self.declared[name] = order
        self.orders[order].append(name)

    def use(self, token: Token):
        if str(token) not in self.declared:
            raise self.error(token, f"undeclared signal {token}")

    def drive(self, token: Token):
        name = str(token)
        self.use(token)
        if self.declared[name] == "INORDER":
            raise self.error(token, f"input {name} cannot be driven")
        if name in self.drivers:
            first = self.drivers[name]
            raise self.error(token, f"signal {name} driven twice (first driven at line {first.line})")
        self.drivers[name] = token

    def check_driven(self, end: Token):
        for order in ("OUTORDER", "TEMP"):
            for name in self.orders[order]:
                if name not in self.drivers:
                    kind = "output" if order == "OUTORDER" else "TEMP"
                    raise self.error(end, f"{kind} {name} is never driven")

    # Statements

    def assignment(self, statement: Tree):
        target, body = statement.children
        self.drive(target)
        self.statements.append((str(target), target))
        self.equations[str(target)] = self.expr(body)

    def expr(self, node) -> Expr:
        if isinstance(node, Tree):
            meta = node.meta
            if node.data == "binary":
                left, operator, right = node.children
                return Binary(_OPERATORS[str(operator)], self.expr(left), self.expr(right), meta.line, meta.column)
            if node.data == "negation":
                return Not(self.expr(node.children[1]), meta.line, meta.column)
            if node.data == "signal":
                token = node.children[0]
                self.use(token)
                return Signal(str(token), token.line, token.column)
            if node.data == "constant":
                token = node.children[0]
                if str(token) not in ("0", "1"):
                    raise self.error(token, f"constant {token} is not 0 or 1")
                return Constant(int(str(token)), token.line, token.column)
        raise self.error(getattr(node, "meta", None), f"unexpected node {node!r}")

    def construct(self, statement: Tree):
        target, function, fields = statement.children
        kind = str(function).lower()
        if kind not in _FIELDS:
            raise self.error(function, f"unknown construct {function}, expected FLIPFLOP or LATCH")

        values: dict[str, Tree] = {}
        names: dict[str, Token] = {}
        for item in fields.children:
            key, value = item.children
            field = str(key)
            if field not in _FIELDS[kind]:
                allowed = ", ".join(_FIELDS[kind])
                raise self.error(key, f"unknown field {field} in {function} (allowed: {allowed})")
            if field in values:
                raise self.error(key, f"field {field} given twice")
            values[field] = value
            names[field] = key

        for required in ("DATA", _CLOCK_FIELD[kind]):
            if required not in values:
                raise self.error(function, f"{function} needs a {required} field")

        self.drive(target)
        complement = None
        if "COMPLEMENT" in values:
            token = self.plain_signal(values["COMPLEMENT"], "COMPLEMENT")
            self.drive(token)
            complement = str(token)

        set_reset_active = None
        if "SET_RESET_ACTIVE" in values:
            value = values["SET_RESET_ACTIVE"]
            token = value.children[-1]
            if value.data != "digits" or str(token) not in _SET_RESET_ACTIVE:
                first = value.children[0]
                raise self.error(
                    first,
                    f"bad SET_RESET_ACTIVE value {''.join(str(t) for t in value.children)}"
                    f" (expected {', '.join(_SET_RESET_ACTIVE)})",
                )
            set_reset_active = str(token)

        def signal_field(name):
            return self.signal_ref(values[name], name) if name in values else None

        element = Element(
            kind=kind,
            output=str(target),
            data=signal_field("DATA"),
            clock=signal_field(_CLOCK_FIELD[kind]),
            set=signal_field("SET"),
            reset=signal_field("RESET"),
            set_reset_active=set_reset_active,
            complement=complement,
            line=target.line,
            column=target.column,
        )
        self.elements.append(element)
        self.statements.append((str(target), target))

    def signal_ref(self, value: Tree, field: str) -> Expr:
        if value.data != "signal_ref":
            raise self.error(value.children[0], f"field {field} takes a signal name, not {value.children[0]}")
        *invert, token = value.children
        self.use(token)
        signal = Signal(str(token), token.line, token.column)
        if invert:
            return Not(signal, invert[0].line, invert[0].column)
        return signal

    def plain_signal(self, value: Tree, field: str) -> Token:
        if value.data != "signal_ref" or len(value.children) != 1:
            first = value.children[0]
            raise self.error(first, f"field {field} takes a plain signal name, not {''.join(map(str, value.children))}")
        return value.children[0]

    # Structure checks

    def references(self, expr: Expr) -> list[Signal]:
        """Signal leaves of an expression in text order."""
        if isinstance(expr, Signal):
            return [expr]
        if isinstance(expr, Not):
            return self.references(expr.operand)
        if isinstance(expr, Binary):
            return self.references(expr.left) + self.references(expr.right)
        return []

    def check_loops(self):
        # Walk only plain equations, so a path through a sequential element ends there
        state: dict[str, str] = {}

        def visit(name: str, path: list[str]):
            state[name] = "open"
            path.append(name)
            for leaf in self.references(self.equations[name]):
                if leaf.name not in self.equations:
                    continue
                if state.get(leaf.name) == "open":
                    cycle = path[path.index(leaf.name):] + [leaf.name]
                    raise self.error(leaf, f"combinational loop: {' -> '.join(cycle)}")
                if leaf.name not in state:
                    visit(leaf.name, path)
            path.pop()
            state[name] = "done"

        for name, _ in self.statements:
            if name in self.equations and name not in state:
                visit(name, [])

    def fan_in(self, name: str) -> set[str]:
        """Signals that name depends on through plain equations."""
        found: set[str] = set()
        pending = [name]
        while pending:
            current = pending.pop()
            if current not in self.equations:
                continue
            for signal in self.equations[current].signals():
                if signal not in found:
                    found.add(signal)
                    pending.append(signal)
        return found

    def check_clocks(self):
        for element in self.elements:
            field = "ENABLE" if element.kind == "latch" else "CLOCK"
            source = element.clock_signal
            own = set(element.outputs)
            reference = element.clock.operand if isinstance(element.clock, Not) else element.clock
            if source in own:
                raise self.error(reference, f"{field} of {element.output} is its own output {source}")
            loop = sorted(own & self.fan_in(source))
            if loop:
                raise self.error(
                    reference,
                    f"{field} of {element.output} comes from {source}, which depends on its own output {loop[0]}",
                )
