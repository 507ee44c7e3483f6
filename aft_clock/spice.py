"""ngspice sessions and run folders"""

import functools
import hashlib
import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from aft_clock import registry

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "decks"

# ngspice built with OpenMP evaluates devices on two threads unless num_threads says
# otherwise, and OMP_NUM_THREADS alone does not change that
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# ngspice reports failures as text and goes on in pipe mode
FAILURE = re.compile(
    r"(?i)(\berror\b|timestep too small|simulation\(s\) aborted|could not find|unknown subckt|"
    r"no such vector|no such command|singular matrix|can't find|cannot open|unable to find|fatal|"
    r"simulation interrupted)")

file_hashes = {}


class SpiceError(RuntimeError):
    pass


def find_ngspice():
    path = shutil.which("ngspice")
    if path is None:
        raise SpiceError("ngspice is not on the PATH")
    return path


def render(template, values):
    """Fill a deck template's {name} fields; a field left unfilled is an error."""
    path = DECKS / template
    if not path.is_file():
        raise SpiceError("deck template %s is missing" % path)
    text = path.read_text()

    def field(match):
        name = match.group(1)
        if name not in values:
            raise SpiceError("deck template %s needs a value for {%s}" % (path, name))
        return str(values[name])

    return re.sub(r"\{([a-z_]+)\}", field, text)


def file_hash(path):
    """Content hash of one file, kept while its size and time stamp stay."""
    path = Path(path)
    stat = path.stat()
    key = (str(path), stat.st_mtime_ns, stat.st_size)
    if key not in file_hashes:
        file_hashes[key] = hashlib.sha256(path.read_bytes()).hexdigest()
    return file_hashes[key]


INCLUDE = re.compile(r'(?im)^(\s*\.(?:include|inc|lib)\s+)("?)([^"\s]+)("?)')


def _resolve(name, base):
    # lexical, so that a run folder that does not exist yet still resolves
    path = Path(name)
    if not path.is_absolute() and base is not None:
        path = Path(os.path.normpath(Path(base) / path))
    return path


def _is_section(line, name):
    """A .lib line that selects a section of an already named file."""
    return line.strip().lower().startswith(".lib") and "/" not in name and "." not in name


def included_files(deck_text, base=None, seen=None):
    """Every file that a deck includes, followed through .include and .lib.

    Relative paths are taken from `base`, the folder that ngspice runs in.
    """
    seen = [] if seen is None else seen
    for match in INCLUDE.finditer(deck_text):
        name = match.group(3)
        path = _resolve(name, base)
        if not path.is_file():
            if _is_section(match.group(0), name):
                continue
            raise SpiceError("included file %s is missing" % path)
        if path in seen:
            continue
        seen.append(path)
        included_files(path.read_text(errors="replace"), path.parent, seen)
    return seen


def deck_hash(deck_text, extra=None, base=None):
    """Hash of a deck, every file that it includes and the bench's parameters.

    Paths are replaced by the hash of the file that they name, so the same deck filled in
    another checkout, or in a copy of this one, has the same hash.
    """
    def content(match):
        path = _resolve(match.group(3), base)
        if not path.is_file():
            return match.group(0)
        return match.group(1) + file_hash(path)

    digest = hashlib.sha256(INCLUDE.sub(content, deck_text).encode())
    for path in included_files(deck_text, base):
        digest.update(file_hash(path).encode())
    if extra is not None:
        digest.update(json.dumps(extra, sort_keys=True, default=str).encode())
    return digest.hexdigest()


def code_hash(*modules):
    """Hash of the Python sources that decide what a bench measures."""
    digest = hashlib.sha256()
    for module in modules:
        digest.update(Path(module.__file__).read_bytes())
    return digest.hexdigest()


