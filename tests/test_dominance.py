"""Set and reset dominance tests"""

import json
import time
from pathlib import Path

import numpy as np
import pytest

from aft_clock import dominance
from aft_clock.dominance import (STEADY, DominanceError, State, compare, final_reading, level_of, liberty_of,
                                 pair_of, pair_of_liberty, read_liberty, silicon_levels, stored_values, value_of)
from aft_clock.equations import parse_text
from aft_clock.liberty import sequential_groups

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
SAMPLE = ROOT / "tests" / "cases" / "dominance_dfbbp_1.lib"
CELL = "sky130_fd_sc_hd__dfbbp_1"
VDD = 1.8

PAIRS = {"10": (1, 0), "01": (0, 1), "00": (0, 0), "11": (1, 1), "1": (1, 0), "0": (0, 1)}
WRITTEN = {"10": ("H", "L"), "01": ("L", "H"), "00": ("L", "L"), "11": ("H", "H"),
           "1": ("H", "L"), "0": ("L", "H")}


def equation_text(value):
    return ("NAME = dff_sr;\nINORDER = CLK D RESET_B SET_B;\nOUTORDER = Q Q_N;\nEQUATION\n"
            "Q = FLIPFLOP(DATA = D, CLOCK = CLK, SET = !SET_B, RESET = !RESET_B,\n"
            "             SET_RESET_ACTIVE = %s, COMPLEMENT = Q_N);\nENDEQUATION;\n" % value)


def record(variable1, variable2):
    return {"cell": CELL, "variables": ("IQ", "IQ_N"), "clear_preset_var1": variable1,
            "clear_preset_var2": variable2, "functions": {"Q": "IQ", "Q_N": "IQ_N"}}


def sample_with(tmp_path, old, new):
    text = SAMPLE.read_text()
    assert text.count(old) == 1
    path = tmp_path / "sample.lib"
    path.write_text(text.replace(old, new))
    return path


# Mapping

@pytest.mark.parametrize("value", list(PAIRS))
def test_mapping_of_each_value(value):
    print("dominance: SET_RESET_ACTIVE = %s" % value)
    pair = PAIRS[value]
    assert pair_of(value) == pair
    assert liberty_of(pair) == WRITTEN[value]
    assert pair_of_liberty(*WRITTEN[value]) == pair
    assert pair_of(value_of(pair)) == pair

    # the model and the writer read the same value
    cell = parse_text(equation_text(value), "dff_sr.eqn")
    assert cell.elements[0].dominance() == pair
    attributes = dict(sequential_groups(cell)[0]["attributes"])
    assert (attributes["clear_preset_var1"], attributes["clear_preset_var2"]) == WRITTEN[value]


@pytest.mark.parametrize("value", ["2", "101", "", "1 0"])
def test_bad_value_fails(value):
    with pytest.raises(DominanceError, match="SET_RESET_ACTIVE"):
        pair_of(value)


@pytest.mark.parametrize("levels", [("H", "X"), ("N", "L"), ("h", "L"), ("1", "0")])
def test_liberty_level_other_than_h_or_l_fails(levels):
    with pytest.raises(DominanceError, match="not H or L"):
        pair_of_liberty(*levels)


def test_dfbbp_1_is_written_as_its_equation_says():
    from aft_clock.equations import read_cell
    cell = read_cell(CELLS / (CELL + ".eqn"))
    attributes = dict(sequential_groups(cell)[0]["attributes"])
    written = (attributes["clear_preset_var1"], attributes["clear_preset_var2"])
    assert pair_of_liberty(*written) == cell.elements[0].dominance() == (1, 0)


# Comparison

@pytest.mark.parametrize("value", list(PAIRS))
def test_matching_values_pass(value):
    pair = PAIRS[value]
    result = compare(CELL, {"Q": pair[0], "Q_N": pair[1]}, value, record(*WRITTEN[value]), "Q", "Q_N")
    assert result["agrees"], result["message"]
    assert result["message"] == ""


