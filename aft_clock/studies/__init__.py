"""Accuracy studies and their pending rows"""

import importlib.util
import re
from dataclasses import dataclass
from pathlib import Path


class PendingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Study:
    key: str            # its row in signoff/pending while it is not built
    module: str         # the module that runs it

    def built(self):
        try:
            return importlib.util.find_spec(self.module) is not None
        except ModuleNotFoundError:
            return False


STUDIES = (
    Study("spec:study:unseen_points", "aft_clock.studies.unseen"),
    Study("spec:study:exponential_tail", "aft_clock.studies.waveforms"),
    Study("spec:study:driving_cell", "aft_clock.studies.waveforms"),
    Study("spec:study:timed_paths", "aft_clock.studies.paths"),
    Study("spec:study:constraints", "aft_clock.studies.constraints"),
)

ROW = re.compile(r"^(?P<key>[A-Za-z0-9_.*/-]+(?::[A-Za-z0-9_.*/@-]+)+)\s+(?P<reason>\S.*)$")


def read_pending(path):
    """Rows of a pending list as {key: reason}; an unparsed line is an error."""
    path = Path(path)
    if not path.is_file():
        raise PendingError("no pending list %s" % path)
    rows = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = ROW.match(line.strip())
        if match is None:
            raise PendingError("%s:%d is not a key and a reason: %r" % (path, number, line))
        if match["key"] in rows:
            raise PendingError("%s:%d repeats the row %s" % (path, number, match["key"]))
        rows[match["key"]] = match["reason"]
    return rows


def check_pending(path, studies=STUDIES):
    """Keys of the studies not built yet; a built study whose row stands is an error."""
    rows = read_pending(path)
    standing = [study.key for study in studies if study.built() and study.key in rows]
    if standing:
        raise PendingError("%s holds rows of studies that are built, and an accuracy gate never stands "
                           "there: %s" % (path, ", ".join(standing)))
    return [study.key for study in studies if not study.built()]
