"""Interrupted and failed runs"""

import ctypes
import errno
import os
import shutil
import signal
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import pytest

from aft_clock import cli, files, registry
from aft_clock.spice import Session

ROOT = Path(__file__).resolve().parents[1]
CELL_PATH = ROOT / "cells" / "sky130_fd_sc_hd__dfrtp_4.eqn"
CELLS = ("sky130_fd_sc_hd__dfrtp_4", "sky130_fd_sc_hd__dfbbp_1", "sky130_fd_sc_hd__sdfxtp_1", "sky130_fd_sc_hd__edfxtp_1",
         "sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hd__dlclkp_4")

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


# Signals on a whole run

def group(pgid):
    """Live processes of a process group, by id and start time."""
    found = {}
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            fields = (entry / "stat").read_text().rsplit(")", 1)[1].split()
        except OSError:
            continue
        if fields[0] not in ("Z", "X") and int(fields[2]) == pgid:
            found[int(entry.name)] = int(fields[19])
    return found


def running(processes):
    return sorted(pid for pid, start in processes.items()
                  if start is not None and registry.process_start(pid) == start)


class Characterize:
    """`aft-clock characterize --jobs 2` on dfrtp_4 in its own process group, with a fake
    ngspice that notes its id and never answers, and its run folder under tmp_path."""

    def __init__(self, tmp_path, wrapper=()):
        fake = tool(tmp_path / "bin", "ngspice", FAKE_NGSPICE)
        self.noted = tmp_path / "pids"
        self.noted.mkdir()
        self.temporary = tmp_path / "tmp"
        self.temporary.mkdir()
        env = dict(os.environ, PATH="%s%s%s" % (fake, os.pathsep, os.environ["PATH"]),
                   FAKE_NGSPICE_PIDS=str(self.noted), TMPDIR=str(self.temporary))
        command = list(wrapper) + [sys.executable, "-m", "aft_clock.cli", "characterize", "--jobs", "2",
                                   "--build", str(tmp_path / "build"), str(CELL_PATH)]
        self.process = subprocess.Popen(command, cwd=ROOT, env=env, stdout=subprocess.PIPE,
                                        stderr=subprocess.PIPE, text=True, start_new_session=True)
        self.members = {}

    def wait_for_ngspice(self):
        """Wait until both fake ngspice processes run; returns their ids and notes every live
        process of the run: its process group and the fake ngspice processes."""
        for _ in range(600):
            if len(list(self.noted.iterdir())) == 2 or self.process.poll() is not None:
                break
            time.sleep(0.1)
        pids = self.ngspice()
        self.members = group(self.process.pid)
        print("run: fake ngspice processes %s started; process group %s" % (pids, sorted(self.members)))
        self.members.update({pid: registry.process_start(pid) for pid in pids})
        assert len(pids) == 2
        return pids

    def ngspice(self):
        return sorted(int(path.name) for path in self.noted.iterdir())

    def run_folders(self):
        return sorted(self.temporary.glob(registry.PREFIX + "*"))

    def left(self):
        """Processes of the run that still run, each noted one or any in its process group."""
        return sorted(set(running(self.members)) | set(group(self.process.pid)))

    def end(self):
        """Kill whatever of the run still runs, the parent first."""
        if self.process.poll() is None:
            os.killpg(self.process.pid, signal.SIGKILL)
            self.process.wait()
        self.members.update({pid: registry.process_start(pid) for pid in self.ngspice()})
        for pid in self.left():
            try:
                os.kill(pid, signal.SIGKILL)
            except ProcessLookupError:
                pass


@pytest.fixture
def characterize(tmp_path):
    made = []

    def start(wrapper=()):
        made.append(Characterize(tmp_path, wrapper))
        return made[-1]

    yield start
    for run in made:
        run.end()


def one_line(run, status, line, started):
    _, errors = run.process.communicate(timeout=10)
    print("run: exited %.2f s after the signal with status %d" % (time.time() - started, run.process.returncode))
    lines = errors.strip().splitlines()
    left = run.left()
    print("run: last line %r; fake ngspice processes %s; left running %s; run folders %s"
          % (lines[-1] if lines else None, run.ngspice(), left, run.run_folders()))
    assert run.process.returncode == status
    assert lines[-1] == line
    assert "Traceback" not in errors and "KeyboardInterrupt" not in errors
    assert left == []
    assert run.run_folders() == []


