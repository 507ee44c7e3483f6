"""Pushout curves of bisected constraints"""

import json

import pytest

from aft_clock import cli
from aft_clock.pushout import PushoutError, curves, kit_value, report

CELL = "sky130_fd_sc_hd__dfrtp_4"


def result(**changes):
    """A made-up setup table of two states, its trials at the first point, relaxed trial first."""
    found = {"kind": "constraint", "timing_type": "setup_rising", "pin": "D", "related_pin": "CLK", "edge": "rise",
             "when": "RESET_B", "states": ["RESET_B=1 stored 0 captures 1", "RESET_B=1 stored 1 captures 1"],
             "index_1": [0.01, 0.5, 1.5], "index_2": [0.01, 0.5, 1.5],
             "values": [[0.0612, 0.2, 0.3], [0.1, 0.2, 0.3], [0.1, 0.2, 0.3]],
             "worst_state": [["RESET_B=1 stored 0 captures 1"] * 3] * 3,
             "log": [[0.01, 0.01, "RESET_B=1 stored 0 captures 1", 1008.333, True, 300.0],
                     [0.01, 0.01, "RESET_B=1 stored 0 captures 1", 0.0, False, None],
                     [0.01, 0.01, "RESET_B=1 stored 0 captures 1", 66.0, True, 320.0],
                     [0.01, 0.01, "RESET_B=1 stored 0 captures 1", 60.0, False, 340.0],
                     [0.01, 0.01, "RESET_B=1 stored 1 captures 1", 1008.333, True, 280.0],
                     [0.01, 0.01, "RESET_B=1 stored 1 captures 1", 40.0, True, 290.0],
                     [0.5, 0.01, "RESET_B=1 stored 0 captures 1", 1250.0, True, 400.0]]}
    found.update(changes)
    return found


def measurement_file(tmp_path, *results):
    path = tmp_path / (CELL + ".json")
    path.write_text(json.dumps({"cell": CELL, "corner": "tt", "results": list(results)}))
    return path


def test_trials_follow_the_relaxed_one_from_the_largest_offset():
    found = curves(result(), 0.01, 0.01)
    offsets = [row[0] for row in found["RESET_B=1 stored 0 captures 1"]]
    print("offsets of the first state:", offsets)
    assert offsets == [1008.333, 66.0, 60.0, 0.0]
    assert [row[0] for row in found["RESET_B=1 stored 1 captures 1"]] == [1008.333, 40.0]


def test_report_gives_the_written_value_its_state_the_curve_and_the_kit(tmp_path):
    path = measurement_file(tmp_path, result())
    lines = report(path, "setup_rising_D_CLK_rise")
    print("\n".join(lines))
    assert "written 61.2 ps, from the state RESET_B=1 stored 0 captures 1" in lines[1]
    kit = kit_value(CELL, "tt", result(), 0.01, 0.01)
    assert lines[2] == "kit: %.1f ps, written minus kit %+.1f ps" % (kit * 1000, 61.2 - kit * 1000)
    assert "state RESET_B=1 stored 0 captures 1: relaxed offset 1008.3 ps, figure 300.0" in lines
    assert any(line.split() == ["60.000", "no", "340.000", "+13.3%"] for line in lines)
    assert any(line.split() == ["66.000", "yes", "320.000", "+6.7%"] for line in lines)


def test_kit_value_is_read_at_its_grid_point_in_both_axes():
    first = kit_value(CELL, "tt", result(), 0.01, 0.01)
    across = kit_value(CELL, "tt", result(), 0.01, 1.5)
    down = kit_value(CELL, "tt", result(), 1.5, 0.01)
    print("kit setup of D rising at 10/10, 10/1500 and 1500/10 ps:", first, across, down)
    assert len({first, across, down}) == 3
    with pytest.raises(PushoutError, match="not on the table's axis"):
        kit_value(CELL, "tt", result(), 0.02, 0.01)


def test_other_point_is_chosen_with_at(tmp_path, capsys):
    path = measurement_file(tmp_path, result())
    assert cli.main(["pushout", str(path), "setup_rising_D_CLK_rise", "--at", "0.5", "0.01"]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "related 0.5 ns, constrained 0.01 ns: written 100.0 ps" in out
    assert "relaxed offset 1250.0 ps" in out


@pytest.mark.parametrize("write, message", [
    (None, "no measurement file"),
    ("{\"cell\": ", "is not JSON"),
    ("{\"cell\": \"x\"}", "holds no results"),
    ("{\"cell\": \"x\", \"results\": [{\"kind\": \"direct\"}]}", "holds no constraint results"),
])
def test_missing_or_garbled_file_fails(tmp_path, write, message):
    path = tmp_path / "meas.json"
    if write is not None:
        path.write_text(write)
    with pytest.raises(PushoutError, match=message):
        report(path, "setup_rising_D_CLK_rise")


def test_unknown_table_lists_the_tables(tmp_path):
    path = measurement_file(tmp_path, result())
    with pytest.raises(PushoutError, match="holds no table hold_rising_D_CLK_rise; it holds setup_rising_D_CLK_rise"):
        report(path, "hold_rising_D_CLK_rise")


def test_trials_without_their_relaxed_one_fail(tmp_path):
    older = result(log=[row for row in result()["log"] if row[3] != 1008.333])
    path = measurement_file(tmp_path, older)
    with pytest.raises(PushoutError, match="keeps no relaxed trial first"):
        report(path, "setup_rising_D_CLK_rise", kit=False)


def test_point_without_trials_fails(tmp_path):
    path = measurement_file(tmp_path, result())
    with pytest.raises(PushoutError, match="has no trials at 1.5/1.5 ns"):
        report(path, "setup_rising_D_CLK_rise", 1.5, 1.5, kit=False)


def test_more_than_two_transitions_fail(tmp_path, capsys):
    path = measurement_file(tmp_path, result())
    assert cli.main(["pushout", str(path), "setup_rising_D_CLK_rise", "--at", "0.01", "0.01", "0.5"]) == 1
    assert "takes a related and a constrained transition, not 3 values" in capsys.readouterr().err
