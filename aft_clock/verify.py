"""Constraint condition verifier"""

import json
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import sympy

from aft_clock import registry, spice
from aft_clock.benches import kinds
from aft_clock.benches.flop import RELAXED
from aft_clock.benches.states import asynchronous_pins, forced_value
from aft_clock.conditions import checks as generated_checks
from aft_clock.equations import read_cell

RAIL = 0.10                 # largest distance of a settled reading from its rail, share of VDD
SETTLED_WINDOW = 0.1e-9     # the output must stay at its rail for this long before the end, s
MAX_SIDE_PINS = 6           # 64 states per check


class VerifyError(RuntimeError):
    pass


# Written conditions

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|([!&|^()]))")


def written_condition(when, pins):
    """The Liberty `when` text as a sympy expression over `pins`; None is always true."""
    if when is None:
        return sympy.true
    tokens = []
    position = 0
    text = when.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            raise VerifyError('condition "%s" has an unreadable character at %d' % (when, position + 1))
        tokens.append(match.group(1) or match.group(2) or match.group(3))
        position = match.end()
    if not tokens:
        raise VerifyError('condition "%s" is empty' % when)
    tokens.append(None)
    cursor = [0]

    def peek():
        return tokens[cursor[0]]

    def take(expected=None):
        token = tokens[cursor[0]]
        if expected is not None and token != expected:
            raise VerifyError('condition "%s": expected %s, found %s' % (when, expected, token or "the end"))
        cursor[0] += 1
        return token

    def binary(operator, operand, combine):
        result = operand()
        while peek() == operator:
            take()
            result = combine(result, operand())
        return result

    def either():
        return binary("|", both, sympy.Or)

    def both():
        return binary("&", exclusive, sympy.And)

    def exclusive():
        return binary("^", unary, sympy.Xor)

    def unary():
        if peek() == "!":
            take()
            return sympy.Not(unary())
        token = take()
        if token == "(":
            result = either()
            take(")")
            return result
        if token in ("0", "1"):
            return sympy.true if token == "1" else sympy.false
        if token is None or not re.fullmatch(r"[A-Za-z_]\w*", token):
            raise VerifyError('condition "%s": expected a pin, found %s' % (when, token or "the end"))
        if token not in pins:
            raise VerifyError('condition "%s" uses %s, which is not a side pin (%s)'
                              % (when, token, " ".join(pins) or "none"))
        return sympy.Symbol(token)

    result = either()
    if peek() is not None:
        raise VerifyError('condition "%s": unexpected %s' % (when, peek()))
    return result


def holds(condition, levels):
    value = condition.xreplace({sympy.Symbol(pin): sympy.true if level else sympy.false
                                for pin, level in levels.items()})
    if value not in (sympy.true, sympy.false):
        raise VerifyError("condition %s is not decided by %s" % (condition, label(levels)))
    return value is sympy.true


# States and experiments

def side_pins(cell, check):
    return [pin for pin in cell.inputs if pin not in (check.pin, check.related_pin)]


def stored_pins(cell, check):
    """The element output, where the check's experiment tries both stored values, so that its
    condition may name it (an enable's setup: D differs from Q)."""
    element = cell.elements[0]
    if check.kind in ("setup", "hold") or (check.kind == "min_pulse_width" and check.pin == element.clock_pin):
        return [element.output]
    return []


def side_states(pins):
    """Every assignment of the side pins, counting up with the first pin most significant."""
    if len(pins) > MAX_SIDE_PINS:
        raise VerifyError("%d side pins (%s) exceed the limit of %d" % (len(pins), " ".join(pins), MAX_SIDE_PINS))
    return [{pin: (number >> (len(pins) - 1 - k)) & 1 for k, pin in enumerate(pins)}
            for number in range(2 ** len(pins))]


def label(levels):
    return " ".join("%s=%d" % item for item in levels.items()) or "with no side pins"


