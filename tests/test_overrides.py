"""Override files"""

import json
import re
import shutil
from pathlib import Path

import numpy as np
import pytest
import sympy
from liberty.parser import parse_liberty
from liberty.types import EscapedString

from aft_clock import characterize, conditions, left_out, overrides
from aft_clock.characterize import CONSTRAINT_TABLE, CharacterizeError
from aft_clock.equations import read_cell
from aft_clock.liberty import sequential_groups
from aft_clock.overrides import OverrideError
from aft_clock.report import write_report

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CELL = "sky130_fd_sc_hd__dfrtp_4"
EQUATION = ROOT / "cells" / (CELL + ".eqn")
COMMAND = "aft-clock liberty --corner tt cells/sky130_fd_sc_hd__dfrtp_4.eqn"
GRID = [0.01, 0.5, 1.5]
HEAD = "NAME = %s;\nINORDER = CLK D RESET_B;\nOUTORDER = Q;\nCONSTRAINTS\n" % CELL


def parsed(lines, head=HEAD):
    return overrides.parse_text(head + lines + "\nENDCONSTRAINTS;\n", "t.tim")


# Reader

def test_every_line_kind_and_edge_form_reads():
    source = overrides.read(CASES / "override_every_form.tim")
    for line in source.overrides:
        print("read line %d: %s" % (line.line, line.text()))
    assert source.name == CELL and source.inputs == ["CLK", "D", "RESET_B"] and source.outputs == ["Q"]
    assert [line.keyword for line in source.overrides] == ["TSU", "TSU", "TSU", "TH", "TH", "TH", "MPWL", "MPWH"]

    edges = [edge for line in source.overrides if line.related is not None
             for edge in (line.pin.edge, line.related.edge)]
    assert set(edges) - {None} == set(overrides.EDGES)

    first, second, third, fourth, fifth, sixth, low, high = source.overrides
    assert (first.line, first.column, first.value, first.force_to_x) == (8, 1, 0.05, ("Q",))
    assert (first.pin.edge_line, first.pin.edge_column) == (8, 9)
    assert second.value == -0.02 and second.condition == ~sympy.Symbol("RESET_B")
    assert third.values == (0.1, 0.2, 0.3) and third.when is None and third.condition is sympy.true
    assert fourth.when_text == "!(RESET_B * D)"
    assert fifth.force_to_x == ("Q",) and sixth.value == 0.01
    assert low.related is None and low.pin.name == "RESET_B" and low.force_to_x == ("Q",)
    assert high.values == (0.2, 0.25)
    symbols = sympy.symbols("RESET_B D")
    assert sympy.satisfiable(sympy.Xor(high.condition, symbols[0] | symbols[1])) is False


@pytest.mark.parametrize("lines, line, column, message", [
    ("TSU on (01) before CLK(01) value 0.1;", 5, 8, "unexpected '\\(', expected a pin name"),
    ("TSU on D before value 0.1;", 5, 17, "unexpected 'value', expected a pin name"),
    ("TSETUP on D before CLK value 0.1;", 5, 1, "unexpected 'TSETUP', expected one of ENDCONSTRAINTS, MPWH"),
    ("TSU on D(01) beofre CLK value 0.1;", 5, 14, "unexpected 'beofre', expected one of after, before"),
    ("TSU on D(11) before CLK value 0.1;", 5, 9, "\\(11\\) is not an edge; an edge is one of \\(01\\)"),
    ("TSU on D(1.5) before CLK value 0.1;", 5, 9, "\\(1.5\\) is not an edge"),
    ("TSU on D before CLK(x1) value 0.1;", 5, 21, "unexpected 'x1'"),
    ("TSU on D before CLK when RESET_B & value 0.1;", 5, 36, "unexpected 'value'"),
    ("TSU on D before CLK when (RESET_B value 0.1;", 5, 35, "unexpected 'value'"),
    ("TSU on D before CLK when RESET_B & 2 value 0.1;", 5, 36, "constant 2 is not 0 or 1"),
    ("TSU on D before CLK when RESET value 0.1;", 5, 26, "RESET is not declared in the interface section"),
    ("TSU on DATA before CLK value 0.1;", 5, 8, "DATA is not declared in the interface section"),
    ("TSU on Q before CLK value 0.1;", 5, 8, "Q is declared in OUTORDER and cannot be a constrained pin"),
    ("TSU on D before CLK value 0.1, forcetoX (D);", 5, 42, "D is declared in INORDER and cannot be forced to X"),
    ("TSU on D before CLK;", 5, 20, "unexpected ';', expected one of '\\(', value, values, when$"),
    ("TSU on D before CLK, forcetoX (Q);", 5, 20, "unexpected ','"),
    ("MPWL on CLK value 0;", 5, 19, "a pulse width must be positive, not 0"),
    ("MPWH on CLK(01) value 0.2;", 5, 12, "unexpected '\\('"),
    ("TSU on D before CLK value 0.1", 6, 1, "unexpected 'ENDCONSTRAINTS', expected"),
])
def test_garbled_line_fails_with_its_position(lines, line, column, message):
    with pytest.raises(OverrideError) as caught:
        parsed(lines)
    print("garbled:", caught.value)
    assert (caught.value.filename, caught.value.line, caught.value.column) == ("t.tim", line, column)
    assert re.search(message, caught.value.reason)


