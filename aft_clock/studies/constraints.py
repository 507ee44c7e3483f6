"""Constraint tables against the kit and between grid points"""

import json
import re
import statistics
import time
from bisect import bisect_right
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty

from aft_clock import left_out
from aft_clock.benches import kinds
from aft_clock.benches.core import BenchError
from aft_clock.characterize import (COMMITTED, Context, between_jobs, committed_results, library_path,
                                    measurement_path, recorded_jobs, run_jobs)
from aft_clock.equations import EquationError, read_cell
from aft_clock.kit import Kit, KitError, _parse_sliced, _slice_liberty

KIT_BOUND_PS = {"extracted": 25.0, "plain": 50.0}   # median absolute difference per class
BETWEEN_BOUND_PS = 10.0                              # worst point per class
FLOOR_PS = 0.5                                       # a value this close to the full ramp is floored
CLASSES = {"setup": "setup", "hold": "hold", "recovery": "recovery", "removal": "removal",
           "min_pulse_width": "pulse width", "non_seq_setup": "non-sequential setup",
           "non_seq_hold": "non-sequential hold"}
LATCH_CLASSES = {"setup": "latch setup", "hold": "latch hold"}
CLOCK_GATE_CLASSES = {"setup": "clock-gating setup", "hold": "clock-gating hold"}
KIND_CLASSES = {"flipflop": {}, "latch": LATCH_CLASSES, "clock_gate": CLOCK_GATE_CLASSES}
ELEMENT_KINDS = tuple(KIND_CLASSES)
CONSTRAINT_TYPE = re.compile(r"^(?:(setup|hold|recovery|removal|non_seq_setup|non_seq_hold)_(?:rising|falling)"
                             r"|(min_pulse_width))$")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
EDGE_OF_TABLE = {"rise_constraint": ("rise", "high"), "fall_constraint": ("fall", "low")}


class StudyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Key:
    cell: str
    pin: str
    related_pin: str
    timing_type: str
    table: str

    def label(self):
        return "%s %s of %s against %s, %s" % (self.cell, self.timing_type, self.pin, self.related_pin, self.table)


@dataclass
class Table:
    index_1: list
    index_2: list          # None for a pulse width
    values: list           # [index_1][index_2], or [index_1]


def check_class(timing_type, kind):
    """Class of a check. The setup and hold of a latch and of a clock gate have classes of their
    own, decided by the element kind, because flip-flops write the same timing types."""
    if kind not in ELEMENT_KINDS:
        raise StudyError("element kind %r is not one of %s" % (kind, ", ".join(ELEMENT_KINDS)))
    match = CONSTRAINT_TYPE.fullmatch(timing_type)
    if not match:
        raise StudyError("timing type %s is no constraint" % timing_type)
    prefix = match.group(1) or match.group(2)
    return KIND_CLASSES[kind].get(prefix, CLASSES[prefix])


def sequential_kind(path):
    """Name of the cell of an equation file and the bench kind of its one sequential element; a
    latch that drives a TEMP signal is a clock gate."""
    try:
        cell = read_cell(path)
    except EquationError as error:
        raise StudyError(str(error)) from None
    if len(cell.elements) != 1:
        raise StudyError("%s: the study takes one sequential element, not %d" % (path, len(cell.elements)))
    try:
        kind = kinds.of(cell.elements[0]).name
    except (BenchError, EquationError) as error:
        raise StudyError("%s: %s" % (path, error)) from None
    if kind not in ELEMENT_KINDS:
        raise StudyError("%s: element kind %r is not one of %s" % (path, kind, ", ".join(ELEMENT_KINDS)))
    return cell.name, kind


def _name(value):
    return str(value).strip('"')


