"""Committed constraint measurements and their hash check"""

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from aft_clock import measurements
from aft_clock.measurements import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
CELL = "sky130_fd_sc_hd__dfbbp_1"
FIXTURE = ROOT / "tests" / "fixtures" / (CELL + ".extracted.spice")
COMMITTED = ROOT / "liberty" / "meas" / "tt" / (CELL + ".json")


IDENTITY = {"kind": "constraint", "check": 0, "pin": "D", "related_pin": "CLK", "timing_type": "setup_rising",
            "edge": "rise"}


def result(index_2=(0.01, 0.5), **identity):
    values = {key: None for key in measurements.KEPT}
    values.update({"index_1": [0.01, 0.5], "index_2": list(index_2), "values": [[0.1, 0.2], [0.3, 0.4]],
                   "when": "D&SET_B", "states": ["D=1 stored 0 captures 1"]})
    values.update(IDENTITY, **identity)
    return values


def deck(folder, included):
    return "* test deck\n.include \"%s\"\n.include \"%s\"\n.end\n" % tuple(os.path.relpath(p, folder) for p in included)


@pytest.fixture
def included(tmp_path):
    files = []
    for name in ("first.spice", "second.spice", "cell.eqn"):
        path = tmp_path / name
        path.write_text("* %s\nr1 a b 1k\n" % name)
        files.append(path)
    return files


KIT = {"constraint_transitions": [0.01, 0.5, 1.5], "thresholds": [0.2, 0.5, 0.8]}


PLANNED = {"judged": ["Q", "a_2136_47"], "refine": True, "load_pf": 0.0005}


def stamp_of(folder, included, kit=None, planned=None):
    return measurements.fingerprint(deck(folder, included[:2]), folder, included[2], kit or KIT, "c0de",
                                    planned or PLANNED)


def plan(grid=([0.01, 0.5], [0.01, 0.5]), when="D&SET_B", states=("D=1 stored 0 captures 1",), **identity):
    return dict(IDENTITY, grid=grid, when=when, states=list(states), **identity)


def write_file(path, records, stamp, cell=CELL, corner="tt"):
    measurements.write(path, cell, corner, "build/extracted/x.spice", records, "aft-clock characterize",
                       stamp["includes"])


def written(tmp_path, included, items=None):
    stamp = stamp_of(tmp_path, included)
    path = tmp_path / "meas.json"
    items = items or [("setup_rising_D_CLK_rise", result())]
    write_file(path, [measurements.record(name, value, stamp, "aft-clock characterize") for name, value in items],
               stamp)
    return path, stamp


def test_matching_record_is_taken(tmp_path, included):
    path, stamp = written(tmp_path, included)
    found = measurements.check(path, CELL, "tt", {"setup_rising_D_CLK_rise": (stamp, plan())})
    assert found["setup_rising_D_CLK_rise"]["values"] == [[0.1, 0.2], [0.3, 0.4]]
    print("matching record taken with deck hash", stamp["deck_hash"][:12])


def test_changed_include_is_stale_and_named(tmp_path, included):
    path, _ = written(tmp_path, included)
    included[1].write_text(included[1].read_text() + "r2 b c 2k\n")
    current = stamp_of(tmp_path, included)
    with pytest.raises(MeasurementError, match=r"stale .*second\.spice changed"):
        measurements.check(path, CELL, "tt", {"setup_rising_D_CLK_rise": (current, plan())})


@pytest.mark.parametrize("part, meaning", [
    ("code", "the code that plans, runs or judges the bench changed"),
    ("plan", "the planned bench changed"),
    ("equation_file", "the equation file changed"),
    ("spiceinit", "the ngspice start-up settings changed"),
    ("kit", "the kit's grid, loads or thresholds changed"),
])
def test_each_fingerprint_part_is_compared_and_named(tmp_path, included, part, meaning):
    path, stamp = written(tmp_path, included)
    current = dict(stamp, **{part: "0" * 64})
    print("changing the fingerprint part", part)
    with pytest.raises(MeasurementError) as error:
        measurements.check(path, CELL, "tt", {"setup_rising_D_CLK_rise": (current, plan())})
    assert "stale (%s)" % meaning in str(error.value)