@pytest.mark.parametrize("target", ["group", "parent"])
def test_ctrl_c_stops_the_runs_ngspice_and_exits_with_one_line(characterize, target):
    run = characterize()
    pids = run.wait_for_ngspice()
    started = time.time()
    if target == "group":
        os.killpg(run.process.pid, signal.SIGINT)
    else:
        run.process.send_signal(signal.SIGINT)
    print("ctrl-c: SIGINT sent to the %s" % target)
    one_line(run, 130, "aft-clock: interrupted; stopped 2 ngspice processes", started)
    assert run.ngspice() == pids


def test_sigterm_stops_the_runs_ngspice_and_exits_with_one_line(characterize):
    run = characterize()
    pids = run.wait_for_ngspice()
    started = time.time()
    run.process.send_signal(signal.SIGTERM)
    print("sigterm: SIGTERM sent to the parent")
    one_line(run, 143, "aft-clock: terminated; stopped 2 ngspice processes", started)
    assert run.ngspice() == pids


def test_sigterm_from_timeout_stops_the_run(characterize):
    # timeout sends SIGTERM to the command and again to its process group, workers included
    run = characterize(["timeout", "600"])
    pids = run.wait_for_ngspice()
    started = time.time()
    run.process.send_signal(signal.SIGTERM)
    print("sigterm: SIGTERM sent to timeout, which passes it on")
    one_line(run, 143, "aft-clock: terminated; stopped 2 ngspice processes", started)
    assert run.ngspice() == pids


def test_killed_parent_takes_its_workers_and_ngspice_along(characterize, monkeypatch):
    run = characterize()
    pids = run.wait_for_ngspice()
    workers = sorted(set(run.members) - {run.process.pid} - set(pids))
    print("sigkill: workers %s" % workers)
    assert len(workers) == 2
    run.process.kill()
    run.process.wait()
    for poll in range(100):
        left = run.left()
        if not left:
            break
        time.sleep(0.05)
    print("sigkill: after %d polls of 50 ms, left running %s" % (poll, left))
    assert left == []

    # the run folder stays behind, and the next run removes it
    folders = run.run_folders()
    print("sigkill: run folders left %s" % folders)
    assert len(folders) == 1
    assert registry.read_owner(folders[0])[0] == run.process.pid
    monkeypatch.setattr(tempfile, "tempdir", str(run.temporary))
    registry.Run().close()
    print("sigkill: run folders after the next run %s" % run.run_folders())
    assert run.run_folders() == []


# SIGTERM in the parent

class Uncaught(Exception):
    pass


def uncaught(signal_number, frame):
    raise Uncaught("SIGTERM reached the test's own handler")


@pytest.fixture
def sigterm_handler():
    """A SIGTERM handler of the test, so that a SIGTERM that the command misses fails the
    test rather than kill pytest."""
    previous = signal.signal(signal.SIGTERM, uncaught)
    yield
    signal.signal(signal.SIGTERM, previous)


def test_sigterm_ends_the_command_with_status_143(monkeypatch, capsys, sigterm_handler):
    seen = []

    def terminated(*args, **keys):
        try:
            os.kill(os.getpid(), signal.SIGTERM)
            time.sleep(5)
        except registry.Terminated:
            seen.append(signal.getsignal(signal.SIGTERM))

            # a second SIGTERM, as timeout sends, must not break off the stop
            os.kill(os.getpid(), signal.SIGTERM)
            raise registry.Interrupted(2) from None

    monkeypatch.setattr(cli.flow, "characterize", terminated)
    assert cli.main(["characterize", str(CELL_PATH)]) == 143
    assert seen == [signal.SIG_IGN]
    assert capsys.readouterr().err == "aft-clock: terminated; stopped 2 ngspice processes\n"
    assert signal.getsignal(signal.SIGTERM) == uncaught