def experiments_of(check, element):
    """Keys of the experiments that show whether a check's pin changes the stored value.

    Setup and hold share one experiment, recovery and removal another, and the four
    non-sequential checks of a set and reset pair a third. A clock pulse width has one
    experiment per pulse.
    """
    if check.kind in ("setup", "hold"):
        return [("data", check.pin)]
    if check.kind in ("recovery", "removal"):
        return [("release", check.pin)]
    if check.kind in ("non_seq_setup", "non_seq_hold"):
        pins = list(element.cell.inputs)
        return [("order",) + tuple(sorted((check.pin, check.related_pin), key=pins.index))]
    if check.kind == "min_pulse_width" and check.pin == element.clock_pin:
        return [("clock", check.pin, edge) for edge in check.edges]
    if check.kind == "min_pulse_width":
        return [("pulse", check.pin)]
    raise VerifyError("no experiment for %s checks" % check.kind)


def experiment_name(key):
    names = {"data": "data", "release": "release", "order": "release order", "clock": "clock pulse",
             "pulse": "pulse"}
    return " ".join((names[key[0]],) + key[1:])


def experiment_folder(key):
    return "verify_" + "_".join(key)


def plan(cell, checks):
    """Side pins of each experiment that the checks need, in check order."""
    element = cell.elements[0]
    found = {}
    for check in checks:
        pins = side_pins(cell, check)
        for key in experiments_of(check, element):
            if key in found and found[key] != pins:
                raise VerifyError("%s: experiment %s has side pins %s and %s"
                                  % (cell.name, experiment_name(key), found[key], pins))
            found[key] = pins
    return found


# Decision

def check_title(check):
    against = "" if check.pin == check.related_pin else " against %s" % check.related_pin
    when = 'with no condition' if check.when is None else 'when "%s"' % check.when
    return "%s of %s%s, %s" % (check.timing_type, check.pin, against, when)


@dataclass
class Decision:
    records: list
    failures: list

    @property
    def states(self):
        return sum(len(record["states"]) for record in self.records)


def decide(cell, checks, sensitive, source="ngspice"):
    """Judge every written condition against `sensitive(check, levels)`.

    An allowed state must be sensitive, and an excluded one must not be. The callable raises
    VerifyError where a state cannot be judged, which is a failure too.
    """
    records = []
    failures = []
    for check in checks:
        title = "%s: %s" % (cell.name, check_title(check))
        record = {"kind": check.kind, "pin": check.pin, "related_pin": check.related_pin,
                  "timing_type": check.timing_type, "when": check.when, "states": []}
        records.append(record)
        try:
            pins = side_pins(cell, check)
            condition = written_condition(check.when, pins + stored_pins(cell, check))
            pins += [pin for pin in stored_pins(cell, check) if sympy.Symbol(pin) in condition.free_symbols]
            record["side_pins"] = pins
            states = side_states(pins)
        except VerifyError as error:
            failures.append("%s: %s" % (title, error))
            continue

        for levels in states:
            allowed = holds(condition, levels)
            entry = {"state": label(levels), "levels": levels, "allowed": allowed, "sensitive": None}
            record["states"].append(entry)
            try:
                changes = bool(sensitive(check, levels))
            except VerifyError as error:
                failures.append("%s: state %s could not be judged: %s" % (title, label(levels), error))
                entry["error"] = str(error)
                continue
            entry["sensitive"] = changes
            if allowed and not changes:
                failures.append("%s: state %s is allowed, but %s does not change the stored value in %s"
                                % (title, label(levels), check.pin, source))
            elif changes and not allowed:
                failures.append("%s: state %s is excluded, but %s changes the stored value in %s"
                                % (title, label(levels), check.pin, source))
    return Decision(records, failures)


# Bench timelines

@dataclass
class Trial:
    """Two runs that differ only in the constrained pin's action."""

    name: str
    runs: tuple         # (name, timeline) pairs
    stop: float
    stored: int = None  # the stored value before the event, where the trial sets it


