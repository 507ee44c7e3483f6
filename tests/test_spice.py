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
            "arc": "A to Y rise"}


def test_render_fills_every_field():
    text = render("direct.sp", template_values())
    assert "{" not in text and "}" not in text
    assert text.splitlines()[0] == "* aft-clock direct sweep of delay and transition: aft_known_cap A to Y rise at tt"
    assert "xdut a vgnd vnb vpb vpwr y aft_known_cap" in text.splitlines()


def test_render_with_an_unfilled_field_fails():
    values = template_values()
    del values["loads"]
    with pytest.raises(SpiceError, match=r"direct\.sp needs a value for \{loads\}"):
        render("direct.sp", values)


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
