"""Characterisation of cells at one corner"""

import hashlib
import json
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import asdict
from pathlib import Path

import numpy as np
import sympy
from tqdm import tqdm

from aft_clock import conditions, files, measurements, overrides, planning, registry, spice
from aft_clock.benches import core, direct, pincap
from aft_clock.equations import read_cell, reader
from aft_clock.kit import Kit
from aft_clock.planning import CharacterizeError, Job, between_jobs, job_grid, off_grid, with_middles  # noqa: F401
from aft_clock.surrogate import session as fit_session

# modules that only jobs other than constraint jobs run through, beside planning's table
OTHER_CODE = (direct, pincap, fit_session, sys.modules[__name__])
CAPACITANCE_SLEW_INDEX = 3      # grid transition at which pin capacitance is measured


class Context(planning.Context):
    """Cell model, kit data and bench of one cell at one corner, with its surrogate settings."""

    def __init__(self, cell_path, corner_name, netlist=""):
        super().__init__(cell_path, corner_name, netlist)
        settings = fit_session.settings_path(cell_path)
        self.settings = fit_session.read_settings(settings) if settings.is_file() else None

    def arcs(self):
        """Output arcs of the element, one per related edge and output edge."""
        return self.kind.arcs(self.cell, self.element, self.bench.outputs)

    def direct_arcs(self):
        """Arcs written from the direct sweep: every arc of a cell without surrogate settings,
        else those that its settings name with their reason."""
        names = [arc.name() for arc in self.arcs()]
        if self.settings is None:
            return names
        unknown = sorted(set(self.settings.direct) - set(names))
        if unknown:
            raise CharacterizeError("%s: settings name arcs %s, which the cell lacks" % (self.cell.name, unknown))
        return [name for name in names if name in self.settings.direct]

    def surrogate_arcs(self):
        direct_names = self.direct_arcs()
        return [arc.name() for arc in self.arcs() if arc.name() not in direct_names]

    def arc(self, name):
        for arc in self.arcs():
            if arc.name() == name:
                return arc
        raise CharacterizeError("%s has no arc %s" % (self.cell.name, name))


def code_hash(job_kind, bench_kind):
    """Hash of the code that a job runs through: a constraint or between-points job's from
    planning's table, every module for any other job."""
    if job_kind in ("constraint", "between"):
        return planning.constraint_code_hash(bench_kind)
    every = planning.CONSTRAINT_CODE + tuple(module for group in planning.KIND_CODE.values()
                                             for module in group) + OTHER_CODE
    return spice.code_hash(*dict.fromkeys(every))


def jobs_for(cell_path, corner, netlist, run_root):
    context = Context(cell_path, corner, netlist)
    name = context.cell.name
    base = Path(run_root) / corner / name
    jobs = [Job("pincap", str(cell_path), corner, netlist, folder=str(base / "pincap"))]
    for name in context.direct_arcs():
        jobs.append(Job("direct", str(cell_path), corner, netlist, arc=name, folder=str(base / ("direct_" + name))))
    if context.settings is not None:
        jobs.append(Job("surrogate", str(cell_path), corner, netlist, folder=str(base / "surrogate")))
        reference = context.settings.count_arc
        if reference:
            jobs.append(Job("reference", str(cell_path), corner, netlist, arc=reference,
                            folder=str(base / ("reference_" + reference))))
    for number, check in enumerate(context.checks):
        for edge in check.edges:
            folder = base / ("%s_%s_%s_%s" % (check.kind, check.pin, check.related_pin, edge))
            jobs.append(Job("constraint", str(cell_path), corner, netlist, check=number, edge=edge,
                            folder=str(folder)))
    return jobs


def deck_of(job, context):
    bench = context.bench
    if job.kind == "pincap":
        return pincap.deck_text(bench, context.loads(bench.outputs[0])[0], job.folder)
    if job.kind in ("direct", "reference", "study"):
        arc = context.arc(job.arc)
        return direct.deck_text(bench, arc, context.loads(arc.output), job.folder)
    if job.kind == "surrogate":
        plan = fit_session.Plan(context, context.settings)
        return plan.deck(plan.write_forced(forced_path(job)), job.folder)
    return planning.constraint_deck(job, context)


