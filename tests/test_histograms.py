"""Error histograms per arc class"""

import json
from pathlib import Path

import pytest

from aft_clock.cli import main
from aft_clock.histograms import (BIN_PERCENT, BIN_PS, CLASS_PREFIX, CONSTRAINT_CLASSES, DELAY_CLASSES,
                                  HistogramError, Point, bin_counts, error_histograms, markdown_table,
                                  read_constraints, read_reference, worst_point)

CASES = Path(__file__).resolve().parent / "cases"
REFERENCE = CASES / "histogram_reference.csv"
CONSTRAINTS = CASES / "histogram_constraints.json"
LATCH_REFERENCE = CASES / "latch_reference.csv"
LATCH_CONSTRAINTS = CASES / "latch_constraints.json"


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    folder = tmp_path_factory.mktemp("report")
    return error_histograms(REFERENCE, CONSTRAINTS, folder, "tt")


def delay(own, kit, index="0 0", arc_class="clock to output delay"):
    return Point(arc_class, "cell", "CLK-Q", "rising_edge", "cell_rise", index, own, kit)


def written(tmp_path, text, name="reference.tt.csv"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_error_units_and_signs():
    print("histograms: own 110 against kit 100 is +10 %, own 90 is -10 %; a constraint 5 against -5 is +10 ps")
    assert delay(110, 100).error == pytest.approx(10.0, abs=1e-12)
    assert delay(90, 100).error == pytest.approx(-10.0, abs=1e-12)
    assert delay(-90, -100).error == pytest.approx(10.0, abs=1e-12)
    setup = Point("setup", "cell", "CLK-D", "setup_rising", "rise_constraint", "0 0", 5.0, -5.0)
    assert setup.unit == "ps" and setup.error == 10.0


def test_hand_count_of_clock_delay(figures):
    # errors in %: -10, -3, -1, -1.5, -0.5, +1, +4
    print("histograms: clock to output delay, 7 points, median -1 %, 3 points in [-2, 0) %, 90th percentile 6.4 %")
    row = figures["classes"]["clock to output delay"]
    assert row["unit"] == "%" and row["bin_width"] == BIN_PERCENT == 2.0
    assert row["count"] == 7 and row["floored"] == 0
    assert row["median"] == pytest.approx(-1.0, abs=1e-9)
    # sorted |error| 0.5 1 1 1.5 3 4 10; rank 0.9 * 6 = 5.4 lies between 4 and 10
    assert row["p90_absolute"] == pytest.approx(4 + 0.4 * 6, abs=1e-9)
    assert row["bins"] == [(-10.0, -8.0, 1), (-4.0, -2.0, 1), (-2.0, 0.0, 3), (0.0, 2.0, 1), (4.0, 6.0, 1)]
    assert row["worst"]["index"] == "0 0" and row["worst"]["table"] == "cell_rise"
    assert row["worst"]["error"] == pytest.approx(-10.0, abs=1e-9)


def test_hand_figures_of_constraint_classes(figures):
    print("histograms: setup +10.1, -20, +10 ps gives median +10 ps and 90th percentile 18.02 ps")
    setup = figures["classes"]["setup"]
    assert setup["unit"] == "ps" and setup["bin_width"] == BIN_PS == 10.0
    assert setup["count"] == 3
    assert setup["median"] == pytest.approx(10.0, abs=1e-9)
    assert setup["p90_absolute"] == pytest.approx(10.1 + 0.8 * 9.9, abs=1e-9)
    assert setup["worst"]["arc"] == "CLK-D" and setup["worst"]["index"] == "0 1"
    assert setup["worst"]["error"] == pytest.approx(-20.0, abs=1e-9)
    hold = figures["classes"]["hold"]
    assert hold["count"] == 2 and hold["median"] == pytest.approx(-13.5, abs=1e-9)


def test_points_on_bin_edges_count_in_the_bin_above(figures):
    print("histograms: +4 % in [4, 6), +10 % in [10, 12), -5 % in [-6, -4), +10 ps in [10, 20), -20 ps in [-20, -10)")
    assert (4.0, 6.0, 1) in figures["classes"]["clock to output delay"]["bins"]
    assert figures["classes"]["clock to output transition"]["bins"] == [(-6.0, -4.0, 1), (10.0, 12.0, 1)]
    assert figures["classes"]["setup"]["bins"] == [(-20.0, -10.0, 1), (10.0, 20.0, 2)]
    assert figures["classes"]["recovery"]["bins"] == [(30.0, 40.0, 1)]
    assert figures["classes"]["removal"]["bins"] == [(-50.0, -40.0, 1)]


def test_bin_counts_just_either_side_of_an_edge():
    print("histograms: 3.99 in [2, 4), 4 and 4.01 in [4, 6), 3.9999999999999996 in [4, 6), -2 in [-2, 0)")
    assert bin_counts([3.99], 2.0) == [(2.0, 4.0, 1)]
    assert bin_counts([4.0, 4.01], 2.0) == [(4.0, 6.0, 2)]
    assert bin_counts([3.9999999999999996], 2.0) == [(4.0, 6.0, 1)]
    assert bin_counts([-2.0, -0.01, 0.0], 2.0) == [(-2.0, 0.0, 2), (0.0, 2.0, 1)]


def test_worst_pick_in_both_orders():
    print("histograms: worst of +30 %, -40 %, +35 % is -40 % in either order")
    small, negative, positive = delay(130, 100, "0 0"), delay(60, 100, "0 1"), delay(135, 100, "0 2")
    assert worst_point([small, negative, positive]) is negative
    assert worst_point([positive, negative, small]) is negative
    assert worst_point([small, positive]) is positive and worst_point([positive, small]) is positive


def test_worst_pick_from_the_file_in_both_orders(tmp_path, figures):
    print("histograms: asynchronous delay +9 % and -11 %, worst -11 % with the rows in either order")
    assert figures["classes"]["asynchronous to output delay"]["worst"]["index"] == "0 1"
    lines = REFERENCE.read_text().splitlines()
    swapped = [lines[0]] + list(reversed(lines[1:]))
    points, _ = read_reference(written(tmp_path, "\n".join(swapped) + "\n"))
    worst = worst_point([p for p in points if p.arc_class == "asynchronous to output delay"])
    assert worst.index == "0 1" and worst.error == pytest.approx(-11.0, abs=1e-9)


def test_worst_of_nothing_fails():
    with pytest.raises(HistogramError):
        worst_point([])


def test_floored_points_are_left_out_and_counted(figures):
    print("histograms: pulse width, 2 points of -78.5 and -85 ps kept, 2 floored left out")
    row = figures["classes"]["pulse width"]
    assert row["count"] == 2 and row["floored"] == 2
    assert row["median"] == pytest.approx(-81.75, abs=1e-9)
    assert row["worst"]["table"] == "fall_constraint" and row["worst"]["index"] == "0"
    assert sum(count for _, _, count in row["bins"]) == 2
    text = markdown_table(figures)
    assert "| pulse width | 2 (2 floored left out) | -81.75 ps |" in text
    assert "2 pulse-width points at the full-ramp floor" in text


def test_class_of_only_floored_points_is_reported_empty(tmp_path):
    data = json.loads(CONSTRAINTS.read_text())
    data["kit"] = [p for p in data["kit"] if p["class"] == "setup" or p["floored"]]
    path = written(tmp_path, json.dumps(data), "constraints_tt.json")
    result = error_histograms(REFERENCE, path, tmp_path / "report", "tt")
    row = result["classes"]["pulse width"]
    assert row["count"] == 0 and row["floored"] == 2 and row["png"] is None and row["median"] is None
    assert "| pulse width | 0 (2 floored left out) | no points |" in markdown_table(result)


def test_constraint_rows_of_the_csv_are_counted_not_binned():
    points, constraint_rows = read_reference(REFERENCE)
    print("histograms: the case csv holds 12 delay rows and 3 constraint rows (one with kit value 0)")
    assert constraint_rows == 3 and len(points) == 12
    assert {p.arc_class for p in points} == {"clock to output delay", "clock to output transition",
                                             "asynchronous to output delay", "asynchronous to output transition"}


def test_constraints_not_given(tmp_path):
    result = error_histograms(REFERENCE, None, tmp_path / "report", "tt")
    assert list(result["classes"]) == list(DELAY_CLASSES)
    text = markdown_table(result)
    print(text)
    assert "Constraints were not given" in text and "| setup |" not in text
    assert "The 3 constraint rows of the reference csv are not binned" in text


def test_pngs_exist_and_are_not_empty(figures):
    assert list(figures["classes"]) == list(DELAY_CLASSES + CONSTRAINT_CLASSES)
    for name, row in figures["classes"].items():
        if row["count"] == 0:
            print("histograms: %s has no points and no plot" % name)
            assert row["png"] is None
            continue
        path = Path(row["png"])
        print("histograms: %s -> %s" % (name, path.name))
        assert path.is_file() and path.stat().st_size > 1000
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_markdown_names_the_worst_point(figures):
    text = markdown_table(figures)
    assert ("| clock to output delay | 7 | -1.00 % | 6.40 % | -10.00 % | sky130_fd_sc_hd__dfrtp_4 CLK-Q rising_edge "
            "cell_rise (0 0) |") in text
    assert "| setup | 3 | +10.00 ps | 18.02 ps | -20.00 ps | sky130_fd_sc_hd__dfrtp_4 CLK-D setup_rising" in text


HEADER = "cell,arc,timing_type,table,index,own_ps,kit_ps\n"
ROW = "sky130_fd_sc_hd__dfrtp_4,CLK-Q,rising_edge,cell_fall,0 1,292.95,433.377\n"


@pytest.mark.parametrize("text, message", [
    ("", r":1: header"),
    (HEADER.replace("kit_ps", "kit") + ROW, r":1: header"),
    ("cell,arc,timing_type,table,index,kit_ps,own_ps\n" + ROW, r":1: header"),
    (HEADER + ROW.replace("292.95", "29x2.95"), r":2: own_ps '29x2.95' is not a number"),
    (HEADER + ROW + ROW.replace("433.377", ""), r":3: kit_ps '' is not a number"),
    (HEADER + ROW.replace("292.95", "nan"), r":2: own_ps 'nan' is not a finite"),
    (HEADER + ROW + ROW.replace("433.377", "0"), r":3: kit value 0"),
    (HEADER + ROW.replace("433.377", "0.0"), r":2: kit value 0"),
    (HEADER + ROW.replace(",0 1,", ",0 1,7,"), r":2: 8 fields"),
    (HEADER + ROW.replace("rising_edge", "three_state_enable"), r":2: timing type"),
    (HEADER + ROW.replace("cell_fall", "rise_constraint"), r":2: timing type"),
    (HEADER + ROW.replace(",0 1,", ",0-1,"), r":2: index"),
    (HEADER + ROW + "\n", r":3: 0 fields"),
    (HEADER, "holds no delay or transition row"),
    (HEADER + "sky130_fd_sc_hd__dfrtp_4,CLK-D,setup_rising,rise_constraint,0 0,186,175.9\n",
     "holds no delay or transition row"),
])
def test_garbled_reference_fails(tmp_path, text, message):
    path = written(tmp_path, text)
    with pytest.raises(HistogramError, match=message) as raised:
        read_reference(path)
    print("histograms: %s" % raised.value)
    assert str(path) in str(raised.value)


def test_missing_reference_fails(tmp_path):
    with pytest.raises(HistogramError, match="no reference csv .*reference.tt.csv"):
        error_histograms(tmp_path / "reference.tt.csv", None, tmp_path / "report", "tt")
    assert not (tmp_path / "report").exists()


def constraint_text(change):
    data = json.loads(CONSTRAINTS.read_text())
    change(data)
    return json.dumps(data)


@pytest.mark.parametrize("text, message", [
    ("", "is not JSON"),
    ('{"kit": [', "is not JSON"),
    ("[]", "has no kit points"),
    ('{"kit": []}', "has no kit points"),
    ('{"between": []}', "has no kit points"),
    (constraint_text(lambda d: d["kit"][0].pop("kit_ps")), "kit point 1 lacks kit_ps"),
    (constraint_text(lambda d: d["kit"][1].update({"class": "nokit class"})), "kit point 2 has class"),
    (constraint_text(lambda d: d["kit"][0].update({"own_ps": "186.0"})), "kit point 1 has own_ps"),
    (constraint_text(lambda d: d["kit"][0].update({"kit_ps": None})), "kit point 1 has kit_ps"),
    (constraint_text(lambda d: d["kit"][0].update({"kit_ps": True})), "kit point 1 has kit_ps"),
    (constraint_text(lambda d: d["kit"][9].update({"floored": "yes"})), "kit point 10 has floored"),
    (constraint_text(lambda d: d["kit"][0].update({"floored": True})), "kit point 1 is floored in class setup"),
    (constraint_text(lambda d: d["kit"][3].update({"timing_type": "setup_rising"})), "kit point 4 has timing type"),
    (constraint_text(lambda d: d["kit"][0].update({"index": [0, 1, 2]})), "kit point 1 has index"),
    (constraint_text(lambda d: d["kit"][0].update({"index": [0, -1]})), "kit point 1 has index"),
    (constraint_text(lambda d: d["kit"][0].update({"table": "cell_rise"})), "kit point 1 has table"),
    (constraint_text(lambda d: d["kit"].append(3)), "kit point 12 is not an object"),
])
def test_garbled_constraints_fail(tmp_path, text, message):
    path = written(tmp_path, text, "constraints_tt.json")
    with pytest.raises(HistogramError, match=message) as raised:
        error_histograms(REFERENCE, path, tmp_path / "report", "tt")
    print("histograms: %s" % raised.value)
    assert str(path) in str(raised.value)


def test_missing_constraints_fail(tmp_path):
    with pytest.raises(HistogramError, match="no constraint figures"):
        read_constraints(tmp_path / "constraints_tt.json")


def test_command_writes_pngs_and_prints_markdown(tmp_path, capsys):
    models = tmp_path / "signoff" / "aftclock" / "models"
    models.mkdir(parents=True)
    (models / "reference.tt.csv").write_text(REFERENCE.read_text())
    code = main(["histograms", "--corner", "tt", "--build", str(tmp_path), "--constraints", str(CONSTRAINTS)])
    output = capsys.readouterr().out
    print(output)
    assert code == 0
    assert "| pulse width | 2 (2 floored left out) |" in output
    assert len(list((tmp_path / "report").glob("histogram_tt_*.png"))) == 9


def test_command_fails_without_the_reference(tmp_path, capsys):
    code = main(["histograms", "--corner", "tt", "--build", str(tmp_path)])
    error = capsys.readouterr().err
    print(error)
    assert code == 1 and "no reference csv" in error


# Latch classes and the data-to-output arc

@pytest.fixture(scope="module")
def latch_figures(tmp_path_factory):
    folder = tmp_path_factory.mktemp("latch_report")
    return error_histograms(LATCH_REFERENCE, LATCH_CONSTRAINTS, folder, "tt")


def test_class_lists_hold_the_new_classes():
    assert "data to output delay" in DELAY_CLASSES and "data to output transition" in DELAY_CLASSES
    assert "latch setup" in CONSTRAINT_CLASSES and "latch hold" in CONSTRAINT_CLASSES


def test_combinational_rows_of_the_csv_are_data_to_output():
    points, constraint_rows = read_reference(LATCH_REFERENCE)
    print("histograms: the latch csv holds 5 combinational rows, 1 rising_edge row and 3 constraint rows")
    assert constraint_rows == 3 and len(points) == 6
    classes = [p.arc_class for p in points]
    assert classes.count("data to output delay") == 3 and classes.count("data to output transition") == 2
    assert classes.count("clock to output delay") == 1
    assert {p.arc for p in points if p.arc_class.startswith("data")} == {"D-Q"}


def test_hand_figures_of_the_data_to_output_classes(latch_figures):
    # delay errors in %: +5, -6, +1; transition errors +10, -5
    print("histograms: data to output delay +5, -6, +1 % gives median +1 %, worst -6 %")
    delay_row = latch_figures["classes"]["data to output delay"]
    assert delay_row["unit"] == "%" and delay_row["count"] == 3
    assert delay_row["median"] == pytest.approx(1.0, abs=1e-9)
    assert delay_row["worst"]["error"] == pytest.approx(-6.0, abs=1e-9)
    assert delay_row["worst"]["table"] == "cell_fall" and delay_row["worst"]["index"] == "0 1"
    assert delay_row["bins"] == [(-6.0, -4.0, 1), (0.0, 2.0, 1), (4.0, 6.0, 1)]
    transition = latch_figures["classes"]["data to output transition"]
    assert transition["count"] == 2 and transition["median"] == pytest.approx(2.5, abs=1e-9)
    assert transition["worst"]["error"] == pytest.approx(10.0, abs=1e-9)
    assert latch_figures["classes"]["clock to output delay"]["count"] == 1


def test_hand_figures_of_the_latch_classes(latch_figures):
    print("histograms: latch setup +20, -5, +30 ps gives median +20 ps; latch hold -20, +5 ps gives -7.5 ps")
    setup = latch_figures["classes"]["latch setup"]
    assert setup["unit"] == "ps" and setup["count"] == 3
    assert setup["median"] == pytest.approx(20.0, abs=1e-9)
    assert setup["worst"]["error"] == pytest.approx(30.0, abs=1e-9) and setup["worst"]["index"] == "2 2"
    assert setup["bins"] == [(-10.0, 0.0, 1), (20.0, 30.0, 1), (30.0, 40.0, 1)]
    hold = latch_figures["classes"]["latch hold"]
    assert hold["count"] == 2 and hold["median"] == pytest.approx(-7.5, abs=1e-9)
    assert hold["worst"]["error"] == pytest.approx(-20.0, abs=1e-9) and hold["worst"]["arc"] == "GATE-D"
    width = latch_figures["classes"]["pulse width"]
    assert width["count"] == 1 and width["floored"] == 1


def test_latch_worst_points_from_the_file_in_both_orders(tmp_path):
    print("histograms: latch setup worst +30 ps and latch hold worst -20 ps with the points in either order")
    for order in ("as written", "reversed"):
        path = written(tmp_path, latch_text(lambda kit: kit.reverse() if order == "reversed" else None),
                       "constraints_tt.json")
        points = read_constraints(path)
        setup = worst_point([p for p in points if p.arc_class == "latch setup"])
        hold = worst_point([p for p in points if p.arc_class == "latch hold"])
        assert (setup.index, setup.error) == ("2 2", pytest.approx(30.0, abs=1e-9)), order
        assert (hold.index, hold.error) == ("0 0", pytest.approx(-20.0, abs=1e-9)), order


def test_flop_setup_of_the_same_file_stays_in_its_own_class(latch_figures):
    print("histograms: the dfrtp_4 setup point (+10 ps) is the only one of class setup")
    setup = latch_figures["classes"]["setup"]
    assert setup["count"] == 1 and setup["median"] == pytest.approx(10.0, abs=1e-9)
    assert setup["worst"]["cell"] == "sky130_fd_sc_hd__dfrtp_4"
    hold = latch_figures["classes"]["hold"]
    assert hold["count"] == 1 and hold["worst"]["cell"] == "sky130_fd_sc_hd__dfrtp_4"


def test_latch_pngs_and_markdown_rows(latch_figures):
    for name in ("latch setup", "latch hold", "data to output delay", "data to output transition"):
        path = Path(latch_figures["classes"][name]["png"])
        print("histograms: %s -> %s" % (name, path.name))
        assert path.name == "histogram_tt_%s.png" % name.replace(" ", "_")
        assert path.is_file() and path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    text = markdown_table(latch_figures)
    assert ("| latch setup | 3 | +20.00 ps | 28.00 ps | +30.00 ps | sky130_fd_sc_hd__dlxtp_1 GATE-D setup_falling "
            "rise_constraint (2 2) |") in text
    assert "| data to output delay | 3 | +1.00 % |" in text


def latch_text(change):
    data = json.loads(LATCH_CONSTRAINTS.read_text())
    change(data["kit"])
    return json.dumps(data)


def relabel(index, **fields):
    return lambda kit: kit[index].update(fields)


@pytest.mark.parametrize("text, message", [
    (latch_text(relabel(0, timing_type="hold_falling")),
     "kit point 1 has timing type hold_falling in class latch setup"),
    (latch_text(relabel(3, timing_type="setup_falling")),
     "kit point 4 has timing type setup_falling in class latch hold"),
    (latch_text(relabel(0, timing_type="recovery_falling")), "kit point 1 has timing type recovery_falling"),
    (latch_text(relabel(0, timing_type="setup_latch")), "kit point 1 has timing type setup_latch"),
    (latch_text(relabel(0, timing_type="combinational")), "kit point 1 has timing type combinational"),
    (latch_text(relabel(0, **{"class": "latch recovery"})), "kit point 1 has class 'latch recovery'"),
    (latch_text(relabel(0, **{"class": "Latch setup"})), "kit point 1 has class 'Latch setup'"),
    (latch_text(relabel(0, **{"class": "data to output delay"})), "kit point 1 has class"),
    (latch_text(relabel(3, floored=True)), "kit point 4 is floored in class latch hold"),
    (latch_text(relabel(0, **{"class": "setup"})), "dlxtp_1 has points in class setup of a flip-flop and in class "
                                                   "latch hold and latch setup of a latch"),
    (latch_text(relabel(4, **{"class": "hold"})), "dlxtp_1 has points in class hold of a flip-flop and in class "
                                                  "latch hold and latch setup of a latch"),
    (latch_text(relabel(8, **{"class": "latch hold"})), "dfrtp_4 has points in class setup of a flip-flop and "
                                                        "in class latch hold of a latch"),
    (latch_text(lambda kit: kit.reverse() or kit[0].update({"class": "latch setup", "timing_type": "setup_rising"})),
     "dfrtp_4 has points in class setup of a flip-flop and in class latch setup of a latch"),
])
def test_garbled_latch_constraints_fail(tmp_path, text, message):
    path = written(tmp_path, text, "constraints_tt.json")
    with pytest.raises(HistogramError, match=message) as raised:
        error_histograms(LATCH_REFERENCE, path, tmp_path / "report", "tt")
    print("histograms: %s" % raised.value)
    assert str(path) in str(raised.value)


LATCH_ROW = "sky130_fd_sc_hd__dlxtp_1,D-Q,combinational,cell_rise,0 0,105,100\n"


@pytest.mark.parametrize("text, message", [
    (HEADER + LATCH_ROW.replace("combinational", "combinational_rise"), r":2: timing type combinational_rise"),
    (HEADER + LATCH_ROW.replace("combinational", "transparent"), r":2: timing type transparent"),
    (HEADER + LATCH_ROW.replace("cell_rise", "rise_constraint"), r":2: timing type combinational with table "
                                                                  r"rise_constraint"),
    (HEADER + LATCH_ROW.replace("cell_rise", "cell_rise_data"), r":2: timing type combinational"),
    (HEADER + LATCH_ROW.replace("combinational,cell_rise", "setup_falling,cell_rise"),
     r":2: timing type setup_falling"),
    (HEADER + LATCH_ROW.replace(",100\n", ",0\n"), r":2: kit value 0"),
    (HEADER + LATCH_ROW.replace(",105,", ",1o5,"), r":2: own_ps '1o5' is not a number"),
])
def test_garbled_latch_reference_fails(tmp_path, text, message):
    path = written(tmp_path, text)
    with pytest.raises(HistogramError, match=message) as raised:
        read_reference(path)
    print("histograms: %s" % raised.value)
    assert str(path) in str(raised.value)


# Clock-gating classes

GATE_REFERENCE = CASES / "clock_gate_reference.csv"
GATE_CONSTRAINTS = CASES / "clock_gate_constraints.json"


@pytest.fixture(scope="module")
def gate_figures(tmp_path_factory):
    folder = tmp_path_factory.mktemp("clock_gate_report")
    return error_histograms(GATE_REFERENCE, GATE_CONSTRAINTS, folder, "tt")


def test_class_lists_hold_the_clock_gating_classes():
    print("histograms: clock-gating setup and hold, confirmed by the setup_ and hold_ timing types")
    assert "clock-gating setup" in CONSTRAINT_CLASSES and "clock-gating hold" in CONSTRAINT_CLASSES
    assert CLASS_PREFIX["clock-gating setup"] == "setup_" and CLASS_PREFIX["clock-gating hold"] == "hold_"


def test_hand_figures_of_the_clock_gating_classes(gate_figures):
    print("histograms: clock-gating setup +15, -25, +5 ps gives median +5 ps, worst -25 ps, 90th percentile 23 ps; "
          "clock-gating hold -8, +12 ps gives +2 ps")
    setup = gate_figures["classes"]["clock-gating setup"]
    assert setup["unit"] == "ps" and setup["bin_width"] == BIN_PS and setup["count"] == 3
    assert setup["median"] == pytest.approx(5.0, abs=1e-9)
    assert setup["p90_absolute"] == pytest.approx(15 + 0.8 * 10, abs=1e-9)
    assert setup["worst"]["error"] == pytest.approx(-25.0, abs=1e-9)
    assert (setup["worst"]["arc"], setup["worst"]["table"], setup["worst"]["index"]) == ("CLK-GATE", "fall_constraint",
                                                                                        "1 2")
    assert setup["bins"] == [(-30.0, -20.0, 1), (0.0, 10.0, 1), (10.0, 20.0, 1)]
    hold = gate_figures["classes"]["clock-gating hold"]
    assert hold["count"] == 2 and hold["median"] == pytest.approx(2.0, abs=1e-9)
    assert hold["worst"]["error"] == pytest.approx(12.0, abs=1e-9) and hold["worst"]["index"] == "2 0"
    assert hold["bins"] == [(-10.0, 0.0, 1), (10.0, 20.0, 1)]


def test_clock_pulse_width_of_the_gate_stays_in_pulse_width(gate_figures):
    print("histograms: the CLK low pulse of dlclkp_4, +20 ps kept and one floored point left out")
    width = gate_figures["classes"]["pulse width"]
    assert width["count"] == 1 and width["floored"] == 1
    assert width["worst"]["cell"] == "sky130_fd_sc_hd__dlclkp_4" and width["worst"]["arc"] == "CLK-CLK"


def test_flop_setup_of_the_same_timing_type_stays_in_its_own_class(gate_figures):
    print("histograms: setup_rising of dfrtp_4 (+10 ps) in setup, setup_rising of dlclkp_4 in clock-gating setup")
    setup = gate_figures["classes"]["setup"]
    assert setup["count"] == 1 and setup["worst"]["cell"] == "sky130_fd_sc_hd__dfrtp_4"
    assert setup["worst"]["timing_type"] == "setup_rising"
    hold = gate_figures["classes"]["hold"]
    assert hold["count"] == 1 and hold["worst"]["cell"] == "sky130_fd_sc_hd__dfrtp_4"
    points = read_constraints(GATE_CONSTRAINTS)
    assert {p.cell for p in points if p.arc_class.startswith("clock-gating")} == {"sky130_fd_sc_hd__dlclkp_4"}
    assert gate_figures["classes"]["latch setup"]["count"] == 1


def test_clock_gating_worst_points_from_the_file_in_both_orders(tmp_path):
    print("histograms: clock-gating setup worst -25 ps and clock-gating hold worst +12 ps with the points in "
          "either order")
    for order in ("as written", "reversed"):
        path = written(tmp_path, gate_text(lambda kit: kit.reverse() if order == "reversed" else None),
                       "constraints_tt.json")
        points = read_constraints(path)
        setup = worst_point([p for p in points if p.arc_class == "clock-gating setup"])
        hold = worst_point([p for p in points if p.arc_class == "clock-gating hold"])
        assert (setup.index, setup.error) == ("1 2", pytest.approx(-25.0, abs=1e-9)), order
        assert (hold.index, hold.error) == ("2 0", pytest.approx(12.0, abs=1e-9)), order


def test_clock_gating_pngs_and_markdown_rows(gate_figures):
    for name in ("clock-gating setup", "clock-gating hold"):
        path = Path(gate_figures["classes"][name]["png"])
        print("histograms: %s -> %s" % (name, path.name))
        assert path.name == "histogram_tt_%s.png" % name.replace(" ", "_")
        assert path.is_file() and path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    text = markdown_table(gate_figures)
    assert ("| clock-gating setup | 3 | +5.00 ps | 23.00 ps | -25.00 ps | sky130_fd_sc_hd__dlclkp_4 CLK-GATE "
            "setup_rising fall_constraint (1 2) |") in text
    assert "| clock-gating hold | 2 | +2.00 ps | 11.60 ps | +12.00 ps |" in text


def gate_text(change):
    data = json.loads(GATE_CONSTRAINTS.read_text())
    change(data["kit"])
    return json.dumps(data)


@pytest.mark.parametrize("text, message", [
    (gate_text(relabel(0, timing_type="hold_rising")),
     "kit point 1 has timing type hold_rising in class clock-gating setup"),
    (gate_text(relabel(3, timing_type="setup_rising")),
     "kit point 4 has timing type setup_rising in class clock-gating hold"),
    (gate_text(relabel(0, timing_type="setup_gating")), "kit point 1 has timing type setup_gating"),
    (gate_text(relabel(3, timing_type="min_pulse_width")), "kit point 4 has timing type min_pulse_width"),
    (gate_text(relabel(0, **{"class": "clock gating setup"})), "kit point 1 has class 'clock gating setup'"),
    (gate_text(relabel(0, **{"class": "clock-gating recovery"})), "kit point 1 has class 'clock-gating recovery'"),
    (gate_text(relabel(4, floored=True)), "kit point 5 is floored in class clock-gating hold"),
    (gate_text(relabel(0, **{"class": "setup"})), "dlclkp_4 has points in class setup of a flip-flop and in class "
                                                  "clock-gating hold and clock-gating setup of a clock gate"),
    (gate_text(relabel(3, **{"class": "latch hold"})), "dlclkp_4 has points in class latch hold of a latch and in "
                                                       "class clock-gating hold and clock-gating setup of a clock "
                                                       "gate"),
    (gate_text(lambda kit: kit[0].update({"class": "setup"}) or kit[3].update({"class": "latch hold"})),
     "dlclkp_4 has points in class setup of a flip-flop, in class latch hold of a latch and in class "
     "clock-gating hold and clock-gating setup of a clock gate"),
    (gate_text(relabel(8, **{"class": "clock-gating hold"})), "dfrtp_4 has points in class setup of a flip-flop "
                                                              "and in class clock-gating hold of a clock gate"),
    (gate_text(lambda kit: kit.append(dict(kit[9], index=[1, 1], **{"class": "clock-gating setup"}))
               or kit.reverse()),
     "dlxtp_1 has points in class latch setup of a latch and in class clock-gating setup of a clock gate"),
])
def test_garbled_clock_gating_constraints_fail(tmp_path, text, message):
    path = written(tmp_path, text, "constraints_tt.json")
    with pytest.raises(HistogramError, match=message) as raised:
        error_histograms(GATE_REFERENCE, path, tmp_path / "report", "tt")
    print("histograms: %s" % raised.value)
    assert str(path) in str(raised.value)


def test_garbled_clock_gate_reference_fails(tmp_path):
    lines = GATE_REFERENCE.read_text().splitlines(keepends=True)
    for text, message in ((lines[0] + lines[1].replace("110", "11O"), r":2: own_ps '11O' is not a number"),
                          ("".join(lines[:4]) + lines[4].replace("setup_rising", "setup_gating"),
                           r":5: timing type setup_gating"),
                          (lines[0] + lines[4], "holds no delay or transition row")):
        path = written(tmp_path, text)
        with pytest.raises(HistogramError, match=message) as raised:
            read_reference(path)
        print("histograms: %s" % raised.value)