def test_equation_file_and_kit_values_enter_the_fingerprint(tmp_path, included):
    stamp = stamp_of(tmp_path, included)
    included[2].write_text(included[2].read_text().replace("1k", "2k"))
    assert stamp_of(tmp_path, included)["equation_file"] != stamp["equation_file"]
    moved = dict(KIT, constraint_transitions=[0.01, 0.5, 1.6])
    assert stamp_of(tmp_path, included, moved)["kit"] != stamp["kit"]
    assert stamp_of(tmp_path, included, moved)["deck_hash"] == stamp["deck_hash"]


def test_edited_value_fails_its_hash(tmp_path, included):
    path, stamp = written(tmp_path, included)
    path.write_text(path.read_text().replace("[[0.1, 0.2], [0.3, 0.4]]", "[[0.1, 0.2], [0.3, 0.5]]", 1))
    with pytest.raises(MeasurementError, match="its values do not match their hash"):
        measurements.check(path, CELL, "tt", {"setup_rising_D_CLK_rise": (stamp, plan())})


@pytest.mark.parametrize("field, planned, message", [
    ("when", plan(when="D&SET_B&RESET_B"), "measured with when 'D&SET_B', generated now 'D&SET_B&RESET_B'"),
    ("when", plan(when=None), "generated now None"),
    ("states", plan(states=("D=0 stored 1 captures 0",)), "measured in the states"),
    ("states", plan(states=("D=1 stored 0 captures 1", "D=0 stored 1 captures 0")), "planned now"),
])
def test_condition_and_states_are_compared_with_today(tmp_path, included, field, planned, message):
    path, stamp = written(tmp_path, included)
    print("planning the check with another", field)
    with pytest.raises(MeasurementError, match=message):
        measurements.check(path, CELL, "tt", {"setup_rising_D_CLK_rise": (stamp, planned)})


def test_every_reason_of_a_record_is_given(tmp_path, included):
    path, stamp = written(tmp_path, included)
    current = dict(stamp, spiceinit="0" * 64)
    with pytest.raises(MeasurementError) as error:
        measurements.check(path, CELL, "tt", {"setup_rising_D_CLK_rise": (current, plan(when="D"))})
    assert "ngspice start-up settings changed" in str(error.value)
    assert "generated now 'D'" in str(error.value)


def test_each_changed_plan_field_is_named(tmp_path, included):
    path, _ = written(tmp_path, included)
    for field, value in (("judged", ["Q", "a_1429_21"]), ("refine", False), ("load_pf", 0.001)):
        current = stamp_of(tmp_path, included, planned=dict(PLANNED, **{field: value}))
        print("planning the bench with another", field)
        with pytest.raises(MeasurementError) as error:
            measurements.check(path, CELL, "tt", {"setup_rising_D_CLK_rise": (current, plan())})
        assert "the planned bench changed (%s %s, now %s)" % (field, PLANNED[field], value) in str(error.value)


@pytest.mark.parametrize("field, value", [("kind", "between"), ("check", 1), ("pin", "SCD"), ("related_pin", "GATE"),
                                          ("timing_type", "hold_rising"), ("edge", "fall")])
def test_result_filed_under_another_table_fails(tmp_path, included, field, value):
    path, stamp = written(tmp_path, included, [("setup_rising_D_CLK_rise", result(**{field: value}))])
    print("a result whose %s is %r filed under setup_rising_D_CLK_rise" % (field, value))
    with pytest.raises(MeasurementError, match="its result is of %s %r, the table's is %r"
                       % (field, value, IDENTITY[field])):
        measurements.check(path, CELL, "tt", {"setup_rising_D_CLK_rise": (stamp, plan())})


