"""Set and reset dominance check"""

import json
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty
from liberty.types import EscapedString

from aft_clock import spice
from aft_clock.benches.states import asynchronous_pins
from aft_clock.equations import read_cell

VALUES = ("10", "01", "00", "11", "1", "0")
LEVELS = {1: "H", 0: "L"}
RAIL = 0.10                 # share of the supply within which a reading is taken as a rail
STEADY = 2e-9               # final window in which the outputs must hold still, s
DRIFT = 0.02                # largest move in that window, share of the supply
VERILOG = "the Verilog model is not built yet, so it is not compared"


class DominanceError(RuntimeError):
    pass


# SET_RESET_ACTIVE and Liberty

def pair_of(value):
    """Output and complement of a SET_RESET_ACTIVE value; one digit gives the output alone."""
    value = str(value)
    if value not in VALUES:
        raise DominanceError("SET_RESET_ACTIVE %r is not one of %s" % (value, ", ".join(VALUES)))
    if len(value) == 1:
        return int(value), 1 - int(value)
    return int(value[0]), int(value[1])


def value_of(pair):
    """Two-digit SET_RESET_ACTIVE value of an (output, complement) pair."""
    output, complement = pair
    if output not in (0, 1) or complement not in (0, 1):
        raise DominanceError("%r is not a pair of logic levels" % (pair,))
    return "%d%d" % (output, complement)


def liberty_of(pair):
    """clear_preset_var1 and clear_preset_var2 of an (output, complement) pair."""
    value_of(pair)
    return LEVELS[pair[0]], LEVELS[pair[1]]


def pair_of_liberty(variable1, variable2):
    """(output, complement) of clear_preset_var1 and clear_preset_var2."""
    pair = []
    for name, level in (("clear_preset_var1", variable1), ("clear_preset_var2", variable2)):
        if level not in ("H", "L"):
            # N, T and X are legal Liberty but give no level to compare with a DC reading
            raise DominanceError("%s is %r, not H or L" % (name, level))
        pair.append(1 if level == "H" else 0)
    return tuple(pair)


def _name(value, what):
    if isinstance(value, EscapedString):
        return value.value
    if isinstance(value, str):
        return value
    raise DominanceError("%s is not a name: %r" % (what, value))


def _single(group, name, where):
    values = [attribute.value for attribute in group.attributes if attribute.name == name]
    if not values:
        raise DominanceError("%s has no %s" % (where, name))
    if len(values) > 1:
        raise DominanceError("%s has %d %s attributes" % (where, len(values), name))
    return _name(values[0], "%s of %s" % (name, where)).strip()


def read_liberty(path, cell_name):
    """clear_preset_var1 and clear_preset_var2 of a cell's ff group, with its state variables
    and the function of every output pin."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise DominanceError("cannot read Liberty %s: %s" % (path, error)) from error
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise DominanceError("cannot parse Liberty %s: %s" % (path, error)) from error

    cells = [group for group in library.get_groups("cell")
             if group.args and _name(group.args[0], "cell name") == cell_name]
    if not cells:
        raise DominanceError("cell %s is not in Liberty %s" % (cell_name, path))
    if len(cells) > 1:
        raise DominanceError("cell %s is defined %d times in Liberty %s" % (cell_name, len(cells), path))
    cell = cells[0]
    where = "cell %s in Liberty %s" % (cell_name, path)

    groups = cell.get_groups("ff")
    if len(groups) != 1:
        raise DominanceError("%s has %d ff groups, expected 1" % (where, len(groups)))
    ff = groups[0]
    if len(ff.args) != 2:
        raise DominanceError("ff group of %s has arguments %r, not two state variables" % (where, ff.args))
    variables = tuple(_name(argument, "ff variable of %s" % where) for argument in ff.args)
    ff_where = "ff group of %s" % where
    levels = tuple(_single(ff, name, ff_where) for name in ("clear_preset_var1", "clear_preset_var2"))

    functions = {}
    for pin in cell.get_groups("pin"):
        name = _name(pin.args[0], "pin of %s" % where) if len(pin.args) == 1 else None
        if name is None:
            raise DominanceError("pin group of %s has arguments %r" % (where, pin.args))
        if any(attribute.name == "function" for attribute in pin.attributes):
            functions[name] = _single(pin, "function", "pin %s of %s" % (name, where))
    return {"cell": cell_name, "variables": variables, "clear_preset_var1": levels[0],
            "clear_preset_var2": levels[1], "functions": functions}


def liberty_outputs(record, outputs):
    """Value of each output while clear and preset are both active, by its function in the
    Liberty and the ff group's clear_preset_var1 and clear_preset_var2."""
    pair = pair_of_liberty(record["clear_preset_var1"], record["clear_preset_var2"])
    state = dict(zip(record["variables"], pair))
    values = {}
    for pin in outputs:
        if pin not in record["functions"]:
            raise DominanceError("pin %s of cell %s has no function in the Liberty" % (pin, record["cell"]))
        function = record["functions"][pin].replace(" ", "")
        inverted = function.startswith("!")
        variable = function[1:] if inverted else function
        if variable not in state:
            raise DominanceError("function %r of %s in cell %s is not a state variable of its ff group %s"
                                 % (record["functions"][pin], pin, record["cell"], record["variables"]))
        values[pin] = 1 - state[variable] if inverted else state[variable]
    return values