def key_inputs(job, context):
    """Everything a job's result depends on, by value or by content hash."""
    bench = context.bench
    fields = asdict(job)
    fields.pop("folder")
    fields.pop("netlist")
    return {
        "deck": spice.deck_hash(deck_of(job, context), base=job.folder),
        "job": fields,
        "cell_text": Path(job.cell_path).read_text(),
        "settings": None if context.settings is None else asdict(context.settings),
        "transitions": context.transitions,
        "constraint_transitions": context.constraint_transitions,
        "loads": context.info.loads,
        "thresholds": [bench.slew_lower, bench.delay_threshold, bench.slew_upper],
        "supply": [bench.vdd, bench.temp, bench.process],
        "liberty": spice.file_hash(context.info.liberty),
        "netlist": spice.file_hash(bench.netlist),
        "template": spice.file_hash(spice.DECKS / core.TEMPLATE),
        "grammar": spice.file_hash(reader.GRAMMAR),
        "code": code_hash(job.kind, context.kind.name),
        "plan": context.plan(job).fields() if job.kind in ("constraint", "between") else None,
    }


def forced_path(job):
    """The copy of the subcircuit with its solved nets as ports, beside the run folders."""
    folder = Path(job.folder)
    return folder.parent / ("%s.forced.spice" % folder.parent.name)


def cache_key(job, context):
    text = json.dumps(key_inputs(job, context), sort_keys=True, default=str)
    return hashlib.sha256(text.encode()).hexdigest()


def run_job(job, cache_dir):
    """Run one job in its own folder, or take its result from the cache."""
    registry.check()
    context = Context(job.cell_path, job.corner, job.netlist)
    key = cache_key(job, context)
    cached = Path(cache_dir) / (key + ".json")
    result = files.read_entry(cached)
    if result is not None:
        result["cached"] = True
        return result
    started = time.time()
    bench = context.bench
    folder = Path(job.folder)
    if job.kind == "pincap":
        load = context.loads(bench.outputs[0])[0]
        slew = context.transitions[CAPACITANCE_SLEW_INDEX]
        plans = pincap.flop_plans(bench, context.cell, context.element, slew, context.fast, load)
        values, usage = pincap.measure_pins(bench, plans, folder, load)
        result = {"pins": values, "slew_ns": slew * 1e9, "load_pf": load}
    elif job.kind == "surrogate":
        plan = fit_session.Plan(context, context.settings)
        data = fit_session.run(plan, plan.write_forced(forced_path(job)), folder)
        usage = data.pop("usage")
        result = {"session": data}
    elif job.kind == "study":
        arc = context.arc(job.arc)
        pairs = [(slew * 1e-9, load) for slew, load in job.points]
        per_state, usage = direct.run_points(bench, context.cell, context.element, arc, pairs, folder, context.fast,
                                             context.loads(arc.output)[0])
        result = {"arc": job.arc, "points": [list(pair) for pair in job.points], "states": per_state}
    elif job.kind == "reference":
        arc = context.arc(job.arc)
        loads = context.loads(arc.output)
        arc.states = arc.states[:1]
        per_state, grid, added, usage = direct.sweep(bench, context.cell, context.element, arc,
                                                     context.transitions, loads, folder, context.fast,
                                                     refine=False)
        result = {"arc": job.arc, "state": per_state[0]["state"], "index_1": [t * 1e9 for t in grid],
                  "index_2": loads, "delay": _ns(per_state[0]["delay"]),
                  "transition": _ns(per_state[0]["transition"])}
    elif job.kind == "direct":
        arc = context.arc(job.arc)
        loads = context.loads(arc.output)
        per_state, grid, added, usage = direct.sweep(bench, context.cell, context.element, arc,
                                                     context.transitions, loads, folder, context.fast)
        result = {"arc": job.arc, "output": arc.output, "related_pin": arc.related_pin,
                  "timing_type": arc.timing_type, "timing_sense": arc.timing_sense,
                  "output_edge": arc.output_edge, "index_1": [t * 1e9 for t in grid],
                  "added_transitions": [t * 1e9 for t in added],
                  "index_2": loads, "groups": side_groups(context, arc, per_state),
                  "states": [{"state": r["state"], "delay": _ns(r["delay"]), "transition": _ns(r["transition"])}
                             for r in per_state]}
    else:
        result, usage = planning.run_constraint(job, context, folder)
    result["kind"] = job.kind
    result["usage"] = usage
    result["wall_seconds"] = round(time.time() - started, 2)
    result["deck"] = str(folder / "deck.sp")
    result["deck_hash"] = key
    files.write_json(cached, result)
    result["cached"] = False
    return result


