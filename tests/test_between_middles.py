"""Written constraints against bisection in the middle of grid intervals"""

from pathlib import Path

import pytest

from aft_clock import measurements, planning
from aft_clock.benches import constraint
from aft_clock.studies.constraints import interpolate, own_tables

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
FIXTURES = ROOT / "tests" / "fixtures"
LIBRARY = ROOT / "liberty" / "aftclock_tt.lib"
MEASUREMENTS = ROOT / "liberty" / "meas" / "tt"

NS = 1e-9
PS = 1e-12
BOUND_PS = 10.0          # between-points bound of every constraint class


def bisected(short, kind, pin, edge, related, constrained, folder):
    """One point bisected over every state and history of its table, with the written table
    interpolated there as OpenSTA does, both in ps."""
    cell = "sky130_fd_sc_hd__%s" % short
    context = planning.Context(CELLS / ("%s.eqn" % cell), "tt", str(FIXTURES / ("%s.extracted.spice" % cell)))
    number = [n for n, check in enumerate(context.checks) if check.kind == kind and check.pin == pin]
    assert len(number) == 1, number
    table = context.table(number[0], edge, [related * NS], [constrained * NS])
    load = context.loads(context.observed)[0]
    values, trials, _, _ = constraint.run_table(context.bench, context.cell, context.element, table, folder,
                                                context.fast, load, context.storage, refine=False,
                                                planner=context.planner(load))
    value, label, _ = values[(related * NS, constrained * NS)]

    check = context.checks[number[0]]
    written = [found for key, found in own_tables(LIBRARY, cell).items()
               if key.pin == pin and key.timing_type == check.timing_type
               and key.table == ("rise_constraint" if edge == "rise" else "fall_constraint")]
    assert len(written) == 1
    interpolated = interpolate(written[0], related, constrained) * 1000
    print("%s %s of %s, %s, at %g/%g ns: bisected %.1f ps (%s), written %.1f ps, %d trials"
          % (short, check.timing_type, pin, edge, related, constrained, value / PS, label, interpolated,
             sum(trials.values())))
    return value / PS, interpolated


def test_removal_in_the_middle_of_the_first_constrained_interval(tmp_path):
    value, written = bisected("dfrtp_4", "removal", "RESET_B", "rise", 0.01, 0.1325, tmp_path)
    assert abs(written - value) <= BOUND_PS


def test_de_hold_in_the_middle_of_a_cell(tmp_path):
    value, written = bisected("edfxtp_1", "hold", "DE", "rise", 0.75, 0.75, tmp_path)
    assert abs(written - value) <= BOUND_PS


def test_recorded_bracket_holds_a_second_bisection(tmp_path):
    """The bracket that make measurements kept at a middle, against the same point bisected
    again here."""
    cell = "sky130_fd_sc_hd__edfxtp_1"
    records, _ = measurements.read(MEASUREMENTS / ("%s.json" % cell), cell, "tt")
    result = records["hold_rising_DE_CLK_rise"]["result"]
    found = [middle for middle in result["middles"]
             if middle["at_ns"][0] == pytest.approx(0.75) and middle["at_ns"][1] == pytest.approx(0.75)]
    assert len(found) == 1, "no middle at 0.75/0.75 ns in the record"
    value, _ = bisected("edfxtp_1", "hold", "DE", "rise", 0.75, 0.75, tmp_path)
    low, high = found[0]["low_ns"] * 1000, found[0]["high_ns"] * 1000
    print("recorded bracket %.1f to %.1f ps (%s), bisected %.1f ps" % (low, high, found[0]["label"], value))
    assert low < value <= high + 0.5