def constraint_tables(library, cell):
    """Constraint tables of one cell of a parsed library, by key."""
    cells = [group for group in library.get_groups("cell") if _name(group.args[0]) == cell]
    if len(cells) != 1:
        raise StudyError("the library holds %d cells named %s" % (len(cells), cell))
    found = {}
    for pin in cells[0].get_groups("pin"):
        for timing in pin.get_groups("timing"):
            timing_type = _name(timing["timing_type"])
            if timing_type in ("rising_edge", "falling_edge", "clear", "preset", "combinational",
                               "three_state_enable", "three_state_disable"):
                continue
            for name in CONSTRAINT_TABLES:
                for group in timing.get_groups(name):
                    key = Key(cell, _name(pin.args[0]), _name(timing["related_pin"]), timing_type, name)
                    if key in found:
                        raise StudyError("%s appears twice" % key.label())
                    index_1 = [float(v) for v in group.get_array("index_1")[0]]
                    index_2 = group.get_array("index_2")[0] if group.get_attributes("index_2") else None
                    rows = group.get_array("values")
                    if index_2 is None:
                        values = [float(v) for v in rows[0]]
                        if len(values) != len(index_1):
                            raise StudyError("%s has %d values for %d points" % (key.label(), len(values),
                                                                                 len(index_1)))
                    else:
                        index_2 = [float(v) for v in index_2]
                        values = [[float(v) for v in row] for row in rows]
                        if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
                            raise StudyError("%s is not %d by %d" % (key.label(), len(index_1), len(index_2)))
                    found[key] = Table(index_1, index_2, values)
    return found


def own_tables(path, cell):
    path = Path(path)
    if not path.is_file():
        raise StudyError("no library %s" % path)
    try:
        library = parse_liberty(path.read_text())
    except LibertyParserError as error:
        raise StudyError("cannot parse %s: %s" % (path, getattr(error, "e", error))) from None
    return constraint_tables(library, cell)


def recorded_tables(record, entry):
    """Tables of one left-out group from a cell's measurement record, by key."""
    found = {}
    for check in record["checks"]:
        if not entry.matches(record["cell"], check):
            continue
        for name in check["tables"]:
            index_1, index_2 = check.get("indices", {}).get(name, (check["index_1"], check["index_2"]))
            found[Key(record["cell"], check["pin"], check["related_pin"], check["timing_type"], name)] = \
                Table(index_1, index_2, check[name])
    if not found:
        raise StudyError("the measurement record of %s holds no %s" % (record["cell"], entry.label()))
    return found


def left_out_figures(record, entries, kit, corner, slew_span, bound, kind):
    """Each left-out group measured against the kit again; one that now meets the bound fails,
    because it belongs back in the library."""
    figures, failures = [], []
    for entry in entries:
        points = against_kit(record["cell"], corner, recorded_tables(record, entry), kit, slew_span, kind)
        differences = [abs(p["own_ps"] - p["kit_ps"]) for p in points if not p["floored"]]
        if not differences:
            raise StudyError("%s has only floored points" % entry.label())
        median = statistics.median(differences)
        figures.append({"group": entry.label(), "row": entry.row, "median_ps": median,
                        "worst_ps": max(differences), "count": len(differences)})
        print("constraints: %s is left out (%s): median %.1f ps, worst %.1f ps against the kit, bound %.0f ps"
              % (entry.label(), entry.row, median, max(differences), bound))
        if median <= bound:
            failures.append("%s meets the %.0f ps bound (median %.1f ps); write it and remove %s"
                            % (entry.label(), bound, median, entry.row))
    return figures, failures


def kit_tables(cell, corner):
    """The kit's constraint tables of a cell. Their values go to this study alone."""
    kit = Kit()
    liberty = kit.corner(corner).liberty
    try:
        header, block, line = _slice_liberty(liberty.read_text(), liberty, cell)
        library = _parse_sliced(header, block, line, liberty, cell)
    except KitError as error:
        raise StudyError(str(error)) from None
    return constraint_tables(library, cell)


def interpolate(table, x, y=None):
    """A table's value between its points, linear in each index as OpenSTA takes it, and
    extrapolated linearly past the last point."""
    def locate(grid, value):
        k = min(max(bisect_right(grid, value) - 1, 0), len(grid) - 2)
        return k, (value - grid[k]) / (grid[k + 1] - grid[k])

    i, u = locate(table.index_1, x)
    if table.index_2 is None:
        return (1 - u) * table.values[i] + u * table.values[i + 1]
    j, v = locate(table.index_2, y)
    rows = table.values
    return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j] + (1 - u) * v * rows[i][j + 1]
            + u * v * rows[i + 1][j + 1])