def side_groups(context, arc, per_state):
    """One written arc per group of agreeing side states, each with its condition."""
    groups = direct.group_states(per_state)
    written = []
    for number, group in enumerate(groups, 1):
        delay, transition, source = direct.worst(group)
        when = None
        if len(groups) > 1:
            when = group_condition(context.cell, [r["levels"] for r in group])
        written.append({"states": [r["state"] for r in group],
                        "when": None if when is None else when.liberty(),
                        "sdf_cond": None if when is None else "cond_%s_%s_%d" % (arc.related_pin, arc.output, number),
                        "delay": _ns(delay), "transition": _ns(transition), "worst_state": source})
    return written


def group_condition(cell, members):
    """Minimised condition that holds in a group's states and in no other swept state, because
    the groups share no state.

    A level that no swept state takes (RESET_B low while SET_B to Q is swept) stays in the
    condition, so an arc never claims a state that was not run."""
    def minterm(levels):
        return sympy.And(*[sympy.Symbol(pin) if level else ~sympy.Symbol(pin) for pin, level in levels.items()])

    group = sympy.Or(*[minterm(levels) for levels in members])
    return conditions.minimise(group, conditions.condition_order(cell))


def _ns(table):
    return [[value * 1e9 for value in row] for row in table]


def cores():
    return len(os.sched_getaffinity(0))


def run_jobs(jobs, cache_dir, workers=None, executor=None):
    """Run jobs on an executor with a progress bar; the first failure stops the run.

    On Ctrl-C or SIGTERM the ngspice processes that the run's own workers started are killed by their ids,
    and the run ends with registry.Interrupted, which carries their count."""
    workers = workers or cores()
    own = executor is None
    run = registry.Run() if own else None
    if own:
        executor = ProcessPoolExecutor(max_workers=workers, initializer=registry.worker_start,
                                       initargs=(str(run.folder),))
    results = {}
    futures = {}
    try:
        futures = {executor.submit(run_job, job, str(cache_dir)): job for job in jobs}
        with tqdm(total=len(futures), desc="ngspice runs", unit="run", file=sys.stderr,
                  mininterval=5.0) as bar:
            for future in as_completed(futures):
                job = futures[future]
                try:
                    results[job] = future.result()
                except Exception as error:
                    for other in futures:
                        other.cancel()
                    deck = Path(job.folder) / "deck.sp"
                    raise CharacterizeError("%s failed (deck %s): %s" % (job.label(), deck, error)) from error
                bar.set_postfix_str(job.label(), refresh=False)
                bar.update(1)
    except KeyboardInterrupt:
        for future in futures:
            future.cancel()
        raise registry.Interrupted(run.stop() if own else 0) from None
    finally:
        # after an interrupt, the workers' jobs fail at once, so this wait is short; the notes
        # stay until every worker has ended, because a worker without them would start ngspice
        if own:
            executor.shutdown(wait=True, cancel_futures=True)
            run.close()
    return results


CONSTRAINT_TABLE = {"rise": "rise_constraint", "high": "rise_constraint",
                    "fall": "fall_constraint", "low": "fall_constraint"}