@pytest.mark.parametrize("silicon, value", [((1, 0), "01"), ((0, 1), "10")])
def test_silicon_against_the_equation_fails(silicon, value):
    result = compare(CELL, {"Q": silicon[0], "Q_N": silicon[1]}, value, record(*WRITTEN[value]), "Q", "Q_N",
                     {"Q": 1.8 * silicon[0], "Q_N": 1.8 * silicon[1]})
    message = result["message"]
    print("dominance: %s" % message)
    assert not result["agrees"]
    assert "dominance disagrees" in message
    assert "silicon Q=%d (%.3f V) Q_N=%d" % (silicon[0], 1.8 * silicon[0], silicon[1]) in message
    assert "SET_RESET_ACTIVE = %s" % value in message
    assert "clear_preset_var1 %s clear_preset_var2 %s" % WRITTEN[value] in message
    assert "Verilog model is not built yet" in message


@pytest.mark.parametrize("silicon, written", [((1, 0), ("L", "H")), ((0, 1), ("H", "L"))])
def test_silicon_against_the_liberty_fails(silicon, written):
    value = value_of(silicon)
    result = compare(CELL, {"Q": silicon[0], "Q_N": silicon[1]}, value, record(*written), "Q", "Q_N")
    assert not result["agrees"]
    assert "SET_RESET_ACTIVE = %s" % value in result["message"]
    assert "clear_preset_var1 %s clear_preset_var2 %s" % written in result["message"]


def test_equal_outputs_against_unequal_ones_fail():
    result = compare(CELL, {"Q": 1, "Q_N": 1}, "10", record("H", "L"), "Q", "Q_N")
    assert not result["agrees"]
    result = compare(CELL, {"Q": 1, "Q_N": 0}, "11", record("H", "H"), "Q", "Q_N")
    assert not result["agrees"]


def test_no_set_reset_active_fails():
    with pytest.raises(DominanceError, match="no SET_RESET_ACTIVE"):
        compare(CELL, {"Q": 1, "Q_N": 0}, None, record("H", "L"), "Q", "Q_N")


def test_output_read_through_an_inverted_function():
    inverted = record("H", "L")
    inverted["functions"] = {"Q": "!IQ_N", "Q_N": "!IQ"}
    result = compare(CELL, {"Q": 1, "Q_N": 0}, "10", inverted, "Q", "Q_N")
    assert result["liberty"] == {"Q": 1, "Q_N": 0}
    assert result["agrees"]


# Liberty reader

def test_sample_reads():
    found = read_liberty(SAMPLE, CELL)
    assert found["variables"] == ("IQ", "IQ_N")
    assert (found["clear_preset_var1"], found["clear_preset_var2"]) == ("H", "L")
    assert found["functions"] == {"Q": "IQ", "Q_N": "IQ_N"}


def test_missing_cell_fails():
    with pytest.raises(DominanceError, match="sky130_fd_sc_hd__dfbbn_1 is not in Liberty"):
        read_liberty(SAMPLE, "sky130_fd_sc_hd__dfbbn_1")


def test_missing_file_fails(tmp_path):
    with pytest.raises(DominanceError, match="cannot read Liberty"):
        read_liberty(tmp_path / "nothere.lib", CELL)


def test_unparsable_file_fails(tmp_path):
    path = sample_with(tmp_path, 'clear_preset_var2 : "L";', 'clear_preset_var2 : : "L";')
    with pytest.raises(DominanceError, match="cannot parse Liberty"):
        read_liberty(path, CELL)


def test_missing_ff_group_fails(tmp_path):
    # dfbbp_1's group is the only one with a preset
    group = 'ff ("IQ", "IQ_N") {\n            clocked_on : "CLK";\n            next_state : "D";\n' \
            '            clear : "!RESET_B";\n            preset'
    path = sample_with(tmp_path, group, group.replace("ff", "latch").replace("clocked_on", "enable")
                       .replace("next_state", "data_in"))
    with pytest.raises(DominanceError, match="0 ff groups"):
        read_liberty(path, CELL)