# Bench

@dataclass
class State:
    """Levels of the other inputs while set and reset are both asserted, and the value stored before."""

    stored: int
    levels: dict

    def label(self):
        pins = " ".join("%s=%d" % item for item in self.levels.items())
        return ("stored %d %s" % (self.stored, pins)).strip()


def bench_states(cell, element):
    """Both stored values, each with every level of the inputs other than set and reset."""
    held = asynchronous_pins(element)
    others = [pin for pin in cell.inputs if pin not in held]
    states = []
    for stored in (0, 1):
        for number in range(2 ** len(others)):
            levels = {pin: (number >> (len(others) - 1 - k)) & 1 for k, pin in enumerate(others)}
            states.append(State(stored, levels))
    return states


def timeline_of(flop, element, state, load_pf):
    """Store a value by a clock edge, assert set and reset together, then move the other inputs.

    The other inputs move only after the assertion, so that a clock edge in this step cannot
    store a new value first. Returns the timeline, the start of the assertion's ramps and the
    time from which the outputs are read.
    """
    timeline = flop.new()
    asserted = flop.store(timeline, state.stored, load_pf)
    start = flop.move(timeline, dict(asynchronous_pins(element)), asserted)
    start = flop.move(timeline, state.levels, start)
    return timeline, asserted, start + flop.bench.settle(load_pf)


def run_bench(context, folder):
    """Q and Q_N (V) at the end of every state, from one ngspice process.

    Each state is a transient that ends STEADY after the outputs have settled, and its last
    point is taken as the DC reading; an output that still moves more than DRIFT of the
    supply in that window is refused. An operating point with nodesets would need the
    internal nets of the storage nodes, which the kit's and the extracted netlists name
    differently, and would show only the solution nearest the nodeset, where a transient
    reaches the state from a value that a clock edge really stored.
    """
    bench, cell, element = context.bench, context.cell, context.element
    outputs = [pin for pin in element.outputs if pin in bench.outputs]
    if element.output not in outputs:
        raise DominanceError("%s: output %s is not a port of the netlist" % (cell.name, element.output))
    load = min(context.loads(pin)[0] for pin in outputs)
    flop = context.kind.timeline(bench, cell, element, context.fast)
    vectors = [bench.node(pin) for pin in outputs]
    deck = bench.deck("set and reset dominance", {pin: load for pin in bench.outputs}, folder)

    readings = []
    with spice.Session(deck, folder) as session:
        for number, state in enumerate(bench_states(cell, element)):
            timeline, asserted, settled = timeline_of(flop, element, state, load)
            stop = settled + STEADY
            bench.apply(session, timeline)
            wave = session.tran(bench.step, stop, vectors, "state%d" % number)
            before = stored_values(cell.name, element, state, wave, dict(zip(outputs, vectors)), asserted,
                                   bench.vdd)
            reading = {"state": state.label(), "stored": state.stored, "levels": dict(state.levels),
                       "before": before}
            for pin, vector in zip(outputs, vectors):
                reading[pin] = final_reading(cell.name, pin, state.label(), wave["time"], wave[vector], stop,
                                             bench.vdd)
            readings.append(reading)
        session.close()
    return readings, session.usage()


