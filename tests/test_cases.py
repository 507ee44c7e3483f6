"""Review-case benches"""

import pytest

from aft_clock.cases import CaseError, main, pulse_case, written_width

DFRTP = "cells/sky130_fd_sc_hd__dfrtp_4.eqn"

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
    with pytest.raises(Exception):
        written_width(path, "one", "CLK", "high")


def test_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(CaseError, match="run under signoff"):
        pulse_case(DFRTP, "RESET_B", "low")
    assert main([DFRTP, "RESET_B", "low"]) == 1