@pytest.mark.parametrize("text, line, column, message", [
    ("", 1, 1, "empty override file"),
    ("# only a comment\n\n", 1, 1, "empty override file"),
    (HEAD + "ENDCONSTRAINTS;\n", 5, 1, "holds no line"),
    (HEAD.replace("NAME = %s;\n" % CELL, "") + "MPWL on CLK value 0.3;\nENDCONSTRAINTS;\n", 1, 1, "missing NAME"),
    (HEAD.replace("OUTORDER", "TEMP") + "ENDCONSTRAINTS;\n", 3, 1, "unexpected 'TEMP'"),
    (HEAD.replace("OUTORDER = Q", "OUTORDER = D") + "ENDCONSTRAINTS;\n", 3, 12, "pin D declared twice"),
    (HEAD + "TSU on D before CLK value 0.1;\n", 6, 1, "unexpected end of file, expected"),
])
def test_garbled_file_fails_with_its_position(tmp_path, text, line, column, message):
    path = tmp_path / "t.tim"
    path.write_text(text)
    with pytest.raises(OverrideError) as caught:
        overrides.read(path)
    print("garbled file:", caught.value)
    assert (caught.value.filename, caught.value.line, caught.value.column) == (str(path), line, column)
    assert re.search(message, caught.value.reason)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OverrideError, match="cannot read override file"):
        overrides.read(tmp_path / "absent.tim")


def test_no_release_cell_ships_an_override_file():
    found = sorted((ROOT / "cells").glob("*.tim"))
    print("override files in cells/:", found)
    assert found == []


# Replacement

def made_up_record():
    """A dfrtp_4 record with a 3 by 3 table per generated check, whose values all differ."""
    cell = read_cell(EQUATION)
    checks = []
    for number, check in enumerate(conditions.checks(cell)):
        width = check.kind == "min_pulse_width"
        group = {"pin": check.pin, "related_pin": check.related_pin, "timing_type": check.timing_type,
                 "when": check.when, "sdf_cond": check.wire, "index_1": GRID, "index_2": None if width else GRID,
                 "tables": sorted({CONSTRAINT_TABLE[edge] for edge in check.edges}, reverse=True)}
        if width:
            group["related_output_pin"] = "Q"
        for side, edge in enumerate(check.edges):
            base = 0.1 + 0.02 * number + 0.007 * side
            group[CONSTRAINT_TABLE[edge]] = ([round(base + 0.01 * i, 6) for i in range(3)] if width else
                                             [[round(base + 0.01 * i + 0.001 * j, 6) for j in range(3)]
                                              for i in range(3)])
        checks.append(group)
    pins = [{"name": pin, "direction": "input", "clock": pin == "CLK", "rise_capacitance": 0.0017 + 0.0001 * k,
             "fall_capacitance": 0.0016 + 0.0001 * k, "max_transition": 1.5} for k, pin in enumerate(cell.inputs)]
    pins.append({"name": "Q", "direction": "output", "function": "IQ", "max_capacitance": 0.5})
    return {"cell": CELL, "area": 25.0, "pg_pins": {"VPWR": "primary_power", "VGND": "primary_ground",
                                                   "VPB": "nwell", "VNB": "pwell"},
            "sequential": sequential_groups(cell), "pins": pins, "arcs": [], "checks": checks}


def group_of(record, pin, timing_type, related_pin="CLK"):
    found = [group for group in record["checks"] if (group["pin"], group["timing_type"], group["related_pin"])
             == (pin, timing_type, related_pin)]
    assert len(found) == 1
    return found[0]


def applied(lines, record=None, dropped=()):
    record = record or made_up_record()
    return overrides.apply(record, parsed(lines), read_cell(EQUATION), dropped)