class Session:
    """One ngspice process in pipe mode, driven command by command.

    Every command goes to commands.txt in the run folder, so `ngspice -p deck.sp < commands.txt`
    repeats the run by hand.
    """

    def __init__(self, deck_text, folder, name="deck.sp"):
        registry.check()
        self.folder = Path(folder)
        if self.folder.exists():
            shutil.rmtree(self.folder)
        self.folder.mkdir(parents=True)
        self.deck = self.folder / name
        self.deck.write_text(deck_text)
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        self.transcript = open(self.folder / "commands.txt", "w")
        self.output = open(self.folder / "ngspice.out", "w")
        self.analyses = {}
        self.cpu_seconds = 0.0
        self.count = 0
        env = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(self.folder))

        # ngspice gets its own process group, because Ctrl-C at the terminal would otherwise
        # pause its analysis and let it write a truncated waveform as if the run were whole.
        # The kernel kills it when the thread that opened the session ends, so a session must
        # stay in the thread that opened it.
        self.process = subprocess.Popen(
            [find_ngspice(), "-p", name], cwd=self.folder, env=env, text=True, bufsize=1,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, process_group=0,
            preexec_fn=functools.partial(registry.ngspice_start, os.getpid()))
        self.registration = registry.register(self.process)
        self.command(["set wr_singlescale", "set wr_vecnames", "option numdgt=9"])

    def fail(self, message, lines=()):
        tail = "".join(lines[-12:])
        self.close(check=False)
        raise SpiceError("%s: %s\n%s" % (self.deck, message, tail))

    def command(self, lines):
        """Send commands and return ngspice's answer; any failure text is an error."""
        self.count += 1
        marker = "@@done%d" % self.count
        text = "".join(line + "\n" for line in lines) + "echo %s\n" % marker
        self.transcript.write(text)
        self.transcript.flush()
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            self.fail("ngspice stopped before the commands %s" % lines)
        answer = []
        for line in self.process.stdout:
            self.output.write(line)
            if line.strip() == marker:
                break
            answer.append(line)
        else:
            self.output.flush()
            self.fail("ngspice ended during %s" % (lines,), answer)
        for line in answer:
            if FAILURE.search(line) and not line.lstrip().startswith(("ngspice", "echo")):
                self.output.flush()
                self.fail("ngspice reported a failure during %s" % (lines,), answer)
        return answer

    def alter_pwl(self, source, points):
        values = " ".join("%.6e %.6e" % point for point in points)
        self.command(["alter @%s[pwl] = [ %s ]" % (source, values)])

    def alter(self, device, value):
        self.command(["alter %s %.6e" % (device, value)])

    def tran(self, step, stop, vectors, label):
        """Transient analysis; returns time and the named vectors as arrays."""
        data = "%s.txt" % label
        self.command(["tran %.4e %.6e" % (step, stop),
                      "wrdata %s %s" % (data, " ".join(vectors)),
                      "destroy all"])
        self.analyses["tran"] = self.analyses.get("tran", 0) + 1
        return self.read(self.folder / data, vectors)

    def dc(self, inner, outer, vectors, label):
        """Nested DC sweep of two sources, each given as (source, start, stop, points).

        Returns the vectors as arrays shaped (outer points, inner points).
        """
        words = []
        for source, start, stop, points in (inner, outer):
            # the stop lies a quarter step past the last point, so that rounding in ngspice's
            # sweep neither drops nor adds a point
            step = (stop - start) / (points - 1)
            words += [source, "%.12g" % start, "%.12g" % (stop + 0.25 * step), "%.12g" % step]
        data = "%s.txt" % label
        self.command(["dc " + " ".join(words), "wrdata %s %s" % (data, " ".join(vectors)), "destroy all"])
        self.analyses["dc"] = self.analyses.get("dc", 0) + 1
        found = self.read(self.folder / data, vectors, scale="v-sweep")
        shape = (outer[3], inner[3])
        if found["v-sweep"].size != shape[0] * shape[1]:
            self.fail("%s has %d points, not %d by %d" % (data, found["v-sweep"].size, shape[0], shape[1]))
        swept = found["v-sweep"][:inner[3]]
        wanted = np.linspace(inner[1], inner[2], inner[3])
        if np.max(np.abs(swept - wanted)) > 1e-6:
            self.fail("%s swept %s from %.6g to %.6g, not %.6g to %.6g" % (data, inner[0], swept[0], swept[-1],
                                                                        wanted[0], wanted[-1]))
        return {name: values.reshape(shape) for name, values in found.items()}

    def ac_points(self, frequency, settings, vectors, label):
        """One small-signal analysis per setting, each a list of alter commands, in one exchange.

        Returns the complex vectors, one row per setting.
        """
        lines = []
        for number, commands in enumerate(settings):
            lines += list(commands)
            lines += ["ac lin 1 %.6g %.6g" % (frequency, frequency),
                      "wrdata %s_%d.txt %s" % (label, number, " ".join(vectors)), "destroy all"]
        self.command(lines)
        self.analyses["ac"] = self.analyses.get("ac", 0) + len(settings)
        rows = {vector: [] for vector in vectors}
        for number in range(len(settings)):
            found = self.read(self.folder / ("%s_%d.txt" % (label, number)), vectors, scale="frequency",
                              complex_values=True, least_rows=1)
            for vector in vectors:
                rows[vector].append(found[vector][0])
        return {vector: np.array(values) for vector, values in rows.items()}

    def read(self, path, vectors, scale="time", complex_values=False, least_rows=2):
        """Columns of a wrdata file by name; a complex vector is written as a real and an
        imaginary column under one name."""
        if not path.is_file():
            self.fail("ngspice wrote no %s" % path.name)
        with open(path) as handle:
            header = handle.readline().split()
            try:
                table = np.loadtxt(handle, ndmin=2)
            except ValueError as error:
                self.fail("garbled %s: %s" % (path.name, error))
        width = 2 if complex_values else 1
        columns = 1 + width * len(vectors)
        if len(header) != columns or table.shape[1] != columns or table.shape[0] < least_rows:
            self.fail("%s has columns %s for %s" % (path.name, header, vectors))
        expected = [vector.lower() for vector in vectors for _ in range(width)]
        if header[0].lower() != scale or [name.lower() for name in header[1:]] != expected:
            self.fail("%s has columns %s, not %s and %s in that order" % (path.name, header, scale, vectors))
        path.unlink()
        result = {scale: table[:, 0]}
        for k, vector in enumerate(vectors):
            if complex_values:
                result[vector] = table[:, 1 + 2 * k] + 1j * table[:, 2 + 2 * k]
            else:
                result[vector] = table[:, k + 1]
        return result

    def close(self, check=True):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.stdin.close()
            except (BrokenPipeError, OSError):
                pass
            for line in self.process.stdout:
                self.output.write(line)
        _, status, usage = os.wait4(self.process.pid, 0) if self.process.returncode is None else (0, 0, None)
        if usage is not None:
            self.cpu_seconds = usage.ru_utime + usage.ru_stime
            self.process.returncode = os.waitstatus_to_exitcode(status)
        registry.unregister(self.registration)
        self.transcript.close()
        self.output.close()
        if check and self.process.returncode != 0:
            raise SpiceError("%s: ngspice exited with status %s" % (self.deck, self.process.returncode))

    def __enter__(self):
        return self

    def __exit__(self, kind, value, traceback):
        if kind is not None and self.process.returncode is None:
            # kill on Ctrl-C rather than wait for the analysis to end and quit
            if not issubclass(kind, Exception):
                self.process.kill()
            self.close(check=False)
        return False

    def usage(self):
        return {"processes": 1, "analyses": dict(self.analyses), "cpu_seconds": round(self.cpu_seconds, 3)}
