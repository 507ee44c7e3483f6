"""Planted constraint bench mutations"""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"
TARGET = Path("aft_clock") / "benches" / "constraint.py"
COPIED = ["aft_clock", "decks", "cells", "pyproject.toml", "tests/test_constraint.py", "tests/test_refine_grid.py",
          "tests/fake_session.py"]
TESTS = ["tests/test_constraint.py", "tests/test_refine_grid.py"]
MUTATIONS = ["wrong_side", "pushout", "least_state", "removal_passes", "plain_history", "middle_screen",
             "cell_middles"]
TIME_LIMIT = 300.0          # s, for one pytest run of the copy

# pytest exits with 1 when tests ran and some failed; 2 and above are usage, collection or
# internal errors, which do not show that a test caught the mutation
TESTS_FAILED = 1


def environment(folder):
    return dict(os.environ, PYTHONPATH=str(folder), PYTHONDONTWRITEBYTECODE="1")


def copy_project(folder):
    for name in COPIED:
        source, target = ROOT / name, folder / name
        target.parent.mkdir(parents=True, exist_ok=True)
        if source.is_dir():
            shutil.copytree(source, target, ignore=shutil.ignore_patterns("__pycache__", "*.pyc"))
        else:
            shutil.copy2(source, target)
    return folder


def imported_from(folder):
    """File of the constraint module that Python imports in the copy."""
    result = subprocess.run(
        [sys.executable, "-c", "import aft_clock.benches.constraint as module; print(module.__file__)"],
        cwd=folder, env=environment(folder), capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    return Path(result.stdout.strip()).resolve()


def apply(folder, mutation):
    tool = shutil.which("patch")
    assert tool is not None, "the patch tool is not on the PATH"
    patch = FAULTS / ("mutation_%s.patch" % mutation)
    before = (folder / TARGET).read_text()
    result = subprocess.run([tool, "-p1", "--batch", "--forward", "--no-backup-if-mismatch", "-i", str(patch)],
                            cwd=folder, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, "%s does not apply:\n%s%s" % (patch.name, result.stdout, result.stderr)
    assert (folder / TARGET).read_text() != before, "%s left %s unchanged" % (patch.name, TARGET)


def run_tests(folder):
    """Run the copied constraint and grid-refinement tests; returns the pytest result and the
    failed test ids."""
    command = [sys.executable, "-m", "pytest", "-q", "-rf", "-p", "no:cacheprovider"] + TESTS
    started = time.time()
    result = subprocess.run(command, cwd=folder, env=environment(folder), capture_output=True, text=True,
                            timeout=TIME_LIMIT)
    summary = result.stdout.strip().splitlines()[-1] if result.stdout.strip() else "no output"
    print("pytest in %s: exit %d, %s, %.1f s" % (folder.name, result.returncode, summary, time.time() - started))
    failed = re.findall(r"^FAILED (\S+)", result.stdout, re.MULTILINE)
    return result, failed


@pytest.fixture(scope="module")
def pristine(tmp_path_factory):
    folder = copy_project(tmp_path_factory.mktemp("pristine"))
    assert imported_from(folder) == (folder / TARGET).resolve()
    return folder


# Patch files

@pytest.mark.parametrize("mutation", MUTATIONS)
def test_patch_says_it_is_a_test_bug(mutation):
    print("checking the header of mutation_%s.patch" % mutation)
    text = (FAULTS / ("mutation_%s.patch" % mutation)).read_text()
    header = text.split("\n--- ", 1)[0]
    assert text.startswith("# Deliberate test bug: ")
    assert all(line.startswith("#") for line in header.splitlines())


def test_missing_patch_fails(pristine, tmp_path):
    print("a missing patch file must not apply")
    folder = shutil.copytree(pristine, tmp_path / "copy")
    with pytest.raises(AssertionError, match="does not apply"):
        apply(folder, "nonexistent")


# Copies

def test_unpatched_copy_passes(pristine, tmp_path):
    print("running the constraint tests in an unpatched copy")
    folder = shutil.copytree(pristine, tmp_path / "unpatched")
    result, failed = run_tests(folder)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    assert not failed
    assert re.search(r"\b\d+ passed\b", result.stdout)


@pytest.mark.parametrize("mutation", MUTATIONS)
def test_mutation_is_caught(pristine, tmp_path, mutation):
    print("applying mutation_%s.patch to a copy" % mutation)
    folder = shutil.copytree(pristine, tmp_path / mutation)
    apply(folder, mutation)
    assert imported_from(folder) == (folder / TARGET).resolve()
    result, failed = run_tests(folder)
    assert result.returncode == TESTS_FAILED, (
        "pytest exited with %d, not %d\n%s%s" % (result.returncode, TESTS_FAILED, result.stdout[-3000:],
                                                 result.stderr[-3000:]))
    assert failed, "no test failed under mutation_%s" % mutation
    print("mutation_%s caught by %d tests:" % (mutation, len(failed)))
    for name in failed:
        print("  %s" % name)