@pytest.mark.parametrize("name", ["clear_preset_var1", "clear_preset_var2"])
def test_missing_variable_fails(tmp_path, name):
    level = "H" if name.endswith("1") else "L"
    path = sample_with(tmp_path, '            %s : "%s";\n' % (name, level), "")
    with pytest.raises(DominanceError, match="has no %s" % name):
        read_liberty(path, CELL)


def test_variable_of_a_cell_without_preset_is_missing():
    with pytest.raises(DominanceError, match="has no clear_preset_var1"):
        read_liberty(SAMPLE, "sky130_fd_sc_hd__dfrtp_4")


@pytest.mark.parametrize("garbled", ['"HL"', '"Z"', '""', "1"])
def test_garbled_variable_fails(tmp_path, garbled):
    path = sample_with(tmp_path, 'clear_preset_var1 : "H";', "clear_preset_var1 : %s;" % garbled)
    with pytest.raises(DominanceError, match="clear_preset_var1"):
        dominance.liberty_outputs(read_liberty(path, CELL), ["Q", "Q_N"])


def test_function_that_is_no_state_variable_fails():
    other = record("H", "L")
    other["functions"]["Q_N"] = "!IQ & D"
    with pytest.raises(DominanceError, match="not a state variable"):
        dominance.liberty_outputs(other, ["Q", "Q_N"])


# Readings

@pytest.mark.parametrize("voltage, level", [(0.0, 0), (0.179, 0), (1.621, 1), (1.8, 1)])
def test_reading_within_a_tenth_of_a_rail(voltage, level):
    assert level_of(voltage, VDD, "Q") == level


@pytest.mark.parametrize("voltage", [0.181, 0.9, 1.619])
def test_reading_past_a_tenth_of_a_rail_fails(voltage):
    with pytest.raises(DominanceError, match="Q in state stored 1 CLK=0 D=1 is %.4f V" % voltage):
        level_of(voltage, VDD, "Q in state stored 1 CLK=0 D=1")


def reading(state, q, q_n):
    return {"state": state, "Q": q, "Q_N": q_n}


def test_mid_rail_reading_names_its_state():
    readings = [reading("stored 0 CLK=0 D=0", 1.8, 0.0), reading("stored 1 CLK=1 D=0", 1.8, 0.93)]
    with pytest.raises(DominanceError, match=r"Q_N in state stored 1 CLK=1 D=0 is 0\.9300 V"):
        silicon_levels(CELL, readings, ["Q", "Q_N"], VDD)


@pytest.mark.parametrize("first, second", [((1.8, 0.0), (0.0, 1.8)), ((0.0, 1.8), (1.8, 0.0))])
def test_states_that_disagree_fail(first, second):
    readings = [reading("stored 0 CLK=0 D=0", *first), reading("stored 0 CLK=0 D=1", *first),
                reading("stored 1 CLK=1 D=1", *second)]
    with pytest.raises(DominanceError) as info:
        silicon_levels(CELL, readings, ["Q", "Q_N"], VDD)
    message = str(info.value)
    print("dominance: %s" % message)
    assert "differ between states" in message
    assert "stored 1 CLK=1 D=1" in message and "stored 0 CLK=0 D=0" in message


def test_states_that_agree_give_their_levels():
    readings = [reading("stored 0 CLK=0 D=0", 1.79, 0.01), reading("stored 1 CLK=1 D=1", 1.8, 0.0)]
    assert silicon_levels(CELL, readings, ["Q", "Q_N"], VDD) == {"Q": 1, "Q_N": 0}


def test_no_readings_fail():
    with pytest.raises(DominanceError, match="no readings"):
        silicon_levels(CELL, [], ["Q", "Q_N"], VDD)


