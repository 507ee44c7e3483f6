"""Surrogate against direct ngspice at unseen points"""

import json
import re
import statistics
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from aft_clock.characterize import CharacterizeError, Context, Job, model_path, run_jobs
from aft_clock.studies import read_pending
from aft_clock.surrogate import SurrogateError
from aft_clock.surrogate import model as surrogate_model
from aft_clock.surrogate.predict import Predictor

BOUND_SHARE = 0.05          # worst point: 5% or 2 ps, whichever is larger
BOUND_SECONDS = 2e-12
BIAS_SHARE = 0.01           # signed median error per arc class
POINT_KEYS = {"cell", "arc", "transition_ns", "load_pf", "origin"}
ORIGINS = ("unseen", "signoff")


class StudyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    cell: str
    arc: str
    transition_ns: float
    load_pf: float
    origin: str


@dataclass
class Comparison:
    point: Point
    state: str
    figure: str            # delay or transition
    direct: float          # s
    surrogate: float       # s
    written: bool          # the arc's tables come from the surrogate

    @property
    def error(self):
        return self.surrogate - self.direct

    @property
    def share(self):
        return self.error / abs(self.direct)

    @property
    def bound(self):
        return max(BOUND_SHARE * abs(self.direct), BOUND_SECONDS)

    @property
    def passed(self):
        return abs(self.error) <= self.bound


def read_points(path):
    """The study's fixed points; an unknown key, a missing one or a bad value is an error."""
    path = Path(path)
    if not path.is_file():
        raise StudyError("no point list %s" % path)
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise StudyError("%s: %s" % (path, error)) from None
    rows = data.get("point")
    if set(data) != {"point"} or not isinstance(rows, list) or not rows:
        raise StudyError("%s must hold [[point]] tables and nothing else" % path)
    points = []
    for number, row in enumerate(rows, 1):
        if set(row) != POINT_KEYS:
            raise StudyError("%s: point %d has keys %s, not %s" % (path, number, sorted(row), sorted(POINT_KEYS)))
        if row["origin"] not in ORIGINS:
            raise StudyError("%s: point %d has origin %r, not one of %s" % (path, number, row["origin"], ORIGINS))
        for key in ("transition_ns", "load_pf"):
            if not isinstance(row[key], (int, float)) or not row[key] > 0:
                raise StudyError("%s: point %d has %s %r" % (path, number, key, row[key]))
        points.append(Point(row["cell"], row["arc"], float(row["transition_ns"]), float(row["load_pf"]),
                            row["origin"]))
    if len(set(points)) != len(points):
        raise StudyError("%s lists a point twice" % path)
    return points


def unseen_check(points, context, model):
    """Every arc has unseen points, each off the kit's grid in both axes and inside it, and
    some in the last interval of each axis."""
    transitions = [t * 1e9 for t in context.transitions]
    last = {}
    for point in points:
        if point.origin != "unseen":
            continue
        if point.arc not in model["arcs"]:
            raise StudyError("point %s names an arc that the model lacks" % (point,))
        loads = context.loads(model["arcs"][point.arc]["output"])
        for value, grid, axis in ((point.transition_ns, transitions, "transition"), (point.load_pf, loads, "load")):
            if any(abs(value - node) <= 1e-6 * node for node in grid):
                raise StudyError("unseen point %s lies on the %s grid" % (point, axis))
            if not grid[0] < value < grid[-1]:
                raise StudyError("unseen point %s lies outside the %s grid" % (point, axis))
        flags = last.setdefault(point.arc, [False, False])
        flags[0] |= point.transition_ns > transitions[-2]
        flags[1] |= point.load_pf > loads[-2]
    for arc in model["arcs"]:
        if not all(last.get(arc, [False, False])):
            raise StudyError("arc %s has no unseen point in the last interval of each axis" % arc)


