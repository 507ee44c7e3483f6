"""Unseen-point study: point list, worst pick, bias and the sign-off points"""

import json
import re
from pathlib import Path

import pytest

from aft_clock.studies import unseen
from aft_clock.studies.unseen import (BOUND_SECONDS, Comparison, Point, StudyError, bias_verdicts, biases,
                                      check_signoff, read_points, signoff_points, unseen_check, worst)
from aft_clock.surrogate import SurrogateError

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


def comparison(direct_ps, surrogate_ps, arc="CLK_Q_rise", figure="delay", cell="cell"):
    point = Point(cell, arc, 0.037, 0.0104, "unseen")
    return Comparison(point, "state", figure, direct_ps * PS, surrogate_ps * PS, True)


def test_project_point_list_reads():
    points = read_points(ROOT / "studies" / "unseen" / "points.toml")
    assert {p.origin for p in points} == {"unseen", "signoff"}
    assert {(p.cell, p.arc) for p in points} == {
        ("sky130_fd_sc_hd__dfrtp_4", "CLK_Q_rise"), ("sky130_fd_sc_hd__dfrtp_4", "CLK_Q_fall"),
        ("sky130_fd_sc_hd__dfrtp_4", "RESET_B_Q_fall"), ("sky130_fd_sc_hd__dlxtp_1", "D_Q_rise"),
        ("sky130_fd_sc_hd__dlxtp_1", "D_Q_fall"), ("sky130_fd_sc_hd__dlxtp_1", "GATE_Q_rise"),
        ("sky130_fd_sc_hd__dlxtp_1", "GATE_Q_fall"), ("sky130_fd_sc_hd__dlclkp_4", "CLK_GCLK_rise"),
        ("sky130_fd_sc_hd__dlclkp_4", "CLK_GCLK_fall"), ("sky130_fd_sc_hd__sdfxtp_1", "CLK_Q_rise"),
        ("sky130_fd_sc_hd__sdfxtp_1", "CLK_Q_fall"), ("sky130_fd_sc_hd__edfxtp_1", "CLK_Q_rise"),
        ("sky130_fd_sc_hd__edfxtp_1", "CLK_Q_fall")}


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
    print("unseen: 400 ps +-19.9 ps passes, +-20.1 ps fails; 30 ps +-1.99 ps passes, +-2.01 ps fails")
    assert comparison(400, 419.9).passed and not comparison(400, 420.1).passed
    assert comparison(400, 380.1).passed and not comparison(400, 379.9).passed
    assert comparison(30, 31.99).passed and not comparison(30, 32.01).passed
    assert comparison(30, 28.01).passed and not comparison(30, 27.99).passed
    assert comparison(30, 30).bound == BOUND_SECONDS


@pytest.mark.parametrize("direct_ps, surrogate_ps, passes", [
    (400, 419.9, True), (400, 420.1, False), (400, 380.1, True), (400, 379.9, False),
    (30, 31.99, True), (30, 32.01, False), (30, 28.01, True), (30, 27.99, False),
    (40, 41.99, True), (40, 42.01, False), (40, 38.01, True), (40, 37.99, False),
])
def test_worst_point_just_inside_and_past_its_bound(direct_ps, surrogate_ps, passes):
    print("unseen: ngspice %g ps, surrogate %g ps %s" % (direct_ps, surrogate_ps, "passes" if passes else "fails"))
    assert comparison(direct_ps, surrogate_ps).passed is passes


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
                    comparison(100, 90, arc="RESET_B_Q_fall"), comparison(100, 102, figure="transition")],
                   {"cell": model})
    assert found[("clock to output", "delay")] == pytest.approx(0.01)
    assert found[("clock to output", "transition")] == pytest.approx(0.02)
    assert found[("asynchronous to output", "delay")] == pytest.approx(-0.10)


CLOCKED = {"arcs": {"CLK_Q_rise": {"timing_type": "rising_edge"}}}


@pytest.mark.parametrize("share, passes", [(-0.0099, True), (-0.0101, False), (0.0099, True), (0.0101, False)],
                         ids=["-0.99%", "-1.01%", "+0.99%", "+1.01%"])
def test_signed_median_just_inside_and_past_one_percent(share, passes):
    print("unseen: signed median %+.2f%% %s" % (100 * share, "passes" if passes else "fails"))
    # the points either side of the median lie far past it, so only the median decides
    found = [comparison(100, 100 * (1 + share)), comparison(100, 100 * (1 + share + 0.04)),
             comparison(100, 100 * (1 + share - 0.03))]
    for order in (found, found[::-1]):
        (key, (value, within)), = bias_verdicts(order, {"cell": CLOCKED}).items()
        assert key == ("clock to output", "delay")
        assert value == pytest.approx(share)
        assert within is passes