def floored(key, related_ns, value_ns, slew_span):
    """A pulse width at the full ramp of its edges, the floor that both libraries hold."""
    return (key.timing_type == "min_pulse_width"
            and abs(value_ns - related_ns / slew_span) * 1000 <= FLOOR_PS)


def unmatched_kit_tables(cell, own, kit, entries):
    """The kit's tables of a cell that the library lacks and the left-out list does not name."""
    missing = []
    for key in sorted(set(kit) - set(own), key=Key.label):
        group = {"pin": key.pin, "related_pin": key.related_pin, "timing_type": key.timing_type}
        if not any(entry.matches(cell, group) for entry in entries):
            missing.append("%s has no counterpart in the library, and liberty/left_out.toml does not name it"
                           % key.label())
    return missing


def classes_without_between(cell, own, points, kind):
    """Classes that a cell's library tables hold and no between-points figure measures."""
    measured = {point["class"] for point in points if point["cell"] == cell}
    written = {check_class(key.timing_type, kind) for key in own}
    return ["%s %s is written with no between-points figure" % (cell, name) for name in sorted(written - measured)]


def against_kit(cell, corner, own, kit, slew_span, kind):
    """Points of every own table at the kit's grid, own against kit, ps."""
    points = []
    for key, table in sorted(own.items(), key=lambda item: item[0].label()):
        if key not in kit:
            raise StudyError("%s has no counterpart in the kit's Liberty" % key.label())
        reference = kit[key]
        for i, related in enumerate(reference.index_1):
            own_i = _position(table.index_1, related, key, "related")
            columns = [None] if reference.index_2 is None else reference.index_2
            for j, constrained in enumerate(columns):
                if constrained is None:
                    own_value, kit_value = table.values[own_i], reference.values[i]
                else:
                    own_value = table.values[own_i][_position(table.index_2, constrained, key, "constrained")]
                    kit_value = reference.values[i][j]
                points.append({"cell": cell, "class": check_class(key.timing_type, kind), "pin": key.pin,
                               "related_pin": key.related_pin, "timing_type": key.timing_type, "table": key.table,
                               "index": [i] if constrained is None else [i, j],
                               "own_ps": own_value * 1000, "kit_ps": kit_value * 1000,
                               "floored": floored(key, related, own_value, slew_span)
                               and floored(key, related, kit_value, slew_span)})
    return points


def _position(grid, value, key, axis):
    for k, node in enumerate(grid):
        if abs(node - value) <= 1e-6 * abs(value):
            return k
    raise StudyError("%s lacks the kit's %s transition %g" % (key.label(), axis, value))


def kit_medians(points):
    """Median absolute difference per class, floored points left out, with their count."""
    classes = {}
    for point in points:
        row = classes.setdefault(point["class"], {"differences": [], "floored": 0})
        if point["floored"]:
            row["floored"] += 1
        else:
            row["differences"].append(abs(point["own_ps"] - point["kit_ps"]))
    result = {}
    for name, row in classes.items():
        if not row["differences"]:
            raise StudyError("class %s has only floored points" % name)
        result[name] = {"median_ps": statistics.median(row["differences"]), "worst_ps": max(row["differences"]),
                        "count": len(row["differences"]), "floored": row["floored"]}
    return result


def netlist_bound(netlist):
    """Class of the netlist that a measurement file names ("plain", or the path of an extracted
    netlist) and its bound on a class median against the kit, ps."""
    if not isinstance(netlist, str) or not netlist.strip():
        raise StudyError("a measurement file names no netlist (%r), so its bound is unknown" % (netlist,))
    name = "plain" if netlist == "plain" else "extracted"
    return name, KIT_BOUND_PS[name]


def kit_failures(medians, bound):
    """Classes whose median absolute difference from the kit lies past the bound, with why."""
    return {name: "%s median %.1f ps against the kit, past %.0f ps" % (name, row["median_ps"], bound)
            for name, row in medians.items() if not row["median_ps"] <= bound}


def between_failures(worst, bound=BETWEEN_BOUND_PS):
    """Classes whose worst point between grid points lies past the bound, with why."""
    failed = {}
    for name, point in worst.items():
        difference = point["interpolated_ps"] - point["bisected_ps"]
        if not abs(difference) <= bound:
            failed[name] = "%s worst between points %+.1f ps, past %.0f ps" % (name, difference, bound)
    return failed


