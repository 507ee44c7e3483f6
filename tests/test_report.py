"""Report figures"""

import json
from pathlib import Path

import pytest

from aft_clock.characterize import CharacterizeError, measurement_path
from aft_clock.dominance import compare, read_liberty
from aft_clock.equations import read_cell
from aft_clock.report import dominance_lines, kit_medians, read_dominance, usage_rows, write_report

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
SAMPLE = ROOT / "tests" / "cases" / "dominance_dfbbp_1.lib"
LATCH, RESET_ONLY, BOTH = "sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hd__dfrtp_4", "sky130_fd_sc_hd__dfbbp_1"


def test_medians_from_a_signoff_report(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"verdict": "OPEN", "figures": {
        "kit_median_error_tt_plain_pct": 20.1, "kit_median_error_tt_constraints_pct": 36.3, "other": 1}}))
    medians, verdict = kit_medians(path)
    assert verdict == "OPEN"
    assert medians == {"kit_median_error_tt_plain_pct": 20.1, "kit_median_error_tt_constraints_pct": 36.3}


@pytest.mark.parametrize("text, message", [
    ("", "not JSON"),
    ("{", "not JSON"),
    ("[1, 2]", "has no figures"),
    (json.dumps({"figures": {}}), "has no kit median"),
    (json.dumps({"figures": [1]}), "has no figures"),
])
def test_missing_or_garbled_signoff_report_fails(tmp_path, text, message):
    path = tmp_path / "report.json"
    path.write_text(text)
    with pytest.raises(CharacterizeError, match=message):
        kit_medians(path)
    with pytest.raises(CharacterizeError):
        kit_medians(tmp_path / "missing.json")


def test_usage_rows_count_by_kind():
    usage = {"processes": 1, "analyses": {"tran": 10}, "cpu_seconds": 5.0}
    results = [
        {"kind": "direct", "usage": usage},
        {"kind": "constraint", "timing_type": "setup_rising", "usage": usage},
        {"kind": "constraint", "timing_type": "min_pulse_width", "usage": usage, "cached": True},
        {"kind": "direct", "usage": dict(usage, cpu_seconds=7.0)},
    ]
    rows = usage_rows(results)
    assert rows["direct"] == {"processes": 2, "tran": 20, "cpu_seconds": 12.0, "cached": 0}
    assert rows["pulse"]["cached"] == 1
    assert rows["constraint"]["tran"] == 10


# Set and reset dominance

def nothing_to_do(cell):
    return "%s has no set and reset pair, so the dominance check has nothing to do for it." % cell


def cells(*names):
    return [read_cell(CELLS / (name + ".eqn")) for name in names]


def checked(silicon=None):
    """A dfbbp_1 result shaped as `aft-clock dominance` writes it, from its own comparison."""
    result = compare(BOTH, silicon or {"Q": 1, "Q_N": 0}, "10", read_liberty(SAMPLE, BOTH), "Q", "Q_N",
                     held=["SET_B", "RESET_B"])
    result.update(applicable=True, netlist="kit", corner="tt", held={"SET_B": 0, "RESET_B": 0})
    return result


def not_applicable(cell):
    return {"cell": cell, "applicable": False, "reason": "no sequential element with both a set and a reset"}


def dominance_file(tmp_path, results, corner="tt"):
    path = tmp_path / "report" / ("dominance_%s.json" % corner)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"corner": corner, "library": str(SAMPLE), "cells": results}))
    return path


def test_cells_without_a_set_and_reset_pair_have_nothing_to_do(tmp_path):
    print("report: dlxtp_1 and dfrtp_4, with the dominance file and without it")
    path = dominance_file(tmp_path, [checked(), not_applicable(RESET_ONLY), not_applicable(LATCH)])
    for results in (read_dominance(path, "tt"), None, {}):
        text = "\n".join(dominance_lines(cells(LATCH, RESET_ONLY), results, path))
        assert nothing_to_do(LATCH) in text and nothing_to_do(RESET_ONLY) in text
        assert text.count("nothing to do") == 2


def test_cell_with_both_gives_the_check_result(tmp_path):
    path = dominance_file(tmp_path, [checked(), not_applicable(LATCH)])
    lines = dominance_lines(cells(BOTH, LATCH), read_dominance(path, "tt"), path)
    text = "\n".join(lines)
    print(text)
    assert lines[0] == "## Set and reset dominance"
    assert ("With set and reset both asserted, %s reads Q=1 Q_N=0 in ngspice (kit netlist), as SET_RESET_ACTIVE = "
            "10 in the equation file (Q=1 Q_N=0) and clear_preset_var1 H and clear_preset_var2 L in the library "
            "(Q=1 Q_N=0) give. The Verilog model is not built yet, so it is not compared." % BOTH) in text
    assert nothing_to_do(LATCH) in text and nothing_to_do(BOTH) not in text


def test_disagreement_is_reported_with_its_message(tmp_path):
    path = dominance_file(tmp_path, [checked({"Q": 0, "Q_N": 1})])
    text = "\n".join(dominance_lines(cells(BOTH), read_dominance(path, "tt"), path))
    print(text)
    assert "The dominance check of %s failed. %s: dominance disagrees" % (BOTH, BOTH) in text
    assert "reads" not in text


