"""Review cases at their written values"""

import tomllib
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty

from aft_clock import spice
from aft_clock.benches.constraint import HOLD, Planner, pair_label
from aft_clock.characterize import Context, library_path

SETTLED = 2.0e-9         # window after the pulse's last edge
CASE_KEYS = {"name", "review", "cell", "pin", "pulse"}


class CaseError(RuntimeError):
    pass


def read_cases(path):
    """Cases of a review-case file; an unknown or missing key is an error."""
    path = Path(path)
    if not path.is_file():
        raise CaseError("no case file %s" % path)
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CaseError("%s: %s" % (path, error)) from None
    cases = data.get("case")
    if not isinstance(cases, list) or not cases or set(data) != {"case"}:
        raise CaseError("%s must hold [[case]] tables and nothing else" % path)
    for case in cases:
        if set(case) != CASE_KEYS:
            raise CaseError("%s: case %s has keys %s, not %s"
                            % (path, case.get("name", "?"), sorted(case), sorted(CASE_KEYS)))
        if case["pulse"] not in ("high", "low"):
            raise CaseError("%s: case %s pulse must be high or low" % (path, case["name"]))
    return cases


def written_width(library, cell, pin, edge):
    """First point of a written min_pulse_width table, in s, with its related transition."""
    if not Path(library).is_file():
        raise CaseError("no library %s" % library)
    try:
        parsed = parse_liberty(Path(library).read_text())
    except LibertyParserError as error:
        raise CaseError("cannot parse %s: %s" % (library, getattr(error, "e", error))) from None
    table_name = "rise_constraint" if edge == "high" else "fall_constraint"
    for group in parsed.get_groups("cell"):
        if str(group.args[0]).strip('"') != cell:
            continue
        for pin_group in group.get_groups("pin"):
            if str(pin_group.args[0]).strip('"') != pin:
                continue
            for timing in pin_group.get_groups("timing"):
                if str(timing["timing_type"]) != "min_pulse_width":
                    continue
                tables = timing.get_groups(table_name)
                if tables:
                    index = tables[0].get_array("index_1")[0]
                    values = tables[0].get_array("values")[0]
                    return float(values[0]) * 1e-9, float(index[0]) * 1e-9
    raise CaseError("%s has no %s min_pulse_width of %s in %s" % (cell, table_name, pin, library))


def judge(errors, vdd, share=HOLD):
    """Names of the states whose output ends further than `share` of the swing from its level."""
    limit = share * vdd
    return [name for name, error in errors if not error <= limit]


def pulse_case(case, corner, build="build"):
    """Every bench state and history of a pulse-width table at its written width; returns the
    distance of each one's settled output from its new level, in V."""
    context = Context(case["cell"], corner)
    pin, edge = case["pin"], case["pulse"]
    number = [k for k, check in enumerate(context.checks)
              if check.kind == "min_pulse_width" and check.pin == pin]
    if len(number) != 1:
        raise CaseError("%s has %d pulse-width checks on %s" % (context.cell.name, len(number), pin))
    table = context.table(number[0], edge)
    width, related = written_width(library_path(build, corner), context.cell.name, pin, edge)
    bench = context.bench
    load = context.loads(context.observed)[0]
    planner = context.planner(load)
    vector = bench.node(context.observed)
    folder = Path(build) / "cases" / corner / case["name"]
    text = bench.deck("review case %s %s pulse" % (pin, edge), {name: load for name in bench.outputs}, folder)
    errors = []
    with spice.Session(text, folder) as session:
        for state in table.states:
            for history in planner.histories(table, state):
                point = planner.point(table, state, related, None, width, history)
                point.stop += SETTLED
                bench.apply(session, point.timeline)
                wave = session.tran(bench.step, point.stop, [vector], "state%d" % (len(errors) + 1))
                expected = state.captured if context.element.clock_pin == pin else 1 - state.stored
                label = pair_label(state, history)
                errors.append((label, float(abs(wave[vector][-1] - expected * bench.vdd))))
        session.close()
    return width, related, bench.vdd, errors


def run_cases(path, corner, build="build"):
    """Run every case of a file; any state past the limit, or a case that cannot run, fails."""
    failed = []
    for case in read_cases(path):
        width, related, vdd, errors = pulse_case(case, corner, build)
        print("%s (%s): %s %s pulse of %.2f ps at a %.0f ps ramp, limit %.3f V"
              % (case["name"], case["review"], case["pin"], case["pulse"], width * 1e12, related * 1e12,
                 HOLD * vdd))
        for label, error in errors:
            print("    %-40s output %.3g V from its new level" % (label, error))
        bad = judge(errors, vdd)
        for label in bad:
            failed.append("%s: %s" % (case["name"], label))
    if failed:
        raise CaseError("the output did not settle at its new level in: %s" % "; ".join(failed))
    print("review cases: all states settled at their new level")