@pytest.mark.parametrize("q, q_n, passes", [
    (1.621, 0.179, True), (1.619, 0.0, False), (1.8, 0.181, False),
    (0.179, 1.621, True), (0.181, 1.8, False), (0.0, 1.619, False),
])
def test_readings_near_a_tenth_of_a_rail_in_every_state(q, q_n, passes):
    print("dominance: Q %.3f V, Q_N %.3f V in the second state %s" % (q, q_n, "passes" if passes else "fails"))
    readings = [reading("stored 0 CLK=0 D=0", VDD * round(q / VDD), VDD * round(q_n / VDD)),
                reading("stored 1 CLK=1 D=1", q, q_n)]
    if passes:
        assert silicon_levels(CELL, readings, ["Q", "Q_N"], VDD) == {"Q": round(q / VDD), "Q_N": round(q_n / VDD)}
    else:
        with pytest.raises(DominanceError, match="in state stored 1 CLK=1 D=1 is .* not within 10% of a rail"):
            silicon_levels(CELL, readings, ["Q", "Q_N"], VDD)


# Stored value before the assertion

class Element:
    output = "Q"


def stored_wave(q, q_n, asserted=2e-9):
    """Q and Q_N steady until the assertion at `asserted`, both at mid-rail after it."""
    time_points = np.array([0.0, 1e-9, asserted, asserted + 1e-9])
    return {"time": time_points, "v(q)": np.array([q, q, q, 0.9]), "v(q_n)": np.array([q_n, q_n, q_n, 0.9])}


@pytest.mark.parametrize("stored, q, q_n, passes", [
    (1, 1.621, 0.179, True), (1, 1.619, 0.0, False), (1, 1.8, 0.181, False),
    (0, 0.179, 1.621, True), (0, 0.181, 1.8, False), (0, 0.0, 1.619, False),
])
def test_stored_value_near_a_tenth_of_a_rail(stored, q, q_n, passes):
    print("dominance: stored %d, Q %.3f V, Q_N %.3f V before the assertion %s"
          % (stored, q, q_n, "passes" if passes else "fails"))
    state = State(stored, {"CLK": 0, "D": 1})
    vectors = {"Q": "v(q)", "Q_N": "v(q_n)"}
    if passes:
        assert stored_values(CELL, Element(), state, stored_wave(q, q_n), vectors, 2e-9, VDD) == {"Q": q, "Q_N": q_n}
    else:
        with pytest.raises(DominanceError, match="before the assertion in state stored %d CLK=0 D=1" % stored):
            stored_values(CELL, Element(), state, stored_wave(q, q_n), vectors, 2e-9, VDD)


def test_stored_value_of_the_wrong_level_fails():
    state = State(1, {})
    with pytest.raises(DominanceError, match="did not store 1"):
        stored_values(CELL, Element(), state, stored_wave(0.0, 1.8), {"Q": "v(q)", "Q_N": "v(q_n)"}, 2e-9, VDD)


def test_no_sample_before_the_assertion_fails():
    with pytest.raises(DominanceError, match="no sample before the assertion"):
        stored_values(CELL, Element(), State(0, {}), stored_wave(0.0, 1.8), {"Q": "v(q)"}, -1e-9, VDD)


# Drift in the final window

STOP = 10e-9


def tail(level, move, before=0.0):
    """Samples every 0.1 ns up to STOP at `level` (V), which moves by `move` (V) as a straight
    ramp in the middle half of the final STEADY; samples more than 0.5 ns before that window
    sit `before` away from `level`."""
    time_points = np.linspace(0.0, STOP, 101)
    ramp = np.clip((time_points - (STOP - 0.75 * STEADY)) / (0.5 * STEADY), 0.0, 1.0)
    values = np.where(time_points < STOP - STEADY - 0.5e-9, level + before, level + move * ramp)
    return time_points, values


@pytest.mark.parametrize("level", [0.0, 1.8], ids=["low", "high"])
@pytest.mark.parametrize("move, passes", [(0.035, True), (0.037, False), (-0.035, True), (-0.037, False)],
                         ids=["+35mV", "+37mV", "-35mV", "-37mV"])