def test_missing_and_extra_records_fail(tmp_path, included):
    path, stamp = written(tmp_path, included, [("hold_rising_D_CLK_rise", result(timing_type="hold_rising"))])
    with pytest.raises(MeasurementError) as error:
        measurements.check(path, CELL, "tt", {"setup_rising_D_CLK_rise": (stamp, plan())})
    assert "setup_rising_D_CLK_rise: not recorded" in str(error.value)
    assert "hold_rising_D_CLK_rise: no such table is generated now" in str(error.value)


def test_grid_change_fails(tmp_path, included):
    path, stamp = written(tmp_path, included)
    with pytest.raises(MeasurementError, match="grid is now"):
        measurements.check(path, CELL, "tt", {"setup_rising_D_CLK_rise": (stamp, plan(([0.01, 0.5], [0.01, 0.6])))})


def test_pulse_width_axis_may_hold_refined_points(tmp_path, included):
    width = {"pin": "CLK", "timing_type": "min_pulse_width", "edge": "high", "check": 5}
    pulse = dict(result(**width), index_1=[0.01, 0.255, 0.5], index_2=None, values=[0.2, 0.3, 0.4])
    path, stamp = written(tmp_path, included, [("min_pulse_width_CLK_CLK_high", pulse)])
    found = measurements.check(path, CELL, "tt",
                               {"min_pulse_width_CLK_CLK_high": (stamp, plan(([0.01, 0.5], None), **width))})
    assert found["min_pulse_width_CLK_CLK_high"]["values"] == [0.2, 0.3, 0.4]
    with pytest.raises(MeasurementError, match="grid is now"):
        measurements.check(path, CELL, "tt",
                           {"min_pulse_width_CLK_CLK_high": (stamp, plan(([0.01, 1.0], None), **width))})
    exact = dict(plan(([0.01, 0.5], None), **width), exact=True)
    with pytest.raises(MeasurementError, match="grid is now"):
        measurements.check(path, CELL, "tt", {"min_pulse_width_CLK_CLK_high": (stamp, exact)})


def refined_check(path, stamp, generated, exact=False):
    from aft_clock.characterize import refined_grids
    planned = dict(plan(generated), exact=exact)
    expected = refined_grids(path, CELL, "tt", {"setup_rising_D_CLK_rise": (stamp, planned)})
    return measurements.check(path, CELL, "tt", expected)


def test_refined_two_dimensional_grid_holds_the_generated_one(tmp_path, included):
    refined = dict(result(), index_1=[0.01, 0.255, 0.5], index_2=[0.01, 0.1325, 0.5],
                   values=[[0.1, 0.15, 0.2], [0.2, 0.25, 0.3], [0.3, 0.35, 0.4]])
    path, stamp = written(tmp_path, included, [("setup_rising_D_CLK_rise", refined)])
    found = refined_check(path, stamp, ([0.01, 0.5], [0.01, 0.5]))
    print("refined record taken on", found["setup_rising_D_CLK_rise"]["index_1"],
          found["setup_rising_D_CLK_rise"]["index_2"])
    assert found["setup_rising_D_CLK_rise"]["index_2"] == [0.01, 0.1325, 0.5]
    with pytest.raises(MeasurementError, match="grid is now"):
        refined_check(path, stamp, ([0.01, 0.5], [0.01, 0.6]))
    with pytest.raises(MeasurementError, match="grid is now"):
        refined_check(path, stamp, ([0.01, 1.0], [0.01, 0.5]))
    with pytest.raises(MeasurementError, match="grid is now"):
        refined_check(path, stamp, ([0.01, 0.5], [0.01, 0.5]), exact=True)


def test_garbled_refined_grid_is_left_to_the_check(tmp_path, included):
    from aft_clock.characterize import refined_grids
    garbled = dict(result(), index_2=["a", "b"])
    path, stamp = written(tmp_path, included, [("setup_rising_D_CLK_rise", garbled)])
    planned = dict(plan(([0.01, 0.5], [0.01, 0.5])), exact=False)
    refined_grids(path, CELL, "tt", {"setup_rising_D_CLK_rise": (stamp, planned)})
    assert planned["grid"] == ([0.01, 0.5], [0.01, 0.5])
    # the grid comparison of measurements.py stops on the text with a TypeError (a listed miss:
    # it names no table)
    with pytest.raises((MeasurementError, TypeError)):
        refined_check(path, stamp, ([0.01, 0.5], [0.01, 0.5]))
    with pytest.raises(MeasurementError, match="no committed measurement file"):
        refined_check(tmp_path / "missing.json", stamp, ([0.01, 0.5], [0.01, 0.5]))


