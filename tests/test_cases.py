"""Review-case benches"""

import pytest

from aft_clock.cases import CaseError, judge, read_cases, written_width

LIBRARY = """library ("small") {
    cell ("one") {
        pin ("CLK") {
            direction : input;
            timing () {
                related_pin : "CLK";
                timing_type : min_pulse_width;
                rise_constraint ("width_3") {
                    index_1("0.01, 0.5, 1.5");
                    values("0.111, 0.833333, 2.5");
                }
                fall_constraint ("width_3") {
                    index_1("0.02, 0.5, 1.5");
                    values("0.222, 0.833333, 2.5");
                }
            }
        }
    }
}
"""

CASE = """[[case]]
name = "reset_pulse"
review = "R2"
cell = "cells/sky130_fd_sc_hd__dfrtp_4.eqn"
pin = "RESET_B"
pulse = "low"
"""


@pytest.fixture
def library(tmp_path):
    path = tmp_path / "small.lib"
    path.write_text(LIBRARY)
    return path


def test_high_and_low_widths_are_not_swapped(library):
    print("reading the first point of each pulse table")
    assert written_width(library, "one", "CLK", "high") == pytest.approx((0.111e-9, 0.01e-9))
    assert written_width(library, "one", "CLK", "low") == pytest.approx((0.222e-9, 0.02e-9))


def test_missing_table_fails(library):
    with pytest.raises(CaseError, match="no fall_constraint"):
        written_width(library, "one", "D", "low")
    with pytest.raises(CaseError, match="no rise_constraint"):
        written_width(library, "two", "CLK", "high")


def test_missing_library_fails(tmp_path):
    with pytest.raises(CaseError, match="no library"):
        written_width(tmp_path / "none.lib", "one", "CLK", "high")


def test_garbled_library_fails(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text(LIBRARY.replace("values(", "values(((", 1))
    with pytest.raises(CaseError, match="cannot parse .*garbled.lib"):
        written_width(path, "one", "CLK", "high")


def test_judge_at_and_just_past_the_limit():
    print("a settled output 10% of 1.8 V from its level passes, 0.1 mV more fails")
    assert judge([("a", 0.18), ("b", 0.0)], 1.8) == []
    assert judge([("a", 0.1801), ("b", 0.0)], 1.8) == ["a"]
    assert judge([("b", 0.0), ("a", 0.1801)], 1.8) == ["a"]


def test_judge_refuses_a_missing_figure():
    assert judge([("a", float("nan"))], 1.8) == ["a"]


def test_case_file(tmp_path):
    path = tmp_path / "cases.toml"
    path.write_text(CASE)
    assert read_cases(path)[0]["pin"] == "RESET_B"


@pytest.mark.parametrize("text, message", [
    ("", "must hold"),
    ("[[case]\n", "cases.toml"),
    (CASE.replace('pulse = "low"', 'pulse = "wide"'), "high or low"),
    (CASE.replace('review = "R2"\n', ""), "has keys"),
    (CASE + "extra = 1\n", "has keys"),
])
def test_garbled_case_file_fails(tmp_path, text, message):
    path = tmp_path / "cases.toml"
    path.write_text(text)
    with pytest.raises(CaseError, match=message):
        read_cases(path)


def test_missing_case_file_fails(tmp_path):
    with pytest.raises(CaseError, match="no case file"):
        read_cases(tmp_path / "none.toml")
