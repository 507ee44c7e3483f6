"""Groups left out of the written library"""

import pytest

from aft_clock import left_out
from aft_clock.left_out import LeftOutError
from aft_clock.spice import ROOT
from aft_clock.studies import read_pending
from aft_clock.studies.constraints import Key, StudyError, Table, left_out_figures

CELL = "sky130_fd_sc_hd__dfbbp_1"
ENTRY = """
[[left_out]]
cell = "sky130_fd_sc_hd__dfbbp_1"
pin = "D"
related_pin = "CLK"
timing_type = "setup_rising"
row = "spec:arc:sky130_fd_sc_hd__dfbbp_1/setup_rising_D"
reason = "median past the bound"
"""


def listed(tmp_path, text=ENTRY):
    path = tmp_path / "left_out.toml"
    path.write_text(text)
    return left_out.read(path)


def check(pin, timing_type, values=None):
    return {"pin": pin, "related_pin": "CLK", "timing_type": timing_type, "tables": ["rise_constraint"],
            "index_1": [0.01, 0.5], "index_2": [0.01, 0.5], "rise_constraint": values or [[0.1, 0.2], [0.3, 0.4]]}


def record():
    return {"cell": CELL, "checks": [check("D", "setup_rising"), check("D", "hold_rising")],
            "arcs": [{"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge"}]}


def test_listed_group_is_dropped_and_reported(tmp_path):
    kept, dropped = left_out.apply(record(), listed(tmp_path))
    assert [c["timing_type"] for c in kept["checks"]] == ["hold_rising"]
    assert len(kept["arcs"]) == 1
    assert [entry.row for entry in dropped] == ["spec:arc:%s/setup_rising_D" % CELL]
    print("dropped", dropped[0].label())


def test_other_cells_are_untouched(tmp_path):
    other = dict(record(), cell="sky130_fd_sc_hd__dfrtp_4")
    kept, dropped = left_out.apply(other, listed(tmp_path))
    assert len(kept["checks"]) == 2 and not dropped


def test_entry_that_matches_nothing_fails(tmp_path):
    stale = dict(record(), checks=[check("D", "hold_rising")])
    with pytest.raises(LeftOutError, match="does not have"):
        left_out.apply(stale, listed(tmp_path))


def test_entry_needs_its_pending_row(tmp_path):
    entries = listed(tmp_path)
    left_out.check_rows(entries, {"spec:arc:%s/setup_rising_D" % CELL: "left out"})
    with pytest.raises(LeftOutError, match="without their pending row"):
        left_out.check_rows(entries, {"spec:arc:*": "an arc left out"})


def test_missing_list_fails(tmp_path):
    with pytest.raises(LeftOutError, match="no list"):
        left_out.read(tmp_path / "absent.toml")


@pytest.mark.parametrize("text, message", [
    ("[[left_out]\n", "left_out.toml"),
    (ENTRY.replace('reason = "median past the bound"', 'why = "x"'), "exactly the keys"),
    (ENTRY.replace('reason = "median past the bound"', 'reason = " "'), "empty value"),
    (ENTRY.replace("spec:arc:sky130_fd_sc_hd__dfbbp_1/", "spec:surrogate:sky130_fd_sc_hd__dfbbp_1/"),
     "not a spec:arc: row"),
    (ENTRY + ENTRY, "listed twice"),
    ("[other]\nkey = 1\n", "only \\[\\[left_out\\]\\]"),
])
def test_garbled_list_fails(tmp_path, text, message):
    with pytest.raises(LeftOutError, match=message):
        listed(tmp_path, text)


def test_committed_list_reads():
    entries = left_out.read()
    for entry in entries:
        print("left out:", entry.label(), entry.row)
    rows = read_pending(ROOT / "signoff" / "pending")
    assert entries, "liberty/left_out.toml names no group"
    assert len(set(entries)) == len(entries)
    for entry in entries:
        assert entry.row in rows, "%s stands on no pending row" % entry.label()
        assert entry.row == "spec:arc:%s/%s_%s" % (entry.cell, entry.timing_type, entry.pin)


# the constraint study measures a left-out group again and wants it back once it passes

def kit_of(values):
    return {Key(CELL, "D", "CLK", "setup_rising", "rise_constraint"): Table([0.01, 0.5], [0.01, 0.5], values)}


@pytest.mark.parametrize("offset_ps, back", [(25.0, True), (25.1, False)])
def test_left_out_group_just_past_the_bound(tmp_path, offset_ps, back):
    own = [[0.1, 0.2], [0.3, 0.4]]
    kit = [[value - offset_ps / 1000 for value in row] for row in own]
    data = dict(record(), checks=[check("D", "setup_rising", own)])
    figures, failures = left_out_figures(data, listed(tmp_path), kit_of(kit), "tt", 0.6, 25.0, "flipflop")
    assert figures[0]["median_ps"] == pytest.approx(offset_ps)
    assert bool(failures) is back


def test_left_out_group_missing_from_the_record_fails(tmp_path):
    data = dict(record(), checks=[check("D", "hold_rising")])
    with pytest.raises(StudyError, match="holds no"):
        left_out_figures(data, listed(tmp_path), kit_of([[0.1, 0.2], [0.3, 0.4]]), "tt", 0.6, 25.0, "flipflop")