def test_between_records_are_named_apart():
    class Check:
        timing_type, pin, related_pin = "setup_rising", "D", "CLK"

    assert measurements.table_name(Check, "rise") == "setup_rising_D_CLK_rise"
    assert measurements.table_name(Check, "rise", "between") == "between_setup_rising_D_CLK_rise"


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no committed measurement file"):
        measurements.read(tmp_path / "absent.json", CELL, "tt")


def test_file_holds_one_record_a_line(tmp_path, included):
    path, _ = written(tmp_path, included, [(name, result()) for name in ("setup_rising_D_CLK_rise",
                                                                         "hold_rising_D_CLK_rise")])
    lines = [line for line in path.read_text().splitlines() if '"table"' in line]
    assert len(lines) == 2
    records, includes = measurements.read(path, CELL, "tt")
    assert sorted(records) == ["hold_rising_D_CLK_rise", "setup_rising_D_CLK_rise"]
    assert len(includes) == 2


@pytest.mark.parametrize("text, message", [
    ("{\"format\": ", "is not JSON"),
    ("{\"format\": \"other\"}", "is not a"),
    (json.dumps({"format": measurements.FORMAT, "cell": "nokit_dff", "corner": "tt", "records": []}), "holds cell"),
    (json.dumps({"format": measurements.FORMAT, "cell": CELL, "corner": "tt", "records": []}), "holds no records"),
    (json.dumps({"format": measurements.FORMAT, "cell": CELL, "corner": "tt", "records": [{"table": "x"}]}),
     "names no included files"),
    (json.dumps({"format": measurements.FORMAT, "cell": CELL, "corner": "tt", "includes": {"a": "b"},
                 "records": [{"table": "x"}]}), "lacks one of"),
    (json.dumps({"format": measurements.FORMAT, "cell": CELL, "corner": "tt", "includes": {"a": "b"},
                 "records": [{"table": "x", "command": "c", "fingerprint": {"deck_hash": "d"}, "values_hash": "v",
                              "result": {key: None for key in measurements.KEPT}}]}), "incomplete fingerprint"),
])
def test_garbled_file_fails(tmp_path, text, message):
    path = tmp_path / "meas.json"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        measurements.read(path, CELL, "tt")


def test_duplicate_table_fails(tmp_path, included):
    written(tmp_path, included, [("setup_rising_D_CLK_rise", result())] * 2)
    path = tmp_path / "meas.json"
    with pytest.raises(MeasurementError, match="recorded twice"):
        measurements.read(path, CELL, "tt")


def test_incomplete_result_is_not_recorded():
    with pytest.raises(MeasurementError, match="lacks"):
        measurements.record("setup_rising_D_CLK_rise", {"values": []}, {}, "c")


# the committed file against a copy of the project, as make lib checks it

COPIED = ["aft_clock", "decks", "cells", "liberty/meas"]


def copy_project(folder):
    for name in COPIED:
        shutil.copytree(ROOT / name, folder / name, ignore=shutil.ignore_patterns("__pycache__", "*.pyc"))
    netlist = folder / "build" / "extracted" / (CELL + ".spice")
    netlist.parent.mkdir(parents=True)
    shutil.copy2(FIXTURE, netlist)
    return folder


def check_copy(folder):
    command = [sys.executable, "-m", "aft_clock.cli", "check-measurements", "--extracted", CELL,
               "cells/%s.eqn" % CELL]
    env = dict(os.environ, PYTHONPATH=str(folder), PYTHONDONTWRITEBYTECODE="1")
    return subprocess.run(command, cwd=folder, env=env, capture_output=True, text=True, timeout=600)


