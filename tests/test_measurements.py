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


def result(index_2=(0.01, 0.5)):
    values = {key: None for key in measurements.KEPT}
    values.update({"index_1": [0.01, 0.5], "index_2": list(index_2), "values": [[0.1, 0.2], [0.3, 0.4]]})
    return values


def deck(folder, included):
    return "* test deck\n.include \"%s\"\n.include \"%s\"\n.end\n" % tuple(os.path.relpath(p, folder) for p in included)


@pytest.fixture
def included(tmp_path):
    files = []
    for name in ("first.spice", "second.spice"):
        path = tmp_path / name
        path.write_text("* %s\nr1 a b 1k\n" % name)
        files.append(path)
    return files


def write_file(path, records, stamp, cell=CELL, corner="tt"):
    measurements.write(path, cell, corner, "build/extracted/x.spice", records, "aft-clock characterize",
                       stamp["includes"])


def test_matching_record_is_taken(tmp_path, included):
    stamp = measurements.fingerprint(deck(tmp_path, included), tmp_path)
    path = tmp_path / "meas.json"
    write_file(path, [measurements.record("setup_rising_D_CLK_rise", result(), stamp, "aft-clock characterize")], stamp)
    found = measurements.check(path, CELL, "tt", {"setup_rising_D_CLK_rise": (stamp, ([0.01, 0.5], [0.01, 0.5]))})
    assert found["setup_rising_D_CLK_rise"]["values"] == [[0.1, 0.2], [0.3, 0.4]]
    print("matching record taken with hash", stamp["deck_hash"][:12])


def test_changed_include_is_stale_and_named(tmp_path, included):
    stamp = measurements.fingerprint(deck(tmp_path, included), tmp_path)
    path = tmp_path / "meas.json"
    write_file(path, [measurements.record("setup_rising_D_CLK_rise", result(), stamp, "aft-clock characterize")], stamp)
    included[1].write_text(included[1].read_text() + "r2 b c 2k\n")
    current = measurements.fingerprint(deck(tmp_path, included), tmp_path)
    with pytest.raises(MeasurementError, match=r"stale .*second\.spice changed"):
        measurements.check(path, CELL, "tt", {"setup_rising_D_CLK_rise": (current, ([0.01, 0.5], [0.01, 0.5]))})


def test_missing_and_extra_records_fail(tmp_path, included):
    stamp = measurements.fingerprint(deck(tmp_path, included), tmp_path)
    path = tmp_path / "meas.json"
    write_file(path, [measurements.record("hold_rising_D_CLK_rise", result(), stamp, "c")], stamp)
    grid = ([0.01, 0.5], [0.01, 0.5])
    with pytest.raises(MeasurementError) as error:
        measurements.check(path, CELL, "tt", {"setup_rising_D_CLK_rise": (stamp, grid)})
    assert "setup_rising_D_CLK_rise: not recorded" in str(error.value)
    assert "hold_rising_D_CLK_rise: no such table is generated now" in str(error.value)


def test_grid_change_fails(tmp_path, included):
    stamp = measurements.fingerprint(deck(tmp_path, included), tmp_path)
    path = tmp_path / "meas.json"
    write_file(path, [measurements.record("setup_rising_D_CLK_rise", result(), stamp, "c")], stamp)
    with pytest.raises(MeasurementError, match="grid is now"):
        measurements.check(path, CELL, "tt", {"setup_rising_D_CLK_rise": (stamp, ([0.01, 0.5], [0.01, 0.6]))})


def test_pulse_width_axis_may_hold_refined_points(tmp_path, included):
    stamp = measurements.fingerprint(deck(tmp_path, included), tmp_path)
    path = tmp_path / "meas.json"
    pulse = dict(result(), index_1=[0.01, 0.255, 0.5], index_2=None, values=[0.2, 0.3, 0.4])
    write_file(path, [measurements.record("min_pulse_width_CLK_CLK_high", pulse, stamp, "c")], stamp)
    found = measurements.check(path, CELL, "tt", {"min_pulse_width_CLK_CLK_high": (stamp, ([0.01, 0.5], None))})
    assert found["min_pulse_width_CLK_CLK_high"]["values"] == [0.2, 0.3, 0.4]
    with pytest.raises(MeasurementError, match="grid is now"):
        measurements.check(path, CELL, "tt", {"min_pulse_width_CLK_CLK_high": (stamp, ([0.01, 1.0], None))})


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no committed measurement file"):
        measurements.read(tmp_path / "absent.json", CELL, "tt")


def test_file_holds_one_record_a_line(tmp_path, included):
    stamp = measurements.fingerprint(deck(tmp_path, included), tmp_path)
    path = tmp_path / "meas.json"
    items = [measurements.record(name, result(), stamp, "c") for name in ("setup_rising_D_CLK_rise",
                                                                          "hold_rising_D_CLK_rise")]
    write_file(path, items, stamp)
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
])
def test_garbled_file_fails(tmp_path, text, message):
    path = tmp_path / "meas.json"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        measurements.read(path, CELL, "tt")


def test_duplicate_table_fails(tmp_path, included):
    stamp = measurements.fingerprint(deck(tmp_path, included), tmp_path)
    path = tmp_path / "meas.json"
    item = measurements.record("setup_rising_D_CLK_rise", result(), stamp, "c")
    write_file(path, [item, item], stamp)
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
    assert "every hash matching" in run.stdout


def test_edited_bench_template_fails_in_a_copy(project_copy, tmp_path):
    folder = copy_project(tmp_path / "edited")
    template = folder / "decks" / "bench.sp"
    template.write_text(template.read_text().replace(".options {options}", ".options {options} gmin=1e-13"))
    print("checking the committed records after an edit of decks/bench.sp")
    run = check_copy(folder)
    assert run.returncode == 1
    assert "stale (the filled deck changed)" in run.stderr
    assert "committed tables fail the hash check" in run.stderr


def test_changed_netlist_fails_in_a_copy(project_copy, tmp_path):
    folder = copy_project(tmp_path / "netlist")
    netlist = folder / "build" / "extracted" / (CELL + ".spice")
    netlist.write_text(netlist.read_text() + "* one more line\n")
    print("checking the committed records after an edit of the extracted netlist")
    run = check_copy(folder)
    assert run.returncode == 1
    assert "build/extracted/%s.spice changed" % CELL in run.stderr