class Experiments:
    """Trials of each experiment in one side state."""

    def __init__(self, bench, cell, element, fast_slew, load_pf):
        self.kind = kinds.of(element)
        self.flop = self.kind.timeline(bench, cell, element, fast_slew)
        self.bench = bench
        self.cell = cell
        self.element = element
        self.load = load_pf
        self.half = self.flop.new().ramp(fast_slew) / 2
        self.width = 4 * self.half + RELAXED

    def trials(self, key, levels):
        kind = key[0]
        if kind == "data":
            return [self.data(key[1], levels, stored) for stored in (0, 1)]
        if kind == "release":
            return [self.release(key[1], levels)]
        if kind == "order":
            return [self.order(key[1], key[2], levels)]
        if kind == "clock":
            return [self.clock_pulse(key[2], levels, stored) for stored in (0, 1)]
        if kind == "pulse":
            return [self.pulse(key[1], levels)]
        raise VerifyError("no experiment %s" % (key,))

    def end(self, last_edge):
        return last_edge + self.half + self.bench.settle(self.load)

    def data(self, pin, levels, stored):
        flop, half = self.flop, self.half
        runs = []
        for level in (0, 1):
            timeline = flop.new()
            start = flop.move(timeline, levels, flop.store(timeline, stored, self.load))
            timeline.drive(pin, level, start + half, flop.fast)
            clock = flop.ready(start + half) + half
            timeline.edge(flop.clock, clock, flop.active, flop.fast)
            last = self.kind.reveal(timeline, flop, clock)
            runs.append(("%s=%d" % (pin, level), timeline))
        return Trial("stored %d" % stored, tuple(runs), self.end(last), stored)

    def release(self, pin, levels):
        flop, half = self.flop, self.half
        active = asynchronous_pins(self.element)[pin]
        runs = []
        for before in (True, False):
            timeline = flop.new()
            settled = flop.force(timeline, pin, self.load)
            for other, level in levels.items():
                timeline.initial[other] = level
            early = settled + half
            clock = flop.ready(early) + half
            late = flop.ready(clock) + half
            timeline.edge(flop.clock, clock, flop.active, flop.fast)
            timeline.edge(pin, early if before else late, 1 - active, flop.fast)
            runs.append(("released %s %s" % ("before" if before else "after", flop.clock), timeline))
        return Trial("forced %d" % forced_value(self.element, pin), tuple(runs), self.end(late))

    def order(self, first_pin, second_pin, levels):
        flop, half = self.flop, self.half
        active = asynchronous_pins(self.element)
        runs = []
        for leading, trailing in ((first_pin, second_pin), (second_pin, first_pin)):
            timeline = flop.new()
            settled = flop.force(timeline, leading, self.load)
            timeline.initial[trailing] = active[trailing]
            for other, level in levels.items():
                timeline.initial[other] = level
            first = settled + half
            second = flop.ready(first) + half
            timeline.edge(leading, first, 1 - active[leading], flop.fast)
            timeline.edge(trailing, second, 1 - active[trailing], flop.fast)
            runs.append(("%s released first" % leading, timeline))
        return Trial("both asserted", tuple(runs), self.end(second))

    def clock_pulse(self, edge, levels, stored):
        flop, half = self.flop, self.half
        capture_first = (edge == "high") == (flop.active == 1)
        runs = []
        for pulsed in (False, True):
            timeline = flop.new()
            start = flop.store(timeline, stored, self.load, clock_high_after=not capture_first)
            start = flop.move(timeline, levels, start)
            first = start + half
            second = first + self.width
            if pulsed:
                level = timeline.level(flop.clock)
                timeline.edge(flop.clock, first, 1 - level, flop.fast)
                timeline.edge(flop.clock, second, level, flop.fast)
            runs.append(("%s pulse" % edge if pulsed else "no pulse", timeline))
        return Trial("stored %d" % stored, tuple(runs), self.end(second), stored)

    def pulse(self, pin, levels):
        flop, half = self.flop, self.half
        active = asynchronous_pins(self.element)[pin]
        stored = 1 - forced_value(self.element, pin)
        runs = []
        for pulsed in (False, True):
            timeline = flop.new()
            start = flop.move(timeline, levels, flop.store(timeline, stored, self.load))
            first = start + half
            if pulsed:
                timeline.edge(pin, first, active, flop.fast)
                timeline.edge(pin, first + self.width, 1 - active, flop.fast)
            runs.append(("pulse" if pulsed else "no pulse", timeline))
        return Trial("stored %d" % stored, tuple(runs), self.end(first + self.width), stored)


