"""ngspice session and deck tests"""

import os
from pathlib import Path

import numpy as np
import pytest

from aft_clock import spice
from aft_clock.spice import Session, SpiceError, deck_hash, included_files, render

NS = 1e-9

# A resistor deck without device models starts ngspice in well under a second
SMALL_DECK = """* aft-clock session test deck
va a 0 pwl(0 0 1e-9 1)
ra a 0 1k
.end
"""


def write(path, text):
    path.write_text(text)
    return path


# Templates

def template_values():
    return {"cell": "aft_known_cap", "corner": "tt", "models": "/nokit/models.lib", "process": "tt",
            "netlist": "/nokit/cells.spice", "temp": 25.0, "options": "reltol=1e-4", "vdd": 1.8,
            "sources": "va a 0 0", "ports": "a vgnd vnb vpb vpwr y", "loads": "cy y 0 1e-15",
            "title": "direct sweep of A to Y rise", "more": ""}


def test_render_fills_every_field():
    text = render("bench.sp", template_values())
    assert "{" not in text and "}" not in text
    assert text.splitlines()[0] == "* aft-clock direct sweep of A to Y rise: aft_known_cap at tt"
    assert "xdut a vgnd vnb vpb vpwr y aft_known_cap" in text.splitlines()


def test_render_with_an_unfilled_field_fails():
    values = template_values()
    del values["loads"]
    with pytest.raises(SpiceError, match=r"bench\.sp needs a value for \{loads\}"):
        render("bench.sp", values)


def test_render_of_a_missing_template_fails():
    with pytest.raises(SpiceError, match="nokit.sp is missing"):
        render("nokit.sp", template_values())


# Included files and deck hash

def test_included_files_follow_nested_includes(tmp_path):
    inner = write(tmp_path / "inner.sp", "r1 a b 1k\n")
    outer = write(tmp_path / "outer.sp", '.include "inner.sp"\n')
    deck = '* deck\n.include "%s"\n.lib "%s" tt\n' % (outer, outer)
    assert included_files(deck) == [outer, inner]


def test_included_files_skip_a_section_line():
    assert included_files("* models\n.lib tt\nr1 a 0 1\n.endl tt\n") == []


def test_missing_included_file_fails(tmp_path):
    missing = tmp_path / "nothere.sp"
    with pytest.raises(SpiceError, match="included file %s is missing" % missing):
        included_files('* deck\n.include "%s"\n' % missing)


def test_hash_changes_with_an_included_file(tmp_path):
    include = write(tmp_path / "cell.sp", "c1 a 0 2f\n")
    deck = '* deck\n.include "%s"\n' % include
    first = deck_hash(deck)
    assert deck_hash(deck) == first

    write(include, "c1 a 0 3.5f\n")
    second = deck_hash(deck)
    assert second != first

    write(include, "c1 a 0 2f\n")
    assert deck_hash(deck) == first


def test_hash_changes_with_a_same_size_edit(tmp_path):
    include = write(tmp_path / "cell.sp", "c1 a 0 2f\n")
    deck = '* deck\n.include "%s"\n' % include
    first = deck_hash(deck)
    write(include, "c1 a 0 3f\n")
    assert deck_hash(deck) != first


def test_hash_changes_with_a_nested_include(tmp_path):
    inner = write(tmp_path / "inner.sp", "r1 a b 1k\n")
    outer = write(tmp_path / "outer.sp", '.include "inner.sp"\n')
    deck = '* deck\n.include "%s"\n' % outer
    first = deck_hash(deck)
    write(inner, "r1 a b 2.2k\n")
    assert deck_hash(deck) != first


def test_hash_changes_with_parameters(tmp_path):
    include = write(tmp_path / "cell.sp", "c1 a 0 2f\n")
    deck = '* deck\n.include "%s"\n' % include
    assert deck_hash(deck, {"load": 0.005}) != deck_hash(deck, {"load": 0.0051})
    assert deck_hash(deck, {"load": 0.005}) != deck_hash(deck)


