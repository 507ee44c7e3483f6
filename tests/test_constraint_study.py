"""Constraint study: against the kit and between grid points"""

import re
from pathlib import Path

import pytest

from aft_clock.characterize import off_grid
from aft_clock.left_out import Entry
from aft_clock.studies.constraints import (KIT_BOUND_PS, Key, StudyError, Table, against_kit, between_failures,
                                           between_points, check_class, classes_without_between, floored,
                                           interpolate, kit_failures, kit_medians, kit_tables, left_out_figures,
                                           netlist_bound, own_tables, sequential_kind, unmatched_kit_tables,
                                           worst_between)

ROOT = Path(__file__).resolve().parents[1]
CELL = "sky130_fd_sc_hd__dfrtp_4"
SETUP = Key(CELL, "D", "CLK", "setup_rising", "rise_constraint")
WIDTH = Key(CELL, "CLK", "CLK", "min_pulse_width", "rise_constraint")


def point(name, own, kit, is_floored=False):
    return {"class": name, "own_ps": own, "kit_ps": kit, "floored": is_floored}


# Interpolation as OpenSTA takes it

CORNERS = Table([0.01, 0.5, 1.5], [0.01, 0.5, 1.5], [[1.0, 2.0, 4.0], [3.0, 7.0, 8.0], [5.0, 6.0, 11.0]])


def bilinear(x0, x1, y0, y1, f00, f01, f10, f11, x, y):
    u, v = (x - x0) / (x1 - x0), (y - y0) / (y1 - y0)
    return (1 - u) * (1 - v) * f00 + (1 - u) * v * f01 + u * (1 - v) * f10 + u * v * f11


def test_interpolation_off_the_grid_in_both_axes_and_the_last_interval():
    print("interpolate: a 3 by 3 table with nine different values, at points inside its cells")
    assert interpolate(CORNERS, 0.2, 0.3) == pytest.approx(bilinear(0.01, 0.5, 0.01, 0.5, 1, 2, 3, 7, 0.2, 0.3))
    assert interpolate(CORNERS, 1.1, 0.3) == pytest.approx(bilinear(0.5, 1.5, 0.01, 0.5, 3, 7, 5, 6, 1.1, 0.3))
    assert interpolate(CORNERS, 0.2, 1.2) == pytest.approx(bilinear(0.01, 0.5, 0.5, 1.5, 2, 4, 7, 8, 0.2, 1.2))
    assert interpolate(CORNERS, 1.1, 1.2) == pytest.approx(bilinear(0.5, 1.5, 0.5, 1.5, 7, 8, 6, 11, 1.1, 1.2))
    assert interpolate(CORNERS, 0.5, 1.5) == pytest.approx(8.0)


def test_interpolation_of_a_pulse_width_and_past_the_last_point():
    widths = Table([0.01, 0.5, 1.5], None, [0.2, 0.8, 2.5])
    assert interpolate(widths, 1.1) == pytest.approx(0.8 + 0.6 * 1.7)
    assert interpolate(widths, 2.0) == pytest.approx(2.5 + 0.5 * 1.7)


def test_off_grid_points_lie_inside_the_first_and_last_intervals():
    assert off_grid([0.01, 0.5, 1.5]) == [pytest.approx(0.206), pytest.approx(1.1)]


# Against the kit

def test_one_difference_against_a_hand_calculation():
    own = {SETUP: Table([0.01, 0.255, 0.5, 1.0, 1.5], [0.01, 0.255, 0.5, 1.0, 1.5],
                        [[0.0721 + 0.001 * k for k in range(5)]] * 5)}
    kit = {SETUP: Table([0.01, 0.5, 1.5], [0.01, 0.5, 1.5], [[0.0606, 0.1, 0.2]] * 3)}
    points = against_kit(CELL, "tt", own, kit, 0.6, "flipflop")
    print("constraints: own 72.1 ps at the first point, kit 60.6 ps, so 11.5 ps apart")
    first = points[0]
    assert (first["own_ps"], first["kit_ps"]) == (pytest.approx(72.1), pytest.approx(60.6))
    assert first["own_ps"] - first["kit_ps"] == pytest.approx(11.5)
    assert points[1]["own_ps"] == pytest.approx(74.1)      # own column 0.5 ns, the third
    assert len(points) == 9


