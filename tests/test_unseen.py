"""Unseen-point study: point list, worst pick, bias and the sign-off points"""

import json
from pathlib import Path

import pytest

from aft_clock.studies.unseen import (BOUND_SECONDS, Comparison, Point, StudyError, biases, check_signoff,
                                      read_points, signoff_points, unseen_check, worst)

ROOT = Path(__file__).resolve().parents[1]
PS = 1e-12

ROW = """[[point]]
cell = "sky130_fd_sc_hd__dfrtp_4"
arc = "CLK_Q_rise"
transition_ns = 0.037
load_pf = 0.0104
origin = "unseen"
"""


def points_file(tmp_path, text):
    path = tmp_path / "points.toml"
    path.write_text(text)
    return path


def comparison(direct_ps, surrogate_ps, arc="CLK_Q_rise", figure="delay"):
    point = Point("cell", arc, 0.037, 0.0104, "unseen")
    return Comparison(point, "state", figure, direct_ps * PS, surrogate_ps * PS, True)


def test_project_point_list_reads():
    points = read_points(ROOT / "studies" / "unseen" / "points.toml")
    assert {p.origin for p in points} == {"unseen", "signoff"}
    assert {p.arc for p in points} == {"CLK_Q_rise", "CLK_Q_fall", "RESET_B_Q_fall"}


@pytest.mark.parametrize("text, message", [
    ("", "must hold"),
    ("[[point]\n", "points.toml"),
    (ROW.replace('origin = "unseen"', 'origin = "guessed"'), "origin"),
    (ROW.replace("load_pf = 0.0104", "load_pf = -1"), "load_pf"),
    (ROW.replace("load_pf = 0.0104", 'load_pf = "small"'), "load_pf"),
    (ROW.replace('arc = "CLK_Q_rise"\n', ""), "has keys"),
    (ROW + ROW, "twice"),
])
def test_garbled_point_list_fails(tmp_path, text, message):
    with pytest.raises(StudyError, match=message):
        read_points(points_file(tmp_path, text))


def test_missing_point_list_fails(tmp_path):
    with pytest.raises(StudyError, match="no point list"):
        read_points(tmp_path / "none.toml")


def test_bound_is_five_percent_or_two_picoseconds():
    print("unseen: 400 ps +19.9 ps passes, +20.1 ps fails; 30 ps +1.99 ps passes, +2.01 ps fails")
    assert comparison(400, 419.9).passed and not comparison(400, 420.1).passed
    assert comparison(400, 380.1).passed and not comparison(400, 379.9).passed
    assert comparison(30, 31.99).passed and not comparison(30, 32.01).passed
    assert comparison(30, 30).bound == BOUND_SECONDS


def test_worst_pick_in_both_orders():
    small = comparison(400, 404)
    large = comparison(30, 33)        # 3 ps against a 2 ps bound
    middle = comparison(1000, 1040)
    assert worst([small, large, middle]) is large
    assert worst([middle, large, small]) is large
    assert worst([middle, small]) is middle and worst([small, middle]) is middle


def test_worst_of_nothing_fails():
    with pytest.raises(StudyError):
        worst([])


def test_bias_is_the_signed_median_per_class_and_figure():
    model = {"arcs": {"CLK_Q_rise": {"timing_type": "rising_edge"}, "RESET_B_Q_fall": {"timing_type": "clear"}}}
    found = biases([comparison(100, 101), comparison(100, 103), comparison(100, 98),
                    comparison(100, 90, arc="RESET_B_Q_fall"), comparison(100, 102, figure="transition")], model)
    assert found[("clock to output", "delay")] == pytest.approx(0.01)
    assert found[("clock to output", "transition")] == pytest.approx(0.02)
    assert found[("asynchronous to output", "delay")] == pytest.approx(-0.10)


def report(tmp_path, items):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": {"arcs": {"items": items}}}))
    return path


ITEM = {"name": "sky130_fd_sc_hd__dfrtp_4/tt/delay/CLK-Q/rise",
        "text": "the table gives 510.1 ps at slew 23.05 ps (a straight ramp), load 53.35 fF; ngspice 510.2 ps"}
BETWEEN = {"name": "sky130_fd_sc_hd__dfrtp_4/tt/delay/CLK-Q/rise/between",
           "text": "the table gives 1143 ps at slew 202.4 ps (a straight ramp), load 361.3 fF; ngspice 1147 ps"}


