"""Checks and arcs left out of the written library"""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from aft_clock.spice import ROOT

LIST = ROOT / "liberty" / "left_out.toml"
KEYS = {"cell", "pin", "related_pin", "timing_type", "row", "reason"}


class LeftOutError(RuntimeError):
    pass


@dataclass(frozen=True)
class Entry:
    """One timing group that was measured but is not written, with its pending row."""

    cell: str
    pin: str
    related_pin: str
    timing_type: str
    row: str
    reason: str

    def label(self):
        return "%s %s of %s against %s" % (self.cell, self.timing_type, self.pin, self.related_pin)

    def matches(self, cell, group):
        return (cell == self.cell and group["pin"] == self.pin and group["related_pin"] == self.related_pin
                and group["timing_type"] == self.timing_type)


def read(path=LIST):
    """Entries of the list; a missing file, an unknown key or a row outside spec:arc: is an error."""
    path = Path(path)
    if not path.is_file():
        raise LeftOutError("no list of left-out groups %s" % path)
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise LeftOutError("%s: %s" % (path, error)) from None
    if set(data) - {"left_out"}:
        raise LeftOutError("%s holds %s; only [[left_out]] tables belong there" % (path, sorted(set(data))))
    entries = []
    for number, item in enumerate(data.get("left_out", []), 1):
        if not isinstance(item, dict) or set(item) != KEYS:
            raise LeftOutError("%s: entry %d must have exactly the keys %s" % (path, number, sorted(KEYS)))
        if not all(isinstance(value, str) and value.strip() for value in item.values()):
            raise LeftOutError("%s: entry %d has an empty value" % (path, number))
        if not item["row"].startswith("spec:arc:%s/" % item["cell"]):
            raise LeftOutError("%s: entry %d's row %s is not a spec:arc: row of %s"
                               % (path, number, item["row"], item["cell"]))
        entry = Entry(**item)
        if entry in entries:
            raise LeftOutError("%s: %s is listed twice" % (path, entry.label()))
        entries.append(entry)
    return entries


def apply(record, entries):
    """A cell record without its left-out checks and arcs, and the entries that matched.

    An entry of the cell that matches nothing is an error, so the list cannot go stale."""
    cell = record["cell"]
    own = [entry for entry in entries if entry.cell == cell]
    used = set()
    kept = dict(record)
    for name in ("checks", "arcs"):
        groups = []
        for group in record[name]:
            found = [entry for entry in own if entry.matches(cell, group)]
            used.update(found)
            if not found:
                groups.append(group)
        kept[name] = groups
    unused = [entry.label() for entry in own if entry not in used]
    if unused:
        raise LeftOutError("the left-out list names groups that %s does not have: %s" % (cell, "; ".join(unused)))
    return kept, [entry for entry in own if entry in used]


def check_rows(entries, rows):
    """Each entry's pending row must stand, so a left-out group is always listed."""
    missing = ["%s (%s)" % (entry.row, entry.label()) for entry in entries if entry.row not in rows]
    if missing:
        raise LeftOutError("left-out groups without their pending row: %s" % "; ".join(missing))
