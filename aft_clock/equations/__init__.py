"""Equation files"""

from .model import Binary, Cell, Constant, Element, EquationError, Expr, Not, Signal, chain
from .reader import parse_text, read_cell

__all__ = [
    "Binary",
    "Cell",
    "Constant",
    "Element",
    "EquationError",
    "Expr",
    "Not",
    "Signal",
    "chain",
    "parse_text",
    "read_cell",
]