def final_reading(cell_name, pin, label, times, values, stop, vdd):
    """Last sample of an output (V), taken as its DC reading.

    Fewer than two samples in the final STEADY before `stop`, a sample there that is not a
    number, or a move there of more than DRIFT of the supply is refused.
    """
    window = np.asarray(times) >= stop - STEADY
    if window.sum() < 2:
        raise DominanceError("%s: %s has fewer than two samples in the final %.1f ns"
                             % (cell_name, label, STEADY * 1e9))
    tail = np.asarray(values)[window]
    if not np.all(np.isfinite(tail)):
        raise DominanceError("%s: %s has a sample that is not a number in the final %.1f ns of %s"
                             % (cell_name, pin, STEADY * 1e9, label))
    if tail.max() - tail.min() > DRIFT * vdd:
        raise DominanceError("%s: %s still moves %.3f V in the final %.1f ns of %s, so it is not at DC"
                             % (cell_name, pin, tail.max() - tail.min(), STEADY * 1e9, label))
    return float(tail[-1])


def stored_values(cell_name, element, state, wave, vectors, asserted, vdd):
    """Outputs (V) just before set and reset are asserted; a state whose clock edge did not
    store its value is refused."""
    before = wave["time"] <= asserted
    if not before.any():
        raise DominanceError("%s: no sample before the assertion in %s" % (cell_name, state.label()))
    voltages = {}
    for pin, vector in vectors.items():
        wanted = state.stored if pin == element.output else 1 - state.stored
        voltage = voltages[pin] = float(wave[vector][before][-1])
        where = "%s %s before the assertion in state %s" % (cell_name, pin, state.label())
        if level_of(voltage, vdd, where) != wanted:
            raise DominanceError("%s is %.4f V, so the clock edge did not store %d"
                                 % (where, voltage, state.stored))
    return voltages


def level_of(voltage, vdd, where):
    """Logic level of a reading within RAIL of a rail."""
    if voltage <= RAIL * vdd:
        return 0
    if voltage >= (1 - RAIL) * vdd:
        return 1
    raise DominanceError("%s is %.4f V, not within %d%% of a rail (%.2f V supply)"
                         % (where, voltage, round(RAIL * 100), vdd))


def silicon_levels(cell_name, readings, outputs, vdd):
    """Level of each output, the same in every state."""
    found = []
    for reading in readings:
        levels = {pin: level_of(reading[pin], vdd, "%s %s in state %s" % (cell_name, pin, reading["state"]))
                  for pin in outputs}
        found.append((reading, levels))
    if not found:
        raise DominanceError("%s: the bench gave no readings" % cell_name)

    first, expected = found[0]
    for reading, levels in found[1:]:
        if levels != expected:
            raise DominanceError(
                "%s: the outputs differ between states with set and reset both asserted: state %s gives %s, "
                "state %s gives %s" % (cell_name, first["state"], describe(expected, first),
                                       reading["state"], describe(levels, reading)))
    return expected


def describe(levels, voltages=None):
    parts = []
    for pin, level in levels.items():
        text = "%s=%d" % (pin, level)
        if voltages is not None:
            text += " (%.3f V)" % voltages[pin]
        parts.append(text)
    return " ".join(parts)


# Comparison

def compare(cell_name, silicon, equation_value, record, output, complement=None, voltages=None,
            held=("set", "reset")):
    """The silicon's levels against SET_RESET_ACTIVE and the Liberty's clear_preset variables.

    `silicon` maps each read output to its level. Returns the result, with the message of a
    disagreement, which names all three values. The Verilog model is not built yet, so it is
    not compared.
    """
    outputs = [pin for pin in (output, complement) if pin in silicon]
    if output not in outputs:
        raise DominanceError("%s: no silicon reading of %s" % (cell_name, output))
    if equation_value is None:
        raise DominanceError("%s has set and reset but its equation gives no SET_RESET_ACTIVE" % cell_name)
    equation_pair = pair_of(equation_value)
    equation = {output: equation_pair[0]}
    if complement:
        equation[complement] = equation_pair[1]
    equation = {pin: equation[pin] for pin in outputs}
    liberty = liberty_outputs(record, outputs)
    silicon = {pin: silicon[pin] for pin in outputs}

    agrees = silicon == equation == liberty
    message = ""
    if not agrees:
        message = (
            "%s: dominance disagrees with %s both asserted: silicon %s, equation "
            "SET_RESET_ACTIVE = %s (%s), Liberty clear_preset_var1 %s clear_preset_var2 %s (%s); %s"
            % (cell_name, " and ".join(held), describe(silicon, voltages), equation_value, describe(equation),
               record["clear_preset_var1"], record["clear_preset_var2"], describe(liberty), VERILOG))
    return {"cell": cell_name, "agrees": agrees, "silicon": silicon, "equation": equation,
            "set_reset_active": equation_value, "liberty": liberty,
            "clear_preset_var1": record["clear_preset_var1"],
            "clear_preset_var2": record["clear_preset_var2"], "message": message}


