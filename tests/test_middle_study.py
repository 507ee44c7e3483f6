"""Constraint study: brackets at the middles of grid intervals and cells"""

import math

import pytest

from aft_clock.left_out import Entry
from aft_clock.studies.constraints import (Key, StudyError, Table, middle_bound, middle_failures, middle_points,
                                           tables_without_middles, worst_middles)

CELL = "sky130_fd_sc_hd__dfrtp_4"
REMOVAL = Key(CELL, "RESET_B", "CLK", "removal_rising", "rise_constraint")
WIDTH = Key(CELL, "CLK", "CLK", "min_pulse_width", "rise_constraint")
GRID = [0.01, 0.255, 0.5]


def removal_table():
    return Table(list(GRID), list(GRID), [[0.30, 0.32, 0.36], [0.34, 0.37, 0.41], [0.38, 0.40, 0.47]])


def result(middles, timing_type="removal_rising", pin="RESET_B", edge="rise"):
    return {"pin": pin, "related_pin": "CLK", "timing_type": timing_type, "edge": edge, "middles": middles}


def middle(at, low, high, bisected=False):
    return {"at_ns": at, "low_ns": low, "high_ns": high, "label": "D=1 stored 0 captures 1", "bisected": bisected}


def row(name, bound):
    return {"class": name, "bound_ps": bound, "at_ns": [0.1325, 0.01], "cell": CELL, "timing_type": "removal_rising",
            "pin": "RESET_B"}


def test_bound_against_a_hand_calculation():
    # table 320.0 ps, boundary above 312.0 and at most 322.0 ps: it may lie 8.0 ps below
    assert middle_bound(320.0, 312.0, 322.0) == pytest.approx(8.0)
    assert middle_bound(320.0, 318.0, 331.0) == pytest.approx(11.0)
    assert middle_bound(300.0, 310.0, 315.0) == pytest.approx(15.0)


def test_open_bracket_has_no_bound():
    assert math.isinf(middle_bound(320.0, None, 322.0))
    assert math.isinf(middle_bound(320.0, 315.0, None))


def test_reversed_bracket_fails():
    with pytest.raises(StudyError, match="reversed"):
        middle_bound(320.0, 325.0, 315.0)


def test_middles_are_compared_with_the_written_table():
    # middle of the first related interval on the first constrained point: (0.30 + 0.34) / 2 ns
    found, aside = middle_points(CELL, [result([middle([0.1325, 0.01], 0.3150, 0.3250)])],
                                 {REMOVAL: removal_table()}, {}, [], "flipflop")
    assert aside == []
    assert len(found) == 1
    assert found[0]["interpolated_ps"] == pytest.approx(320.0)
    assert found[0]["bound_ps"] == pytest.approx(5.0)
    assert found[0]["class"] == "removal"


def test_middle_of_a_cell_against_a_hand_calculation():
    # (0.30 + 0.32 + 0.34 + 0.37) / 4 ns at the middle of the first cell
    found, _ = middle_points(CELL, [result([middle([0.1325, 0.1325], 0.3300, 0.3350)])],
                             {REMOVAL: removal_table()}, {}, [], "flipflop")
    assert found[0]["interpolated_ps"] == pytest.approx(332.5)
    assert found[0]["bound_ps"] == pytest.approx(2.5)


def test_result_without_middles_fails():
    with pytest.raises(StudyError, match="lacks its middles"):
        middle_points(CELL, [{"pin": "RESET_B", "related_pin": "CLK", "timing_type": "removal_rising",
                              "edge": "rise"}], {REMOVAL: removal_table()}, {}, [], "flipflop")


def test_table_missing_from_the_library_fails():
    with pytest.raises(StudyError, match="the library lacks"):
        middle_points(CELL, [result([middle([0.1325, 0.01], 0.315, 0.325)])], {}, {}, [], "flipflop")


def test_left_out_group_is_kept_apart(monkeypatch):
    entry = Entry(CELL, "RESET_B", "CLK", "removal_rising", "spec:arc:%s/removal_rising_RESET_B" % CELL,
                  "a made-up reason")
    monkeypatch.setattr("aft_clock.studies.constraints.recorded_tables", lambda record, found: {REMOVAL: removal_table()})
    found, aside = middle_points(CELL, [result([middle([0.1325, 0.01], 0.315, 0.325)])], {}, {}, [entry], "flipflop")
    assert found == [] and len(aside) == 1


@pytest.mark.parametrize("bound, passes", [(9.99, True), (10.01, False)], ids=["9.99ps", "10.01ps"])
def test_middle_just_inside_and_past_ten_picoseconds(bound, passes):
    missed = middle_failures({"removal": row("removal", bound)})
    print("constraints: a middle within %.2f ps %s" % (bound, "passes" if passes else "fails"))
    assert ("removal" not in missed) is passes


def test_open_middle_fails():
    assert "removal" in middle_failures({"removal": row("removal", float("inf"))})


def test_widest_middle_in_both_orders():
    rows = [row("removal", 4.0), row("removal", 12.0), row("removal", 6.0), row("setup", 3.0)]
    for order in (rows, rows[::-1]):
        worst = worst_middles(order)
        assert worst["removal"]["bound_ps"] == 12.0 and worst["setup"]["bound_ps"] == 3.0
        assert sorted(middle_failures(worst)) == ["removal"]


def test_written_table_without_middles_fails():
    own = {REMOVAL: removal_table(), WIDTH: Table(list(GRID), None, [0.1, 0.2, 0.3])}
    results = [result([middle([0.1325, 0.01], 0.315, 0.325)]),
               result([], timing_type="min_pulse_width", pin="CLK", edge="high")]
    missing = tables_without_middles(CELL, own, results, "flipflop")
    print(missing)
    assert missing == ["%s (pulse width) is written with no middle checked" % WIDTH.label()]
    results[1]["middles"] = [middle([0.1325], 0.15, 0.1505, True)]
    assert tables_without_middles(CELL, own, results, "flipflop") == []