def cell_record(context, results):
    """Liberty-ready record of one cell from its job results."""
    from aft_clock.liberty import expression, scan_test_cell, sequential_groups

    cell, element, info = context.cell, context.element, context.info
    pincaps = [r for r in results if r["kind"] == "pincap"]
    if len(pincaps) != 1:
        raise CharacterizeError("%s has %d pin capacitance results" % (cell.name, len(pincaps)))
    capacitance = pincaps[0]["pins"]
    groups = sequential_groups(cell)
    variables = {}
    for group in groups:
        variables[group["output"]] = group["variable1"]
        if group["complement"]:
            variables[group["complement"]] = group["variable2"]

    pins = []
    for pin in cell.inputs:
        if pin not in capacitance:
            raise CharacterizeError("%s: no capacitance measured for %s" % (cell.name, pin))
        pins.append({"name": pin, "direction": "input", "clock": pin == element.clock_pin,
                     "rise_capacitance": capacitance[pin]["rise"], "fall_capacitance": capacitance[pin]["fall"],
                     "max_transition": info.transitions[-1]})
    for pin in context.bench.outputs:
        if pin in variables:
            function = variables[pin]
        else:
            function = expression(cell.function(pin), variables)
        pins.append({"name": pin, "direction": "output", "function": function,
                     "max_capacitance": info.loads[pin][-1]})

    arcs = {}
    for result in (r for r in results if r["kind"] in ("direct", "surrogate_arc")):
        for group in result["groups"]:
            key = (result["output"], result["related_pin"], result["timing_type"], group["when"])
            arc = arcs.setdefault(key, {"pin": result["output"], "related_pin": result["related_pin"],
                                        "timing_type": result["timing_type"],
                                        "timing_sense": result["timing_sense"],
                                        "when": group["when"], "sdf_cond": group["sdf_cond"],
                                        "index_1": result["index_1"], "index_2": result["index_2"]})
            edge = result["output_edge"]
            arc["cell_" + edge] = group["delay"]
            arc[edge + "_transition"] = group["transition"]
            indices = arc.setdefault("indices", {})
            indices["cell_" + edge] = indices[edge + "_transition"] = (result["index_1"], result["index_2"])

    checks = {}
    for number, check in enumerate(context.checks):
        checks[number] = {"pin": check.pin, "related_pin": check.related_pin, "timing_type": check.timing_type,
                          "when": check.when, "sdf_cond": check.wire,
                          "tables": sorted({CONSTRAINT_TABLE[edge] for edge in check.edges}, reverse=True)}
    for result in sorted((r for r in results if r["kind"] == "constraint"), key=lambda r: (r["check"], r["edge"])):
        check = checks[result["check"]]
        check["index_1"], check["index_2"] = result["index_1"], result["index_2"]
        if result["timing_type"] == "min_pulse_width":
            check["related_output_pin"] = context.observed
        name = CONSTRAINT_TABLE[result["edge"]]
        check[name] = result["values"]
        check.setdefault("indices", {})[name] = (result["index_1"], result["index_2"])

    record = {"cell": cell.name, "area": info.area, "pg_pins": info.pg_pins, "sequential": groups,
              "pins": pins, "arcs": list(arcs.values()), "checks": [checks[k] for k in sorted(checks)]}
    test_cell = scan_test_cell(cell, groups, pins)
    if test_cell is not None:
        record["test_cell"] = test_cell
    if context.kind.name == "clock_gate":
        # a latch open while the clock is low, ANDed with the clock
        record["clock_gating_integrated_cell"] = "latch_posedge"
        roles = {element.clock_pin: "clock_gate_clock_pin", context.observed: "clock_gate_out_pin"}
        for pin in pins:
            role = roles.get(pin["name"], "clock_gate_enable_pin" if pin["direction"] == "input" else None)
            if role:
                pin[role] = True
    return record


def model_path(build, corner, cell):
    return Path(build) / "surrogate" / ("%s_%s.json" % (cell, corner))


def surrogate_results(context, data, build):
    """Tables of the arcs that the surrogate writes, from its model, with the solver's time."""
    from aft_clock.surrogate import model as surrogate_model
    from aft_clock.surrogate.predict import Predictor

    model = surrogate_model.build(data)
    surrogate_model.write(model, model_path(build, context.corner.name, context.cell.name))
    bench = context.bench
    thresholds = (bench.slew_lower, bench.delay_threshold, bench.slew_upper)
    results = []
    for name in context.surrogate_arcs():
        arc = context.arc(name)
        predictor = Predictor(model, name, bench.slew_span, thresholds)
        loads = context.loads(arc.output)
        started = time.process_time()
        grid, added, per_state = surrogate_grid(predictor, arc, context.transitions, loads)
        results.append({
            "kind": "surrogate_arc", "arc": name, "output": arc.output, "related_pin": arc.related_pin,
            "timing_type": arc.timing_type, "timing_sense": arc.timing_sense, "output_edge": arc.output_edge,
            "index_1": [t * 1e9 for t in grid], "index_2": loads, "added_transitions": [t * 1e9 for t in added],
            "groups": side_groups(context, arc, per_state),
            "states": [{"state": r["state"], "delay": _ns(r["delay"]), "transition": _ns(r["transition"])}
                       for r in per_state],
            "solver": {"cpu_seconds": round(time.process_time() - started, 4),
                       "table_cpu_seconds": round(predictor.table_seconds, 4), **predictor.counts},
            "usage": {"processes": 0, "analyses": {}, "cpu_seconds": 0.0}})
    return results