# Readings

def settled_level(wave, vector, vdd, window=SETTLED_WINDOW):
    """Logic level of a vector over the last `window` of a run, and its final voltage.

    Every sample in the window must lie within RAIL of the same rail.
    """
    if vector not in wave or "time" not in wave:
        raise VerifyError("the waveform has no %s" % (vector if "time" in wave else "time"))
    time_points = np.asarray(wave["time"], dtype=float)
    values = np.asarray(wave[vector], dtype=float)
    if time_points.ndim != 1 or time_points.size < 2 or values.shape != time_points.shape:
        raise VerifyError("%s has %d samples against %d time points" % (vector, values.size, time_points.size))
    if not (np.isfinite(time_points).all() and np.isfinite(values).all()):
        raise VerifyError("%s holds a value that is not a number" % vector)
    if time_points[-1] - time_points[0] < window:
        raise VerifyError("the run is shorter than the settling window of %.3g s" % window)
    tail = values[time_points >= time_points[-1] - window]
    final = float(values[-1])
    for level in (0, 1):
        if np.all(np.abs(tail - level * vdd) <= RAIL * vdd):
            return level, final
    raise VerifyError("%s ends at %.3f V and spans %.3f to %.3f V over its last %.0f ps, not within %d%% of a rail"
                      % (vector, final, float(tail.min()), float(tail.max()), window * 1e12, RAIL * 100))


# ngspice runs

@dataclass(frozen=True)
class Job:
    cell_path: str
    corner: str
    netlist: str
    key: tuple
    pins: tuple
    folder: str

    def label(self):
        return "%s %s" % (Path(self.cell_path).stem.replace("sky130_fd_sc_hd__", ""), experiment_name(self.key))


def deck_text(bench, key, load_pf, folder):
    title = "condition verifier, %s" % experiment_name(key)
    return bench.deck(title, {pin: load_pf for pin in bench.outputs}, folder)


def run_experiment(job):
    """Every side state of one experiment in one ngspice process."""
    from aft_clock.characterize import Context

    started, cpu_started = time.time(), time.process_time()
    context = Context(job.cell_path, job.corner, job.netlist)
    bench, element = context.bench, context.element
    output = context.observed
    if output not in bench.outputs:
        raise VerifyError("%s: the bench does not drive a load on %s" % (context.cell.name, output))
    load = context.loads(output)[0]
    experiments = Experiments(bench, context.cell, element, context.fast, load)
    vector = bench.node(output)
    states = []
    count = 0
    with spice.Session(deck_text(bench, job.key, load, job.folder), job.folder) as session:
        for levels in side_states(list(job.pins)):
            entry = {"state": label(levels), "levels": levels, "trials": [], "sensitive": None, "error": None}
            states.append(entry)
            try:
                changes = False
                for trial in experiments.trials(job.key, levels):
                    readings = {}
                    for name, timeline in trial.runs:
                        bench.apply(session, timeline)
                        count += 1
                        wave = session.tran(bench.step, trial.stop, [vector], "run%d" % count)
                        level, volts = settled_level(wave, vector, bench.vdd)
                        readings[name] = {"level": level, "volts": round(volts, 4) + 0.0}
                    first, second = (readings[name]["level"] for name, _ in trial.runs)
                    entry["trials"].append({"trial": trial.name, "stored": trial.stored,
                                            "stop_ns": round(trial.stop * 1e9, 4),
                                            "readings": readings, "changes": first != second})
                    changes = changes or first != second
                entry["sensitive"] = changes
            except VerifyError as error:
                entry["error"] = "%s (run %d in %s)" % (error, count, job.folder)
        session.close()
    return {"key": list(job.key), "pins": list(job.pins), "states": states, "transients": count,
            "usage": session.usage(), "python_cpu_seconds": round(time.process_time() - cpu_started, 3),
            "wall_seconds": round(time.time() - started, 2), "folder": job.folder}


