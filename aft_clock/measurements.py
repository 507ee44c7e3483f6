"""Committed constraint measurements"""

import hashlib
import json
from pathlib import Path

from aft_clock import files, spice
from aft_clock.equations import reader

ROOT = spice.ROOT
FORMAT = "aft-clock constraint measurements 4"

# kept from a constraint job's result; the per-trial log stays in build/
KEPT = ("check", "kind", "pin", "related_pin", "timing_type", "edge", "when", "sdf_cond", "index_1", "index_2",
        "added_transitions", "added_constrained", "middles", "values", "worst_state", "by_state", "trials", "load_pf", "states", "usage",
        "wall_seconds")

# every input that can change a record's result, with what a difference means
PARTS = {
    "deck_hash": "the filled deck changed",
    "code": "the code that plans, runs or judges the bench changed",
    "plan": "the planned bench changed",
    "equation_file": "the equation file changed",
    "spiceinit": "the ngspice start-up settings changed",
    "kit": "the kit's grid, loads or thresholds changed",
}
BETWEEN_PREFIX = "between_"

# fields of a kept result that must agree with the table it is filed under
IDENTITY = ("kind", "check", "pin", "related_pin", "timing_type", "edge")


class MeasurementError(RuntimeError):
    pass


def table_name(check, edge, kind="constraint"):
    name = "%s_%s_%s_%s" % (check.timing_type, check.pin, check.related_pin, edge)
    return BETWEEN_PREFIX + name if kind == "between" else name


def _shown(path):
    """A path as a record shows it: relative to the project for its own files."""
    path = Path(path).resolve()
    if ROOT in path.parents:
        return str(path.relative_to(ROOT))
    return str(path)


def _text_hash(text):
    return hashlib.sha256(text.encode()).hexdigest()


def kit_hash(values):
    """Hash of the kit's grids, loads, thresholds and supply as the bench reads them."""
    return _text_hash(json.dumps(values, sort_keys=True))


def fingerprint(deck_text, folder, equation_file, kit_values, code, plan):
    """Every input that can change a constraint result, each hashed on its own, and the files
    that the deck includes by name. Paths enter by content only, so any checkout gives the
    same hashes. `code` is the hash of the job's code, and `plan` holds every planned field
    that reaches the bench or its judgement (judged nodes, refinement, states, edges, criteria),
    kept whole so that a stale record names the field."""
    includes = [{"path": _shown(path), "sha256": spice.file_hash(path)}
                for path in spice.included_files(deck_text, folder)]
    return {"deck_hash": spice.deck_hash(deck_text, base=folder),
            "code": _text_hash(code + spice.file_hash(reader.GRAMMAR)),
            "plan": plan,
            "equation_file": spice.file_hash(equation_file),
            "spiceinit": _text_hash(spice.SPICEINIT),
            "kit": kit_hash(kit_values),
            "includes": includes}


def includes_hash(includes):
    """One hash over a deck's included files, given as [{path, sha256}]."""
    text = json.dumps(sorted((entry["path"], entry["sha256"]) for entry in includes))
    return _text_hash(text)


def values_hash(result):
    """Hash of a record's kept result, so that an edited value or condition is found."""
    return _text_hash(json.dumps(result, sort_keys=True))


def record(table, result, stamp, command):
    """One committed record of a constraint job's result, with its fingerprint."""
    missing = [key for key in KEPT if key not in result]
    if missing:
        raise MeasurementError("the result of %s lacks %s" % (table, ", ".join(missing)))
    kept = {key: result[key] for key in KEPT}
    stamped = {part: stamp[part] for part in PARTS}
    stamped["includes_hash"] = includes_hash(stamp["includes"])
    return {"table": table, "command": command, "fingerprint": stamped, "values_hash": values_hash(kept),
            "result": kept}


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
    files.write_atomic(path, text)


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
        fields = ("table", "command", "fingerprint", "values_hash", "result")
        if not isinstance(item, dict) or any(key not in item for key in fields):
            raise MeasurementError("%s: record %d lacks one of %s" % (path, number, ", ".join(fields)))
        result = item["result"]
        if not isinstance(result, dict) or any(key not in result for key in KEPT):
            raise MeasurementError("%s: record %s has an incomplete result" % (path, item["table"]))
        stamped = item["fingerprint"]
        wanted = list(PARTS) + ["includes_hash"]
        if not isinstance(stamped, dict) or any(key not in stamped for key in wanted):
            raise MeasurementError("%s: record %s has an incomplete fingerprint" % (path, item["table"]))
        if item["table"] in found:
            raise MeasurementError("%s: table %s is recorded twice" % (path, item["table"]))
        found[item["table"]] = item
    return found, includes