def test_own_table_without_a_kit_counterpart_fails():
    other = Key(CELL, "D", "CLK", "hold_rising", "rise_constraint")
    with pytest.raises(StudyError, match="hold_rising of D against CLK, rise_constraint has no counterpart"):
        against_kit(CELL, "tt", {other: CORNERS}, {SETUP: CORNERS}, 0.6, "flipflop")


def test_own_table_without_a_kit_point_fails():
    short = Table([0.01, 1.5], [0.01, 1.5], [[1.0, 2.0], [3.0, 4.0]])
    with pytest.raises(StudyError, match="lacks the kit's (related|constrained) transition 0.5"):
        against_kit(CELL, "tt", {SETUP: short}, {SETUP: CORNERS}, 0.6, "flipflop")


def test_floor_is_left_out_only_when_both_libraries_hold_it():
    assert floored(WIDTH, 0.5, 0.5 / 0.6, 0.6)
    assert not floored(WIDTH, 0.5, 0.5 / 0.6 + 0.0006, 0.6)
    assert not floored(SETUP, 0.5, 0.5 / 0.6, 0.6)
    own = {WIDTH: Table([0.01, 0.5, 1.5], None, [0.194, 0.5 / 0.6, 1.5 / 0.6])}
    kit = {WIDTH: Table([0.01, 0.5, 1.5], None, [0.197, 0.9, 1.5 / 0.6])}
    points = against_kit(CELL, "tt", own, kit, 0.6, "flipflop")
    print("constraints: the kit above its floor at 0.5 ns keeps that point in")
    assert [p["floored"] for p in points] == [False, False, True]
    medians = kit_medians(points)
    assert medians["pulse width"]["floored"] == 1 and medians["pulse width"]["count"] == 2


# A related transition of 0.6 ns over a slew span of 0.6 puts the full ramp at exactly 1.0 ns
@pytest.mark.parametrize("width_ns, is_floored", [
    (1.0, True), (1.00049, True), (0.99951, True), (1.00051, False), (0.99949, False),
], ids=["on the ramp", "+0.49ps", "-0.49ps", "+0.51ps", "-0.51ps"])
def test_pulse_width_just_inside_and_past_half_a_picosecond_from_the_full_ramp(width_ns, is_floored):
    print("constraints: a pulse width %+.2f ps from the 1.0 ns full ramp is %s"
          % ((width_ns - 1.0) * 1000, "floored" if is_floored else "kept"))
    assert floored(WIDTH, 0.6, width_ns, 0.6) is is_floored


def test_median_and_worst_in_both_orders():
    rows = [point("setup", 10, 0), point("setup", 0, 30), point("setup", 5, 0)]
    for order in (rows, rows[::-1]):
        medians = kit_medians(order)["setup"]
        assert medians["median_ps"] == 10 and medians["worst_ps"] == 30


def test_class_just_past_twenty_five_picoseconds_fails():
    inside = kit_medians([point("hold", 25.0, 0.0)])
    past = kit_medians([point("hold", 25.01, 0.0)])
    assert kit_failures(inside, 25.0) == {}
    assert "hold" in kit_failures(past, 25.0)
    assert "hold" in kit_failures(kit_medians([point("hold", 50.01, 0.0)]), 50.0)


@pytest.mark.parametrize("netlist, median, passes", [
    ("extracted", 24.9, True), ("extracted", 25.1, False), ("plain", 49.9, True), ("plain", 50.1, False),
])
def test_kit_median_just_inside_and_past_the_bound_of_its_netlist(netlist, median, passes):
    print("constraints: %s netlist, median %.1f ps from the kit %s"
          % (netlist, median, "passes" if passes else "fails"))
    bound = KIT_BOUND_PS[netlist]

    # own above the kit and below it, with the other points on either side of the median
    for sign in (1, -1):
        rows = [point("setup", 100 + sign * median, 100), point("setup", 100 + sign * (median - 20), 100),
                point("setup", 100, 100 + sign * (median + 30))]
        for order in (rows, rows[::-1]):
            missed = kit_failures(kit_medians(order), bound)
            assert ("setup" not in missed) is passes
            if not passes:
                assert missed["setup"] == "setup median %.1f ps against the kit, past %.0f ps" % (median, bound)


def test_extracted_bound_is_tighter_than_the_plain_one():
    medians = kit_medians([point("hold", 30.0, 0.0)])
    assert "hold" in kit_failures(medians, KIT_BOUND_PS["extracted"])
    assert kit_failures(medians, KIT_BOUND_PS["plain"]) == {}


