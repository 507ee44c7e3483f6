"""Error histograms per arc class"""

import csv
import json
import math
import re
import statistics
from dataclasses import dataclass
from pathlib import Path

import numpy

HEADER = ["cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"]
DELAY_CLASSES = ("clock to output delay", "clock to output transition",
                 "asynchronous to output delay", "asynchronous to output transition",
                 "data to output delay", "data to output transition")
CONSTRAINT_CLASSES = ("setup", "hold", "latch setup", "latch hold", "clock-gating setup", "clock-gating hold",
                      "recovery", "removal", "pulse width", "non-sequential setup", "non-sequential hold")

# The setup and hold of a latch and of a clock gate share their timing types with a flip-flop's,
# so the class comes from the constraint study, which knows the element kind; the timing type
# only confirms it.
CLASS_PREFIX = {"setup": "setup_", "hold": "hold_", "latch setup": "setup_", "latch hold": "hold_",
                "clock-gating setup": "setup_", "clock-gating hold": "hold_",
                "recovery": "recovery_", "removal": "removal_", "pulse width": "min_pulse_width",
                "non-sequential setup": "non_seq_setup_", "non-sequential hold": "non_seq_hold_"}
FLOP_DATA_CLASSES = ("setup", "hold")
LATCH_DATA_CLASSES = ("latch setup", "latch hold")
CLOCK_GATE_DATA_CLASSES = ("clock-gating setup", "clock-gating hold")
DATA_CLASSES = {"a flip-flop": FLOP_DATA_CLASSES, "a latch": LATCH_DATA_CLASSES,
                "a clock gate": CLOCK_GATE_DATA_CLASSES}
BIN_PERCENT = 2.0          # delay and transition classes
BIN_PS = 10.0              # constraint classes
ARC_KINDS = {"rising_edge": "clock to output", "falling_edge": "clock to output",
             "clear": "asynchronous to output", "preset": "asynchronous to output",
             "combinational": "data to output"}
TABLE_FIGURES = {"cell_rise": "delay", "cell_fall": "delay",
                 "rise_transition": "transition", "fall_transition": "transition"}
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
CONSTRAINT_TYPE = re.compile(
    r"^(?:(?:setup|hold|recovery|removal|non_seq_setup|non_seq_hold)_(?:rising|falling)|min_pulse_width)$")
INDEX = re.compile(r"^[0-9]+(?: [0-9]+)?$")
CONSTRAINT_KEYS = ("cell", "class", "pin", "related_pin", "timing_type", "table", "index", "own_ps", "kit_ps",
                   "floored")


class HistogramError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    arc_class: str
    cell: str
    arc: str               # related pin, dash, pin for a constraint, as in the reference csv
    timing_type: str
    table: str
    index: str
    own_ps: float
    kit_ps: float
    floored: bool = False

    @property
    def unit(self):
        return "%" if self.arc_class in DELAY_CLASSES else "ps"

    @property
    def error(self):
        """Own against kit, in percent of the kit value for delays and in ps for constraints."""
        if self.unit == "%":
            return 100.0 * (self.own_ps - self.kit_ps) / abs(self.kit_ps)
        return self.own_ps - self.kit_ps


def _number(text, where, name):
    try:
        value = float(text)
    except ValueError:
        raise HistogramError("%s: %s %r is not a number" % (where, name, text)) from None
    if not math.isfinite(value):
        raise HistogramError("%s: %s %r is not a finite number" % (where, name, text))
    return value


def read_reference(path):
    """Delay and transition points of a sign-off reference csv, and the number of its
    constraint rows, which are left to the constraint study."""
    path = Path(path)
    if not path.is_file():
        raise HistogramError("no reference csv %s; run signoff first" % path)
    try:
        lines = path.read_text().splitlines(keepends=True)
    except UnicodeDecodeError as error:
        raise HistogramError("%s is not text: %s" % (path, error)) from None
    reader = csv.reader(lines)
    try:
        header = next(reader, None)
        if header != HEADER:
            raise HistogramError("%s:1: header %s is not %s" % (path, ",".join(header or []), ",".join(HEADER)))
        points = []
        constraint_rows = 0
        for row in reader:
            where = "%s:%d" % (path, reader.line_num)
            if len(row) != len(HEADER):
                raise HistogramError("%s: %d fields, not %d" % (where, len(row), len(HEADER)))
            cell, arc, timing_type, table, index, own_text, kit_text = row
            if not cell or not arc:
                raise HistogramError("%s: no cell or arc" % where)
            if not INDEX.fullmatch(index):
                raise HistogramError("%s: index %r is not one or two grid positions" % (where, index))
            own = _number(own_text, where, "own_ps")
            kit = _number(kit_text, where, "kit_ps")

            if CONSTRAINT_TYPE.fullmatch(timing_type) and table in CONSTRAINT_TABLES:
                constraint_rows += 1
                continue
            if timing_type not in ARC_KINDS or table not in TABLE_FIGURES:
                raise HistogramError("%s: timing type %s with table %s is neither a delay arc nor a constraint"
                                     % (where, timing_type, table))
            if kit == 0:
                raise HistogramError("%s: kit value 0 for a percent error" % where)
            arc_class = "%s %s" % (ARC_KINDS[timing_type], TABLE_FIGURES[table])
            points.append(Point(arc_class, cell, arc, timing_type, table, index, own, kit))
    except csv.Error as error:
        raise HistogramError("%s:%d: %s" % (path, reader.line_num, error)) from None
    if not points:
        raise HistogramError("%s holds no delay or transition row" % path)
    return points, constraint_rows


