"""Override files"""

from __future__ import annotations

import copy
import statistics
from dataclasses import dataclass
from pathlib import Path

import sympy
from lark import Lark, Tree
from lark.exceptions import UnexpectedCharacters, UnexpectedInput, UnexpectedToken

from aft_clock import conditions
from aft_clock.equations import Binary, Constant, Expr, Not, Signal, read_cell
from aft_clock.equations.model import EquationError
from aft_clock.liberty import arc_index

GRAMMAR = Path(__file__).with_name("overrides.lark")

# The basic lexer reads a misspelt keyword such as THOLD as one name, where the contextual lexer
# would split it into TH and OLD and report the wrong word
_parser = Lark(
    GRAMMAR.read_text(encoding="utf-8"),
    parser="lalr",
    lexer="basic",
    propagate_positions=True,
    maybe_placeholders=False,
)

EDGES = ("(01)", "(10)", "(0)", "(1)", "(?0)", "(?1)", "(1?)", "(0?)")
TABLE_OF_EDGE = {"(01)": "rise_constraint", "(10)": "fall_constraint"}
CHECK_TABLE = {"rise": "rise_constraint", "high": "rise_constraint",
               "fall": "fall_constraint", "low": "fall_constraint"}
KIND = {"TSU": "setup", "TH": "hold", "MPWL": "min_pulse_width", "MPWH": "min_pulse_width"}
PULSE_TABLE = {"MPWL": "fall_constraint", "MPWH": "rise_constraint"}
REFERENCE_EDGE = {"rising": "(01)", "falling": "(10)"}

_OPERATORS = {"+": "or", "|": "or", "*": "and", "&": "and", "^": "xor", "!=": "xor", "==": "xnor"}

_TERMINALS = {
    "IDENT": ["a pin name"],
    "NUMBER": ["a number"],
    "NAME_KW": ["NAME"],
    "INORDER": ["INORDER"],
    "OUTORDER": ["OUTORDER"],
    "IOORDER": ["IOORDER"],
    "CONSTRAINTS_KW": ["CONSTRAINTS"],
    "ENDCONSTRAINTS_KW": ["ENDCONSTRAINTS"],
    "TSU": ["TSU"],
    "TH": ["TH"],
    "MPWL": ["MPWL"],
    "MPWH": ["MPWH"],
    "ON": ["on"],
    "BEFORE": ["before"],
    "AFTER": ["after"],
    "WHEN": ["when"],
    "VALUE": ["value"],
    "VALUES": ["values"],
    "FORCETOX": ["forcetoX"],
    "OR_OP": ["'+'", "'|'"],
    "AND_OP": ["'*'", "'&'"],
    "XOR_OP": ["'^'", "'!='", "'=='"],
    "NOT": ["'!'"],
    "QUESTION": ["'?'"],
    "$END": ["end of file"],
}


class OverrideError(EquationError):
    """Error in an override file, located by file, line and column."""


@dataclass(frozen=True)
class Pin:
    """A pin named on an override line, with its edge as written."""

    name: str
    edge: str | None
    line: int
    column: int
    edge_line: int = 0
    edge_column: int = 0


@dataclass(frozen=True)
class Override:
    """One TSU, TH, MPWL or MPWH line with its figure in ns."""

    keyword: str
    pin: Pin
    related: Pin | None
    when: Expr | None
    when_text: str | None
    value: float | None
    values: tuple[float, ...] | None
    force_to_x: tuple[str, ...]
    line: int
    column: int

    @property
    def kind(self) -> str:
        return KIND[self.keyword]

    @property
    def condition(self):
        return sympy.true if self.when is None else self.when.sympy()

    def text(self) -> str:
        """The line's constraint as written, without its figure."""
        def named(pin):
            return pin.name + (pin.edge or "")

        if self.related is None:
            words = [self.keyword, "on", named(self.pin)]
        else:
            word = "before" if self.keyword == "TSU" else "after"
            words = [self.keyword, "on", named(self.pin), word, named(self.related)]
        if self.when_text is not None:
            words += ["when", self.when_text]
        return " ".join(words)


@dataclass
class OverrideFile:
    """Interface section and lines of one override file."""

    path: str
    name: str
    inputs: list[str]
    outputs: list[str]
    inouts: list[str]
    overrides: list[Override]
    name_line: int = 1
    name_column: int = 1