def surrogate_grid(predictor, arc, transitions, loads):
    """Every state's tables on the kit's grid, with the middle of a transition interval added
    wherever linear interpolation misses the surrogate's own value there by more than half the
    arc bound."""
    from aft_clock.surrogate.predict import table

    if not transitions or not loads:
        raise CharacterizeError("%s: the surrogate grid needs transitions and loads, not %d and %d"
                                % (arc.name(), len(transitions), len(loads)))

    def rows_at(label, slews):
        delay, transition = table(predictor, slews, loads, label)
        values = np.asarray([delay, transition], dtype=float)
        if values.shape != (2, len(slews), len(loads)) or not np.all(np.isfinite(values)):
            raise CharacterizeError("%s %s: the surrogate gave no finite %d by %d tables"
                                    % (arc.name(), label, len(slews), len(loads)))
        return {slew: list(zip(delay[k], transition[k])) for k, slew in enumerate(slews)}

    tables = {}
    kept = set(transitions)
    for number, state in enumerate(arc.states):
        label = state.label()

        # the table's time includes keying the recordings, because that solves its input ramps
        started = time.process_time()
        if not predictor.arc["vd_is_pin"]:
            predictor.family(predictor.state(label))
        rows = rows_at(label, list(transitions))
        if number == 0:
            predictor.table_seconds = time.process_time() - started
        pending = list(zip(transitions, transitions[1:]))
        for _ in range(direct.REFINE_LEVELS):
            if not pending:
                break
            rows.update(rows_at(label, [0.5 * (low + high) for low, high in pending]))
            needed = []
            for low, high in pending:
                middle = 0.5 * (low + high)
                if any(direct._misses(rows, low, high, middle, j, rows[middle][j]) for j in range(len(loads))):
                    needed.append((low, high))
                    kept.add(middle)
            pending = [pair for low, high in needed
                       for pair in ((low, 0.5 * (low + high)), (0.5 * (low + high), high))]
        tables[label] = rows

    grid = sorted(kept)
    per_state = []
    for state in arc.states:
        rows = tables[state.label()]
        missing = [slew for slew in grid if slew not in rows]
        if missing:
            rows.update(rows_at(state.label(), missing))
        per_state.append({"state": state.label(), "levels": dict(state.levels),
                          "delay": [[value[0] for value in rows[slew]] for slew in grid],
                          "transition": [[value[1] for value in rows[slew]] for slew in grid]})
    return grid, [slew for slew in grid if slew not in transitions], per_state


def measurement_path(build, corner, cell):
    return Path(build) / "meas" / corner / (cell + ".json")


def library_path(build, corner):
    return Path(build) / "lib" / corner / ("aftclock_%s.lib" % corner)


COMMITTED = Path("liberty") / "meas"


def committed_path(corner, cell, root=COMMITTED):
    return Path(root) / corner / (cell + ".json")


def expected_tables(context, jobs):
    """Fingerprint and plan (grid in ns, when, states) of every constraint and between-points
    deck of a cell, filled and not run."""
    expected = {}
    for job in jobs:
        check = context.checks[job.check]
        table = context.table(job.check, job.edge, *job_grid(job))
        plan = {"grid": ([t * 1e9 for t in table.related],
                         None if table.constrained is None else [t * 1e9 for t in table.constrained]),
                "when": check.when, "states": [state.label() for state in table.states],
                "exact": job.kind == "between", "kind": job.kind, "check": job.check, "pin": check.pin,
                "related_pin": check.related_pin, "timing_type": check.timing_type, "edge": job.edge}
        expected[measurements.table_name(check, job.edge, job.kind)] = (context.stamp(job), plan)
    return expected