def read_constraints(path):
    """The kit points of a constraint study's figures; its between points are not read."""
    path = Path(path)
    if not path.is_file():
        raise HistogramError("no constraint figures %s; run the constraint study first" % path)
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise HistogramError("%s is not JSON: %s" % (path, error)) from None
    rows = data.get("kit") if isinstance(data, dict) else None
    if not isinstance(rows, list) or not rows:
        raise HistogramError("%s has no kit points" % path)

    points = []
    for number, row in enumerate(rows, 1):
        where = "%s: kit point %d" % (path, number)
        if not isinstance(row, dict):
            raise HistogramError("%s is not an object" % where)
        missing = [key for key in CONSTRAINT_KEYS if key not in row]
        if missing:
            raise HistogramError("%s lacks %s" % (where, ", ".join(missing)))
        for key in ("cell", "pin", "related_pin", "timing_type", "table"):
            if not isinstance(row[key], str) or not row[key]:
                raise HistogramError("%s has %s %r" % (where, key, row[key]))
        arc_class = row["class"]
        if arc_class not in CONSTRAINT_CLASSES:
            raise HistogramError("%s has class %r, not one of %s" % (where, arc_class, ", ".join(CONSTRAINT_CLASSES)))
        if (not row["timing_type"].startswith(CLASS_PREFIX[arc_class])
                or not CONSTRAINT_TYPE.fullmatch(row["timing_type"])):
            raise HistogramError("%s has timing type %s in class %s" % (where, row["timing_type"], arc_class))
        if row["table"] not in CONSTRAINT_TABLES:
            raise HistogramError("%s has table %r" % (where, row["table"]))
        index = row["index"]
        if (not isinstance(index, list) or len(index) not in (1, 2)
                or not all(type(i) is int and i >= 0 for i in index)):
            raise HistogramError("%s has index %r" % (where, index))
        for key in ("own_ps", "kit_ps"):
            value = row[key]
            if type(value) not in (int, float) or not math.isfinite(value):
                raise HistogramError("%s has %s %r" % (where, key, value))
        if type(row["floored"]) is not bool:
            raise HistogramError("%s has floored %r" % (where, row["floored"]))
        if row["floored"] and arc_class != "pulse width":
            raise HistogramError("%s is floored in class %s; only a pulse width has a floor" % (where, arc_class))
        points.append(Point(arc_class, row["cell"], "%s-%s" % (row["related_pin"], row["pin"]), row["timing_type"],
                            row["table"], " ".join(str(i) for i in index), float(row["own_ps"]),
                            float(row["kit_ps"]), row["floored"]))
    mixed_kinds(path, points)
    return points


def mixed_kinds(path, points):
    """Fail on a cell with setup or hold points of more than one element kind (flip-flop, latch,
    clock gate), because a cell has one sequential element and all labels but one are wrong."""
    classes = {}
    for point in points:
        classes.setdefault(point.cell, set()).add(point.arc_class)
    for cell, names in sorted(classes.items()):
        found = ["in class %s of %s" % (" and ".join(sorted(names.intersection(group))), kind)
                 for kind, group in DATA_CLASSES.items() if names.intersection(group)]
        if len(found) > 1:
            raise HistogramError("%s: %s has points %s and %s" % (path, cell, ", ".join(found[:-1]), found[-1]))


def worst_point(points):
    """The point with the largest absolute error; the first in input order on a tie."""
    if not points:
        raise HistogramError("no point to pick the worst from")
    return max(points, key=lambda point: abs(point.error))


def bin_counts(errors, width):
    """Counts of the non-empty bins [k * width, (k + 1) * width) as (low, high, count)."""
    counts = {}
    for error in errors:
        # Round the quotient before the floor because an edge value can come out as
        # 3.9999999999999996 and must count in the bin above, as an exact 4 does.
        k = math.floor(round(error / width, 9))
        counts[k] = counts.get(k, 0) + 1
    return [(k * width, (k + 1) * width, counts[k]) for k in sorted(counts)]


def describe(point):
    return {"cell": point.cell, "arc": point.arc, "timing_type": point.timing_type, "table": point.table,
            "index": point.index, "own_ps": point.own_ps, "kit_ps": point.kit_ps, "error": point.error}