EXTRACTED = "extracted/sky130_fd_sc_hd__dfrtp_4.spice"


@pytest.mark.parametrize("netlist, name, bound", [("plain", "plain", 50.0), (EXTRACTED, "extracted", 25.0)],
                         ids=["plain", "extracted"])
def test_netlist_of_the_measurement_file_picks_the_bound(netlist, name, bound):
    print("constraints: a cell measured on %s is held to %.0f ps" % (netlist, bound))
    assert netlist_bound(netlist) == (name, bound)


@pytest.mark.parametrize("netlist, median, passes", [
    (EXTRACTED, 30.0, False), ("plain", 30.0, True), (EXTRACTED, 24.9, True), (EXTRACTED, 25.1, False),
    ("plain", 49.9, True), ("plain", 50.1, False),
], ids=["extracted 30ps", "plain 30ps", "extracted 24.9ps", "extracted 25.1ps", "plain 49.9ps", "plain 50.1ps"])
def test_class_median_against_the_bound_of_its_netlist(netlist, median, passes):
    print("constraints: median %.1f ps on %s %s" % (median, netlist, "passes" if passes else "fails"))
    _, bound = netlist_bound(netlist)
    missed = kit_failures(kit_medians([point("setup", 100.0 + median, 100.0)]), bound)
    assert ("setup" not in missed) is passes


# The measurement file names "plain" or the path of an extracted netlist; an empty or null name
# would send the study to the kit's plain netlist while it applies the extracted bound
@pytest.mark.parametrize("netlist", ["", None], ids=["empty", "null"])
def test_empty_or_null_netlist_name_fails(netlist):
    print("constraints: a measurement file whose netlist is %r" % (netlist,))
    with pytest.raises(StudyError):
        netlist_bound(netlist)


def test_only_the_classes_past_the_bound_fail():
    medians = kit_medians([point("setup", 24.9, 0.0), point("hold", 0.0, 25.1), point("removal", 25.1, 0.0)])
    assert sorted(kit_failures(medians, KIT_BOUND_PS["extracted"])) == ["hold", "removal"]


def test_class_of_floored_points_only_fails():
    with pytest.raises(StudyError, match="only floored"):
        kit_medians([point("pulse width", 833.3, 833.3, True)])


# Between points

def between(name, interpolated, bisected):
    return {"class": name, "interpolated_ps": interpolated, "bisected_ps": bisected}


def test_worst_between_points_in_both_orders():
    rows = [between("setup", 100, 103), between("setup", 100, 92), between("setup", 100, 101)]
    for order in (rows, rows[::-1]):
        assert worst_between(order)["setup"]["bisected_ps"] == 92


def test_class_just_past_ten_picoseconds_fails():
    assert between_failures({"removal": between("removal", 110.0, 100.0)}) == {}
    assert "removal" in between_failures({"removal": between("removal", 89.99, 100.0)})
    assert "removal" in between_failures({"removal": between("removal", 110.01, 100.0)})


@pytest.mark.parametrize("difference, passes", [(9.9, True), (10.1, False), (-9.9, True), (-10.1, False)],
                         ids=["+9.9ps", "+10.1ps", "-9.9ps", "-10.1ps"])
def test_between_points_just_inside_and_past_ten_picoseconds(difference, passes):
    print("constraints: written table %+.1f ps from bisection %s" % (difference, "passes" if passes else "fails"))
    worst = {"hold": between("hold", 200.0 + difference, 200.0)}
    missed = between_failures(worst)
    assert ("hold" not in missed) is passes
    if not passes:
        assert missed["hold"] == "hold worst between points %+.1f ps, past 10 ps" % difference


def test_worst_between_points_decides_the_class():
    rows = [between("setup", 100, 95), between("setup", 100, 110.1), between("setup", 100, 91)]
    for order in (rows, rows[::-1]):
        assert "setup" in between_failures(worst_between(order))
    rows = [between("setup", 100, 95), between("setup", 100, 109.9), between("setup", 100, 91)]
    for order in (rows, rows[::-1]):
        assert between_failures(worst_between(order)) == {}


# Kit values stay in the study

def test_kit_values_reach_no_written_library():
    own = own_tables(ROOT / "liberty" / "aftclock_tt.lib", CELL)
    kit = kit_tables(CELL, "tt")
    print("constraints: %d own tables against %d of the kit" % (len(own), len(kit)))
    assert own
    for key, table in own.items():
        assert table.values != kit[key].values, key.label()


