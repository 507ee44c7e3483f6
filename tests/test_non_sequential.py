"""Non-sequential set and reset checks"""

import hashlib
import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from aft_clock.benches.constraint import HOLD, LAST, Judge
from aft_clock.benches.states import StateError, non_sequential_states
from aft_clock.conditions import checks
from aft_clock.equations import read_cell
from aft_clock.kit import Kit

ROOT = Path(__file__).resolve().parents[1]
CELL = "sky130_fd_sc_hd__dfbbp_1"
EQUATION = ROOT / "cells" / (CELL + ".eqn")
FIXTURE = ROOT / "tests" / "fixtures" / (CELL + ".extracted.spice")
COMMITTED = ROOT / "liberty" / "meas" / "tt" / (CELL + ".json")
TABLE = "non_seq_setup_rising_SET_B_RESET_B_rise"
OFFSETS_PS = (-20.0, -4.0, 4.0, 20.0, 200.0)       # from the committed value


def check_of(kind, pin):
    cell = read_cell(EQUATION)
    for check in checks(cell):
        if check.kind == kind and check.pin == pin:
            return cell, check
    raise AssertionError("%s has no %s check of %s" % (CELL, kind, pin))


@pytest.mark.parametrize("kind, pin, last, forced", [
    ("non_seq_setup", "SET_B", "RESET_B", 0),
    ("non_seq_hold", "SET_B", "SET_B", 1),
    ("non_seq_setup", "RESET_B", "SET_B", 1),
    ("non_seq_hold", "RESET_B", "RESET_B", 0),
])
def test_pin_released_last_decides(kind, pin, last, forced):
    cell, check = check_of(kind, pin)
    found = non_sequential_states(cell, cell.elements[0], check)
    assert [state.levels for state in found] == [{"CLK": 0, "D": 0}, {"CLK": 0, "D": 1},
                                                  {"CLK": 1, "D": 0}, {"CLK": 1, "D": 1}]
    assert {state.captured for state in found} == {forced}
    assert {state.note["last"] for state in found} == {last}


def test_pair_that_is_not_set_and_reset_fails():
    cell, check = check_of("non_seq_setup", "SET_B")
    check.related_pin = "D"
    with pytest.raises(StateError, match="not a set and reset pair"):
        non_sequential_states(cell, cell.elements[0], check)


class Bench:
    vdd = 1.8

    def node(self, name):
        return "v(%s)" % name


def wave(output, storage):
    return {"time": np.array([0.0, 1e-9]), "v(q)": np.array([0.9, output * 1.8]),
            "v(store)": np.array([0.9, storage * 1.8])}


@pytest.mark.parametrize("output, storage, passed", [
    (0.01, 0.99, True),
    (HOLD - 0.001, 1.0, True),
    (HOLD + 0.001, 1.0, False),
    (0.0, 1 - HOLD - 0.001, False),
    (1.0, 0.0, False),
])
def test_last_released_criterion(output, storage, passed):
    judge = Judge(Bench(), "q", "store", 0, LAST)
    assert judge.judge(wave(output, storage), None)[0] is passed


def test_last_released_criterion_needs_both_nodes():
    judge = Judge(Bench(), "q", "store", 0, LAST)
    data = wave(0.0, 1.0)
    del data["v(store)"]
    with pytest.raises(Exception, match="has no v\\(store\\)"):
        judge.judge(data, None)


# the committed non-sequential setup of SET_B against RESET_B, at the first grid point, against
# a deck written here that releases the two pins at five skews around it, one flop per skew

def committed_point():
    if not COMMITTED.is_file():
        pytest.fail("%s is missing; run make measurements" % COMMITTED)
    data = json.loads(COMMITTED.read_text())
    records = {item["table"]: item for item in data["records"]}
    result = records[TABLE]["result"]
    state = result["worst_state"][0][0]
    levels = {pin: int(value) for pin, value in re.findall(r"\b(CLK|D)=([01])", state)}
    return (result["values"][0][0] * 1e-9, result["index_1"][0] * 1e-9, result["index_2"][0] * 1e-9,
            levels, result["load_pf"], data["includes"])