def run_jobs(jobs, workers):
    """Run the experiments in parallel; a job that crashes leaves its error in its result.

    On Ctrl-C or SIGTERM the ngspice processes that the run's workers started are killed by
    their ids."""
    results = {}
    done = 0
    run = registry.Run()
    executor = ProcessPoolExecutor(max_workers=workers, initializer=registry.worker_start, initargs=(str(run.folder),))
    futures = {}
    try:
        futures = {executor.submit(run_experiment, job): job for job in jobs}
        for future in as_completed(futures):
            job = futures[future]
            done += 1
            try:
                result = future.result()
            except Exception as error:
                result = {"key": list(job.key), "pins": list(job.pins), "states": [], "transients": 0,
                          "usage": {"cpu_seconds": 0.0}, "python_cpu_seconds": 0.0, "wall_seconds": 0.0,
                          "folder": job.folder,
                          "crash": "%s: %s (deck %s)" % (type(error).__name__, error, Path(job.folder) / "deck.sp")}
            results[job] = result
            errors = sum(1 for state in result["states"] if state["error"])
            status = "crashed" if "crash" in result else "%d errors" % errors if errors else "done"
            print("verify: [%d/%d] %s: %d states, %d transients, %.1f s ngspice CPU, %s"
                  % (done, len(jobs), job.label(), len(result["states"]), result["transients"],
                     result["usage"]["cpu_seconds"], status), file=sys.stderr, flush=True)
    except KeyboardInterrupt:
        for future in futures:
            future.cancel()
        raise registry.Interrupted(run.stop()) from None
    finally:
        executor.shutdown(wait=True, cancel_futures=True)
        run.close()
    return results


def measured(element, results):
    """The `sensitive` callable of the decision from the experiments' results.

    Where the state names the element output, only the trials that stored that value count.
    """
    by_key = {tuple(result["key"]): result for result in results}

    def sensitive(check, levels):
        outcomes = []
        stored = levels.get(element.output)
        levels = {pin: level for pin, level in levels.items() if pin != element.output}
        for key in experiments_of(check, element):
            result = by_key.get(key)
            if result is None:
                raise VerifyError("no %s experiment was run" % experiment_name(key))
            if "crash" in result:
                raise VerifyError("the %s experiment crashed: %s" % (experiment_name(key), result["crash"]))
            found = [state for state in result["states"] if state["levels"] == levels]
            if len(found) != 1:
                raise VerifyError("the %s experiment has %d results for this state" % (experiment_name(key), len(found)))
            if found[0]["error"]:
                raise VerifyError(found[0]["error"])
            if stored is None:
                outcomes.append((key, found[0]["sensitive"]))
                continue
            trials = [trial for trial in found[0]["trials"] if trial["stored"] == stored]
            if not trials:
                raise VerifyError("the %s experiment has no trial with %s=%d stored"
                                  % (experiment_name(key), element.output, stored))
            outcomes.append((key, any(trial["changes"] for trial in trials)))
        values = {value for _, value in outcomes}
        if len(values) != 1:
            changing = [experiment_name(key) for key, value in outcomes if value]
            steady = [experiment_name(key) for key, value in outcomes if not value]
            raise VerifyError("the %s changes the stored value and the %s does not"
                              % (", ".join(changing), ", ".join(steady)))
        return values.pop()

    return sensitive


def report_path(build, corner):
    return Path(build) / "report" / ("verify_%s.json" % corner)


