"""ngspice processes of a run"""

import ctypes
import os
import shutil
import signal
import sys
import tempfile
from pathlib import Path

STOP = "stop"
OWNER = "owner"
PREFIX = "aft-clock-run."
PR_SET_PDEATHSIG = 1

# the run folder of the worker process that this module runs in; None outside a run's workers
folder = None

libc = ctypes.CDLL(None, use_errno=True)


class Interrupted(KeyboardInterrupt):
    """Ctrl-C or SIGTERM during a run, with the count of ngspice processes that the run stopped.

    Without a signal number it takes the one of the interrupt being handled where it is made,
    so that run_jobs, which raises it from its own handler, keeps SIGTERM apart from Ctrl-C."""

    def __init__(self, stopped, signal_number=None):
        super().__init__(stopped)
        self.stopped = stopped
        if signal_number is None:
            signal_number = getattr(sys.exception(), "signal_number", signal.SIGINT)
        self.signal_number = signal_number


class Terminated(KeyboardInterrupt):
    """SIGTERM, raised in the parent so that a run stops as it does on Ctrl-C."""

    def __init__(self, signal_number):
        super().__init__(signal_number)
        self.signal_number = signal_number


class StoppingError(RuntimeError):
    pass


def terminate(signal_number, frame):
    # ignore later ones, because timeout sends SIGTERM to the command and again to its process
    # group, and the second would break off the stop of the run's ngspice processes
    signal.signal(signal_number, signal.SIG_IGN)
    raise Terminated(signal_number)


def catch_sigterm():
    """Make SIGTERM raise Terminated once; returns the handler that it replaced."""
    return signal.signal(signal.SIGTERM, terminate)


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


def pid_namespace():
    return os.readlink("/proc/self/ns/pid")


def die_with_parent():
    """Ask the kernel to kill this process with SIGKILL once the thread that started it ends.

    This works on Linux only, and a failure is an error."""
    prctl = getattr(libc, "prctl", None)
    if prctl is None:
        raise OSError("prctl is missing, so a process cannot be tied to its parent (Linux only)")
    if prctl(PR_SET_PDEATHSIG, ctypes.c_ulong(signal.SIGKILL), ctypes.c_ulong(0), ctypes.c_ulong(0),
             ctypes.c_ulong(0)) != 0:
        number = ctypes.get_errno()
        raise OSError(number, "prctl(PR_SET_PDEATHSIG) failed: %s" % os.strerror(number))


def ngspice_start(parent):
    """Preparation of a new ngspice process before its program is executed: SIGTERM acts
    again, because a worker ignores it, and the process ends with the one that started it."""
    signal.signal(signal.SIGTERM, signal.SIG_DFL)
    die_with_parent()

    # the parent may have ended before the kernel was asked
    if os.getppid() != parent:
        os._exit(1)


def write_owner(run_folder):
    pid = os.getpid()
    temporary = run_folder / (".%s" % OWNER)
    temporary.write_text("%d %d %s\n" % (pid, process_start(pid), pid_namespace()))
    os.replace(temporary, run_folder / OWNER)


def read_owner(run_folder):
    """The owner's process id, start time and process namespace, or None for a missing or
    garbled note."""
    try:
        words = (run_folder / OWNER).read_text().split()
    except (OSError, UnicodeDecodeError):
        return None
    if len(words) != 3 or not (words[0].isdigit() and words[1].isdigit()):
        return None
    return int(words[0]), int(words[1]), words[2]


def owner_runs(owner):
    pid, start, namespace = owner
    return namespace != pid_namespace() or process_start(pid) == start


def remove_stale():
    """Remove the run folders of owners that no longer run, such as a run killed with SIGKILL.

    A folder without a readable owner note is kept, because a run makes its folder before it
    writes the note, and a folder noted in another process namespace is kept, because its
    owner cannot be seen from here."""
    removed = []
    for path in sorted(Path(tempfile.gettempdir()).glob(PREFIX + "*")):
        if path.is_symlink() or not path.is_dir():
            continue
        owner = read_owner(path)
        if owner is None or owner_runs(owner):
            continue
        shutil.rmtree(path, ignore_errors=True)
        print("aft-clock: removed %s, the run folder of ended process %d" % (path, owner[0]), file=sys.stderr)
        removed.append(path)
    return removed


def worker_start(run_folder):
    """Executor initializer: only the parent takes Ctrl-C and SIGTERM, and it stops the run's
    ngspice processes, because a worker interrupted between jobs would die with a traceback.
    The worker ends with the parent."""
    global folder
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    signal.signal(signal.SIGTERM, signal.SIG_IGN)
    die_with_parent()
    run_folder = Path(run_folder)
    owner = read_owner(run_folder)
    if owner is None:
        raise StoppingError("run folder %s has no owner note" % run_folder)

    # the parent may have ended before the kernel was asked
    if not owner_runs(owner):
        os._exit(1)
    folder = run_folder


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
        remove_stale()
        self.folder = Path(tempfile.mkdtemp(prefix=PREFIX))
        try:
            write_owner(self.folder)
        except BaseException:
            shutil.rmtree(self.folder, ignore_errors=True)
            raise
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