@pytest.mark.parametrize("edge, replaced, kept", [
    ("(01)", ["rise_constraint"], "fall_constraint"),
    ("(10)", ["fall_constraint"], "rise_constraint"),
    ("", ["rise_constraint", "fall_constraint"], None),
])
def test_constrained_edge_picks_the_table(edge, replaced, kept):
    record = made_up_record()
    result, done = applied("TSU on D%s before CLK(01) when RESET_B value 0.05;" % edge, record)
    print("TSU on D%s:" % edge, [item.summary() for item in done])
    assert [item.table for item in done] == replaced
    setup = group_of(result, "D", "setup_rising")
    for table in replaced:
        assert setup[table] == [[0.05] * 3] * 3
    if kept:
        assert setup[kept] == group_of(record, "D", "setup_rising")[kept]
    assert group_of(result, "D", "hold_rising") == group_of(record, "D", "hold_rising")
    assert group_of(record, "D", "setup_rising")["rise_constraint"][0][0] != 0.05


def test_values_fill_the_table_row_by_row():
    result, done = applied("TH on D(10) after CLK when RESET_B values (1, 2, 3, 4, 5, 6, 7, 8, 9);")
    assert group_of(result, "D", "hold_rising")["fall_constraint"] == [[1, 2, 3], [4, 5, 6], [7, 8, 9]]
    assert done[0].old == group_of(made_up_record(), "D", "hold_rising")["fall_constraint"]


@pytest.mark.parametrize("count", [8, 10])
def test_values_of_the_wrong_shape_fail(count):
    numbers = ", ".join(str(k) for k in range(1, count + 1))
    with pytest.raises(OverrideError, match="values holds %d numbers, but the generated fall_constraint of "
                                            "hold_rising is 3 by 3 \\(9 numbers" % count) as caught:
        applied("TH on D(10) after CLK when RESET_B values (%s);" % numbers)
    assert (caught.value.line, caught.value.column) == (5, 1)


def test_pulse_widths_pick_their_tables():
    result, done = applied("MPWL on CLK when RESET_B value 0.3;\nMPWH on CLK when RESET_B values (0.4, 0.5, 0.6);\n"
                           "MPWL on RESET_B value 0.7;")
    assert [(item.pin, item.table) for item in done] == [
        ("CLK", "fall_constraint"), ("CLK", "rise_constraint"), ("RESET_B", "fall_constraint")]
    clock = group_of(result, "CLK", "min_pulse_width", "CLK")
    assert clock["fall_constraint"] == [0.3] * 3 and clock["rise_constraint"] == [0.4, 0.5, 0.6]
    assert group_of(result, "RESET_B", "min_pulse_width", "RESET_B")["fall_constraint"] == [0.7] * 3


@pytest.mark.parametrize("when", ["when RESET_B", "when RESET_B & 1", "when RESET_B + 0", "when !!RESET_B",
                                  "when RESET_B * (D + !D)"])
def test_equal_conditions_match(when):
    _, done = applied("TSU on D(01) before CLK %s value 0.05;" % when)
    assert [(item.pin, item.when) for item in done] == [("D", "RESET_B")]


def test_line_without_when_matches_a_check_without_when():
    _, done = applied("MPWL on RESET_B value 0.3;")
    assert done[0].when is None
    _, done = applied("MPWL on RESET_B when 1 value 0.3;")
    assert done[0].when is None


@pytest.mark.parametrize("line", [
    "TSU on D(01) before CLK value 0.05;",
    "TSU on D(01) before CLK when !RESET_B value 0.05;",
    "TSU on D(01) before CLK when RESET_B & D value 0.05;",
    "TSU on D(01) before CLK(10) when RESET_B value 0.05;",
    "TSU on RESET_B(01) before CLK when D value 0.05;",
    "TSU on CLK before D when RESET_B value 0.05;",
    "MPWH on RESET_B value 0.3;",
    "MPWL on CLK value 0.3;",
])
def test_override_that_names_no_check_fails_and_lists_the_checks(line):
    with pytest.raises(OverrideError) as caught:
        applied(line)
    print("no check:", caught.value)
    assert (caught.value.line, caught.value.column) == (5, 1)
    assert "names no generated check of %s" % CELL in caught.value.reason
    assert "; its checks are: " in caught.value.reason
    hint = "(a line without when matches only a check without one)" in caught.value.reason
    assert hint is (line in ("TSU on D(01) before CLK value 0.05;", "MPWL on CLK value 0.3;"))
    for check in conditions.checks(read_cell(EQUATION)):
        assert "%s of %s against %s" % (check.timing_type, check.pin, check.related_pin) in caught.value.reason
    assert "setup_rising of D against CLK when RESET_B (rise_constraint, fall_constraint)" in caught.value.reason


