"""Constraint jobs and their plans"""

import sys
from dataclasses import dataclass
from pathlib import Path

from aft_clock import bisect, conditions, kit, measure, measurements, spice
from aft_clock.benches import clockgate, constraint, core, flop, kinds, latch, states, stimulus
from aft_clock.benches.core import Bench
from aft_clock.conditions import checks
from aft_clock.equations import model, read_cell, reader
from aft_clock.kit import Kit
from aft_clock.surrogate import stages as stage_finder

# every module that plans a constraint job, fills its deck, runs its trials or judges them: the
# cache key of a constraint job and the fingerprint of its committed record are made from this
# table, with the modules of the cell's bench kind
CONSTRAINT_CODE = (bisect, conditions, kit, measure, measurements, spice, constraint, core, flop, kinds, states,
                   stimulus, model, reader, stage_finder, sys.modules[__name__])
KIND_CODE = {"flipflop": (), "latch": (latch,), "clock_gate": (latch, clockgate)}


class CharacterizeError(RuntimeError):
    pass


@dataclass(frozen=True)
class Job:
    kind: str                 # pincap, direct, reference, surrogate, study, constraint, between
    cell_path: str
    corner: str
    netlist: str = ""         # an extracted netlist; empty for the kit's plain one
    arc: str = ""             # direct: name of the arc and edge
    check: int = -1           # constraint: position in the check list
    edge: str = ""
    folder: str = ""
    points: tuple = ()        # study: (transition ns, load pF) pairs; between: related and constrained ns

    def label(self):
        cell = Path(self.cell_path).stem.replace("sky130_fd_sc_hd__", "")
        return "%s %s %s%s" % (cell, self.kind, self.arc, "" if self.check < 0 else "check%d %s" % (self.check, self.edge))