def class_figures(points, width):
    """Count, signed median, 90th percentile of the absolute error, worst point and bins of one
    class; floored points are only counted."""
    kept = [p for p in points if not p.floored]
    figures = {"count": len(kept), "floored": len(points) - len(kept), "bin_width": width,
               "median": None, "p90_absolute": None, "worst": None, "bins": []}
    if not kept:
        return figures
    errors = [p.error for p in kept]
    figures["median"] = statistics.median(errors)
    figures["p90_absolute"] = float(numpy.percentile([abs(e) for e in errors], 90))
    figures["worst"] = describe(worst_point(kept))
    figures["bins"] = bin_counts(errors, width)
    return figures


def plot(name, corner, figures, unit, target):
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    figure = Figure(figsize=(6.4, 4.0))
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    lows = [low for low, _, _ in figures["bins"]]
    counts = [count for _, _, count in figures["bins"]]
    axes.bar(lows, counts, width=figures["bin_width"], align="edge", edgecolor="black", color="tab:blue")
    title = "%s, %s: %d points" % (name, corner, figures["count"])
    if figures["floored"]:
        title += " (%d floored left out)" % figures["floored"]
    axes.set_title(title)
    if unit == "%":
        axes.set_xlabel("error, (own - kit) / kit (%)")
    else:
        axes.set_xlabel("error, own - kit (ps)")
    axes.set_ylabel("table points")
    axes.axvline(0.0, color="black", linewidth=0.8)
    figure.tight_layout()
    figure.savefig(target)
    if not target.is_file() or target.stat().st_size == 0:
        raise HistogramError("matplotlib wrote no image %s" % target)


def error_histograms(reference, constraints=None, folder="build/report", corner="tt"):
    """Figures and a PNG histogram per arc class against the kit's tables; the constraint
    classes only when a constraint study's figures are given."""
    delay_points, constraint_rows = read_reference(reference)
    constraint_points = None if constraints is None else read_constraints(constraints)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    result = {"corner": corner, "reference": str(reference),
              "constraints": None if constraints is None else str(constraints),
              "reference_constraint_rows": constraint_rows, "classes": {}}
    names = DELAY_CLASSES + (() if constraints is None else CONSTRAINT_CLASSES)
    points = delay_points + (constraint_points or [])
    for name in names:
        unit = "%" if name in DELAY_CLASSES else "ps"
        figures = class_figures([p for p in points if p.arc_class == name], BIN_PERCENT if unit == "%" else BIN_PS)
        figures["unit"] = unit
        figures["png"] = None
        if figures["count"]:
            target = folder / ("histogram_%s_%s.png" % (corner, name.replace(" ", "_")))
            plot(name, corner, figures, unit, target)
            figures["png"] = str(target)
            print("histograms: %-34s %4d points, median %+8.2f %s, wrote %s"
                  % (name, figures["count"], figures["median"], unit, target))
        else:
            print("histograms: %-34s no points (%d floored)" % (name, figures["floored"]))
        result["classes"][name] = figures
    if constraints is None:
        print("histograms: constraints were not given, so only the delay classes are binned")
    return result


def _where(worst):
    return "%s %s %s %s (%s)" % (worst["cell"], worst["arc"], worst["timing_type"], worst["table"], worst["index"])


def markdown_table(result):
    """The figures as markdown for doc/results.md."""
    lines = ["Errors against the kit's tables at corner %s, from `%s`." % (result["corner"], result["reference"]),
             "Delay and transition errors are (own - kit) / kit in percent, and constraint errors are "
             "own - kit in ps.", ""]
    lines += ["| class | points | median | 90th percentile of the absolute error | worst | where |",
              "|---|---|---|---|---|---|"]
    floored = 0
    for name, figures in result["classes"].items():
        unit = figures["unit"]
        floored += figures["floored"]
        points = str(figures["count"])
        if figures["floored"]:
            points += " (%d floored left out)" % figures["floored"]
        if not figures["count"]:
            lines.append("| %s | %s | no points | no points | no points | |" % (name, points))
            continue
        worst = figures["worst"]
        lines.append("| %s | %s | %+.2f %s | %.2f %s | %+.2f %s | %s |"
                     % (name, points, figures["median"], unit, figures["p90_absolute"], unit, worst["error"], unit,
                        _where(worst)))
    lines.append("")
    if result["constraints"] is None:
        lines.append("Constraints were not given, so the %s classes are not shown." % ", ".join(CONSTRAINT_CLASSES))
    else:
        lines.append("Constraint points come from `%s`. %d pulse-width points at the full-ramp floor in both "
                     "libraries were left out of the medians and histograms." % (result["constraints"], floored))
    if result["reference_constraint_rows"]:
        lines.append("The %d constraint rows of the reference csv are not binned, because the constraint classes "
                     "come from the constraint study." % result["reference_constraint_rows"])
    return "\n".join(lines) + "\n"