@pytest.mark.parametrize("line, column", [
    ("TSU on D(0) before CLK when RESET_B value 0.05;", 9),
    ("TSU on D(01) before CLK(?1) when RESET_B value 0.05;", 24),
])
def test_edge_that_names_no_table_fails(line, column):
    with pytest.raises(OverrideError, match="names no Liberty") as caught:
        applied(line)
    assert (caught.value.line, caught.value.column) == (5, column)


@pytest.mark.parametrize("first, second", [
    ("TSU on D(01) before CLK when RESET_B value 0.05;", "TSU on D(01) before CLK(01) when RESET_B & 1 value 0.06;"),
    ("TSU on D(01) before CLK when RESET_B value 0.05;", "TSU on D before CLK when RESET_B value 0.06;"),
    ("TSU on D before CLK when RESET_B value 0.06;", "TSU on D(10) before CLK when RESET_B value 0.05;"),
])
def test_two_overrides_of_one_table_fail(first, second):
    with pytest.raises(OverrideError, match="which line 5 replaces too") as caught:
        applied(first + "\n" + second)
    print("twice:", caught.value)
    assert (caught.value.line, caught.value.column) == (6, 1)


def test_rise_and_fall_of_one_check_are_two_tables():
    _, done = applied("TSU on D(01) before CLK when RESET_B value 0.05;\n"
                      "TSU on D(10) before CLK when RESET_B value 0.06;")
    assert [(item.table, item.new[0][0]) for item in done] == [("rise_constraint", 0.05), ("fall_constraint", 0.06)]


def test_group_left_out_and_overridden_fails():
    entry = left_out.Entry(CELL, "D", "CLK", "setup_rising", "spec:arc:%s/setup_rising_D" % CELL, "made up")
    kept, dropped = left_out.apply(made_up_record(), [entry])
    with pytest.raises(OverrideError, match="which the left-out list leaves out"):
        applied("TSU on D(01) before CLK when RESET_B value 0.05;", kept, dropped)


@pytest.mark.parametrize("head, message", [
    (HEAD.replace(CELL, "sky130_fd_sc_hd__dfbbp_1"), "is not the equation file's"),
    (HEAD.replace("INORDER = CLK D RESET_B", "INORDER = CLK D RESET_B SET_B"), "INORDER declares"),
    (HEAD.replace("INORDER = CLK D RESET_B", "INORDER = CLK D RESET_B;\nIOORDER = X"), "IOORDER declares X"),
])
def test_interface_that_differs_from_the_equation_file_fails(head, message):
    source = parsed("TSU on D(01) before CLK when RESET_B value 0.05;", head)
    with pytest.raises(OverrideError, match=message):
        overrides.apply(made_up_record(), source, read_cell(EQUATION))


def test_interface_order_may_differ():
    head = HEAD.replace("INORDER = CLK D RESET_B", "INORDER = RESET_B D CLK")
    _, done = overrides.apply(made_up_record(), parsed("MPWL on RESET_B value 0.3;", head), read_cell(EQUATION))
    assert len(done) == 1


# The written library and the report

def text(value):
    return value.value if isinstance(value, EscapedString) else value


def attributes(group):
    return {attribute.name: text(attribute.value) for attribute in group.attributes}


def setup_timing(library):
    cells = [group for group in library.get_groups("cell") if text(group.args[0]) == CELL]
    pins = [group for group in cells[0].get_groups("pin") if text(group.args[0]) == "D"]
    found = [group for group in pins[0].get_groups("timing") if attributes(group)["timing_type"] == "setup_rising"]
    assert len(found) == 1
    return found[0]


def constraint_results(record):
    """Constraint results in the form of a measurement file, from the record's tables."""
    usage = {"processes": 1, "analyses": {"tran": 10}, "cpu_seconds": 1.0}
    results = []
    for group in record["checks"]:
        for table in group["tables"]:
            edge = {"rise_constraint": "rise", "fall_constraint": "fall"}[table]
            if group["timing_type"] == "min_pulse_width":
                edge = {"rise": "high", "fall": "low"}[edge]
            results.append({"kind": "constraint", "pin": group["pin"], "related_pin": group["related_pin"],
                            "timing_type": group["timing_type"], "edge": edge, "when": group["when"],
                            "states": ["made up"], "trials": 10, "index_1": group["index_1"],
                            "index_2": group["index_2"], "values": group[table], "usage": usage})
    return results