class Context:
    """Cell model, kit data and bench of one cell at one corner, as its constraint jobs see them."""

    def __init__(self, cell_path, corner_name, netlist=""):
        self.cell_path = Path(cell_path)
        self.cell = read_cell(cell_path)
        if len(self.cell.elements) != 1:
            raise CharacterizeError("%s: one sequential element is supported, not %d"
                                    % (cell_path, len(self.cell.elements)))
        self.element = self.cell.elements[0]
        try:
            self.kind = kinds.of(self.element)
        except core.BenchError as error:
            raise CharacterizeError("%s: %s" % (cell_path, error)) from None
        self.kit = Kit()
        self.corner = self.kit.corner(corner_name)
        self.info = self.kit.cell(self.cell.name, corner_name)
        if netlist and not Path(netlist).is_file():
            raise CharacterizeError("%s: no extracted netlist %s; run signoff extract first"
                                    % (self.cell.name, netlist))
        netlist_path = Path(netlist) if netlist else self.kit.spice
        subckt, ports = self.kit.subckt(self.cell.name, netlist or None)
        thresholds = self.info.thresholds
        for name in ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct",
                     "slew_upper_threshold_pct"):
            if thresholds[name + "_rise"] != thresholds[name + "_fall"]:
                raise CharacterizeError("%s differs for rise and fall in the kit" % name)
        if thresholds["input_threshold_pct_rise"] != thresholds["output_threshold_pct_rise"]:
            raise CharacterizeError("input and output delay thresholds differ in the kit")
        outputs = [pin for pin in self.cell.outputs if pin in ports]
        self.bench = Bench(
            cell=self.cell.name, netlist=netlist_path, ports=ports, inputs=list(self.cell.inputs),
            outputs=outputs, corner=self.corner.name, process=self.corner.process, vdd=self.corner.vdd,
            temp=self.corner.temp, models=self.kit.model_library,
            slew_lower=thresholds["slew_lower_threshold_pct_rise"] / 100,
            slew_upper=thresholds["slew_upper_threshold_pct_rise"] / 100,
            delay_threshold=thresholds["input_threshold_pct_rise"] / 100,
            largest_load=max(max(self.info.loads[pin]) for pin in outputs))
        self.observed = self.kind.observed(self.cell, self.element)
        if self.observed not in outputs:
            raise CharacterizeError("%s: the benches observe %s, which is no port of the netlist"
                                    % (self.cell.name, self.observed))
        self.storage = stage_finder.output_stage_gate(subckt, self.observed)
        self.transitions = [t * 1e-9 for t in self.info.transitions]
        self.constraint_transitions = [t * 1e-9 for t in self.info.constraint_transitions]
        self.constraint_grid = with_middles(self.constraint_transitions)
        self.fast = self.transitions[0]
        self.checks = checks(self.cell)

    def loads(self, pin):
        return self.info.loads[pin]

    def kit_values(self):
        """The kit's grids, loads, thresholds and supply as the benches read them."""
        bench = self.bench
        return {"transitions": self.info.transitions, "constraint_transitions": self.info.constraint_transitions,
                "loads": self.info.loads, "thresholds": [bench.slew_lower, bench.delay_threshold, bench.slew_upper],
                "supply": [bench.vdd, bench.temp, bench.process]}

    def stamp(self, job):
        """Fingerprint of a constraint or between-points job's deck, filled and not run."""
        return measurements.fingerprint(constraint_deck(job, self), job.folder, self.cell_path, self.kit_values(),
                                        constraint_code_hash(self.kind.name), self.plan(job).fields())

    def plan(self, job):
        """What a constraint or between-points job hands to the bench."""
        if job.kind not in ("constraint", "between"):
            raise CharacterizeError("%s is no constraint job" % job.label())
        load = self.loads(self.observed)[0]
        return ConstraintPlan(table=self.table(job.check, job.edge, *job_grid(job)), storage=self.storage,
                              load_pf=load, fast=self.fast, refine=job.kind == "constraint",
                              planner=self.planner(load))

    def planner(self, load):
        """Edge planner of the cell's kind, asserting at the grid's fastest and slowest transition."""
        return self.kind.planner(self.bench, self.cell, self.element, self.fast, load,
                                 max(self.constraint_transitions))

    def table(self, number, edge, related=None, constrained=None):
        """Bench table of a check on the kit's constraint grid, or on given transitions (s)."""
        check = self.checks[number]
        try:
            found = self.kind.table_states(self.cell, self.element, check, edge)
        except core.BenchError as error:
            raise CharacterizeError(str(error)) from None
        related = list(related or self.constraint_grid)
        if check.kind == "min_pulse_width":
            return constraint.Table(check, edge, found, related)
        return constraint.Table(check, edge, found, related, list(constrained or self.constraint_grid))


@dataclass
class ConstraintPlan:
    """The table, judged nodes, load, refinement and edge planner of one constraint job."""

    table: constraint.Table
    storage: str
    load_pf: float
    fast: float
    refine: bool
    planner: object

    def fields(self):
        """Every planned field that reaches the bench or its judgement, as a record's
        fingerprint holds them."""
        table, planner = self.table, self.planner
        check = table.check
        return {"check": [check.kind, check.pin, check.related_pin, check.timing_type, table.edge],
                "when": check.when, "states": [state.label() for state in table.states],
                "related": [round(t * 1e9, 6) for t in table.related],
                "constrained": None if table.constrained is None else [round(t * 1e9, 6) for t in table.constrained],
                "judged": [planner.output, self.storage], "load_pf": self.load_pf,
                "fast_ns": round(self.fast * 1e9, 6), "refine": self.refine,
                "planner": [type(planner).__name__, type(planner.flop).__name__],
                "histories": {state.label(): [history.label() for history in planner.histories(table, state)]
                              for state in table.states},
                "outcome": constraint.OUTCOME[check.kind],
                "criteria": {"pushout": constraint.PUSHOUT, "reach": constraint.REACH, "hold": constraint.HOLD,
                             "resolution_s": constraint.RESOLUTION, "scan_fraction": constraint.SCAN_FRACTION,
                             "after_s": constraint.AFTER, "refine_levels": constraint.REFINE_LEVELS,
                             "refine_s": constraint.REFINE_SECONDS, "grid_refine_s": constraint.GRID_REFINE_SECONDS}}