def test_only_the_study_reads_kit_values():
    """The study and the pushout printout read the kit's tables, and only the command line
    imports the printout, so no kit value can reach a written library."""
    readers = sorted(path.relative_to(ROOT) for path in (ROOT / "aft_clock").rglob("*.py")
                     if re.search(r"\bkit_tables\b", path.read_text()))
    assert readers == [Path("aft_clock/pushout.py"), Path("aft_clock/studies/constraints.py")]
    importers = sorted(path.relative_to(ROOT) for path in (ROOT / "aft_clock").rglob("*.py")
                       if re.search(r"aft_clock\.pushout\b|from aft_clock import [^\n]*\bpushout\b", path.read_text()))
    assert importers == [Path("aft_clock/cli.py")]


def test_missing_or_garbled_library_fails(tmp_path):
    with pytest.raises(StudyError, match="no library"):
        own_tables(tmp_path / "none.lib", CELL)
    garbled = tmp_path / "garbled.lib"
    garbled.write_text((ROOT / "liberty" / "aftclock_tt.lib").read_text().replace("values(", "values(((", 1))
    with pytest.raises(StudyError, match="cannot parse"):
        own_tables(garbled, CELL)


# Latch setup and hold

LATCH = "sky130_fd_sc_hd__dlxtp_1"
LATCH_SETUP = Key(LATCH, "D", "GATE", "setup_falling", "rise_constraint")
LATCH_HOLD = Key(LATCH, "D", "GATE", "hold_falling", "fall_constraint")
LATCH_WIDTH = Key(LATCH, "GATE", "GATE", "min_pulse_width", "rise_constraint")
GRID = [0.01, 0.5, 1.5]


def flat(value):
    return Table(GRID, GRID, [[value] * 3 for _ in GRID])


def test_element_kind_comes_from_the_equation_file():
    for name, kind in (("sky130_fd_sc_hd__dlxtp_1", "latch"), ("sky130_fd_sc_hd__dfrtp_4", "flipflop"),
                       ("sky130_fd_sc_hd__dfbbp_1", "flipflop")):
        print("constraints: %s has a %s" % (name, kind))
        assert sequential_kind(ROOT / "cells" / (name + ".eqn")) == (name, kind)


def test_missing_or_garbled_equation_file_fails(tmp_path):
    with pytest.raises(StudyError, match="cannot read equation file"):
        sequential_kind(tmp_path / "none.eqn")
    with pytest.raises(StudyError, match="syntax error"):
        sequential_kind(ROOT / "tests" / "fixtures" / "garbled_dtb10.eqn")
    combinational = tmp_path / "inverter.eqn"
    combinational.write_text("NAME = INVERTER;\nINORDER = A;\nOUTORDER = Y;\nEQUATION\nY = !A;\nENDEQUATION;\n")
    with pytest.raises(StudyError, match="one sequential element, not 0"):
        sequential_kind(combinational)


def test_latch_and_flop_setup_of_one_timing_type_land_in_different_classes():
    print("constraints: setup_falling and hold_falling of a latch and of a falling-edge flip-flop")
    flop = Key("sky130_fd_sc_hd__dfrtn_1", "D", "CLK_N", "setup_falling", "rise_constraint")
    assert check_class("setup_falling", "latch") == "latch setup"
    assert check_class("setup_falling", "flipflop") == "setup"
    assert check_class("hold_falling", "latch") == "latch hold"
    assert check_class("hold_falling", "flipflop") == "hold"
    assert check_class("min_pulse_width", "latch") == "pulse width"
    latch_points = against_kit(LATCH, "tt", {LATCH_SETUP: flat(0.1)}, {LATCH_SETUP: flat(0.09)}, 0.6, "latch")
    flop_points = against_kit(flop.cell, "tt", {flop: flat(0.1)}, {flop: flat(0.09)}, 0.6, "flipflop")
    assert {p["class"] for p in latch_points} == {"latch setup"}
    assert {p["class"] for p in flop_points} == {"setup"}
    medians = kit_medians(latch_points + flop_points)
    assert sorted(medians) == ["latch setup", "setup"]
    assert medians["latch setup"]["count"] == 9 and medians["setup"]["count"] == 9


