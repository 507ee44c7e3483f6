"""ngspice processes of a run"""

import os
import shutil
import signal
import tempfile
from pathlib import Path

STOP = "stop"

# the run folder of the worker process that this module runs in; None outside a run's workers
folder = None


class Interrupted(KeyboardInterrupt):
    """Ctrl-C during a run, with the count of ngspice processes that the run stopped."""

    def __init__(self, stopped):
        super().__init__(stopped)
        self.stopped = stopped


class StoppingError(RuntimeError):
    pass


def process_start(pid):
    """Start time of a live process in clock ticks, or None once it has ended."""
    try:
        text = Path("/proc/%d/stat" % pid).read_text()
    except OSError:
        return None

    # the command name in parentheses may hold spaces, so fields are counted after it
    fields = text.rsplit(")", 1)[1].split()
    if fields[0] in ("Z", "X"):
        return None
    return int(fields[19])


def worker_start(run_folder):
    """Executor initializer: only the parent takes Ctrl-C, and it stops the run's ngspice
    processes, because a worker interrupted between jobs would die with a traceback."""
    global folder
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    folder = Path(run_folder)


def stopping():
    return folder is not None and (folder / STOP).exists()


def check():
    if stopping():
        raise StoppingError("the run was interrupted")


def register(process):
    """Note a started ngspice process under its id and start time.

    The stop mark is read after the note is written, so a process started while the parent
    collects the notes is stopped here if the parent missed it."""
    if folder is None:
        return None
    path = folder / str(process.pid)
    temporary = folder / (".%d" % process.pid)
    try:
        temporary.write_text("%s\n" % process_start(process.pid))
        os.replace(temporary, path)
    except OSError as error:
        process.kill()
        raise StoppingError("ngspice process %d killed, because it could not be noted: %s"
                            % (process.pid, error)) from None
    if stopping():
        process.kill()
    return path


def unregister(path):
    if path is not None:
        path.unlink(missing_ok=True)


class Run:
    """The parent's side: a folder of notes, one per live ngspice process of the run."""

    def __init__(self):
        self.folder = Path(tempfile.mkdtemp(prefix="aft-clock-run."))
        self.stopped = set()

    def stop(self):
        """Mark the run as stopping and kill every noted ngspice process that still runs with
        the start time of its note, so that a reused process id is never killed."""
        (self.folder / STOP).touch()
        for path in sorted(self.folder.iterdir()):
            if not path.name.isdigit():
                continue
            pid = int(path.name)
            try:
                noted = int(path.read_text())
            except (OSError, ValueError):
                continue
            if process_start(pid) != noted:
                continue
            try:
                os.kill(pid, signal.SIGKILL)
            except ProcessLookupError:
                continue
            self.stopped.add(pid)
        return len(self.stopped)

    def close(self):
        shutil.rmtree(self.folder, ignore_errors=True)
