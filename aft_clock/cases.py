"""Review cases run under signoff"""

import argparse
import os
import sys
from pathlib import Path

from liberty.parser import parse_liberty

from aft_clock import spice
from aft_clock.benches.constraint import HOLD, Planner
from aft_clock.characterize import Context, library_path

SETTLED = 2.0e-9         # window after the pulse's last edge


class CaseError(RuntimeError):
    pass


def written_width(library, cell, pin, edge):
    """First point of a written min_pulse_width table, in s, with its related transition."""
    if not Path(library).is_file():
        raise CaseError("no library %s" % library)
    parsed = parse_liberty(Path(library).read_text())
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


def pulse_case(cell_path, pin, edge, build="build"):
    """Every bench state of a pulse-width table at its written width: the output's distance
    from its new level when the cell has settled, in V, one figure per state."""
    corner = os.environ.get("SIGNOFF_CORNER")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR")
    if not all((corner, header, netlist, folder)):
        raise CaseError("run under signoff: SIGNOFF_CORNER, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR are needed")
    context = Context(cell_path, corner)
    number = [k for k, check in enumerate(context.checks)
              if check.kind == "min_pulse_width" and check.pin == pin]
    if len(number) != 1:
        raise CaseError("%s has %d pulse-width checks on %s" % (context.cell.name, len(number), pin))
    table = context.table(number[0], edge)
    width, related = written_width(library_path(build, corner), context.cell.name, pin, edge)
    bench = context.bench
    bench.netlist = Path(netlist)
    load = context.loads(context.element.output)[0]
    planner = Planner(bench, context.cell, context.element, context.fast, load)
    text = bench.deck("case.sp", {"case": "%s %s pulse" % (pin, edge), "header": header},
                      {name: load for name in bench.outputs})
    vector = bench.node(context.element.output)
    figures = []
    with spice.Session(text, Path(folder) / "run") as session:
        for number, state in enumerate(table.states, start=1):
            point = planner.point(table, state, related, None, width)
            point.stop += SETTLED
            bench.apply(session, point.timeline)
            wave = session.tran(bench.step, point.stop, [vector], "state%d" % number)
            if context.element.clock_pin == pin:
                expected = state.captured
            else:
                expected = 1 - state.stored
            error = abs(wave[vector][-1] - expected * bench.vdd)
            figures.append(("error_state%d" % number, error, state.label()))
        session.close()
    print("%s %s pulse of %.2f ps at a %.0f ps ramp, output settled %.0f ns after it; limit %.2f V"
          % (pin, edge, width * 1e12, related * 1e12, SETTLED * 1e9, HOLD * bench.vdd))
    for name, error, label in figures:
        print("* %s: %s" % (name, label))
        print("%s = %.6g" % (name, error))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m aft_clock.cases")
    parser.add_argument("cell")
    parser.add_argument("pin")
    parser.add_argument("edge", choices=["high", "low"])
    parser.add_argument("--build", default="build")
    args = parser.parse_args(argv)
    try:
        pulse_case(args.cell, args.pin, args.edge, args.build)
    except Exception as error:
        print("aft-clock case: error: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