def test_unknown_kind_or_timing_type_fails():
    with pytest.raises(StudyError, match="element kind 'nokit'"):
        check_class("setup_falling", "nokit")
    with pytest.raises(StudyError, match="combinational is no constraint"):
        check_class("combinational", "latch")
    with pytest.raises(StudyError, match="element kind"):
        against_kit(LATCH, "tt", {LATCH_SETUP: flat(0.1)}, {LATCH_SETUP: flat(0.1)}, 0.6, "")


@pytest.mark.parametrize("key, name", [(LATCH_SETUP, "latch setup"), (LATCH_HOLD, "latch hold")])
@pytest.mark.parametrize("median, passes", [(24.99, True), (25.01, False)])
def test_latch_class_median_just_under_and_past_twenty_five_picoseconds(key, name, median, passes):
    print("constraints: %s of %s, median %.2f ps from the kit %s" % (name, LATCH, median,
                                                                    "passes" if passes else "fails"))
    bound = KIT_BOUND_PS["extracted"]

    # own above the kit in one table and below it in the other, each order of the points
    for sign in (1, -1):
        own = Table(GRID, GRID, [[0.2 + sign * median / 1000, 0.2 + sign * (median - 20) / 1000,
                                  0.2 + sign * (median + 30) / 1000]] * 3)
        points = against_kit(LATCH, "tt", {key: own}, {key: flat(0.2)}, 0.6, "latch")
        for order in (points, points[::-1]):
            medians = kit_medians(order)
            assert list(medians) == [name]
            assert medians[name]["median_ps"] == pytest.approx(median, abs=1e-6)
            missed = kit_failures(medians, bound)
            assert (name not in missed) is passes
            if not passes:
                assert missed[name] == "%s median %.1f ps against the kit, past 25 ps" % (name, median)


def test_latch_class_fails_alone_beside_a_flop_class_that_passes():
    points = [point("latch setup", 25.1, 0.0), point("setup", 24.9, 0.0), point("latch hold", 0.0, 24.9),
              point("hold", 0.0, 25.1)]
    for order in (points, points[::-1]):
        assert sorted(kit_failures(kit_medians(order), KIT_BOUND_PS["extracted"])) == ["hold", "latch setup"]


def test_latch_between_points_just_inside_and_past_ten_picoseconds():
    for name in ("latch setup", "latch hold"):
        print("constraints: %s, written table 9.9 and 10.1 ps from bisection" % name)
        assert between_failures({name: between(name, 109.9, 100.0)}) == {}
        assert between_failures({name: between(name, 90.1, 100.0)}) == {}
        assert name in between_failures({name: between(name, 110.1, 100.0)})
        assert name in between_failures({name: between(name, 89.9, 100.0)})


def test_worst_between_points_is_taken_per_class_in_both_orders():
    print("constraints: a flop setup 12 ps off fails setup alone; the latch setup's worst is 9 ps")
    rows = [between("setup", 112, 100), between("latch setup", 100, 109), between("latch setup", 100, 95)]
    for order in (rows, rows[::-1]):
        worst = worst_between(order)
        assert worst["latch setup"]["bisected_ps"] == 109 and worst["setup"]["bisected_ps"] == 100
        assert sorted(between_failures(worst)) == ["setup"]


def latch_result(timing_type, edge, values):
    return {"pin": "D", "related_pin": "GATE", "timing_type": timing_type, "edge": edge,
            "index_1": [0.206, 1.1], "index_2": [0.206, 1.1], "values": values}


def test_between_points_of_a_latch_carry_its_classes():
    own = {LATCH_SETUP: flat(0.1), LATCH_HOLD: flat(-0.05)}
    results = [latch_result("setup_falling", "rise", [[0.1, 0.1], [0.1, 0.1]]),
               latch_result("hold_falling", "fall", [[-0.05, -0.05], [-0.05, -0.05]])]
    points, aside = between_points(LATCH, results, own, {}, [], "latch")
    assert aside == [] and len(points) == 8
    assert sorted({p["class"] for p in points}) == ["latch hold", "latch setup"]
    assert classes_without_between(LATCH, own, points, "latch") == []