def signoff_points(report_path):
    """The grid points (arc, transition ns, load pF) of signoff's delay and slew items."""
    path = Path(report_path)
    if not path.is_file():
        raise StudyError("no sign-off report %s" % path)
    try:
        report = json.loads(path.read_text())
        items = report["checks"]["arcs"]["items"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise StudyError("%s has no arcs items: %s" % (path, error)) from None
    found = set()
    pattern = re.compile(r"at slew ([0-9.eE+-]+) ps \(a straight ramp\), load ([0-9.eE+-]+) fF")
    for item in items:
        parts = item.get("name", "").split("/")
        if len(parts) < 5 or parts[2] not in ("delay", "slew") or parts[-1] == "between":
            continue
        cell, _, _, pins, edge = parts[:5]
        match = pattern.search(item.get("text", ""))
        if match is None:
            raise StudyError("cannot read the point of sign-off item %s: %r" % (item["name"], item.get("text")))
        # a conditional arc's item carries its condition after '@'
        related, output = pins.split("@")[0].split("-")
        found.add((cell, "%s_%s_%s" % (related, output, edge), float(match.group(1)) / 1000,
                   float(match.group(2)) / 1000))
    if not found:
        raise StudyError("%s holds no delay or slew item at a grid point" % path)
    return found


def check_signoff(points, report_path, cells, tolerance=0.002):
    """Every grid point that signoff simulated on a cell with a surrogate stands in the point
    list as a signoff point; `cells` names those cells."""
    listed = [p for p in points if p.origin == "signoff"]
    missing = []
    for cell, arc, transition, load in sorted(signoff_points(report_path)):
        if cell not in cells:
            continue
        if not any(p.cell == cell and p.arc == arc and abs(p.transition_ns - transition) <= tolerance * transition
                   and abs(p.load_pf - load) <= tolerance * load for p in listed):
            missing.append("%s %s at %.4g ns, %.4g pF" % (cell, arc, transition, load))
    if missing:
        raise StudyError("signoff simulated grid points that the study lacks: %s" % "; ".join(missing))


def worst(comparisons):
    """The comparison furthest past its bound, as a share of the bound."""
    if not comparisons:
        raise StudyError("no comparison to pick from")
    return max(comparisons, key=lambda c: abs(c.error) / c.bound)


ARC_CLASSES = {"rising_edge": "clock to output", "falling_edge": "clock to output", "clear": "asynchronous to output",
               "preset": "asynchronous to output", "combinational": "data to output"}


def arc_class(arc):
    if arc["timing_type"] not in ARC_CLASSES:
        raise StudyError("arc with timing type %r has no class" % arc["timing_type"])
    return ARC_CLASSES[arc["timing_type"]]


def biases(comparisons, models):
    """Signed median error share per arc class and figure, each arc classed by the model of its
    own cell; `models` maps each cell to its surrogate model."""
    groups = {}
    for comparison in comparisons:
        cell, arc = comparison.point.cell, comparison.point.arc
        if cell not in models:
            raise StudyError("no surrogate model of %s to class %s by" % (cell, arc))
        if arc not in models[cell]["arcs"]:
            raise StudyError("the surrogate model of %s lacks arc %s" % (cell, arc))
        key = (arc_class(models[cell]["arcs"][arc]), comparison.figure)
        groups.setdefault(key, []).append(comparison.share)
    return {key: statistics.median(values) for key, values in sorted(groups.items())}


def bias_verdicts(comparisons, models):
    """Signed median of each arc class and figure, with True where it lies within BIAS_SHARE."""
    return {key: (value, abs(value) <= BIAS_SHARE) for key, value in biases(comparisons, models).items()}


def run(points_path, corner, build="build", pending="signoff/pending", workers=None, cells=None):
    """Direct ngspice against the surrogate at every listed point; prints each and gates."""
    started = time.time()
    points = read_points(points_path)
    rows = read_pending(pending)
    by_cell = {}
    for point in points:
        by_cell.setdefault(point.cell, []).append(point)
    cell_paths = {Path(path).stem: path for path in (cells or [])}

    comparisons = []
    unanswered = {}
    models = {}
    usage_by_cell = {}
    misses = []
    for cell, cell_points in by_cell.items():
        if cell not in cell_paths:
            raise StudyError("the study lists %s, which is not among the cells given" % cell)
        path = cell_paths[cell]
        netlist = str(Path(build) / "extracted" / (cell + ".spice"))
        context = Context(path, corner, netlist)
        model = models[cell] = surrogate_model.read(model_path(build, corner, cell))
        unseen_check(cell_points, context, model)
        written = set(context.surrogate_arcs())
        base = Path(build) / "run" / corner / cell / "study"
        jobs = []
        for arc in sorted({p.arc for p in cell_points}):
            pairs = tuple((p.transition_ns, p.load_pf) for p in cell_points if p.arc == arc)
            jobs.append(Job("study", str(path), corner, netlist, arc=arc, folder=str(base / arc), points=pairs))
        results = run_jobs(jobs, Path(build) / "cache", workers)
        usage = usage_by_cell.setdefault(cell, {"processes": 0, "analyses": {}, "cpu_seconds": 0.0})
        bench = context.bench
        thresholds = (bench.slew_lower, bench.delay_threshold, bench.slew_upper)
        for job in jobs:
            result = results[job]

            # only the runs that qualify a table the surrogate writes count for the surrogate
            if job.arc in written:
                for kind, value in result["usage"]["analyses"].items():
                    usage["analyses"][kind] = usage["analyses"].get(kind, 0) + value
                usage["processes"] += result["usage"]["processes"]
                usage["cpu_seconds"] += result["usage"]["cpu_seconds"]
            predictor = Predictor(model, job.arc, bench.slew_span, thresholds)
            arc_points = [p for p in cell_points if p.arc == job.arc]
            for state in result["states"]:
                predicted = candidate(predictor, arc_points, state["state"], job.arc in written)
                if isinstance(predicted, str):
                    unanswered.setdefault((cell, job.arc), "%s: %s" % (state["state"], predicted))
                    continue
                delay, transition = predicted
                for k, point in enumerate(arc_points):
                    for figure, measured, predicted in (("delay", state["delay"][k], delay[k]),
                                                        ("transition", state["transition"][k], transition[k])):
                        comparisons.append(Comparison(point, state["state"], figure, measured, float(predicted),
                                                      job.arc in written))
        for arc in sorted({p.arc for p in cell_points} - written):
            key = "spec:surrogate:%s/%s" % (cell, arc)
            if key not in rows:
                misses.append("%s is written from the direct sweep but has no pending row %s" % (arc, key))

    print_table(comparisons)
    gated = [c for c in comparisons if c.written]
    failures = ["%s %s %s %s at %.4g ns, %.4g pF: %+.2f%% (%+.2f ps), bound %.2f ps"
                % (c.point.cell, c.point.arc, c.state, c.figure, c.point.transition_ns, c.point.load_pf,
                   100 * c.share, c.error * 1e12, c.bound * 1e12) for c in gated if not c.passed]
    if not gated:
        failures.append("no point of an arc that the surrogate writes was compared")
    print()
    verdicts = bias_verdicts(gated, models)
    for (name, figure), (value, within) in verdicts.items():
        print("unseen: %-24s %-10s signed median %+.2f%% (bound %g%%) %s"
              % (name, figure, 100 * value, 100 * BIAS_SHARE, "pass" if within else "FAIL"))
        if not within:
            failures.append("%s %s signed median %+.2f%% past %g%%" % (name, figure, 100 * value, 100 * BIAS_SHARE))
    direct_arcs = sorted({(c.point.cell, c.point.arc) for c in comparisons if not c.written})
    for cell, arc in direct_arcs:
        own = [c for c in comparisons if (c.point.cell, c.point.arc) == (cell, arc)]
        far = worst(own)
        print("unseen: %s %s is written from the direct sweep; its surrogate misses by up to %+.1f%% (%s, %s at "
              "%.4g ns, %.4g pF)" % (cell, arc, 100 * far.share, far.state, far.figure, far.point.transition_ns,
                                    far.point.load_pf))
    for (cell, arc), message in sorted(unanswered.items()):
        print("unseen: %s %s is written from the direct sweep; its surrogate gives no answer (%s)"
              % (cell, arc, message))
    figures = {"comparisons": len(comparisons), "gated": len(gated), "usage_by_cell": usage_by_cell,
               "no_answer": {"%s/%s" % key: message for key, message in sorted(unanswered.items())},
               "worst": None if not gated else _describe(worst(gated)),
               "biases": {"%s %s" % key: value for key, (value, _) in verdicts.items()},
               "direct_arcs": {"%s/%s" % (cell, arc): _describe(worst([c for c in comparisons
                                                                       if (c.point.cell, c.point.arc) == (cell, arc)]))
                               for cell, arc in direct_arcs},
               "failures": failures + misses, "seconds": round(time.time() - started, 1)}
    target = Path(build) / "report" / ("unseen_%s.json" % corner)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(json.dumps(figures, indent=1))
    if failures or misses:
        raise StudyError("the unseen-point study failed:\n    " + "\n    ".join(failures + misses))
    print("unseen: %d points of %d surrogate arcs within 5%% or 2 ps; figures in %s"
          % (len(gated), len({(c.point.cell, c.point.arc) for c in gated}), target))
    return figures


def candidate(predictor, points, state, written):
    """The surrogate's delays and transitions at the points, or, for an arc written from the
    direct sweep, the solver's message where its model gives no answer; for an arc that the
    surrogate writes, no answer is a failure."""
    try:
        return predictor.points([p.transition_ns * 1e-9 for p in points], [p.load_pf for p in points], state)
    except SurrogateError as error:
        if written:
            raise StudyError("%s %s (%s): the surrogate gives no answer: %s"
                             % (points[0].cell, points[0].arc, state, error)) from None
        return str(error)


def _describe(comparison):
    c = comparison
    return {"cell": c.point.cell, "arc": c.point.arc, "state": c.state, "figure": c.figure,
            "transition_ns": c.point.transition_ns, "load_pf": c.point.load_pf, "direct_ps": c.direct * 1e12,
            "surrogate_ps": c.surrogate * 1e12, "error_pct": 100 * c.share}


def print_table(comparisons):
    print("%-26s %-15s %-8s %-37s %-10s %9s %9s %10s %8s %s" % (
        "cell", "arc", "origin", "state", "figure", "ns", "pF", "ngspice ps", "error %", "verdict"))
    for c in comparisons:
        verdict = ("pass" if c.passed else "FAIL") if c.written else ("pass" if c.passed else "miss") + " (direct arc)"
        print("%-26s %-15s %-8s %-37s %-10s %9.4g %9.4g %10.2f %+8.2f %s" % (
            c.point.cell.replace("sky130_fd_sc_hd__", ""), c.point.arc, c.point.origin, c.state, c.figure,
            c.point.transition_ns, c.point.load_pf, c.direct * 1e12, 100 * c.share, verdict))
    sys.stdout.flush()