def test_each_class_and_figure_has_its_own_verdict():
    model = {"arcs": {"CLK_Q_rise": {"timing_type": "rising_edge"}, "RESET_B_Q_fall": {"timing_type": "clear"}}}
    verdicts = bias_verdicts([comparison(100, 99.01), comparison(100, 101.01, figure="transition"),
                              comparison(100, 98.99, arc="RESET_B_Q_fall")], {"cell": model})
    assert {key: within for key, (_, within) in verdicts.items()} == {
        ("clock to output", "delay"): True, ("clock to output", "transition"): False,
        ("asynchronous to output", "delay"): False}


# Two cells whose models class the same arc name differently: the first cell's arc is clocked,
# the second cell's is a clear, so the second model alone would put every comparison in one class
FIRST = {"arcs": {"A_Q_rise": {"timing_type": "rising_edge", "output": "Q"}}}
SECOND = {"arcs": {"A_Q_rise": {"timing_type": "clear", "output": "Q"},
                   "B_Q_fall": {"timing_type": "preset", "output": "Q"}}}
MODELS = {"aft_first": FIRST, "aft_second": SECOND}


def two_cells():
    return [comparison(100, 102, arc="A_Q_rise", cell="aft_first"),
            comparison(100, 100, arc="A_Q_rise", cell="aft_second"),
            comparison(100, 100.5, arc="B_Q_fall", cell="aft_second")]


def test_two_cells_are_classed_by_their_own_models():
    print("unseen: A_Q_rise is clocked in aft_first and a clear in aft_second")
    for order in (two_cells(), two_cells()[::-1]):
        verdicts = bias_verdicts(order, MODELS)
        assert verdicts == {("asynchronous to output", "delay"): (pytest.approx(0.0025), True),
                            ("clock to output", "delay"): (pytest.approx(0.02), False)}

    # classing every comparison by the second model, as one model for all cells would
    merged = bias_verdicts(two_cells(), {"aft_first": SECOND, "aft_second": SECOND})
    assert merged == {("asynchronous to output", "delay"): (pytest.approx(0.005), True)}


def test_comparison_of_a_cell_without_a_model_fails():
    with pytest.raises(StudyError, match="no surrogate model of aft_first"):
        biases(two_cells(), {"aft_second": SECOND})


def test_arc_that_its_own_model_lacks_fails():
    with pytest.raises(StudyError, match="the surrogate model of aft_first lacks arc B_Q_fall"):
        biases([comparison(100, 100, arc="B_Q_fall", cell="aft_first")], MODELS)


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


# The study run over two cells, with ngspice and the predictor replaced by made-up figures: ngspice
# gives 100 ps delay and 50 ps transition everywhere, and the surrogate's delay is off by a share
# per cell, arc and transition

ARC_SHARES = {("aft_first", "A_Q_rise"): 0.02, ("aft_second", "A_Q_rise"): 0.0, ("aft_second", "B_Q_fall"): 0.005}


class FakeBench:
    slew_lower, delay_threshold, slew_upper, slew_span = 0.2, 0.5, 0.8, 0.6


class FakeContext(GridContext):
    bench = FakeBench()

    def __init__(self, path, corner, netlist):
        self.cell = Path(path).stem

    def surrogate_arcs(self):
        return sorted(MODELS[self.cell]["arcs"])


def fake_jobs(jobs, cache, workers):
    return {job: {"usage": {"processes": 1, "analyses": {"tran": len(job.points)}, "cpu_seconds": 0.0},
                  "states": [{"state": "stored 0", "delay": [100 * PS] * len(job.points),
                              "transition": [50 * PS] * len(job.points)}]} for job in jobs}


def study_run(tmp_path, monkeypatch, order, shares, pending_rows=""):
    """unseen.run over the cells in `order`; `shares` maps (cell, arc, transition ns) to the
    surrogate's delay error."""
    class FakePredictor:
        def __init__(self, model, arc, slew_span, thresholds):
            self.cell = next(cell for cell, found in MODELS.items() if found is model)
            self.arc = arc

        def points(self, transitions, loads, state):
            if any(shares[(self.cell, self.arc, round(t * 1e9, 6))] is None for t in transitions):
                raise SurrogateError("no rising 50% crossing after the given time at point 0")
            delays = [100 * PS * (1 + shares[(self.cell, self.arc, round(t * 1e9, 6))]) for t in transitions]
            return delays, [50 * PS] * len(transitions)

    rows = []
    for cell in order:
        for arc in sorted(MODELS[cell]["arcs"]):
            for transition, load in ((0.037, 0.0104), (1.0, 0.35)):
                rows.append('[[point]]\ncell = "%s"\narc = "%s"\ntransition_ns = %g\nload_pf = %g\n'
                            'origin = "unseen"\n' % (cell, arc, transition, load))
    points = points_file(tmp_path, "\n".join(rows))
    pending = tmp_path / "pending"
    pending.write_text(pending_rows)
    monkeypatch.setattr(unseen, "Context", FakeContext)
    monkeypatch.setattr(unseen, "run_jobs", fake_jobs)
    monkeypatch.setattr(unseen, "Predictor", FakePredictor)
    monkeypatch.setattr(unseen.surrogate_model, "read", lambda path: MODELS[Path(path).stem.rsplit("_", 1)[0]])
    return unseen.run(points, "tt", build=tmp_path, pending=pending, cells=["%s.eqn" % cell for cell in order])