@dataclass(frozen=True)
class Replacement:
    """One table of the written library that an override line replaced."""

    path: str
    cell: str
    pin: str
    related_pin: str
    timing_type: str
    when: str | None
    table: str
    old: list
    new: list
    override: Override

    def label(self) -> str:
        condition = " when %s" % self.when if self.when else ""
        return "%s %s of %s against %s%s, %s" % (self.cell, self.timing_type, self.pin, self.related_pin,
                                                 condition, self.table)

    def summary(self) -> str:
        """The group, the line and the medians of the measured table and of the written one."""
        return "%s (line %d): median %s ns measured, %s ns written" % (
            self.label(), self.override.line, "%.6g" % median(self.old), "%.6g" % median(self.new))

    def matches(self, cell, pin, related_pin, timing_type, when, table) -> bool:
        return (cell, pin, related_pin, timing_type, when or None, table) == (
            self.cell, self.pin, self.related_pin, self.timing_type, self.when or None, self.table)


def median(table) -> float:
    return statistics.median(_flat(table))


def _flat(table) -> list[float]:
    return [value for row in table for value in (row if isinstance(row, list) else [row])]


def override_path(equation_path) -> Path:
    """The override file that belongs beside an equation file."""
    return Path(equation_path).with_suffix(".tim")


def read(path) -> OverrideFile:
    """Read one override file."""
    path = Path(path)
    try:
        raw = path.read_bytes()
    except OSError as error:
        raise OverrideError(path, 1, 1, f"cannot read override file: {error.strerror}") from None
    try:
        text = raw.decode("utf-8")
    except UnicodeDecodeError as error:
        line, column = _position(raw[: error.start].decode("utf-8", "replace"))
        raise OverrideError(path, line, column,
                            f"not a text file (byte 0x{raw[error.start]:02x} is not UTF-8)") from None
    return parse_text(text, str(path))


def parse_text(text: str, filename: str = "<text>") -> OverrideFile:
    """Read an override file from its text."""
    if not any(line.split("#", 1)[0].strip() for line in text.splitlines()):
        raise OverrideError(filename, 1, 1, "empty override file; it needs NAME, INORDER, OUTORDER and a "
                                            "CONSTRAINTS block")
    try:
        tree = _parser.parse(text)
    except UnexpectedInput as error:
        raise _syntax_error(error, text, filename) from None
    return _Builder(filename, text).build(tree)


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


def _syntax_error(error: UnexpectedInput, text: str, filename: str) -> OverrideError:
    if isinstance(error, UnexpectedCharacters):
        character = text[error.pos_in_stream] if error.pos_in_stream < len(text) else ""
        return OverrideError(filename, error.line, error.column,
                             f"syntax error: unexpected character {character!r}{_expected(error.allowed or ())}")
    if isinstance(error, UnexpectedToken) and error.token.type != "$END":
        token = error.token
        return OverrideError(filename, token.line, token.column,
                             f"syntax error: unexpected {token.value!r}{_expected(error.expected)}")
    expected = getattr(error, "expected", None) or ()
    line, column = _position(text)
    return OverrideError(filename, line, column, f"syntax error: unexpected end of file{_expected(expected)}")


