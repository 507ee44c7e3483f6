"""Cache key of a characterisation job"""

import copy
import json
import shutil
from pathlib import Path

import pytest

from aft_clock import characterize, files
from aft_clock.characterize import Context, Job, cache_key

ROOT = Path(__file__).resolve().parents[1]
CELL_PATH = ROOT / "cells" / "sky130_fd_sc_hd__dfrtp_4.eqn"


@pytest.fixture(scope="module")
def context():
    return Context(CELL_PATH, "tt")


@pytest.fixture
def job(tmp_path):
    return Job("direct", str(CELL_PATH), "tt", arc="CLK_Q_rise", folder=str(tmp_path / "run" / "direct"))


def variant(context):
    other = copy.copy(context)
    other.bench = copy.copy(context.bench)
    other.info = copy.copy(context.info)
    return other


def test_key_is_stable(context, job):
    print("cache key: the same job twice")
    assert cache_key(job, context) == cache_key(job, context)


def test_key_follows_the_transition_grid(context, job):
    other = variant(context)
    other.transitions = [2 * t for t in context.transitions]
    assert cache_key(job, other) != cache_key(job, context)


def test_key_follows_the_constraint_grid(context, job):
    other = variant(context)
    other.constraint_transitions = context.constraint_transitions[:-1] + [2e-9]
    assert cache_key(job, other) != cache_key(job, context)


def test_key_follows_every_load(context, job):
    other = variant(context)
    loads = dict(context.info.loads)
    loads["Q"] = loads["Q"][:-1] + [loads["Q"][-1] * 1.01]
    other.info.loads = loads
    print("cache key: only the last load changed")
    assert cache_key(job, other) != cache_key(job, context)


@pytest.mark.parametrize("name", ["slew_lower", "delay_threshold", "slew_upper"])
def test_key_follows_the_thresholds(context, job, name):
    other = variant(context)
    setattr(other.bench, name, getattr(context.bench, name) + 0.05)
    assert cache_key(job, other) != cache_key(job, context)


def test_key_follows_the_kit_liberty(context, job, tmp_path):
    other = variant(context)
    copied = tmp_path / "kit.lib"
    shutil.copy(context.info.liberty, copied)
    other.info.liberty = copied
    assert cache_key(job, other) == cache_key(job, context)
    with open(copied, "a") as handle:
        handle.write("\n/* edited */\n")
    assert cache_key(job, other) != cache_key(job, context)


def test_key_follows_the_netlist(context, job, tmp_path):
    other = variant(context)
    copied = tmp_path / "cells.spice"
    copied.write_text(Path(context.bench.netlist).read_text().replace("w=420000u", "w=430000u", 1))
    other.bench.netlist = copied
    assert cache_key(job, other) != cache_key(job, context)


def test_key_follows_the_code(context, job, monkeypatch, tmp_path):
    from aft_clock import measure
    first = cache_key(job, context)
    edited = tmp_path / "measure.py"
    edited.write_text(Path(measure.__file__).read_text() + "\n# edited\n")
    monkeypatch.setattr(measure, "__file__", str(edited))
    print("cache key: measure.py, which reads every result, edited")
    assert cache_key(job, context) != first


# modules that run no job: the command line, the writers, the studies and the process control
RUN_NO_JOB = {"aft_clock", "aft_clock.cli", "aft_clock.liberty", "aft_clock.report", "aft_clock.files",
              "aft_clock.registry", "aft_clock.left_out", "aft_clock.overrides", "aft_clock.histograms",
              "aft_clock.cases", "aft_clock.pushout",
              "aft_clock.dominance", "aft_clock.verify", "aft_clock.studies", "aft_clock.studies.constraints",
              "aft_clock.studies.unseen", "aft_clock.equations", "aft_clock.benches", "aft_clock.surrogate",
              "aft_clock.surrogate.model", "aft_clock.surrogate.solver", "aft_clock.surrogate.predict",
              "aft_clock.surrogate.interpolate"}


def package_modules():
    import pkgutil

    import aft_clock
    found = {"aft_clock"}
    for info in pkgutil.walk_packages(aft_clock.__path__, "aft_clock."):
        found.add(info.name)
    return found


def test_code_table_names_every_module():
    """A new module must either join a job's code or be named as running no job, so that the
    cache key and the fingerprint cannot miss it."""
    from aft_clock import planning
    listed = set()
    for module in planning.CONSTRAINT_CODE + characterize.OTHER_CODE:
        listed.add(module.__name__)
    for group in planning.KIND_CODE.values():
        listed.update(module.__name__ for module in group)
    for name in ("aft_clock.planning", "aft_clock.characterize", "aft_clock.surrogate.stages",
                 "aft_clock.benches.constraint", "aft_clock.benches.latch", "aft_clock.benches.clockgate"):
        assert name in listed
    unplaced = sorted(package_modules() - listed - RUN_NO_JOB)
    print("modules in no job's code and not named as running none:", unplaced)
    assert not unplaced


def test_constraint_key_and_fingerprint_share_their_code():
    from aft_clock import planning
    for kind in planning.KIND_CODE:
        assert characterize.code_hash("constraint", kind) == planning.constraint_code_hash(kind)
        assert characterize.code_hash("between", kind) == planning.constraint_code_hash(kind)
    assert planning.constraint_code_hash("flipflop") != planning.constraint_code_hash("latch")
    assert characterize.code_hash("direct", "flipflop") != planning.constraint_code_hash("flipflop")
    with pytest.raises(planning.CharacterizeError, match="no bench code is known for a nokind"):
        planning.constraint_code_hash("nokind")