def test_latch_class_without_between_figure_fails():
    own = {LATCH_SETUP: flat(0.1), LATCH_HOLD: flat(-0.05)}
    flop_named = [{"cell": LATCH, "class": "setup"}, {"cell": LATCH, "class": "hold"}]
    missing = classes_without_between(LATCH, own, flop_named, "latch")
    print(missing)
    assert missing == ["%s latch hold is written with no between-points figure" % LATCH,
                       "%s latch setup is written with no between-points figure" % LATCH]
    assert classes_without_between(LATCH, own, [{"cell": LATCH, "class": "latch setup"}], "latch") == [
        "%s latch hold is written with no between-points figure" % LATCH]


def test_latch_kit_table_missing_from_the_library_fails():
    kit = {LATCH_SETUP: flat(0.1), LATCH_HOLD: flat(0.1), LATCH_WIDTH: Table(GRID, None, [0.2, 0.8, 2.5])}
    missing = unmatched_kit_tables(LATCH, {LATCH_SETUP: flat(0.1), LATCH_WIDTH: kit[LATCH_WIDTH]}, kit, [])
    assert missing == ["%s has no counterpart in the library, and liberty/left_out.toml does not name it"
                       % LATCH_HOLD.label()]


def test_latch_table_without_a_kit_point_fails():
    short = Table([0.01, 1.5], [0.01, 1.5], [[0.1, 0.1], [0.1, 0.1]])
    with pytest.raises(StudyError, match="lacks the kit's (related|constrained) transition 0.5"):
        against_kit(LATCH, "tt", {LATCH_HOLD: short}, {LATCH_HOLD: flat(0.1)}, 0.6, "latch")


# Clock-gating setup and hold

GATE = "sky130_fd_sc_hd__dlclkp_4"
GATE_SETUP = Key(GATE, "GATE", "CLK", "setup_rising", "rise_constraint")
GATE_HOLD = Key(GATE, "GATE", "CLK", "hold_rising", "fall_constraint")
GATE_WIDTH = Key(GATE, "CLK", "CLK", "min_pulse_width", "fall_constraint")
CLOCK_GATE = """NAME = GATED;
INORDER = CLK GATE;
OUTORDER = GCLK;
TEMP = L;
EQUATION
L = LATCH(DATA = GATE, ENABLE = !CLK);
GCLK = CLK * L;
ENDEQUATION;
"""


def test_clock_gate_kind_comes_from_the_bench_kind():
    print("constraints: dlclkp_4 holds a latch that drives the TEMP L, so the study takes it as a clock gate")
    assert sequential_kind(ROOT / "cells" / (GATE + ".eqn")) == (GATE, "clock_gate")
    assert sequential_kind(ROOT / "cells" / (LATCH + ".eqn")) == (LATCH, "latch")


def test_clock_gate_equation_file_passes_as_written(tmp_path):
    path = tmp_path / "gated.eqn"
    path.write_text(CLOCK_GATE)
    assert sequential_kind(path) == ("GATED", "clock_gate")


@pytest.mark.parametrize("old, new, message", [
    ("GCLK = CLK * L;", "GCLK = CLK + L;", "GCLK is not the clock ANDed with the latch L"),
    ("GCLK = CLK * L;", "GCLK = !CLK * L;", "GCLK is not the clock ANDed with the latch L"),
    ("ENABLE = !CLK", "ENABLE = CLK", "the latch L must be open while CLK is low"),
    ("L = LATCH(DATA = GATE, ENABLE = !CLK);", "L = LATCH(DATA = GATE, ENABLE = !CLK;", "syntax error"),
], ids=["or", "inverted clock", "open while high", "unclosed"])
def test_garbled_clock_gate_equation_file_fails(tmp_path, old, new, message):
    path = tmp_path / "gated.eqn"
    path.write_text(CLOCK_GATE.replace(old, new))
    with pytest.raises(StudyError, match=message) as raised:
        sequential_kind(path)
    print("constraints: %s" % raised.value)


def test_clock_gating_and_flop_setup_of_one_timing_type_land_in_different_classes():
    print("constraints: setup_rising and hold_rising of dlclkp_4 against CLK and of dfrtp_4")
    assert check_class("setup_rising", "clock_gate") == "clock-gating setup"
    assert check_class("setup_rising", "flipflop") == "setup"
    assert check_class("setup_rising", "latch") == "latch setup"
    assert check_class("hold_rising", "clock_gate") == "clock-gating hold"
    assert check_class("hold_rising", "flipflop") == "hold"
    assert check_class("min_pulse_width", "clock_gate") == "pulse width"
    gate_points = against_kit(GATE, "tt", {GATE_SETUP: flat(0.1)}, {GATE_SETUP: flat(0.09)}, 0.6, "clock_gate")
    flop_points = against_kit(CELL, "tt", {SETUP: flat(0.1)}, {SETUP: flat(0.09)}, 0.6, "flipflop")
    assert {p["class"] for p in gate_points} == {"clock-gating setup"}
    assert {p["class"] for p in flop_points} == {"setup"}
    medians = kit_medians(gate_points + flop_points)
    assert sorted(medians) == ["clock-gating setup", "setup"]
    assert medians["clock-gating setup"]["count"] == 9 and medians["setup"]["count"] == 9


