"""aft-clock command line"""

import argparse
import shlex
import signal
import sys
from pathlib import Path

from aft_clock import characterize as flow
from aft_clock import registry


# options that decide where files go and how many ngspice processes run at once, never what a
# file holds
UNWRITTEN = {"build", "jobs"}

CELLS_HELP = "equation files, cells/CELL.eqn"
CORNER_HELP = "the kit's corner (default: %(default)s)"
BUILD_HELP = "folder of the run's files: extracted netlists, cache, measurements, library (default: %(default)s)"


def canonical(args, parser):
    """The command as written into generated files: every option of the subcommand that can
    change a result, default values included, a repeated option with its values in the order
    given, then the positional arguments."""
    command = next(action for action in parser._actions
                   if isinstance(action, argparse._SubParsersAction)).choices[args.command]
    words = ["aft-clock", args.command]
    positional = []
    for action in command._actions:
        value = getattr(args, action.dest, None)
        if action.dest in UNWRITTEN or isinstance(action, argparse._HelpAction) or value in (None, []):
            continue
        if not action.option_strings:
            positional += [str(item) for item in (value if isinstance(value, list) else [value])]
        elif action.nargs == 0:
            words += [action.option_strings[-1]] if value else []
        else:
            for item in value if isinstance(value, list) else [value]:
                words += [action.option_strings[-1], str(item)]
    return shlex.join(words + positional)


