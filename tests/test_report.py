"""Report figures"""

import json

import pytest

from aft_clock.characterize import CharacterizeError
from aft_clock.report import kit_medians, usage_rows


def test_medians_from_a_signoff_report(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"verdict": "OPEN", "figures": {
        "kit_median_error_tt_plain_pct": 20.1, "kit_median_error_tt_constraints_pct": 36.3, "other": 1}}))
    medians, verdict = kit_medians(path)
    assert verdict == "OPEN"
    assert medians == {"kit_median_error_tt_plain_pct": 20.1, "kit_median_error_tt_constraints_pct": 36.3}


@pytest.mark.parametrize("text, message", [
    ("", "not JSON"),
    ("{", "not JSON"),
    ("[1, 2]", "has no figures"),
    (json.dumps({"figures": {}}), "has no kit median"),
    (json.dumps({"figures": [1]}), "has no figures"),
])
def test_missing_or_garbled_signoff_report_fails(tmp_path, text, message):
    path = tmp_path / "report.json"
    path.write_text(text)
    with pytest.raises(CharacterizeError, match=message):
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