def test_hash_of_a_deck_with_a_missing_include_fails(tmp_path):
    with pytest.raises(SpiceError, match="is missing"):
        deck_hash('* deck\n.include "%s"\n' % (tmp_path / "nothere.sp"))


# Sessions

def test_ngspice_is_on_the_path():
    assert Path(spice.find_ngspice()).is_file()


def test_deck_with_a_missing_include_names_the_deck(tmp_path):
    folder = tmp_path / "run"
    deck = SMALL_DECK.replace("va ", '.include "%s"\nva ' % (tmp_path / "nothere.sp"), 1)
    print("spice: ngspice on a deck that includes a missing file")
    with pytest.raises(SpiceError) as caught:
        Session(deck, folder)
    message = str(caught.value)
    assert message.startswith(str(folder / "deck.sp"))
    assert "nothere.sp" in message
    assert "nothere.sp" in (folder / "ngspice.out").read_text()


def test_unknown_command_fails(tmp_path):
    print("spice: ngspice given a command that it does not know")
    session = Session(SMALL_DECK, tmp_path / "run")
    try:
        with pytest.raises(SpiceError, match="frobnicate"):
            session.command(["frobnicate 3"])
    finally:
        session.close(check=False)


def test_alter_of_a_missing_device_fails(tmp_path):
    print("spice: ngspice asked to alter a device that the deck lacks")
    session = Session(SMALL_DECK, tmp_path / "run")
    try:
        with pytest.raises(SpiceError, match="reported a failure") as caught:
            session.alter("rnothere", 2e3)
        assert str(caught.value).startswith(str(tmp_path / "run" / "deck.sp"))
        assert session.process.poll() is not None
    finally:
        session.close(check=False)


def test_good_run_then_garbled_data_file_fails(tmp_path):
    print("spice: a transient run, then a garbled data file")
    folder = tmp_path / "run"
    session = Session(SMALL_DECK, folder)
    try:
        wave = session.tran(1e-11, 1 * NS, ["v(a)"], "ramp")
        assert wave["v(a)"][-1] == pytest.approx(1.0)
        assert np.interp(0.5 * NS, wave["time"], wave["v(a)"]) == pytest.approx(0.5, rel=1e-3)
        assert not (folder / "ramp.txt").exists()

        garbled = write(folder / "garbled.txt", " time v(a)\n 0 0\n 1e-10 zero\n 2e-10 0.2\n")
        with pytest.raises(SpiceError, match="garbled garbled.txt"):
            session.read(garbled, ["v(a)"])
        assert session.process.poll() is not None
    finally:
        session.close(check=False)
    commands = (folder / "commands.txt").read_text()
    assert "tran 1.0000e-11 1.000000e-09" in commands
    assert os.path.exists(folder / ".spiceinit")


class Unstarted(Session):
    """A session without a process, for the data file checks alone."""

    def __init__(self, folder):
        self.deck = folder / "deck.sp"

    def fail(self, message, lines=()):
        raise SpiceError("%s: %s" % (self.deck, message))


def test_data_file_with_an_extra_column_fails(tmp_path):
    data = write(tmp_path / "wide.txt", " time v(a) v(b)\n 0 0 0\n 1e-10 0.1 0.2\n")
    with pytest.raises(SpiceError, match=r"wide.txt has columns \['time', 'v\(a\)', 'v\(b\)'\]"):
        Unstarted(tmp_path).read(data, ["v(a)"])


def test_data_file_with_one_row_fails(tmp_path):
    data = write(tmp_path / "short.txt", " time v(a)\n 0 0\n")
    with pytest.raises(SpiceError, match="short.txt has columns"):
        Unstarted(tmp_path).read(data, ["v(a)"])