class _Builder:
    """Turn a parse tree into a checked override file."""

    def __init__(self, filename: str, text: str):
        self.filename = filename
        self.text = text
        self.orders: dict[str, list[str]] = {"INORDER": [], "OUTORDER": [], "IOORDER": []}
        self.declared: dict[str, str] = {}

    def error(self, where, reason: str) -> OverrideError:
        line = getattr(where, "line", None) or 1
        column = getattr(where, "column", None) or 1
        return OverrideError(self.filename, line, column, reason)

    def build(self, tree: Tree) -> OverrideFile:
        name = None
        seen: set[str] = set()
        for node in tree.children[:-1]:
            if node.data == "name_statement":
                keyword, value = node.children
                if name is not None:
                    raise self.error(keyword, "NAME given twice")
                name = value
            else:
                keyword, *names = node.children
                if keyword.type in seen:
                    raise self.error(keyword, f"{keyword} given twice")
                seen.add(keyword.type)
                for token in names:
                    if str(token) in self.declared:
                        raise self.error(token, f"pin {token} declared twice (already in {self.declared[str(token)]})")
                    self.declared[str(token)] = keyword.type
                    self.orders[keyword.type].append(str(token))
        if name is None:
            raise OverrideError(self.filename, 1, 1, "missing NAME statement")

        block = tree.children[-1]
        lines = [self.constraint(node) for node in block.children[1:-1]]
        if not lines:
            raise self.error(block.children[-1], "the CONSTRAINTS block holds no line")
        return OverrideFile(path=self.filename, name=str(name), inputs=self.orders["INORDER"],
                            outputs=self.orders["OUTORDER"], inouts=self.orders["IOORDER"], overrides=lines,
                            name_line=name.line, name_column=name.column)

    def use(self, token, allowed=("INORDER", "OUTORDER", "IOORDER"), role="pin"):
        name = str(token)
        if name not in self.declared:
            raise self.error(token, f"{name} is not declared in the interface section")
        if self.declared[name] not in allowed:
            raise self.error(token, f"{name} is declared in {self.declared[name]} and cannot be {role}")

    def signal(self, node: Tree, role: str) -> Pin:
        token, *rest = node.children
        self.use(token, ("INORDER", "IOORDER"), role)
        if not rest:
            return Pin(str(token), None, token.line, token.column)
        edge = rest[0]
        written = "(%s)" % "".join(str(part) for part in edge.children[0].children)
        if written not in EDGES:
            raise self.error(edge.meta, f"{written} is not an edge; an edge is one of {' '.join(EDGES)}")
        return Pin(str(token), written, token.line, token.column, edge.meta.line, edge.meta.column)

    def constraint(self, node: Tree) -> Override:
        keyword, *parts = node.children
        parts = [part for part in parts if not (hasattr(part, "type") and part.type in ("ON", "BEFORE", "AFTER"))]
        if node.data == "pulse":
            token = parts.pop(0)
            self.use(token, ("INORDER", "IOORDER"), "a pulse-width pin")
            pin, related = Pin(str(token), None, token.line, token.column), None
        else:
            pin = self.signal(parts.pop(0), "a constrained pin")
            related = self.signal(parts.pop(0), "a reference pin")

        when = when_text = None
        if parts and parts[0].data == "condition":
            expression = parts.pop(0).children[1]
            when = self.expr(expression)
            start, end = expression.meta.start_pos, expression.meta.end_pos
            when_text = " ".join(self.text[start:end].split())

        figure = parts.pop(0)
        numbers = [token for token in figure.children if token.type == "NUMBER"]
        value = values = None
        if figure.data == "single":
            value = float(numbers[0])
        else:
            values = tuple(float(token) for token in numbers)
        if keyword.type in PULSE_TABLE:
            for token in numbers:
                if float(token) <= 0:
                    raise self.error(token, f"a pulse width must be positive, not {token}")

        force: tuple[str, ...] = ()
        if parts:
            pins = parts.pop(0).children[1:]
            for token in pins:
                self.use(token, ("OUTORDER", "IOORDER"), "forced to X")
            force = tuple(str(token) for token in pins)

        return Override(keyword=str(keyword), pin=pin, related=related, when=when, when_text=when_text,
                        value=value, values=values, force_to_x=force, line=keyword.line, column=keyword.column)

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


# Replacement

def _same(first, second) -> bool:
    return sympy.satisfiable(sympy.Xor(first, second)) is False


def _check_label(check, tables=True) -> str:
    condition = " when %s" % check.when if check.when else ""
    label = "%s of %s against %s%s" % (check.timing_type, check.pin, check.related_pin, condition)
    if not tables:
        return label
    return "%s (%s)" % (label, ", ".join(sorted({CHECK_TABLE[edge] for edge in check.edges}, reverse=True)))


def _tables(override: Override, check) -> list[str] | None:
    """Tables of a generated check that a line replaces, None when the line does not name the check."""
    if override.kind != check.kind or override.pin.name != check.pin:
        return None
    own = [CHECK_TABLE[edge] for edge in check.edges]
    if override.kind == "min_pulse_width":
        if check.related_pin != check.pin:
            return None
        table = PULSE_TABLE[override.keyword]
        return [table] if table in own else None

    if override.related.name != check.related_pin:
        return None
    edge = override.related.edge
    if edge is not None and REFERENCE_EDGE[check.timing_type.rsplit("_", 1)[1]] != edge:
        return None
    edge = override.pin.edge
    if edge is None:
        return own
    return [TABLE_OF_EDGE[edge]] if TABLE_OF_EDGE[edge] in own else None


def _check_edges(source: OverrideFile, override: Override):
    """Only (01) and (10) select a Liberty table or timing type; the other edges are kept unused."""
    if override.related is None:
        return
    for pin, role, names in ((override.pin, "constrained", "table"), (override.related, "reference", "timing type")):
        if pin.edge is not None and pin.edge not in TABLE_OF_EDGE:
            raise OverrideError(source.path, pin.edge_line, pin.edge_column,
                                f"the {role} edge {pin.edge} names no Liberty {names}; only (01) and (10) do")