@pytest.mark.parametrize("raised, status, line", [
    (registry.Terminated(signal.SIGTERM), 143, "aft-clock: terminated; stopped 0 ngspice processes"),
    (KeyboardInterrupt(), 130, "aft-clock: interrupted; stopped 0 ngspice processes")])
def test_interrupted_keeps_the_signal_that_it_handles(raised, status, line, monkeypatch, capsys, sigterm_handler):
    def interrupted(*args, **keys):
        try:
            raise raised
        except KeyboardInterrupt:
            raise registry.Interrupted(0) from None

    monkeypatch.setattr(cli.flow, "characterize", interrupted)
    assert cli.main(["characterize", str(CELL_PATH)]) == status
    assert capsys.readouterr().err == line + "\n"


def test_interrupted_outside_a_handler_is_ctrl_c():
    assert registry.Interrupted(1).signal_number == signal.SIGINT


# Workers tied to their parent

WORKER = """
import ctypes, sys
from aft_clock import registry
registry.worker_start(sys.argv[1])
found = ctypes.c_int()
registry.libc.prctl(2, ctypes.byref(found), 0, 0, 0)
print("death signal", found.value)
"""


def owned_folder(tmp_path, pid, start, namespace=None):
    folder = tmp_path / (registry.PREFIX + "%d.%s" % (pid, start))
    folder.mkdir()
    (folder / registry.OWNER).write_text("%d %s %s\n" % (pid, start, namespace or registry.pid_namespace()))
    return folder


def ended_process():
    process = subprocess.Popen(["true"])
    start = None
    while start is None and process.poll() is None:
        start = registry.process_start(process.pid)
    process.wait()
    return process.pid, start


def test_worker_asks_for_sigkill_when_its_parent_ends(tmp_path):
    folder = owned_folder(tmp_path, os.getpid(), registry.process_start(os.getpid()))
    done = subprocess.run([sys.executable, "-c", WORKER, str(folder)], cwd=ROOT, capture_output=True, text=True)
    print("worker of a running parent: status %d, %r" % (done.returncode, done.stdout.strip()))
    assert done.returncode == 0
    assert done.stdout.strip() == "death signal %d" % signal.SIGKILL


def test_worker_of_an_ended_parent_ends_at_once(tmp_path):
    pid, start = ended_process()
    folder = owned_folder(tmp_path, pid, start or 1)
    done = subprocess.run([sys.executable, "-c", WORKER, str(folder)], cwd=ROOT, capture_output=True, text=True)
    print("worker of an ended parent: status %d, %r" % (done.returncode, done.stdout.strip()))
    assert done.returncode == 1
    assert done.stdout == ""


def test_worker_without_an_owner_note_fails(tmp_path):
    with pytest.raises(registry.StoppingError, match="no owner note"):
        registry.worker_start(str(tmp_path))


class FailingLibrary:
    def prctl(self, *arguments):
        ctypes.set_errno(errno.EINVAL)
        return -1


def test_failing_prctl_is_an_error(monkeypatch):
    monkeypatch.setattr(registry, "libc", FailingLibrary())
    with pytest.raises(OSError, match="PR_SET_PDEATHSIG"):
        registry.die_with_parent()


def test_missing_prctl_is_an_error(monkeypatch):
    monkeypatch.setattr(registry, "libc", object())
    with pytest.raises(OSError, match="Linux only"):
        registry.die_with_parent()


def test_ngspice_takes_sigterm_though_its_worker_ignores_it(tmp_path):
    previous = signal.signal(signal.SIGTERM, signal.SIG_IGN)
    try:
        session = Session(SMALL_DECK, tmp_path / "session")
    finally:
        signal.signal(signal.SIGTERM, previous)
    status = Path("/proc/%d/status" % session.process.pid).read_text()
    session.close()

    # SigIgn is the mask of ignored signals
    ignored = int(next(line.split()[1] for line in status.splitlines() if line.startswith("SigIgn:")), 16)
    print("ngspice: ignored signals %#x" % ignored)
    assert not ignored & (1 << (signal.SIGTERM - 1))


SESSION = "import sys; from aft_clock.spice import Session; Session(sys.argv[1], sys.argv[2])"