def test_kit_tables_of_the_clock_gate_fall_in_its_classes():
    kit = kit_tables(GATE, "tt")
    print("constraints: the kit's %d constraint tables of dlclkp_4, each against itself" % len(kit))
    points = against_kit(GATE, "tt", kit, kit, 0.6, "clock_gate")
    assert {p["class"] for p in points} == {"clock-gating setup", "clock-gating hold", "pulse width"}
    assert {p["class"] for p in points if p["pin"] == "CLK"} == {"pulse width"}


def test_garbled_timing_type_or_kind_of_a_clock_gate_fails():
    for timing_type in ("setup_gating", "setup_rising ", "Setup_rising", "combinational", "hold"):
        with pytest.raises(StudyError, match="is no constraint"):
            check_class(timing_type, "clock_gate")
    for kind in ("clock gate", "clockgate", "Clock_gate"):
        with pytest.raises(StudyError, match="element kind %r" % kind):
            check_class("setup_rising", kind)
    with pytest.raises(StudyError, match="setup_gating is no constraint"):
        against_kit(GATE, "tt", {Key(GATE, "GATE", "CLK", "setup_gating", "rise_constraint"): flat(0.1)},
                    {Key(GATE, "GATE", "CLK", "setup_gating", "rise_constraint"): flat(0.1)}, 0.6, "clock_gate")


@pytest.mark.parametrize("key, name", [(GATE_SETUP, "clock-gating setup"), (GATE_HOLD, "clock-gating hold")])
@pytest.mark.parametrize("median, passes", [(24.99, True), (25.01, False)])
def test_clock_gating_class_median_just_under_and_past_twenty_five_picoseconds(key, name, median, passes):
    print("constraints: %s of %s, median %.2f ps from the kit %s" % (name, GATE, median,
                                                                    "passes" if passes else "fails"))
    bound = KIT_BOUND_PS["extracted"]

    # own above the kit and below it, each order of the points
    for sign in (1, -1):
        own = Table(GRID, GRID, [[0.2 + sign * median / 1000, 0.2 + sign * (median - 20) / 1000,
                                  0.2 + sign * (median + 30) / 1000]] * 3)
        points = against_kit(GATE, "tt", {key: own}, {key: flat(0.2)}, 0.6, "clock_gate")
        for order in (points, points[::-1]):
            medians = kit_medians(order)
            assert list(medians) == [name]
            assert medians[name]["median_ps"] == pytest.approx(median, abs=1e-6)
            missed = kit_failures(medians, bound)
            assert (name not in missed) is passes
            if not passes:
                assert missed[name] == "%s median %.1f ps against the kit, past 25 ps" % (name, median)


def test_clock_gating_class_fails_alone_beside_flop_and_latch_classes_that_pass():
    points = [point("clock-gating setup", 25.1, 0.0), point("setup", 24.9, 0.0), point("latch setup", 0.0, 24.9),
              point("clock-gating hold", 0.0, 24.9), point("hold", 0.0, 25.1), point("latch hold", 24.9, 0.0)]
    for order in (points, points[::-1]):
        assert sorted(kit_failures(kit_medians(order), KIT_BOUND_PS["extracted"])) == ["clock-gating setup", "hold"]


def test_clock_gating_between_points_just_inside_and_past_ten_picoseconds():
    for name in ("clock-gating setup", "clock-gating hold"):
        print("constraints: %s, written table 9.9 and 10.1 ps from bisection" % name)
        assert between_failures({name: between(name, 109.9, 100.0)}) == {}
        assert between_failures({name: between(name, 90.1, 100.0)}) == {}
        assert name in between_failures({name: between(name, 110.1, 100.0)})
        assert name in between_failures({name: between(name, 89.9, 100.0)})