def bracket_text(point):
    low = "open" if point["low_ps"] is None else "%.1f" % point["low_ps"]
    high = "open" if point["high_ps"] is None else "%.1f" % point["high_ps"]
    return "%s to %s ps, table %.1f ps" % (low, high, point["interpolated_ps"])


def middle_bound(interpolated, low, high):
    """Largest distance from the table to a boundary that lies above `low` and at or below
    `high`, ps; infinite where an end is open."""
    if low is None or high is None:
        return float("inf")
    if not high >= low:
        raise StudyError("bracket %.4g to %.4g ps is reversed" % (low, high))
    return max(interpolated - low, high - interpolated)


def result_key(cell, result):
    """Key of the library table that a constraint or between-points result belongs to."""
    table_name = "rise_constraint" if result["edge"] in EDGE_OF_TABLE["rise_constraint"] else "fall_constraint"
    return Key(cell, result["pin"], result["related_pin"], result["timing_type"], table_name)


def compared_table(cell, result, own, record, entries):
    """Key and table that a result is compared with, and whether the comparison is gated: the
    written table, or the recorded one of a left-out group, which is not gated."""
    key = result_key(cell, result)
    group = {"pin": key.pin, "related_pin": key.related_pin, "timing_type": key.timing_type}
    matched = [entry for entry in entries if entry.matches(cell, group)]
    if key in own:
        return key, own[key], True
    if matched:
        return key, recorded_tables(record, matched[0])[key], False
    raise StudyError("the library lacks %s" % key.label())


def middle_points(cell, results, own, record, entries, kind):
    """The bracket of every middle that a constraint job checked against the written table
    interpolated as OpenSTA does; a left-out group is compared with its recorded table."""
    points, aside = [], []
    for result in results:
        if "middles" not in result:
            raise StudyError("the result of %s %s of %s lacks its middles" % (cell, result["timing_type"],
                                                                               result["pin"]))
        key, written, gated = compared_table(cell, result, own, record, entries)
        target = points if gated else aside
        for middle in result["middles"]:
            at = middle["at_ns"]
            interpolated = interpolate(written, *at) * 1000
            low = None if middle["low_ns"] is None else middle["low_ns"] * 1000
            high = None if middle["high_ns"] is None else middle["high_ns"] * 1000
            target.append({"cell": cell, "class": check_class(key.timing_type, kind), "pin": key.pin,
                           "related_pin": key.related_pin, "timing_type": key.timing_type, "table": key.table,
                           "at_ns": at, "low_ps": low, "high_ps": high, "interpolated_ps": interpolated,
                           "bound_ps": middle_bound(interpolated, low, high), "bisected": middle["bisected"]})
    return points, aside


def tables_without_middles(cell, own, results, kind):
    """Written tables of more than one point whose constraint job checked no middle."""
    checked = set()
    for result in results:
        if result.get("middles"):
            checked.add(result_key(cell, result))
    return ["%s (%s) is written with no middle checked" % (key.label(), check_class(key.timing_type, kind))
            for key, table in sorted(own.items(), key=lambda item: item[0].label())
            if key not in checked and len(table.index_1) > 1]


def worst_middles(points):
    """The middle of each class with the widest bound, ps."""
    classes = {}
    for point in points:
        best = classes.get(point["class"])
        if best is None or point["bound_ps"] > best["bound_ps"]:
            classes[point["class"]] = point
    return classes


def middle_failures(worst, bound=BETWEEN_BOUND_PS):
    """Classes with a middle whose boundary may lie past the bound from the table, with why."""
    return {name: "%s middle at %s ns of %s %s of %s: boundary within %.1f ps of the table, past %.0f ps"
            % (name, "/".join("%g" % t for t in point["at_ns"]), point["cell"], point["timing_type"], point["pin"],
               point["bound_ps"], bound)
            for name, point in worst.items() if not point["bound_ps"] <= bound}


def worst_between(points):
    """The point of each class furthest from its bisected value, ps."""
    classes = {}
    for point in points:
        difference = abs(point["interpolated_ps"] - point["bisected_ps"])
        best = classes.get(point["class"])
        if best is None or difference > abs(best["interpolated_ps"] - best["bisected_ps"]):
            classes[point["class"]] = point
    return classes


