"""Kit tables without a counterpart, and classes without a between-points figure"""

import pytest

from aft_clock.left_out import Entry
from aft_clock.studies.constraints import (Key, StudyError, Table, between_points, classes_without_between,
                                           unmatched_kit_tables)

CELL = "sky130_fd_sc_hd__dfbbp_1"
SETUP = Key(CELL, "D", "CLK", "setup_rising", "rise_constraint")
HOLD = Key(CELL, "D", "CLK", "hold_rising", "rise_constraint")
RECOVERY = Key(CELL, "SET_B", "CLK", "recovery_rising", "rise_constraint")
ENTRY = Entry(CELL, "D", "CLK", "setup_rising", "spec:arc:%s/setup_rising_D" % CELL, "past the bound")


def table(values=((0.1, 0.2), (0.3, 0.5))):
    return Table([0.01, 0.5], [0.01, 0.5], [list(row) for row in values])


def test_kit_table_missing_from_the_library_fails():
    own = {HOLD: table()}
    kit = {HOLD: table(), RECOVERY: table()}
    missing = unmatched_kit_tables(CELL, own, kit, [ENTRY])
    print(missing)
    assert len(missing) == 1
    assert "recovery_rising of SET_B against CLK" in missing[0]


def test_kit_table_named_by_the_left_out_list_passes():
    own = {HOLD: table()}
    kit = {HOLD: table(), SETUP: table()}
    assert unmatched_kit_tables(CELL, own, kit, [ENTRY]) == []


def test_left_out_entry_of_another_cell_does_not_excuse_a_table():
    other = Entry("sky130_fd_sc_hd__dfrtp_4", "D", "CLK", "setup_rising",
                  "spec:arc:sky130_fd_sc_hd__dfrtp_4/setup_rising_D", "past the bound")
    missing = unmatched_kit_tables(CELL, {HOLD: table()}, {HOLD: table(), SETUP: table()}, [other])
    assert len(missing) == 1 and "setup_rising of D" in missing[0]


def test_library_table_beyond_the_kit_is_left_to_the_kit_comparison():
    assert unmatched_kit_tables(CELL, {HOLD: table(), RECOVERY: table()}, {HOLD: table()}, []) == []


def point(cell, name):
    return {"cell": cell, "class": name}


def test_written_class_without_between_figure_fails():
    own = {HOLD: table(), RECOVERY: table()}
    missing = classes_without_between(CELL, own, [point(CELL, "hold")], "flipflop")
    assert missing == ["%s recovery is written with no between-points figure" % CELL]


def test_another_cells_figure_does_not_count():
    own = {HOLD: table()}
    assert classes_without_between(CELL, own, [point("sky130_fd_sc_hd__dfrtp_4", "hold")], "flipflop") != []
    assert classes_without_between(CELL, own, [point(CELL, "hold")], "flipflop") == []


def result(pin, timing_type, values, edge="rise"):
    return {"pin": pin, "related_pin": "CLK", "timing_type": timing_type, "edge": edge,
            "index_1": [0.206, 1.1], "index_2": [0.206, 1.1], "values": values}


def test_between_points_against_the_written_table_off_grid():
    written = Table([0.01, 0.5, 1.5], [0.01, 0.5, 1.5], [[0.1, 0.2, 0.4], [0.3, 0.5, 0.8], [0.6, 0.9, 1.5]])
    bisected = [[0.25, 0.7], [0.5, 1.0]]
    points, aside = between_points(CELL, [result("D", "hold_rising", bisected)], {HOLD: written}, {}, [], "flipflop")
    assert aside == []
    assert [p["at_ns"] for p in points] == [[0.206, 0.206], [0.206, 1.1], [1.1, 0.206], [1.1, 1.1]]
    first = points[0]
    u = v = (0.206 - 0.01) / 0.49
    expected = (1 - u) * (1 - v) * 0.1 + u * (1 - v) * 0.3 + (1 - u) * v * 0.2 + u * v * 0.5
    assert first["interpolated_ps"] == pytest.approx(expected * 1000)
    assert first["bisected_ps"] == pytest.approx(250.0)
    last = points[-1]
    u = v = 0.6
    expected = (1 - u) * (1 - v) * 0.5 + u * (1 - v) * 0.9 + (1 - u) * v * 0.8 + u * v * 1.5
    assert last["interpolated_ps"] == pytest.approx(expected * 1000)


def test_left_out_group_is_compared_with_its_record_and_kept_apart():
    record = {"cell": CELL, "checks": [{"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising",
                                        "tables": ["rise_constraint"], "index_1": [0.01, 1.5],
                                        "index_2": [0.01, 1.5], "rise_constraint": [[0.1, 0.3], [0.2, 0.6]]}]}
    points, aside = between_points(CELL, [result("D", "setup_rising", [[0.1, 0.2], [0.3, 0.4]])], {}, record,
                                   [ENTRY], "flipflop")
    assert points == [] and len(aside) == 4


def test_between_result_of_a_table_that_is_nowhere_fails():
    with pytest.raises(StudyError, match="the library lacks"):
        between_points(CELL, [result("D", "hold_rising", [[0.1, 0.2], [0.3, 0.4]])], {}, {}, [], "flipflop")
