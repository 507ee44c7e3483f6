"""Error histograms per arc class"""

import json
from pathlib import Path

import pytest

from aft_clock.cli import main
from aft_clock.histograms import (BIN_PERCENT, BIN_PS, CONSTRAINT_CLASSES, DELAY_CLASSES, HistogramError, Point,
                                  bin_counts, error_histograms, markdown_table, read_constraints, read_reference,
                                  worst_point)

CASES = Path(__file__).resolve().parent / "cases"
REFERENCE = CASES / "histogram_reference.csv"
CONSTRAINTS = CASES / "histogram_constraints.json"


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
    assert {p.arc_class for p in points} == set(DELAY_CLASSES)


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