# Unreadable cache entries and atomic writes

@pytest.fixture
def fake_pincap(monkeypatch):
    """A pin capacitance job that counts its runs instead of starting ngspice."""
    runs = []

    def measure_pins(bench, plans, folder, load_pf):
        runs.append(folder)
        return {pin: {"rise": 0.0017, "fall": 0.0016, "state": "made up"} for pin in bench.inputs}, \
            {"processes": 0, "analyses": {}, "cpu_seconds": 0.0}

    monkeypatch.setattr(characterize.pincap, "measure_pins", measure_pins)
    return runs


@pytest.fixture
def pincap_job(tmp_path):
    return Job("pincap", str(CELL_PATH), "tt", folder=str(tmp_path / "run" / "pincap"))


def entry_of(job, cache):
    found = list(Path(cache).glob("*.json"))
    assert len(found) == 1, found
    return found[0]


@pytest.mark.parametrize("garble", [
    lambda text: text[:200],
    lambda text: "[1, 2]",
    lambda text: "",
], ids=["truncated to 200 bytes", "a list", "empty"])
def test_unreadable_entry_is_named_and_its_job_runs(pincap_job, fake_pincap, tmp_path, capsys, garble):
    cache = tmp_path / "cache"
    first = characterize.run_job(pincap_job, str(cache))
    assert first["cached"] is False and len(fake_pincap) == 1
    entry = entry_of(pincap_job, cache)
    text = entry.read_text()
    assert len(text) > 200
    entry.write_text(garble(text))
    capsys.readouterr()

    again = characterize.run_job(pincap_job, str(cache))
    warning = capsys.readouterr().err
    print("cache:", warning.strip())
    assert "unreadable cache entry %s" % entry in warning
    assert again["cached"] is False and len(fake_pincap) == 2
    assert again["pins"] == first["pins"]

    # the rerun overwrote the entry, so the third run takes it from the cache
    third = characterize.run_job(pincap_job, str(cache))
    assert third["cached"] is True and len(fake_pincap) == 2
    assert capsys.readouterr().err == ""


def test_whole_entry_is_taken_without_a_warning(pincap_job, fake_pincap, tmp_path, capsys):
    cache = tmp_path / "cache"
    characterize.run_job(pincap_job, str(cache))
    capsys.readouterr()
    assert characterize.run_job(pincap_job, str(cache))["cached"] is True
    assert len(fake_pincap) == 1 and capsys.readouterr().err == ""


@pytest.mark.parametrize("missing", [files.RESULT_FIELDS] + [(field,) for field in files.RESULT_FIELDS],
                         ids=["{}"] + ["without %s" % field for field in files.RESULT_FIELDS])
def test_entry_without_result_fields_is_named_and_its_job_runs(pincap_job, fake_pincap, tmp_path, capsys, missing):
    cache = tmp_path / "cache"
    characterize.run_job(pincap_job, str(cache))
    entry = entry_of(pincap_job, cache)
    data = json.loads(entry.read_text())
    for field in missing:
        del data[field]
    entry.write_text(json.dumps(data))
    capsys.readouterr()

    again = characterize.run_job(pincap_job, str(cache))
    warning = capsys.readouterr().err
    print("cache:", warning.strip())
    assert "unreadable cache entry %s (it has no %s," % (entry, ", ".join(missing)) in warning
    assert again["cached"] is False and len(fake_pincap) == 2
    assert characterize.run_job(pincap_job, str(cache))["cached"] is True and len(fake_pincap) == 2


def test_written_entry_holds_every_result_field(pincap_job, fake_pincap, tmp_path, capsys):
    cache = tmp_path / "cache"
    first = characterize.run_job(pincap_job, str(cache))
    entry = entry_of(pincap_job, cache)
    data = json.loads(entry.read_text())
    print("cache: entry fields %s" % sorted(data))
    assert set(files.RESULT_FIELDS) <= set(data)
    assert data["kind"] == "pincap" and data["deck_hash"] == entry.stem

    # the whole entry is the result, as written
    capsys.readouterr()
    assert files.read_entry(entry) == data
    assert capsys.readouterr().err == ""
    again = characterize.run_job(pincap_job, str(cache))
    assert again["cached"] is True and len(fake_pincap) == 1
    assert {key: value for key, value in again.items() if key != "cached"} == \
        {key: value for key, value in first.items() if key != "cached"}


def test_interrupted_cache_write_keeps_the_old_entry(pincap_job, fake_pincap, tmp_path, monkeypatch):
    cache = tmp_path / "cache"
    characterize.run_job(pincap_job, str(cache))
    entry = entry_of(pincap_job, cache)
    old = entry.read_text()

    # the job runs again as if uncached, and Ctrl-C comes as its new entry is moved into place
    def interrupted(source, destination):
        raise KeyboardInterrupt

    monkeypatch.setattr(characterize.files, "read_entry", lambda path: None)
    monkeypatch.setattr(characterize.files.os, "replace", interrupted)
    with pytest.raises(KeyboardInterrupt):
        characterize.run_job(pincap_job, str(cache))
    print("cache: interrupted write left", sorted(path.name for path in cache.iterdir()))
    assert entry.read_text() == old
    assert [path.name for path in cache.iterdir()] == [entry.name]
