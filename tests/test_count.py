"""Count of ngspice analyses: surrogate against the direct sweep"""

from pathlib import Path

import pytest

from aft_clock.characterize import CharacterizeError, Context
from aft_clock.report import count_section, surrogate_count
from aft_clock.surrogate import session

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "cells" / "sky130_fd_sc_hd__dfrtp_4.eqn"


def usage(cpu, **analyses):
    return {"processes": 1, "analyses": analyses, "cpu_seconds": cpu}


def results():
    grid = {"index_1": [0.01 * (k + 1) for k in range(7)], "index_2": [0.001 * (k + 1) for k in range(7)]}
    return [
        {"kind": "surrogate", "usage": usage(60.0, dc=4, ac=392, tran=23)},
        dict(grid, kind="reference", arc="CLK_Q_rise", usage=usage(25.0, tran=49)),
        {"kind": "surrogate_arc", "arc": "CLK_Q_rise", "states": [{}], "solver": {"table_cpu_seconds": 0.25},
         "usage": usage(0.0)},
        {"kind": "surrogate_arc", "arc": "CLK_Q_fall", "states": [{}], "solver": {"table_cpu_seconds": 0.3},
         "usage": usage(0.0)},
        {"kind": "pincap", "usage": usage(5.0, tran=3)},
    ]


def test_count_against_a_hand_count():
    print("hand count: 2 tables, so the direct side is 2 x 49 transients and 2 x 25 CPU seconds; the surrogate "
          "side is the session's 4 + 392 + 23 analyses and 60 s plus the study's 20 transients and 12 s")
    count = surrogate_count(results(), usage(12.0, tran=20))
    assert count["tables"] == 2
    assert count["direct"]["analyses"] == {"tran": 98}
    assert count["direct"]["cpu_seconds"] == pytest.approx(50.0)
    assert count["surrogate"]["analyses"] == {"dc": 4, "ac": 392, "tran": 43}
    assert count["surrogate"]["cpu_seconds"] == pytest.approx(72.0)
    assert count["cpu_ratio"] == pytest.approx(50.0 / 72.0)
    assert count["analyses_ratio"] == pytest.approx(98 / 439)
    assert count["solver_speedup"] == pytest.approx(100.0)


def test_count_without_a_reference_sweep_fails():
    with pytest.raises(CharacterizeError, match="one fit session and one reference"):
        surrogate_count([r for r in results() if r["kind"] != "reference"], usage(0.0))


def test_reference_sweep_short_of_its_grid_fails():
    broken = results()
    broken[1]["usage"] = usage(20.0, tran=48)
    with pytest.raises(CharacterizeError, match="48 transients for 49 grid points"):
        surrogate_count(broken, usage(0.0))


def test_reference_arc_without_a_surrogate_table_fails():
    broken = [r for r in results() if r.get("arc") != "CLK_Q_rise" or r["kind"] != "surrogate_arc"]
    with pytest.raises(CharacterizeError, match="no table of the count arc"):
        surrogate_count(broken, usage(0.0))


def test_session_analyses_of_dfrtp_4_against_a_hand_count():
    print("hand count of dfrtp_4's session: DC sweeps of the Q stage, of the NAND driven from the slave node, "
          "of the NAND driven from RESET_B and of the CLK inverter; 2 x 7 x 7 AC analyses each; 7 fit "
          "transients and 2 load checks for each clock arc and one transient for each of RESET_B's 4 states")
    context = Context(CELL, "tt")
    plan = session.Plan(context, context.settings)
    assert session.expected_analyses(plan) == {"dc": 4, "ac": 4 * 2 * 49, "tran": 2 * (7 + 2) + 4}


def test_cell_without_a_count_arc_is_named_as_not_counted():
    lines = count_section("nokit_dff", [r for r in results() if r["kind"] != "reference"], usage(0.0))
    print("\n".join(lines))
    assert any("nokit_dff is not counted: its settings name no count arc" in line for line in lines)


def test_cell_with_its_count_arc_is_counted():
    lines = count_section("nokit_dff", results(), usage(12.0, tran=20))
    assert any(line.startswith("| direct sweep of the same tables (scaled) |") for line in lines)


def test_cell_without_a_fit_session_has_no_count():
    assert count_section("nokit_dff", [r for r in results() if r["kind"] not in ("surrogate", "reference")],
                         usage(0.0)) == []


def test_reference_sweep_without_a_fit_session_fails():
    with pytest.raises(CharacterizeError, match="has a reference sweep but no fit session"):
        count_section("nokit_dff", [r for r in results() if r["kind"] != "surrogate"], usage(0.0))
