"""Interrupted and failed runs"""

import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from aft_clock import files, registry
from aft_clock.spice import Session

ROOT = Path(__file__).resolve().parents[1]
CELL_PATH = ROOT / "cells" / "sky130_fd_sc_hd__dfrtp_4.eqn"
CELLS = ("sky130_fd_sc_hd__dfrtp_4", "sky130_fd_sc_hd__dfbbp_1", "sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hd__dlclkp_4")

SMALL_DECK = """* aft-clock interrupt test deck
va a 0 pwl(0 0 1e-9 1)
ra a 0 1k
.end
"""

FAKE_SIGNOFF = """#!/bin/sh
# fake signoff for the extraction test: signoff extract CONFIG CELL --to FOLDER
cell=$3
to=$5
case "$FAKE_MODE:$cell" in
    "fail:$FAKE_CELL")
        printf '* half a netlist\\n' > "$to/$cell.spice"
        echo "FAIL  $cell: extraction error" >&2
        exit 1 ;;
    "empty:$FAKE_CELL")
        : > "$to/$cell.spice"
        exit 0 ;;
esac
printf '* %s new\\n' "$cell" > "$to/$cell.spice"
echo "wrote $to/$cell.spice"
"""

FAKE_NGSPICE = """#!/bin/sh
# fake ngspice for the interrupt test: notes its id and answers nothing, like a long analysis
echo $$ > "$FAKE_NGSPICE_PIDS/$$"
exec sleep 300
"""