@pytest.fixture
def written(tmp_path):
    """A library and a report of dfrtp_4 from a made-up measurement file, with D's rising setup overridden."""
    folder = tmp_path / "cells"
    folder.mkdir()
    shutil.copy(EQUATION, folder)
    shutil.copy(CASES / "dfrtp_4_override.tim", folder / (CELL + ".tim"))
    record = made_up_record()
    build = tmp_path / "build"
    measurement = characterize.measurement_path(build, "tt", CELL)
    measurement.parent.mkdir(parents=True)
    measurement.write_text(json.dumps({"cell": CELL, "corner": "tt", "netlist": "plain", "generated_by": "a test",
                                       "record": record, "results": constraint_results(record)}))
    (tmp_path / "left_out.toml").write_text("")
    (tmp_path / "pending").write_text("")
    library = characterize.write_library("tt", [CELL], build, COMMAND, tmp_path / "left_out.toml",
                                         tmp_path / "pending", cell_folder=folder)
    print("override: wrote %s" % library)
    return library, record, folder, build


def test_override_reaches_the_written_library(written):
    library_file, record, folder, _ = written
    text_of_library = library_file.read_text()
    setup = setup_timing(parse_liberty(text_of_library))
    measured = group_of(record, "D", "setup_rising")
    assert np.allclose(setup.get_groups("rise_constraint")[0].get_array("values"), [[0.05] * 3] * 3)
    assert np.allclose(setup.get_groups("fall_constraint")[0].get_array("values"), measured["fall_constraint"])
    assert attributes(setup)["when"] == "RESET_B"

    header = [line.strip() for line in text_of_library[:text_of_library.index("*/")].splitlines()]
    print("header:", header)
    path = folder / (CELL + ".tim")
    start = header.index("Replaced by %s, not measured by aft-clock:" % path)
    old = np.median(measured["rise_constraint"])
    assert header[start + 1] == ("%s setup_rising of D against CLK when RESET_B, rise_constraint (line 7): "
                                 "median %.6g ns measured, 0.05 ns written" % (CELL, old))
    assert "Every table comes from aft-clock's own ngspice runs; do not edit." not in header


def test_report_lists_the_replacement(written):
    _, record, folder, build = written
    report = write_report([folder / (CELL + ".eqn")], "tt", build).read_text()
    section = report[report.index("## Tables replaced by override files"):]
    print(section[:section.index("## ", 3)])
    old = np.median(group_of(record, "D", "setup_rising")["rise_constraint"]) * 1000
    row = ("| %s setup_rising of D against CLK when RESET_B | rise_constraint | %s line 7: "
           "`TSU on D(01) before CLK(01) when RESET_B` | %.1f | 50.0 |" % (CELL, folder / (CELL + ".tim"), old))
    assert row in section
    assert "Replaced in the library by line 7 of %s" % (folder / (CELL + ".tim")) in report
    assert report.count("Replaced in the library by") == 1


def test_report_without_override_says_so(tmp_path):
    record = made_up_record()
    measurement = characterize.measurement_path(tmp_path, "tt", CELL)
    measurement.parent.mkdir(parents=True)
    measurement.write_text(json.dumps({"cell": CELL, "netlist": "plain", "generated_by": "a test",
                                       "record": record, "results": constraint_results(record)}))
    report = write_report([EQUATION], "tt", tmp_path).read_text()
    assert "No override file lies beside the equation files of this report" in report
    assert "Replaced in the library by" not in report


def test_override_file_without_its_equation_file_fails(written, tmp_path):
    _, _, folder, build = written
    (folder / (CELL + ".eqn")).unlink()
    with pytest.raises(Exception, match="cannot read equation file"):
        characterize.write_library("tt", [CELL], build, COMMAND, tmp_path / "left_out.toml", tmp_path / "pending",
                                   cell_folder=folder)


def test_override_files_of_cells_in_two_folders_fail_before_any_run(tmp_path):
    first, second = tmp_path / "first", tmp_path / "second"
    first.mkdir()
    second.mkdir()
    shutil.copy(EQUATION, first)
    shutil.copy(CASES / "dfrtp_4_override.tim", first / (CELL + ".tim"))
    shutil.copy(ROOT / "cells" / "sky130_fd_sc_hd__dfbbp_1.eqn", second)
    with pytest.raises(CharacterizeError, match="read from one folder"):
        characterize.characterize([first / (CELL + ".eqn"), second / "sky130_fd_sc_hd__dfbbp_1.eqn"], "tt",
                                  tmp_path / "build", workers=1)