def refined_grids(path, cell, corner, expected):
    """A constraint table's plan takes its recorded grid where that holds every generated point
    of both axes, so that the check admits the points that refinement added to a two-dimensional
    table. measurements._same_grid admits them on a pulse-width axis only, and it is left so
    until the committed files are recorded again, because their fingerprints hold that module.
    A between-points plan stays exact, and a file that cannot be read is left to the check."""
    try:
        records, _ = measurements.read(path, cell, corner)
    except measurements.MeasurementError:
        return expected
    for name, (_, plan) in expected.items():
        result = records.get(name, {}).get("result")
        if plan["exact"] or plan["grid"][1] is None or not isinstance(result, dict):
            continue
        written = (result.get("index_1"), result.get("index_2"))
        try:
            holds = all({round(t, 6) for t in generated} <= {round(t, 6) for t in axis}
                        for generated, axis in zip(plan["grid"], written))
        except TypeError:
            continue
        if holds:
            plan["grid"] = (list(written[0]), list(written[1]))
    return expected


def committed_results(context, jobs, corner, root=COMMITTED):
    """Constraint and between-points results of a cell from its committed measurement file, by
    job, after every deck is filled and compared with its record."""
    path = committed_path(corner, context.cell.name, root)
    expected = refined_grids(path, context.cell.name, corner, expected_tables(context, jobs))
    found = measurements.check(path, context.cell.name, corner, expected)
    return {job: found[measurements.table_name(context.checks[job.check], job.edge, job.kind)] for job in jobs}


def recorded_jobs(cell_path, corner, netlist, build="build"):
    """The jobs whose results a committed measurement file holds."""
    run_root = Path(build) / "run"
    own = [job for job in jobs_for(cell_path, corner, netlist, run_root) if job.kind == "constraint"]
    return own + between_jobs(cell_path, corner, netlist, run_root)


def check_committed(cell_path, corner, netlist="", build="build", root=COMMITTED):
    """Fill every constraint and between-points deck of a cell and compare it with its record."""
    context = Context(cell_path, corner, netlist)
    return committed_results(context, recorded_jobs(cell_path, corner, netlist, build), corner, root)


def record_constraints(context, jobs, results, corner, netlist, command, root=COMMITTED):
    """Write a cell's constraint and between-points results into its committed measurement file."""
    records = []
    includes = []
    for job in sorted(jobs, key=lambda job: (job.kind, job.check, job.edge)):
        result = results[job]
        name = measurements.table_name(context.checks[job.check], job.edge, job.kind)
        records.append(measurements.record(name, result, result["fingerprint"], command))
        includes += result["fingerprint"]["includes"]
    path = committed_path(corner, context.cell.name, root)
    measurements.write(path, context.cell.name, corner, netlist, records, command, includes)
    print("aft-clock: wrote %d constraint and between-points records to %s" % (len(records), path), file=sys.stderr)
    return path


