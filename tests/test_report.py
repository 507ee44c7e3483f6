"""Report figures and the plain-netlist admission limit"""

import json

import pytest

from aft_clock.characterize import CharacterizeError
from aft_clock.report import PLAIN_ADMISSION_PCT, kit_medians, plain_admission, usage_rows


def test_admission_at_the_limit_passes():
    print("plain median exactly at the limit")
    assert plain_admission({"kit_median_error_tt_plain_pct": PLAIN_ADMISSION_PCT}, "tt") == PLAIN_ADMISSION_PCT


def test_admission_just_past_the_limit_fails():
    with pytest.raises(CharacterizeError, match="over 24%"):
        plain_admission({"kit_median_error_tt_plain_pct": PLAIN_ADMISSION_PCT + 0.01}, "tt")


def test_admission_reads_the_corner_asked_for():
    medians = {"kit_median_error_tt_plain_pct": 20.0, "kit_median_error_ss_plain_pct": 30.0}
    assert plain_admission(medians, "tt") == 20.0
    with pytest.raises(CharacterizeError):
        plain_admission(medians, "ss")


def test_admission_without_the_figure_fails():
    with pytest.raises(CharacterizeError, match="has no"):
        plain_admission({"kit_median_error_tt_extracted_pct": 5.0}, "tt")


def test_admission_with_a_garbled_figure_fails():
    with pytest.raises(CharacterizeError, match="not a number"):
        plain_admission({"kit_median_error_tt_plain_pct": "twenty"}, "tt")


def test_medians_from_a_signoff_report(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"verdict": "OPEN", "figures": {
        "kit_median_error_tt_plain_pct": 20.1, "kit_median_error_tt_constraints_pct": 36.3, "other": 1}}))
    medians, verdict = kit_medians(path)
    assert verdict == "OPEN"
    assert medians == {"kit_median_error_tt_plain_pct": 20.1, "kit_median_error_tt_constraints_pct": 36.3}


@pytest.mark.parametrize("text", ["", "{", json.dumps({"figures": {}}), json.dumps({"figures": [1]})])
def test_missing_or_garbled_signoff_report_fails(tmp_path, text):
    path = tmp_path / "report.json"
    path.write_text(text)
    with pytest.raises((CharacterizeError, json.JSONDecodeError)):
        kit_medians(path)
    with pytest.raises(CharacterizeError):
        kit_medians(tmp_path / "missing.json")


def test_usage_rows_count_by_kind():
    usage = {"processes": 1, "analyses": {"tran": 10}, "cpu_seconds": 5.0}
    results = [
        {"kind": "direct", "usage": usage},
        {"kind": "constraint", "timing_type": "setup_rising", "usage": usage},
        {"kind": "constraint", "timing_type": "min_pulse_width", "usage": usage, "cached": True},
        {"kind": "direct", "usage": dict(usage, cpu_seconds=7.0)},
    ]
    rows = usage_rows(results)
    assert rows["direct"] == {"processes": 2, "tran": 20, "cpu_seconds": 12.0, "cached": 0}
    assert rows["pulse"]["cached"] == 1
    assert rows["constraint"]["tran"] == 10