def build_parser():
    parser = argparse.ArgumentParser(prog="aft-clock", description="Characterise sky130 sequential cells.")
    commands = parser.add_subparsers(dest="command", required=True)

    run = commands.add_parser("characterize", help="run the benches and write the library")
    run.add_argument("cells", nargs="+", help=CELLS_HELP)
    run.add_argument("--corner", default="tt", help=CORNER_HELP)
    run.add_argument("--build", default="build", help=BUILD_HELP)
    run.add_argument("--jobs", type=int, default=None, help="ngspice processes at a time (default: cores)")
    run.add_argument("--extracted", action="append", default=[], metavar="CELL",
                     help="read CELL from build/extracted/CELL.spice")
    run.add_argument("--committed", action="append", default=[], metavar="CELL",
                     help="take CELL's constraints from liberty/meas/CORNER/CELL.json, after a hash check of every deck")
    run.add_argument("--record", action="append", default=[], metavar="CELL",
                     help="bisect CELL's constraints and write them to liberty/meas/CORNER/CELL.json")

    stamps = commands.add_parser("check-measurements",
                                 help="fill every constraint deck of cells with committed measurements and "
                                      "compare their hashes, without running ngspice")
    stamps.add_argument("cells", nargs="+", help=CELLS_HELP)
    stamps.add_argument("--corner", default="tt", help=CORNER_HELP)
    stamps.add_argument("--build", default="build", help=BUILD_HELP)
    stamps.add_argument("--extracted", action="append", default=[], metavar="CELL")

    write = commands.add_parser("liberty", help="rewrite the library from the measurement files")
    write.add_argument("cells", nargs="+",
                       help="equation files, cells/CELL.eqn, of the cells whose measurement files the library "
                            "is written from")
    write.add_argument("--corner", default="tt", help=CORNER_HELP)
    write.add_argument("--build", default="build", help=BUILD_HELP)

    report = commands.add_parser("report", help="write build/report/CORNER.md")
    report.add_argument("cells", nargs="+", help=CELLS_HELP)
    report.add_argument("--corner", default="tt", help=CORNER_HELP)
    report.add_argument("--build", default="build", help=BUILD_HELP)
    report.add_argument("--signoff", default="build/signoff/aftclock/report.json")

    cases = commands.add_parser("cases", help="run the review cases of a file at their written values")
    cases.add_argument("file", help="the review cases, studies/review_cases.toml")
    cases.add_argument("--corner", default="tt", help=CORNER_HELP)
    cases.add_argument("--build", default="build", help=BUILD_HELP)

    unseen = commands.add_parser("unseen", help="compare the surrogate with direct ngspice at the study's points")
    unseen.add_argument("points", help="the point list, studies/unseen/points.toml")
    unseen.add_argument("cells", nargs="+", help=CELLS_HELP)
    unseen.add_argument("--corner", default="tt", help=CORNER_HELP)
    unseen.add_argument("--build", default="build", help=BUILD_HELP)
    unseen.add_argument("--jobs", type=int, default=None)
    unseen.add_argument("--pending", default="signoff/pending")
    unseen.add_argument("--signoff", default=None, metavar="REPORT",
                        help="also fail unless every grid point that signoff simulated is listed")

    study = commands.add_parser("constraints", help="constraint tables against the kit and between grid points")
    study.add_argument("cells", nargs="+", help=CELLS_HELP)
    study.add_argument("--corner", default="tt", help=CORNER_HELP)
    study.add_argument("--build", default="build", help=BUILD_HELP)
    study.add_argument("--jobs", type=int, default=None)
    study.add_argument("--sample", action="append", default=[], metavar="CELL",
                       help="bisect this cell's tables between grid points too")
    study.add_argument("--committed", action="append", default=[], metavar="CELL",
                       help="take CELL's between-points bisections from liberty/meas/CORNER/CELL.json, after "
                            "a check of every deck")

    predict = commands.add_parser("predict", help="delay and transition of an arc for any input waveform")
    predict.add_argument("model", help="a surrogate model, build/surrogate/CELL_CORNER.json")
    predict.add_argument("arc", help="arc and edge, such as CLK_Q_rise")
    predict.add_argument("waveform", help="the related pin's waveform: lines of time (s) and voltage (V)")
    predict.add_argument("--load", type=float, action="append", required=True, metavar="PF",
                         help="output load in pF; give it once for each load")
    predict.add_argument("--state", default=None, help="side state label (default: the arc's first)")

    pushout = commands.add_parser("pushout", help="a constraint table's states, its trials at one point and the "
                                                  "kit's value there")
    pushout.add_argument("measurements", help="a measurement file of a characterisation, build/meas/CORNER/CELL.json")
    pushout.add_argument("table", help="timing type, pin, related pin and edge, such as setup_rising_D_CLK_fall")
    pushout.add_argument("--at", nargs="+", type=float, default=None, metavar="NS",
                         help="related and constrained transitions of the point (default: the first)")
    pushout.add_argument("--corner", default="tt", help=CORNER_HELP)

    studies = commands.add_parser("studies", help="check that no built accuracy study stands on the pending list")
    studies.add_argument("pending", help="the pending list, signoff/pending")

    histograms = commands.add_parser("histograms", help="error histograms against the kit's tables per arc class")
    histograms.add_argument("--corner", default="tt", help=CORNER_HELP)
    histograms.add_argument("--build", default="build", help=BUILD_HELP)
    histograms.add_argument("--constraints", default=None, metavar="FILE",
                            help="the constraint study's figures, build/report/constraints_CORNER.json "
                                 "(default: the delay classes only)")

    conditions = commands.add_parser("conditions", help="print the constraint conditions of a cell")
    conditions.add_argument("cells", nargs="+", help=CELLS_HELP)

    verify = commands.add_parser("verify", help="check every generated condition against ngspice in every side state")
    verify.add_argument("cells", nargs="+", help=CELLS_HELP)
    verify.add_argument("--corner", default="tt", help=CORNER_HELP)
    verify.add_argument("--build", default="build", help=BUILD_HELP)
    verify.add_argument("--jobs", type=int, default=None, help="ngspice processes at a time (default: cores)")
    verify.add_argument("--extracted", action="append", default=[], metavar="CELL",
                        help="read CELL from build/extracted/CELL.spice")

    dominance = commands.add_parser("dominance", help="set and reset both asserted: silicon against the equation "
                                                      "and the Liberty")
    dominance.add_argument("cells", nargs="+", help=CELLS_HELP)
    dominance.add_argument("--corner", default="tt", help=CORNER_HELP)
    dominance.add_argument("--build", default="build", help=BUILD_HELP)
    dominance.add_argument("--library", required=True,
                           help="the written Liberty, build/lib/CORNER/aftclock_CORNER.lib")
    dominance.add_argument("--extracted", action="append", default=[], metavar="CELL",
                           help="read CELL from build/extracted/CELL.spice")

    return parser


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = build_parser()
    args = parser.parse_args(argv)
    command = canonical(args, parser)
    previous = registry.catch_sigterm()
    try:
        if args.command == "characterize":
            netlists = {name: str(Path(args.build) / "extracted" / (name + ".spice")) for name in args.extracted}
            flow.characterize(args.cells, args.corner, args.build, netlists, args.jobs, command,
                              committed=args.committed, record=args.record)
        elif args.command == "check-measurements":
            from aft_clock.equations import read_cell
            for path in args.cells:
                name = read_cell(path).name
                netlist = str(Path(args.build) / "extracted" / (name + ".spice")) if name in args.extracted else ""
                found = flow.check_committed(path, args.corner, netlist, args.build)
                between = sum(1 for result in found.values() if result["kind"] == "between")
                print("check-measurements: %s: %d constraint and %d between-points tables, every record matching "
                      "today's inputs" % (name, len(found) - between, between))
        elif args.command == "liberty":
            from aft_clock.equations import read_cell
            flow.write_library(args.corner, [read_cell(p).name for p in args.cells], args.build, command)
        elif args.command == "report":
            from aft_clock.report import write_report
            write_report(args.cells, args.corner, args.build, args.signoff)
        elif args.command == "cases":
            from aft_clock.cases import run_cases
            run_cases(args.file, args.corner, args.build)
        elif args.command == "unseen":
            from aft_clock.studies import unseen as study
            points = study.read_points(args.points)
            if args.signoff:
                from aft_clock.surrogate.session import settings_path
                modelled = {Path(path).stem for path in args.cells if settings_path(path).is_file()}
                study.check_signoff(points, args.signoff, modelled)
                print("unseen: every grid point that signoff simulated is in %s" % args.points)
            study.run(args.points, args.corner, args.build, args.pending, args.jobs, args.cells)
        elif args.command == "constraints":
            from aft_clock.studies import constraints as study
            study.run(args.cells, args.corner, args.build, args.sample, args.jobs, committed=args.committed)
        elif args.command == "predict":
            from aft_clock.surrogate.predict import predict_file
            for load, delay, transition in predict_file(args.model, args.arc, args.waveform, args.load, args.state):
                print("%s load %.6g pF: delay %.2f ps, transition %.2f ps" % (args.arc, load, delay * 1e12,
                                                                           transition * 1e12))
        elif args.command == "pushout":
            from aft_clock.pushout import PushoutError, report
            point = args.at or []
            if len(point) > 2:
                raise PushoutError("--at takes a related and a constrained transition, not %d values" % len(point))
            point += [None] * (2 - len(point))
            print("\n".join(report(args.measurements, args.table, point[0], point[1], args.corner)))
        elif args.command == "studies":
            from aft_clock.studies import check_pending
            for key in check_pending(args.pending):
                print("studies: not built yet: %s" % key)
            print("studies: no built study stands on %s" % args.pending)
        elif args.command == "histograms":
            from aft_clock.histograms import error_histograms, markdown_table
            reference = Path(args.build) / "signoff" / "aftclock" / "models" / ("reference.%s.csv" % args.corner)
            result = error_histograms(reference, args.constraints, Path(args.build) / "report", args.corner)
            print(markdown_table(result), end="")
        elif args.command == "dominance":
            from aft_clock.dominance import run as check_dominance
            netlists = {name: str(Path(args.build) / "extracted" / (name + ".spice")) for name in args.extracted}
            check_dominance(args.cells, args.corner, args.library, netlists, args.build)
        elif args.command == "verify":
            from aft_clock.verify import verify
            netlists = {name: str(Path(args.build) / "extracted" / (name + ".spice")) for name in args.extracted}
            failures = verify(args.cells, args.corner, args.build, netlists, args.jobs, command)
            if failures:
                print("aft-clock: error: %d failures of generated conditions in ngspice" % len(failures), file=sys.stderr)
                return 1
        elif args.command == "conditions":
            from aft_clock.conditions import checks
            from aft_clock.equations import read_cell
            for path in args.cells:
                cell = read_cell(path)
                for check in checks(cell):
                    print("%-28s %-8s %-8s %-22s %s" % (cell.name, check.pin, check.related_pin,
                                                        check.timing_type, check.when or "-"))
    except KeyboardInterrupt as interrupt:
        number = getattr(interrupt, "signal_number", signal.SIGINT)
        word = "terminated" if number == signal.SIGTERM else "interrupted"
        print("aft-clock: %s; stopped %d ngspice processes" % (word, getattr(interrupt, "stopped", 0)),
              file=sys.stderr)
        return 128 + number
    except Exception as error:
        print("aft-clock: error: %s" % error, file=sys.stderr)
        return 1
    finally:
        signal.signal(signal.SIGTERM, previous)
    return 0


if __name__ == "__main__":
    sys.exit(main())