def characterize(cell_paths, corner, build="build", netlists=None, workers=None, command="",
                 committed=(), record=(), committed_root=COMMITTED):
    """Characterise cells at a corner, write their measurement files and the library.

    The constraints of a cell in `committed` come from its committed measurement file, whose
    hashes must match the decks filled now; those of a cell in `record` are written into it.
    """
    netlists = netlists or {}
    started = time.time()
    jobs = []
    every_job = []
    contexts = {}
    results = {}
    names = {read_cell(path).name: path for path in cell_paths}

    # the library reads override files from one folder, so check before any ngspice run
    folders = sorted({str(Path(path).parent) for path in cell_paths})
    beside = [str(overrides.override_path(path)) for path in cell_paths if overrides.override_path(path).is_file()]
    if len(folders) > 1 and beside:
        raise CharacterizeError("override files (%s) are read from one folder, but the equation files lie in %s"
                                % (", ".join(beside), ", ".join(folders)))
    for name in set(committed) | set(record):
        if name not in names:
            raise CharacterizeError("%s is not among the cells characterised" % name)
    if set(committed) & set(record):
        raise CharacterizeError("%s cannot be both committed and recorded" % sorted(set(committed) & set(record)))
    for path in cell_paths:
        name = read_cell(path).name
        netlist = netlists.get(name, "")
        contexts[path] = Context(path, corner, netlist)
        own = jobs_for(path, corner, netlist, Path(build) / "run")
        every_job.extend(own)
        if name in committed:
            tables = recorded_jobs(path, corner, netlist, build)
            results.update(committed_results(contexts[path], tables, corner, committed_root))
            print("aft-clock: %s takes %d constraint tables from %s, every record matching today's inputs"
                  % (name, sum(job.kind == "constraint" for job in tables),
                     committed_path(corner, name, committed_root)), file=sys.stderr)
            own = [job for job in own if job.kind != "constraint"]
        elif name in record:
            added = between_jobs(path, corner, netlist, Path(build) / "run")
            every_job.extend(added)
            own = own + added
        jobs.extend(own)
    print("aft-clock: %d ngspice runs for %d cells at %s on %d cores"
          % (len(jobs), len(cell_paths), corner, workers or cores()), file=sys.stderr)
    results.update(run_jobs(jobs, Path(build) / "cache", workers))
    for path, context in contexts.items():
        name = context.cell.name
        own_jobs = [job for job in every_job if job.cell_path == str(path)]
        if name in record:
            record_constraints(context, [job for job in own_jobs if job.kind in ("constraint", "between")], results,
                               corner, netlists.get(name, "") or "plain", command, committed_root)
        own = [results[job] for job in own_jobs if job.kind != "between"]
        sessions = [r for r in own if r["kind"] == "surrogate"]
        if sessions:
            own += surrogate_results(context, sessions[0]["session"], build)
        cell_data = cell_record(context, own)
        measurement = {"cell": name, "corner": corner, "generated_by": command,
                       "netlist": netlists.get(name, "") or "plain",
                       "record": cell_data, "results": own}
        target = measurement_path(build, corner, name)
        target.parent.mkdir(parents=True, exist_ok=True)
        files.write_json(target, measurement)
    print("aft-clock: characterisation took %.0f s on %d cores" % (time.time() - started, workers or cores()),
          file=sys.stderr)
    return write_library(corner, [read_cell(p).name for p in cell_paths], build, command,
                         cell_folder=folders[0] if len(folders) == 1 else None)


def write_library(corner, cells, build="build", command="", left_out_list=None, pending=None, cell_folder="cells"):
    """Library of a corner from the cells' measurement files alone, without the groups that
    the left-out list names, each of which must stand on the pending list, and with the tables
    that an override file CELL.tim in cell_folder replaces (None reads no override file)."""
    from aft_clock import left_out
    from aft_clock.liberty import library_text
    from aft_clock.studies import read_pending

    entries = left_out.read(left_out_list or left_out.LIST)
    left_out.check_rows(entries, read_pending(pending or spice.ROOT / "signoff" / "pending"))
    records = []
    left = []
    replaced = []
    kit_cell = None
    for name in cells:
        path = measurement_path(build, corner, name)
        if not path.is_file():
            raise CharacterizeError("no measurement file %s; run aft-clock characterize first" % path)
        try:
            measurement = json.loads(path.read_text())
        except ValueError as error:
            raise CharacterizeError("unreadable measurement file %s: %s" % (path, error)) from None
        record, dropped = left_out.apply(measurement["record"], entries)
        for entry in dropped:
            print("aft-clock: %s is left out of the library (%s)" % (entry.label(), entry.row), file=sys.stderr)
        own = []
        if cell_folder is not None:
            record, own = overrides.apply_beside(record, Path(cell_folder) / (name + ".eqn"), dropped)
        for replacement in own:
            print("aft-clock: %s is replaced by line %d of %s" % (replacement.label(), replacement.override.line,
                                                                   replacement.path), file=sys.stderr)
        records.append(record)
        left += dropped
        replaced += own
        if kit_cell is None:
            kit = Kit()
            kit_cell = kit.cell(name, corner)
            corner_info = kit.corner(corner)
    text = library_text("aftclock_%s" % corner, corner_info, kit_cell, records, command, left, replaced)
    target = library_path(build, corner)
    files.write_atomic(target, text)
    print("aft-clock: wrote %s" % target, file=sys.stderr)
    return target