def test_cell_with_both_and_no_result_says_so(tmp_path):
    absent = tmp_path / "report" / "dominance_tt.json"
    text = "\n".join(dominance_lines(cells(BOTH), read_dominance(absent, "tt"), absent))
    assert "%s is absent, so this report does not show the dominance check of %s." % (absent, BOTH) in text
    path = dominance_file(tmp_path, [not_applicable(LATCH)])
    text = "\n".join(dominance_lines(cells(BOTH), read_dominance(path, "tt"), path))
    assert "%s does not hold %s, so this report does not show its dominance check." % (path, BOTH) in text
    assert "nothing to do" not in text


def test_result_against_the_equation_fails(tmp_path):
    print("report: a dominance result for dlxtp_1, and dfbbp_1 recorded as having no pair")
    path = dominance_file(tmp_path, [dict(checked(), cell=LATCH)])
    with pytest.raises(CharacterizeError, match="result of %s, which has no set and reset pair" % LATCH):
        dominance_lines(cells(LATCH), read_dominance(path, "tt"), path)
    path = dominance_file(tmp_path, [not_applicable(BOTH)])
    with pytest.raises(CharacterizeError, match="says that %s has no set and reset pair" % BOTH):
        dominance_lines(cells(BOTH), read_dominance(path, "tt"), path)


def without(key):
    result = checked()
    del result[key]
    return result


@pytest.mark.parametrize("text, message", [
    ("", "not JSON"),
    ("{", "not JSON"),
    ("[]", "has no list of cells"),
    (json.dumps({"corner": "tt", "cells": {}}), "has no list of cells"),
    (json.dumps({"corner": "ff", "cells": []}), "of corner 'ff', not tt"),
    (json.dumps({"cells": []}), "of corner None"),
    (json.dumps({"corner": "tt", "cells": [3]}), "cell 1 has no cell name"),
    (json.dumps({"corner": "tt", "cells": [{"cell": "", "applicable": False}]}), "cell 1 has no cell name"),
    (json.dumps({"corner": "tt", "cells": [{"cell": BOTH}]}), "does not say whether the check applies"),
    (json.dumps({"corner": "tt", "cells": [dict(checked(), applicable="yes")]}), "does not say whether"),
    (json.dumps({"corner": "tt", "cells": [without("silicon")]}), "lacks silicon"),
    (json.dumps({"corner": "tt", "cells": [dict(checked(), agrees=None)]}), "lacks a true or false agrees"),
    (json.dumps({"corner": "tt", "cells": [dict(checked(), agrees=False)]}), "disagrees with no message"),
    (json.dumps({"corner": "tt", "cells": [not_applicable(LATCH), not_applicable(LATCH)]}), "holds %s twice" % LATCH),
])
def test_garbled_dominance_file_fails(tmp_path, text, message):
    path = tmp_path / "dominance_tt.json"
    path.write_text(text)
    with pytest.raises(CharacterizeError, match=message) as raised:
        read_dominance(path, "tt")
    print("report: %s" % raised.value)


def test_written_report_speaks_of_the_dominance_check(tmp_path):
    print("report: the whole report of dlxtp_1, dfrtp_4 and dfbbp_1 from hand-made measurement files")
    names = (LATCH, RESET_ONLY, BOTH)
    for name in names:
        path = measurement_path(tmp_path, "tt", name)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps({"cell": name, "netlist": "kit", "generated_by": "a test", "results": [],
                                    "record": {"pins": []}}))
    dominance_file(tmp_path, [checked(), not_applicable(RESET_ONLY), not_applicable(LATCH)])
    target = write_report([CELLS / (name + ".eqn") for name in names], "tt", tmp_path)
    text = target.read_text()
    section = text[text.index("## Set and reset dominance"):text.index("## ngspice runs")]
    print(section)
    assert nothing_to_do(LATCH) in section and nothing_to_do(RESET_ONLY) in section
    assert "With set and reset both asserted, %s reads Q=1 Q_N=0" % BOTH in section


# Clock gate

GATE = "sky130_fd_sc_hd__dlclkp_4"


def gate_check(timing_type, pin, edge, index_2, values):
    usage = {"processes": 1, "analyses": {"tran": 12}, "cpu_seconds": 2.0}
    return {"kind": "constraint", "timing_type": timing_type, "pin": pin, "related_pin": "CLK", "edge": edge,
            "states": ["GATE rises, latched 1"], "when": "", "trials": 12, "index_1": [0.01, 0.5],
            "index_2": index_2, "values": values, "usage": usage}


def test_report_of_a_clock_gate_names_its_checks_by_timing_type(tmp_path):
    print("report: dlclkp_4 from a hand-made measurement file with a GATE setup and a CLK low pulse")
    results = [gate_check("setup_rising", "GATE", "rise", [0.01, 0.5], [[0.1, 0.11], [0.12, 0.13]]),
               gate_check("min_pulse_width", "CLK", "low", None, [0.2, 0.8])]
    path = measurement_path(tmp_path, "tt", GATE)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"cell": GATE, "netlist": "extracted", "generated_by": "a test", "results": results,
                                "record": {"pins": []}}))
    text = write_report([CELLS / (GATE + ".eqn")], "tt", tmp_path).read_text()
    assert "### setup_rising of GATE against CLK, rise" in text
    assert "| CLK (ns) \\ GATE (ns) | 0.01 | 0.5 |" in text and "| 0.5 | 120.0 | 130.0 |" in text
    assert "### min_pulse_width of CLK against CLK, low" in text and "| 0.5 | 800.0 |" in text
    assert nothing_to_do(GATE) in text
    assert "| constraint | 1 | 12 | 2 | 0 |" in text and "| pulse | 1 | 12 | 2 | 0 |" in text