@pytest.fixture(scope="module")
def project_copy(tmp_path_factory):
    if not COMMITTED.is_file():
        pytest.fail("%s is missing; run make measurements" % COMMITTED)
    return copy_project(tmp_path_factory.mktemp("copy"))


def test_committed_file_matches_in_a_copy(project_copy):
    print("checking the committed records in a copy of the project")
    run = check_copy(project_copy)
    assert run.returncode == 0, run.stderr
    assert "every record matching" in run.stdout


def test_edited_bench_template_fails_in_a_copy(project_copy, tmp_path):
    folder = copy_project(tmp_path / "edited")
    template = folder / "decks" / "bench.sp"
    template.write_text(template.read_text().replace(".options {options}", ".options {options} gmin=1e-13"))
    print("checking the committed records after an edit of decks/bench.sp")
    run = check_copy(folder)
    assert run.returncode == 1
    assert "stale (the filled deck changed)" in run.stderr
    assert "committed tables fail the check" in run.stderr


def test_changed_netlist_fails_in_a_copy(project_copy, tmp_path):
    folder = copy_project(tmp_path / "netlist")
    netlist = folder / "build" / "extracted" / (CELL + ".spice")
    netlist.write_text(netlist.read_text() + "* one more line\n")
    print("checking the committed records after an edit of the extracted netlist")
    run = check_copy(folder)
    assert run.returncode == 1
    assert "build/extracted/%s.spice changed" % CELL in run.stderr


# the probes of the second review, each in a copy: every one must fail the check

def edit_record(folder, table, change):
    """Rewrite one record's line of the copy's committed file through `change(record)`."""
    path = folder / "liberty" / "meas" / "tt" / (CELL + ".json")
    lines = path.read_text().splitlines()
    marker = '"table": "%s"' % table
    found = [k for k, line in enumerate(lines) if marker in line]
    assert len(found) == 1, "%s holds %d records of %s" % (path, len(found), table)
    k = found[0]
    comma = lines[k].endswith(",")
    item = json.loads(lines[k].rstrip(","))
    change(item)
    lines[k] = "  " + json.dumps(item) + ("," if comma else "")
    path.write_text("\n".join(lines) + "\n")


def failed_check(folder, *reasons):
    run = check_copy(folder)
    print(run.stderr.strip().splitlines()[0] if run.stderr.strip() else "(no message)")
    assert run.returncode == 1, run.stdout
    assert "every hash matching" not in run.stdout and "every record matching" not in run.stdout
    for reason in reasons:
        assert reason in run.stderr, run.stderr
    return run.stderr