def run(cell_paths, corner, build="build", sample=(), workers=None, committed=(), committed_root=COMMITTED):
    """The kit comparison of every cell, and the between-points figures: bisected afresh for
    the sample, read from the committed measurement file for the committed cells."""
    started = time.time()
    failures = []
    figures = {"kit": [], "between": [], "medians": {}, "worst_between": {}, "left_out": [], "left_out_between": [],
               "middles": [], "worst_middles": {}, "left_out_middles": []}
    entries = left_out.read()
    usage = {"processes": 0, "tran": 0, "cpu_seconds": 0.0}
    for path in cell_paths:
        cell, kind = sequential_kind(path)
        measurement = measurement_path(build, corner, cell)
        if not measurement.is_file():
            raise StudyError("no measurement file %s" % measurement)
        data = json.loads(measurement.read_text())
        netlist, bound = netlist_bound(data["netlist"])
        context = Context(path, corner, "" if netlist == "plain" else data["netlist"])
        own = own_tables(library_path(build, corner), cell)
        kit = kit_tables(cell, corner)
        own_entries = [e for e in entries if e.cell == cell]
        unmatched = unmatched_kit_tables(cell, own, kit, own_entries)
        for text in unmatched:
            print("constraints: FAIL %s" % text)
        failures += unmatched
        points = against_kit(cell, corner, own, kit, context.bench.slew_span, kind)
        figures["kit"] += points
        medians = kit_medians(points)
        missed = kit_failures(medians, bound)
        for name, row in sorted(medians.items()):
            print("constraints: %-26s %-20s median %6.1f ps, worst %6.1f ps over %d points (%d floored in both "
                  "left out), bound %.0f ps (%s) %s" % (cell, name, row["median_ps"], row["worst_ps"], row["count"],
                                                       row["floored"], bound, netlist,
                                                       "FAIL" if name in missed else "pass"))
        failures += ["%s %s" % (cell, text) for text in missed.values()]
        figures["medians"][cell] = medians
        found, back = left_out_figures(data["record"], own_entries, kit, corner, context.bench.slew_span, bound,
                                       kind)
        figures["left_out"] += found
        failures += back
        if cell in sample and cell in committed:
            raise StudyError("%s cannot be both bisected afresh and committed" % cell)
        if cell in sample:
            results, spent = between_runs(context, path, corner, build, workers)
            for key in usage:
                usage[key] += spent[key]
            source = "bisected in this run"
        elif cell in committed:
            results = between_committed(context, path, corner, build, committed_root)
            source = "from %s" % committed_path_of(corner, cell, committed_root)
        else:
            results = {}
            source = None
        between, aside = between_points(cell, results, own, data["record"], own_entries, kind)
        if source:
            print("constraints: %s between points %s, %d points" % (cell, source, len(between)))
        figures["between"] += between
        figures["left_out_between"] += aside
        unmeasured = classes_without_between(cell, own, between, kind)
        for text in unmeasured:
            print("constraints: FAIL %s" % text)
        failures += unmeasured
        constraint_results = [result for result in data["results"] if result["kind"] == "constraint"]
        found, aside = middle_points(cell, constraint_results, own, data["record"], own_entries, kind)
        print("constraints: %s middles of grid intervals and cells, %d bracketed" % (cell, len(found)))
        figures["middles"] += found
        figures["left_out_middles"] += aside
        unchecked = tables_without_middles(cell, own, constraint_results, kind)
        for text in unchecked:
            print("constraints: FAIL %s" % text)
        failures += unchecked
    worst = worst_between(figures["between"])
    missed = between_failures(worst)
    for name, point in sorted(worst.items()):
        difference = point["interpolated_ps"] - point["bisected_ps"]
        print("constraints: between points, %-20s worst %+.1f ps (%s %s of %s, %s at %s ns), bound %.0f ps %s"
              % (name, difference, point["cell"], point["timing_type"], point["pin"], point["table"],
                 "/".join("%g" % t for t in point["at_ns"]), BETWEEN_BOUND_PS, "FAIL" if name in missed else "pass"))
        figures["worst_between"][name] = point
    for point in figures["left_out_between"]:
        print("constraints: between points of a left-out group, not gated: %s %s of %s, %s at %s ns, recorded "
              "table %+.1f ps from bisection" % (point["cell"], point["timing_type"], point["pin"], point["table"],
                                                "/".join("%g" % t for t in point["at_ns"]),
                                                point["interpolated_ps"] - point["bisected_ps"]))
    failures += list(missed.values())
    worst = worst_middles(figures["middles"])
    missed = middle_failures(worst)
    for name, point in sorted(worst.items()):
        print("constraints: middles, %-20s the boundary within %.1f ps of the table (%s %s of %s, %s at %s ns, "
              "bracket %s), bound %.0f ps %s"
              % (name, point["bound_ps"], point["cell"], point["timing_type"], point["pin"], point["table"],
                 "/".join("%g" % t for t in point["at_ns"]), bracket_text(point), BETWEEN_BOUND_PS,
                 "FAIL" if name in missed else "pass"))
        figures["worst_middles"][name] = point
    for point in figures["left_out_middles"]:
        if not point["bound_ps"] <= BETWEEN_BOUND_PS:
            print("constraints: middle of a left-out group, not gated: %s %s of %s, %s at %s ns, boundary within "
                  "%.1f ps of the recorded table" % (point["cell"], point["timing_type"], point["pin"],
                                                     point["table"], "/".join("%g" % t for t in point["at_ns"]),
                                                     point["bound_ps"]))
    failures += list(missed.values())
    figures["usage"] = usage
    figures["failures"] = failures
    figures["seconds"] = round(time.time() - started, 1)
    target = Path(build) / "report" / ("constraints_%s.json" % corner)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(json.dumps(figures, indent=1))
    if failures:
        raise StudyError("the constraint study failed:\n    " + "\n    ".join(failures))
    print("constraints: every class within its bounds; %d between points, of which %d bisected in this run for "
          "%d transients and %.0f ngspice CPU seconds; figures in %s"
          % (len(figures["between"]), usage_points(figures, sample), usage["tran"], usage["cpu_seconds"], target))
    return figures