def test_ngspice_ends_with_the_process_that_opened_its_session(tmp_path):
    # the fake ngspice never reads its input and never answers, so only the kernel can end it
    fake = tool(tmp_path / "bin", "ngspice", FAKE_NGSPICE)
    noted = tmp_path / "pids"
    noted.mkdir()
    env = dict(os.environ, PATH="%s%s%s" % (fake, os.pathsep, os.environ["PATH"]), FAKE_NGSPICE_PIDS=str(noted))
    parent = subprocess.Popen([sys.executable, "-c", SESSION, SMALL_DECK, str(tmp_path / "session")], cwd=ROOT,
                              env=env)
    processes = {}
    try:
        for _ in range(300):
            processes = {int(path.name): registry.process_start(int(path.name)) for path in noted.iterdir()}
            if processes or parent.poll() is not None:
                break
            time.sleep(0.05)
        print("session: fake ngspice %s of process %d started" % (sorted(processes), parent.pid))
        assert len(processes) == 1
        parent.kill()
        parent.wait()
        for poll in range(100):
            left = running(processes)
            if not left:
                break
            time.sleep(0.05)
        print("session: after %d polls of 50 ms, left running %s" % (poll, left))
        assert left == []
    finally:
        if parent.poll() is None:
            parent.kill()
            parent.wait()
        for pid in running(processes):
            os.kill(pid, signal.SIGKILL)


# Run folders left behind

@pytest.fixture
def temporary(tmp_path, monkeypatch):
    monkeypatch.setattr(tempfile, "tempdir", str(tmp_path))
    return tmp_path


def next_run(temporary, capsys):
    run = registry.Run()
    run.close()
    found = sorted(path.name for path in temporary.iterdir())
    errors = capsys.readouterr().err
    print("next run: folders left %s" % found)
    return found, errors


def test_run_notes_its_owner(temporary):
    run = registry.Run()
    owner = registry.read_owner(run.folder)
    run.close()
    assert owner == (os.getpid(), registry.process_start(os.getpid()), registry.pid_namespace())


def test_folder_of_an_ended_owner_is_removed(temporary, capsys):
    pid, start = ended_process()
    folder = owned_folder(temporary, pid, start or 1)
    (folder / "12345").write_text("1\n")
    found, errors = next_run(temporary, capsys)
    assert found == []
    assert "removed %s, the run folder of ended process %d" % (folder, pid) in errors


def test_folder_of_a_running_owner_is_kept(temporary, capsys):
    folder = owned_folder(temporary, os.getpid(), registry.process_start(os.getpid()))
    assert next_run(temporary, capsys) == ([folder.name], "")


@pytest.mark.parametrize("offset", [-1, 1])
def test_folder_of_a_reused_process_id_is_removed(temporary, capsys, offset):
    owned_folder(temporary, os.getpid(), registry.process_start(os.getpid()) + offset)
    assert next_run(temporary, capsys)[0] == []


def test_folder_of_another_process_namespace_is_kept(temporary, capsys):
    pid, start = ended_process()
    folder = owned_folder(temporary, pid, start or 1, "pid:[1]")
    assert next_run(temporary, capsys) == ([folder.name], "")


@pytest.mark.parametrize("note", [None, "", "12 34", "12 x pid:[1]", "-12 34 pid:[1]", "12 34 pid:[1] 5", b"\xff\xfe"])
def test_folder_without_a_readable_owner_note_is_kept(temporary, capsys, note):
    folder = temporary / (registry.PREFIX + "garbled")
    folder.mkdir()
    if isinstance(note, bytes):
        (folder / registry.OWNER).write_bytes(note)
    elif note is not None:
        (folder / registry.OWNER).write_text(note)
    assert next_run(temporary, capsys) == ([folder.name], "")


def test_files_and_links_named_like_run_folders_are_left(temporary, capsys):
    pid, start = ended_process()
    target = owned_folder(temporary, pid, start or 1)
    shutil.move(target, temporary / "elsewhere")
    (temporary / (registry.PREFIX + "link")).symlink_to(temporary / "elsewhere")
    (temporary / (registry.PREFIX + "file")).write_text("")
    found, errors = next_run(temporary, capsys)
    assert found == ["aft-clock-run.file", "aft-clock-run.link", "elsewhere"]
    assert errors == ""