def test_conditional_arc_item_names_its_arc(tmp_path):
    item = {"name": "sky130_fd_sc_hd__dfrtp_4/tt/delay/RESET_B-Q@!CLK/fall",
            "text": "the table gives 348.8 ps at slew 53.13 ps (a straight ramp), load 16.6 fF; ngspice 348.8 ps"}
    (cell, arc, transition, load), = signoff_points(report(tmp_path, [item]))
    assert arc == "RESET_B_Q_fall" and transition == pytest.approx(0.05313)


def test_signoff_points_are_read_from_its_items(tmp_path):
    found = signoff_points(report(tmp_path, [ITEM, BETWEEN, {"name": "x/tt/capacitance/CLK", "text": "..."}]))
    assert len(found) == 1
    cell, arc, transition, load = found.pop()
    assert (cell, arc) == ("sky130_fd_sc_hd__dfrtp_4", "CLK_Q_rise")
    assert (transition, load) == (pytest.approx(0.02305), pytest.approx(0.05335))


def test_listed_signoff_point_passes_and_a_missing_one_fails(tmp_path):
    listed = [Point("sky130_fd_sc_hd__dfrtp_4", "CLK_Q_rise", 0.0230506, 0.0533548, "signoff")]
    modelled = {"sky130_fd_sc_hd__dfrtp_4"}
    check_signoff(listed, report(tmp_path, [ITEM]), modelled)
    with pytest.raises(StudyError, match="CLK_Q_rise at 0.02305 ns"):
        check_signoff([Point("sky130_fd_sc_hd__dfrtp_4", "CLK_Q_rise", 0.0230506, 0.0533548, "unseen")],
                      report(tmp_path, [ITEM]), modelled)


def test_signoff_points_of_a_cell_without_surrogate_need_no_row(tmp_path):
    other = dict(ITEM, name=ITEM["name"].replace("dfrtp_4", "dfbbp_1"))
    listed = [Point("sky130_fd_sc_hd__dfrtp_4", "CLK_Q_rise", 0.0230506, 0.0533548, "signoff")]
    check_signoff(listed, report(tmp_path, [ITEM, other]), {"sky130_fd_sc_hd__dfrtp_4"})
    with pytest.raises(StudyError, match="dfbbp_1 CLK_Q_rise"):
        check_signoff(listed, report(tmp_path, [ITEM, other]), {"sky130_fd_sc_hd__dfrtp_4", "sky130_fd_sc_hd__dfbbp_1"})


@pytest.mark.parametrize("text", ["", "{", json.dumps({"checks": {}})])
def test_garbled_signoff_report_fails(tmp_path, text):
    path = tmp_path / "report.json"
    path.write_text(text)
    with pytest.raises(StudyError):
        signoff_points(path)


def test_unreadable_signoff_item_fails(tmp_path):
    with pytest.raises(StudyError, match="cannot read the point"):
        signoff_points(report(tmp_path, [dict(ITEM, text="the table gives 510 ps somewhere")]))


class GridContext:
    transitions = [t * 1e-9 for t in (0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5)]

    def loads(self, pin):
        return [0.0005, 0.0016, 0.0052, 0.0166, 0.0534, 0.1715, 0.5512]


MODEL = {"arcs": {"CLK_Q_rise": {"output": "Q"}}}


def test_unseen_points_off_the_grid_and_in_the_last_intervals_pass():
    unseen_check([Point("c", "CLK_Q_rise", 0.037, 0.0104, "unseen"), Point("c", "CLK_Q_rise", 1.0, 0.35, "unseen")],
                 GridContext(), MODEL)


@pytest.mark.parametrize("points, message", [
    ([Point("c", "CLK_Q_rise", 0.053, 0.35, "unseen")], "on the transition grid"),
    ([Point("c", "CLK_Q_rise", 1.0, 0.0166, "unseen")], "on the load grid"),
    ([Point("c", "CLK_Q_rise", 2.0, 0.35, "unseen")], "outside the transition grid"),
    ([Point("c", "CLK_Q_rise", 0.037, 0.0104, "unseen")], "last interval"),
    ([Point("c", "CLK_Q_fall", 1.0, 0.35, "unseen")], "lacks"),
])
def test_unseen_points_that_the_fit_may_have_seen_fail(points, message):
    with pytest.raises(StudyError, match=message):
        unseen_check(points, GridContext(), MODEL)
