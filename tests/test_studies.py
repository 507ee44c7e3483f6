"""Accuracy studies against the pending list"""

from pathlib import Path

import pytest

from aft_clock.studies import STUDIES, PendingError, Study, check_pending, read_pending

BUILT = Study("spec:study:built_here", "aft_clock.measure")
WAITING = Study("spec:study:not_yet", "aft_clock.studies.nokit_study")

ROWS = """# open items
spec:study:not_yet          no comparison yet
aftclock:liberty:ss/present the ss corner is not characterised yet
"""


def pending(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_registry_names_the_five_accuracy_studies():
    keys = [study.key for study in STUDIES]
    assert keys == ["spec:study:unseen_points", "spec:study:exponential_tail", "spec:study:driving_cell",
                    "spec:study:timed_paths", "spec:study:constraints"]
    assert all(study.module.startswith("aft_clock.studies.") for study in STUDIES)


def test_built_study_is_found_by_its_module():
    assert BUILT.built()
    assert not WAITING.built()


def test_built_study_absent_from_the_list_passes(tmp_path):
    print("studies: a built study with no row, and one not built with its row")
    assert check_pending(pending(tmp_path, ROWS), (BUILT, WAITING)) == ["spec:study:not_yet"]


def test_built_study_on_the_list_fails(tmp_path):
    text = ROWS + "spec:study:built_here      no comparison yet\n"
    with pytest.raises(PendingError, match="spec:study:built_here"):
        check_pending(pending(tmp_path, text), (BUILT, WAITING))


def test_study_not_built_may_stand_or_not(tmp_path):
    text = "aftclock:liberty:ss/present the ss corner is not characterised yet\n"
    assert check_pending(pending(tmp_path, text), (WAITING,)) == ["spec:study:not_yet"]


@pytest.mark.parametrize("line", [
    "spec:study:not_yet",
    "no key here at all",
    "spec:study:not_yet\tok\nspec:study:not_yet again",
])
def test_garbled_pending_list_fails(tmp_path, line):
    with pytest.raises(PendingError):
        check_pending(pending(tmp_path, ROWS + line + "\n"), (WAITING,))


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(PendingError, match="no pending list"):
        check_pending(tmp_path / "nothere", (WAITING,))


def test_project_pending_list_reads():
    rows = read_pending(Path(__file__).resolve().parents[1] / "signoff" / "pending")
    assert "spec:review_cases" in rows
    assert all(reason for reason in rows.values())