def per_point(arc_shares):
    return {(cell, arc, transition): share for (cell, arc), share in arc_shares.items() for transition in (0.037, 1.0)}


@pytest.mark.parametrize("order", [["aft_first", "aft_second"], ["aft_second", "aft_first"]])
def test_study_run_classes_each_cell_by_its_own_model(tmp_path, monkeypatch, order):
    print("unseen: study run over %s with made-up models and figures" % " then ".join(order))
    with pytest.raises(StudyError) as info:
        study_run(tmp_path, monkeypatch, order, per_point(ARC_SHARES))
    message = str(info.value)
    print("unseen: %s" % message)
    assert "clock to output delay signed median +2.00% past 1%" in message
    assert "asynchronous" not in message
    figures = json.loads((tmp_path / "report" / "unseen_tt.json").read_text())
    assert figures["biases"] == {"asynchronous to output delay": pytest.approx(0.0025),
                                 "asynchronous to output transition": pytest.approx(0.0),
                                 "clock to output delay": pytest.approx(0.02),
                                 "clock to output transition": pytest.approx(0.0)}


@pytest.mark.parametrize("share, passes", [(0.049, True), (0.051, False), (-0.049, True), (-0.051, False)],
                         ids=["+4.9%", "+5.1%", "-4.9%", "-5.1%"])
def test_study_run_fails_on_one_point_past_its_bound(tmp_path, monkeypatch, share, passes):
    print("unseen: study run with one point off by %+.1f%% and every median 0" % (100 * share))
    shares = per_point({key: 0.0 for key in ARC_SHARES})
    shares[("aft_second", "B_Q_fall", 1.0)] = share
    if passes:
        figures = study_run(tmp_path, monkeypatch, ["aft_first", "aft_second"], shares)
        assert figures["failures"] == [] and figures["gated"] == 12
    else:
        expected = ("aft_second B_Q_fall stored 0 delay at 1 ns, 0.35 pF: %+.2f%% (%+.2f ps), bound 5.00 ps"
                    % (100 * share, 100 * share))
        with pytest.raises(StudyError, match=re.escape(expected)):
            study_run(tmp_path, monkeypatch, ["aft_first", "aft_second"], shares)


def test_study_with_no_surrogate_arc_fails(tmp_path, monkeypatch):
    print("unseen: study run where every listed arc is written from the direct sweep")
    monkeypatch.setattr(FakeContext, "surrogate_arcs", lambda self: [])
    with pytest.raises(StudyError, match="no point of an arc that the surrogate writes"):
        study_run(tmp_path, monkeypatch, ["aft_first", "aft_second"], per_point({key: 0.0 for key in ARC_SHARES}))


def test_arc_classes_by_timing_type():
    print("unseen: arc classes of a clock, an asynchronous and a latch's data arc")
    assert unseen.arc_class({"timing_type": "rising_edge"}) == "clock to output"
    assert unseen.arc_class({"timing_type": "clear"}) == "asynchronous to output"
    assert unseen.arc_class({"timing_type": "combinational"}) == "data to output"
    with pytest.raises(unseen.StudyError, match="no class"):
        unseen.arc_class({"timing_type": "three_state_enable"})


def test_direct_arc_whose_surrogate_gives_no_answer_is_reported(tmp_path, monkeypatch):
    print("unseen: study run where a direct arc's candidate model finds no crossing")
    monkeypatch.setattr(FakeContext, "surrogate_arcs",
                        lambda self: [arc for arc in sorted(MODELS[self.cell]["arcs"]) if arc != "B_Q_fall"])
    shares = per_point({key: 0.0 for key in ARC_SHARES})
    shares[("aft_second", "B_Q_fall", 1.0)] = None
    figures = study_run(tmp_path, monkeypatch, ["aft_first", "aft_second"], shares,
                        "spec:surrogate:aft_second/B_Q_fall    written from the direct sweep\n")
    print("unseen: no answer:", figures["no_answer"])
    assert figures["failures"] == []
    assert figures["no_answer"] == {"aft_second/B_Q_fall": "stored 0: no rising 50% crossing after the given "
                                                           "time at point 0"}


def test_written_arc_whose_surrogate_gives_no_answer_fails(tmp_path, monkeypatch):
    print("unseen: study run where a written arc's model finds no crossing")
    shares = per_point({key: 0.0 for key in ARC_SHARES})
    shares[("aft_second", "B_Q_fall", 1.0)] = None
    with pytest.raises(StudyError, match="aft_second B_Q_fall \\(stored 0\\): the surrogate gives no answer: "
                                         "no rising 50% crossing"):
        study_run(tmp_path, monkeypatch, ["aft_first", "aft_second"], shares)