def stale(item, current, recorded):
    """Reasons why a record's fingerprint no longer matches the deck filled now; empty when it
    matches. `recorded` holds the hash of every file that the records' decks included."""
    stamped = item["fingerprint"]
    reasons = []
    for part, meaning in PARTS.items():
        if part == "deck_hash" or stamped[part] == current[part]:
            continue
        if part == "plan" and isinstance(stamped[part], dict) and isinstance(current[part], dict):
            changed = sorted(key for key in set(stamped[part]) | set(current[part])
                             if stamped[part].get(key) != current[part].get(key))
            reasons.append("%s (%s)" % (meaning, ", ".join("%s %s, now %s" % (key, stamped[part].get(key),
                                                                               current[part].get(key))
                                                            for key in changed)))
            continue
        reasons.append(meaning)
    if stamped["deck_hash"] != current["deck_hash"]:
        found = []
        if stamped["includes_hash"] != includes_hash(current["includes"]):
            now = {entry["path"]: entry["sha256"] for entry in current["includes"]}
            for name in sorted(now):
                if name not in recorded:
                    found.append("%s is newly included" % name)
                elif recorded[name] != now[name]:
                    found.append("%s changed" % name)
            if not found:
                found.append("the set of included files changed")
        reasons += found or [PARTS["deck_hash"]]
    return reasons


def disagreements(item, planned):
    """Reasons why a record's own content disagrees with its hash or with the check planned now;
    `planned` holds the grid, `when` and states of the deck filled now."""
    result = item["result"]
    reasons = []
    if values_hash(result) != item["values_hash"]:
        reasons.append("its values do not match their hash")
    for key in IDENTITY:
        if result[key] != planned[key]:
            reasons.append("its result is of %s %r, the table's is %r" % (key, result[key], planned[key]))
    if result["when"] != planned["when"]:
        reasons.append("measured with when %r, generated now %r" % (result["when"], planned["when"]))
    if result["states"] != planned["states"]:
        reasons.append("measured in the states %s, planned now %s" % (result["states"], planned["states"]))
    written = (result["index_1"], result["index_2"])
    if not _same_grid(written, planned["grid"], exact=planned.get("exact", False)):
        reasons.append("recorded on %s, but the grid is now %s" % (written, planned["grid"]))
    return reasons


def check(path, cell, corner, expected):
    """Results of the committed records, after each expected deck is filled and compared;
    `expected` maps table name to (fingerprint, plan) of the deck filled now, where a plan
    holds the grid (ns), the `when`, the state labels and the check that the table names.

    A missing, extra, stale or edited record is an error, never a warning.
    """
    records, recorded = read(path, cell, corner)
    problems = []
    for name in sorted(set(records) - set(expected)):
        problems.append("%s: no such table is generated now" % name)
    results = {}
    for name, (current, planned) in sorted(expected.items()):
        item = records.get(name)
        if item is None:
            problems.append("%s: not recorded" % name)
            continue
        reasons = stale(item, current, recorded)
        if reasons:
            problems.append("%s: stale (%s)" % (name, "; ".join(reasons)))
        edited = disagreements(item, planned)
        if edited:
            problems.append("%s: %s" % (name, "; ".join(edited)))
        if reasons or edited:
            continue
        results[name] = dict(item["result"], committed=str(path), command=item["command"],
                             deck_hash=item["fingerprint"]["deck_hash"], cached=True)
    if problems:
        raise MeasurementError("%s: %d of %d committed tables fail the check:\n    %s"
                               % (path, len(problems), len(expected), "\n    ".join(problems)))
    return results


def _same_grid(written, grid, exact=False):
    """A recorded grid against the one generated now (ns); a pulse-width axis may hold
    refined points beside the generated ones, unless the grid is exact."""
    def rounded(axis):
        return None if axis is None else [round(value, 6) for value in axis]

    written, grid = [rounded(axis) for axis in written], [rounded(axis) for axis in grid]
    if grid[1] is None and not exact:
        return written[1] is None and set(grid[0]) <= set(written[0])
    return written == grid