def _figure(source: OverrideFile, override: Override, group: dict, table: str) -> list:
    """The line's figure in the shape of the generated table."""
    index_1, index_2 = arc_index(group, table)
    rows, columns = len(index_1), (len(index_2) if index_2 is not None else 0)
    if override.value is not None:
        if index_2 is None:
            return [override.value] * rows
        return [[override.value] * columns for _ in range(rows)]
    count = rows * (columns or 1)
    if len(override.values) != count:
        shape = "%d by %d" % (rows, columns) if columns else "%d long" % rows
        raise OverrideError(source.path, override.line, override.column,
                            "%s: values holds %d numbers, but the generated %s of %s is %s (%d numbers, "
                            "row by row)" % (override.text(), len(override.values), table,
                                             group["timing_type"], shape, count))
    if index_2 is None:
        return list(override.values)
    return [list(override.values[row * columns:(row + 1) * columns]) for row in range(rows)]


def check_interface(source: OverrideFile, cell):
    """The interface section must declare the equation file's name and pins."""
    if source.name != cell.name:
        raise OverrideError(source.path, source.name_line, source.name_column,
                            f"NAME {source.name} is not the equation file's {cell.name}")
    for order, own, equation in (("INORDER", source.inputs, cell.inputs), ("OUTORDER", source.outputs, cell.outputs),
                                 ("IOORDER", source.inouts, cell.inouts)):
        if sorted(own) != sorted(equation):
            raise OverrideError(source.path, source.name_line, source.name_column,
                                "%s declares %s, but the equation file declares %s"
                                % (order, " ".join(own) or "nothing", " ".join(equation) or "nothing"))


def apply(record: dict, source: OverrideFile, cell, left_out=()) -> tuple[dict, list[Replacement]]:
    """A cell record with the tables that the override file replaces, and the replacements.

    `left_out` holds the left-out entries dropped from the record, because a group that is left
    out and overridden at once is an error."""
    check_interface(source, cell)
    if record["cell"] != cell.name:
        raise OverrideError(source.path, source.name_line, source.name_column,
                            f"the measurement record is of {record['cell']}, not {cell.name}")
    generated = conditions.checks(cell)
    result = copy.deepcopy(record)
    claimed: dict[tuple[int, str], Override] = {}
    replacements = []
    for override in source.overrides:
        _check_edges(source, override)
        found = []
        for check in generated:
            tables = _tables(override, check)
            if tables is not None and _same(override.condition, check.condition):
                found.append((check, tables))
        if not found:
            hint = ""
            if override.when is None and any(_tables(override, check) is not None for check in generated):
                hint = " (a line without when matches only a check without one)"
            raise OverrideError(source.path, override.line, override.column,
                                "%s names no generated check of %s%s; its checks are: %s"
                                % (override.text(), cell.name, hint,
                                   "; ".join(_check_label(check) for check in generated)))
        if len(found) > 1:
            raise OverrideError(source.path, override.line, override.column,
                                "%s names %d generated checks (%s); give the reference edge"
                                % (override.text(), len(found), "; ".join(_check_label(check) for check, _ in found)))
        check, tables = found[0]

        named = {"pin": check.pin, "related_pin": check.related_pin, "timing_type": check.timing_type}
        dropped = [entry for entry in left_out if entry.matches(cell.name, named)]
        if dropped:
            raise OverrideError(source.path, override.line, override.column,
                                "%s overrides %s, which the left-out list leaves out (%s); a group cannot be both"
                                % (override.text(), dropped[0].label(), dropped[0].row))
        positions = [number for number, group in enumerate(result["checks"])
                     if (group["pin"], group["related_pin"], group["timing_type"], group.get("when") or None)
                     == (check.pin, check.related_pin, check.timing_type, check.when)]
        if len(positions) != 1:
            raise OverrideError(source.path, override.line, override.column,
                                "%s names %s, which the measurement record of %s holds %d times"
                                % (override.text(), _check_label(check), cell.name, len(positions)))
        group = result["checks"][positions[0]]
        for table in tables:
            key = (positions[0], table)
            if key in claimed:
                raise OverrideError(source.path, override.line, override.column,
                                    "%s replaces %s of %s, which line %d replaces too"
                                    % (override.text(), table, _check_label(check, False), claimed[key].line))
            claimed[key] = override
            if table not in group:
                raise OverrideError(source.path, override.line, override.column,
                                    "the measurement record of %s has no %s for %s"
                                    % (cell.name, table, _check_label(check)))
            new = _figure(source, override, group, table)
            replacements.append(Replacement(path=source.path, cell=cell.name, pin=check.pin,
                                            related_pin=check.related_pin, timing_type=check.timing_type,
                                            when=check.when, table=table, old=group[table], new=new,
                                            override=override))
            group[table] = new
    return result, replacements


def apply_beside(record: dict, equation_path, left_out=()) -> tuple[dict, list[Replacement]]:
    """A record with the replacements of the override file beside its equation file, if there is one."""
    path = override_path(equation_path)
    if not path.is_file():
        return record, []
    source = read(path)
    return apply(record, source, read_cell(equation_path), left_out)