def test_drift_just_inside_and_past_two_percent_of_the_supply(level, move, passes):
    print("dominance: an output at %.1f V moving %+.3f V in the final %.0f ns %s"
          % (level, move, STEADY * 1e9, "passes" if passes else "fails"))
    time_points, values = tail(level, move)
    if passes:
        assert final_reading(CELL, "Q", "stored 0", time_points, values, STOP, VDD) == pytest.approx(level + move)
    else:
        with pytest.raises(DominanceError, match=r"Q still moves 0\.037 V in the final 2\.0 ns of stored 0"):
            final_reading(CELL, "Q", "stored 0", time_points, values, STOP, VDD)


def test_move_before_the_final_window_is_not_drift():
    time_points, values = tail(1.8, 0.0, before=-0.9)
    assert final_reading(CELL, "Q_N", "stored 1", time_points, values, STOP, VDD) == 1.8


def test_final_window_of_one_sample_fails():
    time_points = np.array([0.0, 5e-9, STOP])
    with pytest.raises(DominanceError, match="fewer than two samples in the final 2.0 ns"):
        final_reading(CELL, "Q", "stored 0", time_points, np.array([1.8, 1.8, 1.8]), STOP, VDD)


def test_sample_that_is_not_a_number_in_the_final_window_fails():
    time_points, values = tail(1.8, 0.0)
    values[-10] = np.nan
    with pytest.raises(DominanceError, match="not a number"):
        final_reading(CELL, "Q", "stored 0", time_points, values, STOP, VDD)


# Cells and netlists

def test_cell_without_set_is_not_applicable(tmp_path):
    print("dominance: dfrtp_4 alone, which has no set")
    with pytest.raises(DominanceError, match="none of the cells given has both a set and a reset"):
        dominance.run([str(CELLS / "sky130_fd_sc_hd__dfrtp_4.eqn")], "tt", SAMPLE, {}, tmp_path)
    report = json.loads((tmp_path / "report" / "dominance_tt.json").read_text())
    assert report["cells"] == [{"cell": "sky130_fd_sc_hd__dfrtp_4", "applicable": False,
                                "reason": "no sequential element with both a set and a reset"}]


def test_extracted_netlist_of_a_cell_not_given_fails(tmp_path):
    with pytest.raises(DominanceError, match="sky130_fd_sc_hd__dfbbn_1, which is not among the cells given"):
        dominance.run([str(CELLS / (CELL + ".eqn"))], "tt", SAMPLE,
                      {"sky130_fd_sc_hd__dfbbn_1": str(tmp_path / "dfbbn_1.spice")}, tmp_path)


# One ngspice run on the kit's netlist, judged against the sample and its swapped copy

def test_kit_dfbbp_1_sets_with_both_asserted(tmp_path):
    from aft_clock.characterize import Context

    started = time.time()
    print("dominance: ngspice on the kit's dfbbp_1, 8 states")
    context = Context(CELLS / (CELL + ".eqn"), "tt")
    readings, usage = dominance.run_bench(context, tmp_path / "dominance")
    for found in readings:
        print("dominance: %-22s Q %.4f V, Q_N %.4f V" % (found["state"], found["Q"], found["Q_N"]))
    print("dominance: %s in %.1f s" % (usage, time.time() - started))

    assert usage["processes"] == 1 and usage["analyses"] == {"tran": 8}
    assert {(found["stored"], tuple(found["levels"].items())) for found in readings} == {
        (stored, (("CLK", clock), ("D", data))) for stored in (0, 1) for clock in (0, 1) for data in (0, 1)}
    for found in readings:
        assert found["before"]["Q"] == pytest.approx(VDD * found["stored"], abs=0.18)
    silicon = silicon_levels(CELL, readings, ["Q", "Q_N"], VDD)
    assert compare(CELL, silicon, "10", read_liberty(SAMPLE, CELL), "Q", "Q_N")["agrees"]

    swapped = sample_with(tmp_path, 'clear_preset_var1 : "H";\n            clear_preset_var2 : "L";',
                          'clear_preset_var1 : "L";\n            clear_preset_var2 : "H";')
    result = compare(CELL, silicon, "10", read_liberty(swapped, CELL), "Q", "Q_N")
    assert not result["agrees"]
    assert "clear_preset_var1 L clear_preset_var2 H (Q=0 Q_N=1)" in result["message"]