def applicable(cell):
    """True when an element of the cell has both a set and a reset."""
    return any(element.set is not None and element.reset is not None for element in cell.elements)


def check_cell(cell_path, corner, library, netlists, build):
    """Bench, equation and Liberty of one cell; returns the result."""
    from aft_clock.characterize import Context

    cell = read_cell(cell_path)
    netlist = netlists.get(cell.name, "")
    if not applicable(cell):
        return {"cell": cell.name, "applicable": False,
                "reason": "no sequential element with both a set and a reset"}

    context = Context(cell_path, corner, netlist)
    element = context.element
    record = read_liberty(library, cell.name)
    folder = Path(build) / "run" / corner / cell.name / "dominance"
    outputs = [pin for pin in element.outputs if pin in context.bench.outputs]
    print("dominance: %s, %d states in ngspice, netlist %s"
          % (cell.name, len(bench_states(cell, element)), netlist or "of the kit"), flush=True)

    readings, usage = run_bench(context, folder)
    for reading in readings:
        print("dominance: %s %-24s %s" % (cell.name, reading["state"],
                                          " ".join("%s %.4f V" % (pin, reading[pin]) for pin in outputs)))
    silicon = silicon_levels(cell.name, readings, outputs, context.bench.vdd)
    voltages = {pin: readings[0][pin] for pin in outputs}
    complement = element.complement if element.complement in outputs else None
    result = compare(cell.name, silicon, element.set_reset_active, record, element.output, complement,
                     voltages, held=list(asynchronous_pins(element)))
    result.update(applicable=True, netlist=netlist or "kit", corner=corner, readings=readings, usage=usage,
                  held=asynchronous_pins(element))
    if complement is None and element.complement:
        result["note"] = "%s is not a port of the netlist, so only %s is compared" % (element.complement,
                                                                                     element.output)
    return result


def run(cell_paths, corner, library, netlists=None, build="build"):
    """Check every cell; writes build/report/dominance_CORNER.json, then fails on a disagreement."""
    started = time.time()
    netlists = netlists or {}
    target = Path(build) / "report" / ("dominance_%s.json" % corner)
    target.parent.mkdir(parents=True, exist_ok=True)

    # A report of an earlier run must not stand for this one if the bench fails
    target.unlink(missing_ok=True)

    # Refuse a misspelt --extracted, which would otherwise leave its cell on the kit's netlist
    names = [read_cell(path).name for path in cell_paths]
    unknown = sorted(set(netlists) - set(names))
    if unknown:
        raise DominanceError("extracted netlists are named for %s, which is not among the cells given"
                             % ", ".join(unknown))

    results = []
    for path in cell_paths:
        result = check_cell(path, corner, library, netlists, build)
        results.append(result)
        if not result["applicable"]:
            print("dominance: %s not applicable: %s" % (result["cell"], result["reason"]))
            continue
        print("dominance: %s silicon %s, equation SET_RESET_ACTIVE = %s (%s), Liberty clear_preset_var1 %s "
              "clear_preset_var2 %s (%s)" % (result["cell"], describe(result["silicon"]),
                                             result["set_reset_active"], describe(result["equation"]),
                                             result["clear_preset_var1"], result["clear_preset_var2"],
                                             describe(result["liberty"])))
        if result["message"]:
            print("dominance: %s" % result["message"])
        else:
            print("dominance: %s agrees; %s" % (result["cell"], VERILOG))
        print("dominance: %s ngspice %s" % (result["cell"], result["usage"]))

    figures = {"corner": corner, "library": str(library), "verilog": VERILOG, "cells": results}
    target.write_text(json.dumps(figures, indent=1))
    print("dominance: wrote %s in %.1f s" % (target, time.time() - started))

    disagreements = [result["message"] for result in results if result["applicable"] and not result["agrees"]]
    checked = [result for result in results if result["applicable"]]
    if not checked:
        raise DominanceError("none of the cells given has both a set and a reset: %s"
                             % ", ".join(result["cell"] for result in results))
    if disagreements:
        raise DominanceError("\n".join(disagreements))
    return results