def test_clock_gating_worst_between_points_is_taken_per_class_in_both_orders():
    print("constraints: a clock-gating hold 11 ps off fails alone; the flop hold's worst is 8 ps")
    rows = [between("hold", 108, 100), between("clock-gating hold", 100, 89), between("clock-gating hold", 100, 104),
            between("hold", 100, 97)]
    for order in (rows, rows[::-1]):
        worst = worst_between(order)
        assert worst["clock-gating hold"]["bisected_ps"] == 89 and worst["hold"]["interpolated_ps"] == 108
        assert sorted(between_failures(worst)) == ["clock-gating hold"]


def gate_result(timing_type, edge, values):
    return {"pin": "GATE", "related_pin": "CLK", "timing_type": timing_type, "edge": edge,
            "index_1": [0.206, 1.1], "index_2": [0.206, 1.1], "values": values}


def test_between_points_of_a_clock_gate_carry_its_classes():
    own = {GATE_SETUP: flat(0.1), GATE_HOLD: flat(-0.05)}
    results = [gate_result("setup_rising", "rise", [[0.1, 0.1], [0.1, 0.1]]),
               gate_result("hold_rising", "fall", [[-0.05, -0.05], [-0.05, -0.05]])]
    points, aside = between_points(GATE, results, own, {}, [], "clock_gate")
    assert aside == [] and len(points) == 8
    assert sorted({p["class"] for p in points}) == ["clock-gating hold", "clock-gating setup"]
    assert classes_without_between(GATE, own, points, "clock_gate") == []


def test_clock_gating_class_without_between_figure_fails():
    own = {GATE_SETUP: flat(0.1), GATE_HOLD: flat(-0.05)}
    flop_named = [{"cell": GATE, "class": "setup"}, {"cell": GATE, "class": "hold"}]
    assert classes_without_between(GATE, own, flop_named, "clock_gate") == [
        "%s clock-gating hold is written with no between-points figure" % GATE,
        "%s clock-gating setup is written with no between-points figure" % GATE]
    latch_named = [{"cell": GATE, "class": "latch setup"}, {"cell": GATE, "class": "clock-gating hold"}]
    assert classes_without_between(GATE, own, latch_named, "clock_gate") == [
        "%s clock-gating setup is written with no between-points figure" % GATE]


def test_clock_gate_kit_table_missing_from_the_library_fails():
    kit = {GATE_SETUP: flat(0.1), GATE_HOLD: flat(0.1), GATE_WIDTH: Table(GRID, None, [0.2, 0.8, 2.5])}
    missing = unmatched_kit_tables(GATE, {GATE_HOLD: flat(0.1), GATE_WIDTH: kit[GATE_WIDTH]}, kit, [])
    assert missing == ["%s has no counterpart in the library, and liberty/left_out.toml does not name it"
                       % GATE_SETUP.label()]
    entry = Entry(GATE, "GATE", "CLK", "setup_rising", "spec:arc:%s/setup_rising_GATE" % GATE, "a test")
    assert unmatched_kit_tables(GATE, {GATE_HOLD: flat(0.1), GATE_WIDTH: kit[GATE_WIDTH]}, kit, [entry]) == []


def gate_record(difference_ps):
    """A measurement record of dlclkp_4 whose setup table lies a flat difference from a kit at 0.2 ns."""
    value = 0.2 + difference_ps / 1000
    return {"cell": GATE, "checks": [{"pin": "GATE", "related_pin": "CLK", "timing_type": "setup_rising",
                                      "tables": ["rise_constraint"], "index_1": GRID, "index_2": GRID,
                                      "rise_constraint": [[value] * 3 for _ in GRID]}]}


@pytest.mark.parametrize("difference, back", [(24.9, True), (25.1, False), (-24.9, True), (-25.1, False)])
def test_left_out_clock_gating_setup_that_meets_the_bound_fails(difference, back):
    entry = Entry(GATE, "GATE", "CLK", "setup_rising", "spec:arc:%s/setup_rising_GATE" % GATE, "a test")
    figures, failures = left_out_figures(gate_record(difference), [entry], {GATE_SETUP: flat(0.2)}, "tt", 0.6,
                                         KIT_BOUND_PS["extracted"], "clock_gate")
    assert figures[0]["median_ps"] == pytest.approx(abs(difference), abs=1e-6) and figures[0]["count"] == 9
    assert bool(failures) is back
    if back:
        assert "meets the 25 ps bound" in failures[0]