def tool(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / name
    path.write_text(text)
    path.chmod(0o755)
    return folder


# Extraction

def extract(tmp_path, mode, cell=""):
    fake = tool(tmp_path / "bin", "signoff", FAKE_SIGNOFF)
    env = dict(os.environ, PATH="%s%s%s" % (fake, os.pathsep, os.environ["PATH"]), FAKE_MODE=mode, FAKE_CELL=cell)
    done = subprocess.run(["make", "-s", "-f", str(ROOT / "Makefile"), "extract"], cwd=tmp_path, env=env,
                          capture_output=True, text=True)
    print("make extract (%s %s): status %d, %s" % (mode, cell or "-", done.returncode, done.stderr.strip()))
    return done


def earlier(tmp_path):
    folder = tmp_path / "build" / "extracted"
    folder.mkdir(parents=True)
    for cell in CELLS:
        (folder / (cell + ".spice")).write_text("* %s earlier\n" % cell)
    return folder


def netlists(folder):
    """The netlists in a folder; a scratch folder left behind fails the test."""
    found = {path.name: path for path in folder.iterdir()}
    assert all(path.is_file() for path in found.values()), sorted(found)
    return {name: path.read_text() for name, path in found.items()}


def test_extraction_moves_each_netlist_into_place(tmp_path):
    folder = earlier(tmp_path)
    done = extract(tmp_path, "ok")
    assert done.returncode == 0
    assert netlists(folder) == {cell + ".spice": "* %s new\n" % cell for cell in CELLS}


@pytest.mark.parametrize("failing", CELLS)
def test_failed_extraction_keeps_the_earlier_netlist(tmp_path, failing):
    folder = earlier(tmp_path)
    done = extract(tmp_path, "fail", failing)
    assert done.returncode != 0
    assert "make lib: extraction of %s failed" % failing in done.stderr
    found = netlists(folder)
    assert found[failing + ".spice"] == "* %s earlier\n" % failing
    first = CELLS[0] + ".spice"
    assert found[first] == ("* %s new\n" % CELLS[0] if failing != CELLS[0] else "* %s earlier\n" % CELLS[0])
    assert sorted(found) == sorted(cell + ".spice" for cell in CELLS)


def test_failed_first_extraction_leaves_no_netlist(tmp_path):
    done = extract(tmp_path, "fail", CELLS[0])
    assert done.returncode != 0
    assert netlists(tmp_path / "build" / "extracted") == {}


def test_empty_netlist_fails_and_keeps_the_earlier_one(tmp_path):
    folder = earlier(tmp_path)
    done = extract(tmp_path, "empty", CELLS[1])
    assert done.returncode != 0
    assert "make lib: signoff extract wrote no netlist for %s" % CELLS[1] in done.stderr
    assert netlists(folder)[CELLS[1] + ".spice"] == "* %s earlier\n" % CELLS[1]


# Atomic writes

def test_write_json_replaces_the_file(tmp_path):
    target = tmp_path / "meas" / "tt" / "cell.json"
    files.write_json(target, {"value": 1})
    files.write_json(target, {"value": 2})
    assert target.read_text() == '{\n "value": 2\n}'
    assert [path.name for path in target.parent.iterdir()] == ["cell.json"]


def test_write_interrupted_part_way_keeps_the_old_file(tmp_path):
    target = tmp_path / "cell.json"
    target.write_text("old\n")

    # an unencodable character after a long run of text fails part-way through the write
    with pytest.raises(UnicodeEncodeError):
        files.write_atomic(target, "x" * 1000000 + "\udc80")
    assert target.read_text() == "old\n"
    assert [path.name for path in tmp_path.iterdir()] == ["cell.json"]


def test_write_interrupted_at_the_move_keeps_the_old_file(tmp_path, monkeypatch):
    target = tmp_path / "cell.json"
    target.write_text("old\n")

    def interrupted(source, destination):
        raise KeyboardInterrupt

    monkeypatch.setattr(files.os, "replace", interrupted)
    with pytest.raises(KeyboardInterrupt):
        files.write_json(target, {"value": 2})
    assert target.read_text() == "old\n"
    assert [path.name for path in tmp_path.iterdir()] == ["cell.json"]


@pytest.mark.parametrize("text", ['{"kind": "pincap"', "[]", "null", "\xff\xfe"])
def test_unreadable_entry_reads_as_missing(tmp_path, capsys, text):
    entry = tmp_path / "key.json"
    entry.write_bytes(text.encode("latin-1"))
    assert files.read_entry(entry) is None
    assert "unreadable cache entry %s" % entry in capsys.readouterr().err


def test_absent_entry_reads_as_missing_without_a_warning(tmp_path, capsys):
    assert files.read_entry(tmp_path / "key.json") is None
    assert capsys.readouterr().err == ""


# Process notes

@pytest.fixture
def run(monkeypatch):
    own = registry.Run()
    monkeypatch.setattr(registry, "folder", own.folder)
    yield own
    own.close()


@pytest.fixture
def sleeper():
    process = subprocess.Popen(["sleep", "60"])
    yield process
    if process.poll() is None:
        process.kill()
    process.wait()


def test_noted_process_is_killed(run, sleeper):
    note = registry.register(sleeper)
    assert int(note.read_text()) == registry.process_start(sleeper.pid)
    assert run.stop() == 1
    assert sleeper.wait() == -signal.SIGKILL


@pytest.mark.parametrize("offset", [-1, 1])
def test_note_of_another_start_time_is_not_killed(run, sleeper, offset):
    # a process id reused after its ngspice ended
    note = registry.register(sleeper)
    note.write_text("%d\n" % (int(note.read_text()) + offset))
    assert run.stop() == 0
    assert sleeper.poll() is None


def test_unregistered_process_is_left(run, sleeper):
    registry.unregister(registry.register(sleeper))
    assert run.stop() == 0
    assert sleeper.poll() is None


def test_process_noted_after_the_stop_kills_itself(run, sleeper):
    run.stop()
    registry.register(sleeper)
    assert sleeper.wait() == -signal.SIGKILL


def test_no_session_starts_once_the_run_stops(run, tmp_path):
    run.stop()
    with pytest.raises(registry.StoppingError, match="interrupted"):
        Session(SMALL_DECK, tmp_path / "session")


def test_session_has_its_own_process_group_and_note(run, tmp_path):
    session = Session(SMALL_DECK, tmp_path / "session")
    pid = session.process.pid
    assert os.getpgid(pid) == pid != os.getpgid(0)
    assert (run.folder / str(pid)).is_file()
    session.close()
    assert not (run.folder / str(pid)).exists()


@pytest.mark.parametrize("raised, status", [(KeyboardInterrupt, -signal.SIGKILL), (ValueError, 0)])
def test_session_is_killed_on_ctrl_c_and_quit_otherwise(tmp_path, raised, status):
    with pytest.raises(raised):
        with Session(SMALL_DECK, tmp_path / "session") as session:
            raise raised
    assert session.process.returncode == status


# Ctrl-C on a whole run

@pytest.mark.parametrize("target", ["group", "parent"])
def test_ctrl_c_stops_the_runs_ngspice_and_exits_with_one_line(tmp_path, target):
    fake = tool(tmp_path / "bin", "ngspice", FAKE_NGSPICE)
    noted = tmp_path / "pids"
    noted.mkdir()
    env = dict(os.environ, PATH="%s%s%s" % (fake, os.pathsep, os.environ["PATH"]), FAKE_NGSPICE_PIDS=str(noted))
    command = [sys.executable, "-m", "aft_clock.cli", "characterize", "--jobs", "2", "--build",
               str(tmp_path / "build"), str(CELL_PATH)]
    process = subprocess.Popen(command, cwd=ROOT, env=env, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                               text=True, start_new_session=True)
    pids = []
    try:
        for _ in range(600):
            if len(list(noted.iterdir())) == 2 or process.poll() is not None:
                break
            time.sleep(0.1)
        pids = [int(path.name) for path in noted.iterdir()]
        print("ctrl-c: fake ngspice processes %s started" % pids)
        assert len(pids) == 2
        started = time.time()
        if target == "group":
            os.killpg(process.pid, signal.SIGINT)
        else:
            process.send_signal(signal.SIGINT)
        _, errors = process.communicate(timeout=10)
        print("ctrl-c: exited %.2f s after SIGINT to the %s with status %d" % (time.time() - started, target,
                                                                             process.returncode))
    finally:
        if process.poll() is None:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
        every = [int(path.name) for path in noted.iterdir()]
        left = [pid for pid in every if registry.process_start(pid) is not None]
        for pid in left:
            os.kill(pid, signal.SIGKILL)
    lines = errors.strip().splitlines()
    print("ctrl-c: last line %r; fake ngspice processes started in all %s, left running %s" % (lines[-1], every,
                                                                                             left))
    assert process.returncode == 130
    assert lines[-1] == "aft-clock: interrupted; stopped 2 ngspice processes"
    assert "Traceback" not in errors and "KeyboardInterrupt" not in errors
    assert sorted(every) == sorted(pids) and left == []