def test_dropped_reset_term_fault_fails_the_check(project_copy, tmp_path):
    folder = copy_project(tmp_path / "fault")
    tool = shutil.which("patch")
    assert tool is not None, "the patch tool is not on the PATH"
    patch = ROOT / "tests" / "faults" / "dropped_reset_term.patch"
    applied = subprocess.run([tool, "-p1", "--batch", "--forward", "--no-backup-if-mismatch", "-i", str(patch)],
                             cwd=folder, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    print("checking the committed records with dropped_reset_term.patch applied")
    failed_check(folder, "the code that plans, runs or judges the bench changed", "generated now 'SET_B'")


def test_swapped_dominance_in_the_equation_file_fails_the_check(project_copy, tmp_path):
    folder = copy_project(tmp_path / "dominance")
    equation = folder / "cells" / (CELL + ".eqn")
    text = equation.read_text()
    assert "SET_RESET_ACTIVE = 10" in text
    equation.write_text(text.replace("SET_RESET_ACTIVE = 10", "SET_RESET_ACTIVE = 01"))
    print("checking the committed records with SET_RESET_ACTIVE = 01")
    failed_check(folder, "the equation file changed")


def test_changed_ngspice_settings_fail_the_check(project_copy, tmp_path):
    folder = copy_project(tmp_path / "spiceinit")
    source = folder / "aft_clock" / "spice.py"
    text = source.read_text()
    assert "set ngbehavior=hsa\\n" in text
    source.write_text(text.replace("set ngbehavior=hsa\\n", "", 1))
    print("checking the committed records without set ngbehavior=hsa")
    failed_check(folder, "the ngspice start-up settings changed")


def test_edited_value_fails_the_check(project_copy, tmp_path):
    folder = copy_project(tmp_path / "value")

    def lower(item):
        values = item["result"]["values"]
        values[0][0] = round(values[0][0] - 0.06, 12)

    edit_record(folder, "setup_rising_D_CLK_rise", lower)
    print("checking the committed records with the first D setup value 60 ps lower")
    failed_check(folder, "setup_rising_D_CLK_rise: its values do not match their hash")


def test_edited_when_fails_the_check(project_copy, tmp_path):
    folder = copy_project(tmp_path / "when")

    def narrow(item):
        assert item["result"]["when"] == "D&SET_B"
        item["result"]["when"] = "D"

    edit_record(folder, "recovery_rising_RESET_B_CLK_rise", narrow)
    print("checking the committed records with RESET_B recovery's when narrowed to D")
    failed_check(folder, "recovery_rising_RESET_B_CLK_rise: its values do not match their hash",
                 "measured with when 'D', generated now 'D&SET_B'")


def test_edited_between_record_fails_the_check(project_copy, tmp_path):
    folder = copy_project(tmp_path / "between")

    def raise_value(item):
        item["result"]["values"][0][0] = round(item["result"]["values"][0][0] + 0.02, 12)

    edit_record(folder, "between_hold_rising_D_CLK_rise", raise_value)
    print("checking the committed records with a between-points value 20 ps higher")
    failed_check(folder, "between_hold_rising_D_CLK_rise: its values do not match their hash")


# the probes of the third review, each in a copy: planning code and records filed under the
# wrong table

def edit_source(folder, name, old, new):
    source = folder / "aft_clock" / name
    text = source.read_text()
    assert text.count(old) == 1, "%s holds %r %d times" % (source, old, text.count(old))
    source.write_text(text.replace(old, new))


def test_judged_node_of_the_complement_fails_the_check(project_copy, tmp_path):
    folder = copy_project(tmp_path / "judged")
    edit_source(folder, "planning.py", "stage_finder.output_stage_gate(subckt, self.observed)",
                "stage_finder.output_stage_gate(subckt, self.element.complement or self.observed)")
    print("checking the committed records with Q_N's output-stage gate judged")
    failed_check(folder, "the planned bench changed (", "a_1429_21")


def test_refinement_switched_off_fails_the_check(project_copy, tmp_path):
    folder = copy_project(tmp_path / "refine")
    edit_source(folder, "planning.py", 'refine=job.kind == "constraint"', "refine=False")
    print("checking the committed records with pulse-width refinement switched off")
    failed_check(folder, "the planned bench changed (", "refine True, now False")


def test_records_swapped_between_tables_fail_the_check(project_copy, tmp_path):
    folder = copy_project(tmp_path / "swapped")
    path = folder / "liberty" / "meas" / "tt" / (CELL + ".json")
    found = {}
    for line in path.read_text().splitlines():
        for table in ("setup_rising_D_CLK_rise", "hold_rising_D_CLK_fall"):
            if '"table": "%s"' % table in line:
                found[table] = json.loads(line.rstrip(","))
    assert len(found) == 2

    def take(other):
        def change(item):
            item["result"], item["values_hash"] = other["result"], other["values_hash"]
        return change

    edit_record(folder, "setup_rising_D_CLK_rise", take(found["hold_rising_D_CLK_fall"]))
    edit_record(folder, "hold_rising_D_CLK_fall", take(found["setup_rising_D_CLK_rise"]))
    print("checking the committed records with the results of two tables swapped")
    stderr = failed_check(folder, "its result is of timing_type 'hold_rising', the table's is 'setup_rising'",
                          "its result is of timing_type 'setup_rising', the table's is 'hold_rising'")
    assert "setup_rising_D_CLK_rise: its result is of" in stderr and "hold_rising_D_CLK_fall: its result is of" in stderr
