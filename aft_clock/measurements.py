"""Committed constraint measurements"""

import hashlib
import json
import os
from pathlib import Path

from aft_clock import bisect, measure, spice
from aft_clock.benches import constraint, core, flop, states, stimulus

ROOT = spice.ROOT
FORMAT = "aft-clock constraint measurements 1"

# the modules that place a trial's edges and judge its outcome; the filled deck holds neither
BENCH_MODULES = (bisect, measure, constraint, core, flop, states, stimulus)

# kept from a constraint job's result; the per-trial log stays in build/
KEPT = ("check", "kind", "pin", "related_pin", "timing_type", "edge", "when", "sdf_cond", "index_1", "index_2",
        "added_transitions", "values", "worst_state", "by_state", "trials", "load_pf", "states", "usage",
        "wall_seconds")


class MeasurementError(RuntimeError):
    pass


def table_name(check, edge):
    return "%s_%s_%s_%s" % (check.timing_type, check.pin, check.related_pin, edge)


def _shown(path):
    """A path as a record shows it: relative to the project for its own files."""
    path = Path(path).resolve()
    if ROOT in path.parents:
        return str(path.relative_to(ROOT))
    return str(path)


def fingerprint(deck_text, folder):
    """Hash of a filled deck with every file that it includes and the bench code, and the
    included files by name. Paths enter by content only, so any checkout gives the same hash."""
    bench_code = spice.code_hash(*BENCH_MODULES)
    digest = spice.deck_hash(deck_text, extra={"bench_code": bench_code}, base=folder)
    includes = [{"path": _shown(path), "sha256": spice.file_hash(path)}
                for path in spice.included_files(deck_text, folder)]
    return {"deck_hash": digest, "bench_code": bench_code, "includes": includes}


def includes_hash(includes):
    """One hash over a deck's included files, given as [{path, sha256}]."""
    text = json.dumps(sorted((entry["path"], entry["sha256"]) for entry in includes))
    return hashlib.sha256(text.encode()).hexdigest()


def record(table, result, stamp, command):
    """One committed record of a constraint job's result, with the fingerprint of its deck."""
    missing = [key for key in KEPT if key not in result]
    if missing:
        raise MeasurementError("the result of %s lacks %s" % (table, ", ".join(missing)))
    return {"table": table, "command": command, "deck_hash": stamp["deck_hash"], "bench_code": stamp["bench_code"],
            "includes_hash": includes_hash(stamp["includes"]), "result": {key: result[key] for key in KEPT}}


def write(path, cell, corner, netlist, records, command, includes):
    """The file, one record a line; `includes` lists every file that a record's deck includes."""
    table = {}
    for entry in includes:
        if table.get(entry["path"], entry["sha256"]) != entry["sha256"]:
            raise MeasurementError("%s has two hashes among the records" % entry["path"])
        table[entry["path"]] = entry["sha256"]
    head = {"format": FORMAT, "generated_by": command, "cell": cell, "corner": corner, "netlist": netlist,
            "includes": dict(sorted(table.items()))}
    text = json.dumps(head, indent=1)[:-2] + ',\n "records": [\n'
    text += ",\n".join("  " + json.dumps(item) for item in records) + "\n ]\n}\n"
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".tmp")
    temporary.write_text(text)
    os.replace(temporary, path)


def read(path, cell, corner):
    """Records of a committed measurement file by table name; a missing or garbled file is an error."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError("no committed measurement file %s; run make measurements" % path)
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasurementError("%s is not JSON: %s" % (path, error)) from None
    if not isinstance(data, dict) or data.get("format") != FORMAT:
        raise MeasurementError("%s is not a %s file" % (path, FORMAT))
    for key, wanted in (("cell", cell), ("corner", corner)):
        if data.get(key) != wanted:
            raise MeasurementError("%s holds %s %r, not %r" % (path, key, data.get(key), wanted))
    records = data.get("records")
    if not isinstance(records, list) or not records:
        raise MeasurementError("%s holds no records" % path)
    includes = data.get("includes")
    if not isinstance(includes, dict) or not includes:
        raise MeasurementError("%s names no included files" % path)
    found = {}
    for number, item in enumerate(records):
        fields = ("table", "command", "deck_hash", "bench_code", "includes_hash", "result")
        if not isinstance(item, dict) or any(key not in item for key in fields):
            raise MeasurementError("%s: record %d lacks one of %s" % (path, number, ", ".join(fields)))
        result = item["result"]
        if not isinstance(result, dict) or any(key not in result for key in KEPT):
            raise MeasurementError("%s: record %s has an incomplete result" % (path, item["table"]))
        if item["table"] in found:
            raise MeasurementError("%s: table %s is recorded twice" % (path, item["table"]))
        found[item["table"]] = item
    return found, includes


def stale(item, current, recorded):
    """Reasons why a record no longer matches the deck filled now; empty when it matches.
    `recorded` holds the hash of every file that the records' decks included."""
    if item["deck_hash"] == current["deck_hash"]:
        return []
    reasons = []
    if item["bench_code"] != current["bench_code"]:
        reasons.append("the bench code changed")
    if item["includes_hash"] != includes_hash(current["includes"]):
        now = {entry["path"]: entry["sha256"] for entry in current["includes"]}
        for name in sorted(now):
            if name not in recorded:
                reasons.append("%s is newly included" % name)
            elif recorded[name] != now[name]:
                reasons.append("%s changed" % name)
        if not any(reason.endswith(("changed", "included")) for reason in reasons):
            reasons.append("the set of included files changed")
    if not reasons:
        reasons.append("the filled deck changed")
    return reasons


def check(path, cell, corner, expected):
    """Results of the committed records, after each expected deck is filled and its hash
    compared; `expected` maps table name to (fingerprint, grid) of the deck filled now.

    A missing, extra or stale record is an error, never a warning.
    """
    records, recorded = read(path, cell, corner)
    problems = []
    for name in sorted(set(records) - set(expected)):
        problems.append("%s: no such table is generated now" % name)
    results = {}
    for name, (current, grid) in sorted(expected.items()):
        item = records.get(name)
        if item is None:
            problems.append("%s: not recorded" % name)
            continue
        reasons = stale(item, current, recorded)
        if reasons:
            problems.append("%s: stale (%s)" % (name, "; ".join(reasons)))
            continue
        result = item["result"]
        written = (result["index_1"], result["index_2"])
        if not _same_grid(written, grid):
            problems.append("%s: recorded on %s, but the grid is now %s" % (name, written, grid))
            continue
        results[name] = dict(result, kind="constraint", committed=str(path), command=item["command"],
                             deck_hash=item["deck_hash"], cached=True)
    if problems:
        raise MeasurementError("%s: %d of %d committed tables fail the hash check:\n    %s"
                               % (path, len(problems), len(expected), "\n    ".join(problems)))
    return results


def _same_grid(written, grid):
    """A recorded grid against the one generated now (ns); a pulse-width axis may hold
    refined points beside the generated ones."""
    def rounded(axis):
        return None if axis is None else [round(value, 6) for value in axis]

    written, grid = [rounded(axis) for axis in written], [rounded(axis) for axis in grid]
    if grid[1] is None:
        return written[1] is None and set(grid[0]) <= set(written[0])
    return written == grid
