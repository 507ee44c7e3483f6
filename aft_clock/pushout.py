"""Pushout curves of bisected constraints"""

import json
from pathlib import Path

from aft_clock.studies import constraints as study

TABLE_OF_EDGE = {"rise": "rise_constraint", "high": "rise_constraint", "fall": "fall_constraint",
                 "low": "fall_constraint"}


class PushoutError(RuntimeError):
    pass


def table_name(result):
    return "%s_%s_%s_%s" % (result["timing_type"], result["pin"], result["related_pin"], result["edge"])


def read_results(path):
    """Constraint results of a measurement file that a characterisation wrote, with their trials."""
    path = Path(path)
    if not path.is_file():
        raise PushoutError("no measurement file %s" % path)
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise PushoutError("%s is not JSON: %s" % (path, error)) from None
    if not isinstance(data, dict) or not isinstance(data.get("results"), list):
        raise PushoutError("%s holds no results; give a file of build/meas/CORNER" % path)
    found = {}
    for result in data["results"]:
        if isinstance(result, dict) and result.get("kind") in ("constraint", "between"):
            if "log" not in result:
                raise PushoutError("%s: %s keeps no trials" % (path, table_name(result)))
            found[("between_" if result["kind"] == "between" else "") + table_name(result)] = result
    if not found:
        raise PushoutError("%s holds no constraint results" % path)
    return data.get("cell"), found


def _same(a, b):
    if a is None or b is None:
        return a is None and b is None
    return abs(a - b) <= 1e-6 * max(abs(a), abs(b), 1e-3)


def _index(axis, value, what):
    for k, node in enumerate(axis):
        if _same(node, value):
            return k
    raise PushoutError("%s transition %g ns is not on the table's axis %s" % (what, value, axis))


def point_value(result, related, constrained):
    """Written value (ns) and worst state at one grid point."""
    i = _index(result["index_1"], related, "related")
    if result["index_2"] is None:
        if constrained is not None:
            raise PushoutError("%s has one axis; give no constrained transition" % table_name(result))
        return result["values"][i], result["worst_state"][i][0]
    j = _index(result["index_2"], constrained, "constrained")
    return result["values"][i][j], result["worst_state"][i][j]


def curves(result, related, constrained):
    """Trials of each state at one point, the relaxed one first, then by offset from the largest."""
    found = {}
    for row in result["log"]:
        row_related, row_constrained, state, offset, passed, figure = row
        if _same(row_related, related) and _same(row_constrained, constrained):
            found.setdefault(state, []).append((offset, passed, figure))
    if not found:
        raise PushoutError("%s has no trials at %s/%s ns" % (table_name(result), related, constrained))
    for state, rows in found.items():
        if not rows[0][1] or rows[0][0] < max(row[0] for row in rows):
            raise PushoutError("%s (%s) keeps no relaxed trial first; characterise it again"
                               % (table_name(result), state))
    return {state: rows[:1] + sorted(rows[1:], key=lambda row: -row[0]) for state, rows in found.items()}


def kit_value(cell, corner, result, related, constrained):
    """The kit's value (ns) at one of its grid points, or None where the kit has no such table."""
    key = study.Key(cell, result["pin"], result["related_pin"], result["timing_type"], TABLE_OF_EDGE[result["edge"]])
    tables = study.kit_tables(cell, corner)
    if key not in tables:
        return None
    table = tables[key]
    i = _index(table.index_1, related, "the kit's related")
    if table.index_2 is None:
        return table.values[i]
    return table.values[i][_index(table.index_2, constrained, "the kit's constrained")]


def report(path, name, related=None, constrained=None, corner="tt", kit=True):
    """Lines that show a table's states, the trials around its written value at one point and
    the kit's value there."""
    cell, results = read_results(path)
    if name not in results:
        raise PushoutError("%s holds no table %s; it holds %s" % (path, name, ", ".join(sorted(results))))
    result = results[name]
    related = result["index_1"][0] if related is None else related
    if constrained is None and result["index_2"] is not None:
        constrained = result["index_2"][0]
    value, worst = point_value(result, related, constrained)
    lines = ["%s %s, when %s, states planned: %s" % (cell, name, result.get("when") or "-",
                                                     "; ".join(result["states"]))]
    where = "related %g ns" % related + ("" if constrained is None else ", constrained %g ns" % constrained)
    lines.append("%s: written %.1f ps, from the state %s" % (where, value * 1000, worst))
    if kit:
        reference = kit_value(cell, corner, result, related, constrained)
        lines.append("kit: no such table" if reference is None else
                     "kit: %.1f ps, written minus kit %+.1f ps" % (reference * 1000, (value - reference) * 1000))
    for state, rows in curves(result, related, constrained).items():
        relaxed = rows[0]
        lines.append("state %s: relaxed offset %.1f ps, figure %s" % (state, relaxed[0], relaxed[2]))
        lines.append("    %10s  %-4s  %10s  %s" % ("offset ps", "pass", "figure", "over relaxed"))
        for offset, passed, figure in rows[1:]:
            ratio = "" if figure is None or not relaxed[2] else "%+.1f%%" % (100 * (figure / relaxed[2] - 1))
            lines.append("    %10.3f  %-4s  %10s  %s" % (offset, "yes" if passed else "no",
                                                        "-" if figure is None else "%.3f" % figure, ratio))
    return lines