def constraint_code_hash(bench_kind):
    """Hash of the code that a constraint or between-points job of a bench kind runs through."""
    if bench_kind not in KIND_CODE:
        raise CharacterizeError("no bench code is known for a %s" % bench_kind)
    return spice.code_hash(*(CONSTRAINT_CODE + KIND_CODE[bench_kind]))


def job_grid(job):
    """Related and constrained transitions (s) of a between-points job; None for the kit's grid."""
    if job.kind != "between":
        return None, None
    related, constrained = job.points
    return [t * 1e-9 for t in related], [t * 1e-9 for t in constrained] or None


def constraint_deck(job, context):
    plan = context.plan(job)
    return constraint.deck_text(context.bench, plan.table, plan.load_pf, job.folder)


def run_constraint(job, context, folder):
    """Bisect one constraint or between-points job and give its result with its fingerprint."""
    stamp = context.stamp(job)
    plan = context.plan(job)
    table, load = plan.table, plan.load_pf
    values, trials, log, usage = constraint.run_table(context.bench, context.cell, context.element, table, folder,
                                                      plan.fast, load, plan.storage, refine=plan.refine,
                                                      planner=plan.planner)
    check = table.check
    columns = table.constrained or [None]
    added = sorted(set(table.related) - set(context.constraint_transitions))
    across = sorted(set(table.constrained or ()) - set(context.constraint_transitions))
    grid = [[values[(r, c)][0] * 1e9 for c in columns] for r in table.related]
    result = {"check": job.check, "kind": check.kind, "pin": check.pin, "related_pin": check.related_pin,
              "timing_type": check.timing_type, "edge": job.edge, "when": check.when,
              "sdf_cond": check.sdf_cond, "index_1": [t * 1e9 for t in table.related],
              "index_2": None if table.constrained is None else [t * 1e9 for t in table.constrained],
              "added_transitions": [t * 1e9 for t in added], "added_constrained": [t * 1e9 for t in across],
              "middles": [bracket.record(*point) for point, bracket in sorted(table.middles.items(),
                                                                              key=lambda item: _order(item[0]))],
              "values": grid if table.constrained else [row[0] for row in grid],
              "worst_state": [[values[(r, c)][1] for c in columns] for r in table.related],
              "by_state": [[{k: v * 1e9 for k, v in values[(r, c)][2].items()} for c in columns]
                           for r in table.related],
              "trials": sum(trials.values()), "load_pf": load, "log": log,
              "states": [state.label() for state in table.states], "fingerprint": stamp}
    return result, usage


def _order(point):
    related, constrained = point
    return related, -1.0 if constrained is None else constrained


def with_middles(grid):
    """A constraint axis with the middle of each interval added: the kit's three points leave
    up to 31 ps between points on dfrtp_4's recovery, against a 10 ps bound."""
    middles = [0.5 * (low + high) for low, high in zip(grid, grid[1:])]
    return sorted(set(grid) | set(middles))


def between_jobs(cell_path, corner, netlist, run_root):
    """Bisection of every constraint table of a cell at transitions inside the first and the
    last interval of its axes, to compare with the written table between grid points."""
    context = Context(cell_path, corner, netlist)
    related = off_grid([t * 1e9 for t in context.constraint_transitions])
    base = Path(run_root) / corner / context.cell.name / "between"
    jobs = []
    for number, check in enumerate(context.checks):
        for edge in check.edges:
            constrained = () if check.kind == "min_pulse_width" else tuple(related)
            folder = base / ("%s_%s_%s_%s" % (check.kind, check.pin, check.related_pin, edge))
            jobs.append(Job("between", str(cell_path), corner, netlist, check=number, edge=edge, folder=str(folder),
                            points=(tuple(related), constrained)))
    return jobs


def off_grid(grid):
    """Transitions inside the first and the last interval of a constraint axis, ns."""
    first = grid[0] + 0.4 * (grid[1] - grid[0])
    last = grid[-2] + 0.6 * (grid[-1] - grid[-2])
    return [round(first, 6), round(last, 6)]
