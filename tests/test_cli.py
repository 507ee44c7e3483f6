"""Command line"""

import argparse

import pytest

from aft_clock import cli, registry

DFRTP = "cells/sky130_fd_sc_hd__dfrtp_4.eqn"
DFBBP = "cells/sky130_fd_sc_hd__dfbbp_1.eqn"
RTP = "sky130_fd_sc_hd__dfrtp_4"
BBP = "sky130_fd_sc_hd__dfbbp_1"


def written(*words):
    parser = cli.build_parser()
    return cli.canonical(parser.parse_args(list(words)), parser)


# The command written into generated files

def test_make_lib_command_is_written_whole():
    command = written("characterize", "--corner", "tt", "--jobs", "8", "--extracted", RTP, "--extracted", BBP,
                      "--committed", BBP, DFRTP, DFBBP)
    print("written:", command)
    assert command == ("aft-clock characterize --corner tt --extracted %s --extracted %s --committed %s %s %s"
                       % (RTP, BBP, BBP, DFRTP, DFBBP))


def test_record_is_written():
    command = written("characterize", "--record", BBP, DFBBP)
    assert command == "aft-clock characterize --corner tt --record %s %s" % (BBP, DFBBP)


@pytest.mark.parametrize("first, second", [(RTP, BBP), (BBP, RTP)])
def test_repeated_option_keeps_the_order_given(first, second):
    command = written("characterize", "--committed", first, "--committed", second, DFRTP, DFBBP)
    assert "--committed %s --committed %s" % (first, second) in command


@pytest.mark.parametrize("first, second", [(DFRTP, DFBBP), (DFBBP, DFRTP)])
def test_cells_keep_the_order_given(first, second):
    assert written("characterize", first, second).endswith(" %s %s" % (first, second))


def test_build_and_jobs_are_left_out():
    plain = written("characterize", DFRTP)
    assert written("characterize", "--build", "/tmp/elsewhere", "--jobs", "2", DFRTP) == plain
    assert plain == "aft-clock characterize --corner tt %s" % DFRTP


def test_default_corner_is_written_like_a_given_one():
    assert written("liberty", DFRTP) == written("liberty", "--corner", "tt", DFRTP)
    assert written("liberty", "--corner", "ss", DFRTP) == "aft-clock liberty --corner ss %s" % DFRTP


def test_path_with_a_space_is_quoted():
    assert written("liberty", "cells/a cell.eqn").endswith(" 'cells/a cell.eqn'")


# Help

def subcommands():
    parser = cli.build_parser()
    action = next(action for action in parser._actions if isinstance(action, argparse._SubParsersAction))
    return action.choices


@pytest.mark.parametrize("dest", ["corner", "build", "cells", "load"])
def test_every_subcommand_explains_its_arguments(dest):
    seen = []
    for name, command in subcommands().items():
        for action in command._actions:
            if action.dest == dest:
                seen.append(name)
                assert action.help, "%s %s has no help" % (name, dest)
    print("help for %s in %s" % (dest, ", ".join(seen)))
    assert seen


def test_liberty_cells_are_equation_files():
    cells = next(action for action in subcommands()["liberty"]._actions if action.dest == "cells")
    assert "equation files" in cells.help


# Ctrl-C

@pytest.mark.parametrize("interrupt, count", [(registry.Interrupted(3), 3), (KeyboardInterrupt(), 0)])
def test_ctrl_c_ends_with_one_line(monkeypatch, capsys, interrupt, count):
    def interrupted(*args, **keys):
        raise interrupt

    monkeypatch.setattr(cli.flow, "characterize", interrupted)
    assert cli.main(["characterize", DFRTP]) == 130
    captured = capsys.readouterr()
    assert captured.err == "aft-clock: interrupted; stopped %d ngspice processes\n" % count
    assert captured.out == ""