def verify(cell_paths, corner, build="build", netlists=None, workers=None, command=""):
    """Verify every generated condition of the cells in ngspice; returns the failures."""
    from aft_clock.characterize import cores

    netlists = netlists or {}
    workers = workers or cores()
    cells = []
    for path in cell_paths:
        cell = read_cell(path)
        if len(cell.elements) != 1:
            raise VerifyError("%s: one sequential element is supported, not %d" % (cell.name, len(cell.elements)))
        checks = generated_checks(cell)
        experiments = plan(cell, checks)
        netlist = netlists.get(cell.name, "")
        if netlist and not Path(netlist).is_file():
            raise VerifyError("%s: no extracted netlist %s; run signoff extract first" % (cell.name, netlist))
        base = Path(build) / "run" / corner / cell.name
        jobs = [Job(str(path), corner, netlist, key, tuple(pins), str(base / experiment_folder(key)))
                for key, pins in experiments.items()]

        # refuse too many side pins before any run
        for pins in experiments.values():
            side_states(pins)
        cells.append((path, cell, checks, jobs))
    unknown = sorted(set(netlists) - {cell.name for _, cell, _, _ in cells})
    if unknown:
        raise VerifyError("--extracted names %s, which no equation file given defines" % ", ".join(unknown))

    # largest experiments first
    every_job = [job for _, _, _, jobs in cells for job in jobs]
    every_job.sort(key=lambda job: -(2 ** len(job.pins)) * (4 if job.key[0] in ("data", "clock") else 2))
    print("verify: %d experiments of %d cells at %s on %d workers"
          % (len(every_job), len(cells), corner, workers), file=sys.stderr, flush=True)
    started = time.time()
    results = run_jobs(every_job, workers)

    report = {"corner": corner, "generated_by": command, "cells": []}
    failures = []
    for path, cell, checks, jobs in cells:
        own = [results[job] for job in jobs]
        decision = decide(cell, checks, measured(cell.elements[0], own))
        transients = sum(result["transients"] for result in own)
        spice_cpu = sum(result["usage"]["cpu_seconds"] for result in own)
        python_cpu = sum(result["python_cpu_seconds"] for result in own)
        output = cell.elements[0].output
        for record, check in zip(decision.records, checks):
            keys = experiments_of(check, cell.elements[0])
            record["experiments"] = [experiment_name(key) for key in keys]
            record["condition"] = str(check.condition)
            for entry in record["states"]:
                side = {pin: level for pin, level in entry["levels"].items() if pin != output}
                entry["trials"] = {}
                for key in keys:
                    result = results[next(job for job in jobs if job.key == key)]
                    for state in result["states"]:
                        if state["levels"] == side:
                            entry["trials"][experiment_name(key)] = state["trials"]
        summary = {"cell": cell.name, "equations": str(path), "netlist": netlists.get(cell.name, "") or "plain",
                   "conditions": len(checks), "experiments": len(jobs), "states": decision.states,
                   "experiment_states": sum(len(result["states"]) for result in own),
                   "transients": transients, "ngspice_cpu_seconds": round(spice_cpu, 2),
                   "python_cpu_seconds": round(python_cpu, 2),
                   "crashes": [result["crash"] for result in own if "crash" in result],
                   "failures": decision.failures, "checks": decision.records}
        report["cells"].append(summary)
        failures.extend(decision.failures)
        allowed = sum(entry["allowed"] for record in decision.records for entry in record["states"])
        summary["allowed_states"], summary["excluded_states"] = allowed, decision.states - allowed
        summary["unconditional"] = [check_title(check) for check in checks if check.when is None]
        print("verify: %s: %d conditions, %d states judged (%d allowed, %d excluded) in %d experiments "
              "(%d side states), %d ngspice transients, %.1f s ngspice CPU, %.1f s Python CPU, %d failures"
              % (cell.name, len(checks), decision.states, allowed, decision.states - allowed, len(jobs),
                 summary["experiment_states"], transients, spice_cpu, python_cpu, len(decision.failures)),
              file=sys.stderr, flush=True)
        if summary["unconditional"]:
            print("verify: %s: %d of its conditions always hold, so they have no excluded state to run"
                  % (cell.name, len(summary["unconditional"])), file=sys.stderr, flush=True)

    report["failures"] = failures
    report["wall_seconds"] = round(time.time() - started, 1)
    target = report_path(build, corner)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(json.dumps(report, indent=1))
    print("verify: wrote %s after %.0f s" % (target, report["wall_seconds"]), file=sys.stderr, flush=True)
    for failure in failures:
        print(failure, flush=True)
    return failures
