"""Atomic writes and cache entries"""

import json
import os
import sys
import tempfile
from pathlib import Path

# Fields that run_job sets on every result before it writes the entry
RESULT_FIELDS = ("kind", "usage", "wall_seconds", "deck", "deck_hash")


def write_atomic(path, text):
    """Write through a temporary file in the same folder, so that a reader or an interrupted
    run never sees half a file and the old one stays until the new one is whole."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix="." + path.name + ".")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        if os.path.exists(temporary):
            os.unlink(temporary)
        raise


def write_json(path, data):
    write_atomic(path, json.dumps(data, indent=1))


def read_entry(path, fields=RESULT_FIELDS):
    """A cache entry's result, or None when there is none.

    An entry that does not read as a result (a truncated file, a list, an object without one of
    `fields`) counts as missing, so its job runs again and overwrites it; a warning names the file."""
    path = Path(path)
    if not path.is_file():
        return None
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        reason = str(error)
    else:
        if not isinstance(data, dict):
            reason = "it holds a %s, not a result" % type(data).__name__
        else:
            missing = [field for field in fields if field not in data]
            if not missing:
                return data
            reason = "it has no %s, so it is not a result" % ", ".join(missing)
    print("aft-clock: warning: unreadable cache entry %s (%s); running its job again" % (path, reason),
          file=sys.stderr)
    return None