def usage_points(figures, sample):
    return sum(point["cell"] in sample for point in figures["between"])


def committed_path_of(corner, cell, root):
    return Path(root) / corner / (cell + ".json")


def _netlist(context):
    return str(context.bench.netlist) if context.bench.netlist != context.kit.spice else ""


def between_runs(context, path, corner, build, workers):
    """Bisection of a cell's tables between grid points, in this run."""
    jobs = between_jobs(path, corner, _netlist(context), Path(build) / "run")
    results = run_jobs(jobs, Path(build) / "cache", workers)
    spent = {"processes": 0, "tran": 0, "cpu_seconds": 0.0}
    for job in jobs:
        usage = results[job]["usage"]
        spent["processes"] += usage["processes"]
        spent["tran"] += usage["analyses"].get("tran", 0)
        spent["cpu_seconds"] += usage["cpu_seconds"]
    return [results[job] for job in jobs], spent


def between_committed(context, path, corner, build, root):
    """The between-points records of a committed cell, after every deck of its file is filled
    and compared."""
    jobs = recorded_jobs(path, corner, _netlist(context), build)
    try:
        found = committed_results(context, jobs, corner, root)
    except Exception as error:
        raise StudyError("the records of %s fail their check: %s" % (context.cell.name, error)) from None
    return [found[job] for job in jobs if job.kind == "between"]


def between_points(cell, results, own, record, entries, kind):
    """Bisected values between grid points against the written table interpolated as OpenSTA
    does; a left-out group is compared with its recorded table and kept apart."""
    points, aside = [], []
    for result in results:
        key, written, gated = compared_table(cell, result, own, record, entries)
        target = points if gated else aside
        values = result["values"]
        for i, x in enumerate(result["index_1"]):
            columns = [None] if result["index_2"] is None else result["index_2"]
            for j, y in enumerate(columns):
                bisected = values[i] if y is None else values[i][j]
                target.append({"cell": cell, "class": check_class(key.timing_type, kind), "pin": key.pin,
                               "related_pin": key.related_pin, "timing_type": key.timing_type, "table": key.table,
                               "at_ns": [x] if y is None else [x, y], "bisected_ps": bisected * 1000,
                               "interpolated_ps": interpolate(written, x, y) * 1000})
    return points, aside