def subckt_ports(text, name):
    match = re.search(r"(?im)^\.subckt\s+%s\s+(.*(?:\n\+.*)*)" % name, text)
    assert match, "no subcircuit %s" % name
    return match.group(1).replace("\n+", " ").split()


def hand_deck(kit, value, related_slew, constrained_slew, levels, load_pf, netlist):
    corner = kit.corner("tt")
    span = 0.6          # the kit's 20% to 80% slew thresholds
    ramp_related, ramp_constrained = related_slew / span, constrained_slew / span
    vdd = corner.vdd
    release = 1.0e-9
    ports = subckt_ports(netlist.read_text(), CELL)
    lines = ["* aft-clock test: SET_B released before RESET_B at five skews, one flop each",
             '.lib "%s" %s' % (kit.model_library, corner.process), '.include "%s"' % netlist,
             ".temp %g" % corner.temp, ".options reltol=1e-4",
             "vvpwr vpwr 0 %g" % vdd, "vvgnd vgnd 0 0",
             "vclk clk 0 %g" % (vdd * levels["CLK"]), "vd d 0 %g" % (vdd * levels["D"]),
             "vreset reset_b 0 pwl(0 0 %.6e 0 %.6e %g)" % (release - ramp_related / 2, release + ramp_related / 2, vdd)]
    nets = {"CLK": "clk", "D": "d", "RESET_B": "reset_b", "VGND": "vgnd", "VNB": "vgnd", "VPB": "vpwr",
            "VPWR": "vpwr"}
    for k, offset in enumerate(OFFSETS_PS):
        skew = value + offset * 1e-12
        edge = release - skew
        lines.append("vset%d set%d 0 pwl(0 0 %.6e 0 %.6e %g)" % (k, k, edge - ramp_constrained / 2,
                                                                 edge + ramp_constrained / 2, vdd))
        own = dict(nets, SET_B="set%d" % k, Q="q%d" % k, Q_N="qn%d" % k)
        lines.append("x%d %s %s" % (k, " ".join(own[port] for port in ports), CELL))
        lines.append("cq%d q%d 0 %.6e" % (k, k, load_pf * 1e-12))
        lines.append("cqn%d qn%d 0 %.6e" % (k, k, load_pf * 1e-12))
    lines += [".control", "tran 1e-12 %.6e" % (release + 2e-9),
              "wrdata final.txt %s" % " ".join("v(q%d)" % k for k in range(len(OFFSETS_PS))), "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_committed_value_against_hand_sweep(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the PATH"
    value, related_slew, constrained_slew, levels, load_pf, includes = committed_point()
    netlist = tmp_path / (CELL + ".spice")
    shutil.copy2(FIXTURE, netlist)
    recorded = includes
    assert recorded["build/extracted/%s.spice" % CELL] == hashlib.sha256(netlist.read_bytes()).hexdigest(), \
        "the fixture is not the netlist that the committed value was measured on"

    print("%s: %.2f ps at %s; sweeping the skew by hand" % (TABLE, value * 1e12, levels))
    (tmp_path / "sweep.sp").write_text(hand_deck(Kit(), value, related_slew, constrained_slew, levels,
                                                 load_pf, netlist))
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    run = subprocess.run([ngspice, "-b", "sweep.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600,
                         env=dict(os.environ, OMP_NUM_THREADS="1", HOME=str(tmp_path)))
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    rows = np.loadtxt(tmp_path / "final.txt")
    final = rows[-1, 1::2] / Kit().corner("tt").vdd
    for offset, level in zip(OFFSETS_PS, final):
        print("    skew %+.0f ps from the value: Q ends at %.3f of VDD" % (offset, level))

    # RESET_B, released last, wins only at skews from the value on
    for offset, level in zip(OFFSETS_PS, final):
        wanted = 0.0 if offset > 0 else 1.0
        assert abs(level - wanted) < HOLD, "skew %+.0f ps: Q at %.3f of VDD, not %g" % (offset, level, wanted)