def test_missing_data_file_fails(tmp_path):
    with pytest.raises(SpiceError, match="ngspice wrote no nothere.txt"):
        Unstarted(tmp_path).read(tmp_path / "nothere.txt", ["v(a)"])


def test_data_file_columns_are_read_by_name(tmp_path):
    data = write(tmp_path / "two.txt", " time v(a) v(b)\n 0 0 1\n 1e-10 0.1 0.9\n")
    wave = Unstarted(tmp_path).read(data, ["v(a)", "v(b)"])
    assert list(wave["v(b)"]) == [1.0, 0.9]
    assert list(wave["time"]) == [0.0, 1e-10]
    assert not data.exists()


def test_swapped_columns_fail(tmp_path):
    data = write(tmp_path / "swapped.txt", " time v(b) v(a)\n 0 1 0\n 1e-10 0.9 0.1\n")
    with pytest.raises(SpiceError, match=r"not time and \['v\(a\)', 'v\(b\)'\] in that order"):
        Unstarted(tmp_path).read(data, ["v(a)", "v(b)"])


def test_column_other_than_time_first_fails(tmp_path):
    data = write(tmp_path / "scale.txt", " frequency v(a)\n 0 0\n 1e-10 0.1\n")
    with pytest.raises(SpiceError, match="not time and"):
        Unstarted(tmp_path).read(data, ["v(a)"])


# Relative includes and checkout-independent hashes

NETLIST = """* a resistor and a capacitor
.subckt aft_rc a y
r1 a y 1k
c1 y 0 1p
.ends aft_rc
"""


def checkout(root):
    """A project folder with an extracted netlist and a bench deck filled in its run folder."""
    netlist = write_path(root / "build" / "extracted" / "aft_rc.spice", NETLIST)
    folder = root / "build" / "run" / "tt" / "aft_rc" / "direct"
    relative = os.path.relpath(netlist, folder)
    deck = ('* aft-clock relative include\n.include "%s"\nva a 0 pwl(0 0 1e-9 1)\nxdut a y aft_rc\n.end\n'
            % relative)
    return deck, folder


def write_path(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    return write(path, text)


def test_deck_runs_from_its_own_folder(tmp_path):
    deck, folder = checkout(tmp_path / "one")
    assert '.include "../../../../extracted/aft_rc.spice"' in deck
    print("spice: ngspice on a deck that includes its netlist by a relative path")
    with Session(deck, folder) as session:
        wave = session.tran(1e-11, 2e-9, ["v(y)"], "rc")
        session.close()
    assert wave["v(y)"][-1] > 0.5


def test_same_deck_in_two_checkouts_has_one_hash(tmp_path):
    first_deck, first_folder = checkout(tmp_path / "first")
    second_deck, second_folder = checkout(tmp_path / "elsewhere" / "second")
    assert first_folder != second_folder
    first = deck_hash(first_deck, base=first_folder)
    assert first == deck_hash(second_deck, base=second_folder)

    write(tmp_path / "elsewhere" / "second" / "build" / "extracted" / "aft_rc.spice", NETLIST + "* edited\n")
    assert deck_hash(second_deck, base=second_folder) != first


def test_hash_does_not_see_where_an_include_lies(tmp_path):
    one = write_path(tmp_path / "a" / "cell.sp", "c1 a 0 2f\n")
    two = write_path(tmp_path / "b" / "c" / "cell.sp", "c1 a 0 2f\n")
    assert deck_hash('.include "%s"\n' % one) == deck_hash('.include "%s"\n' % two)


@pytest.mark.parametrize("line, failed", [
    ("tran simulation interrupted\n", True),
    ("Error: no such vector v(q)\n", True),
    ("Doing analysis at TEMP = 25.000000 and TNOM = 25.000000\n", False),
])
def test_interrupted_analysis_is_a_failure(line, failed):
    print("failure text test on %r" % line.strip())
    assert bool(spice.FAILURE.search(line)) == failed
