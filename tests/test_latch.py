"""Latch bench tests"""

import dataclasses
import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest
import sympy

from aft_clock.benches import direct, kinds
from aft_clock.benches.constraint import AFTER, CHANGES, HOLDS, Judge, Planner, Table, run_table
from aft_clock.benches.core import Bench, BenchError
from aft_clock.benches.flop import PROLOGUE_EDGE, FlopTimeline
from aft_clock.benches.latch import LatchPlanner, LatchTimeline, data_states, transparent_states
from aft_clock.benches.states import State, evaluate, next_state
from aft_clock.characterize import Context
from aft_clock.conditions import checks
from aft_clock.equations import read_cell

import fake_session
from fake_session import assert_bisected

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
CASES = ROOT / "tests" / "cases"
LATCH_PATH = CELLS / "sky130_fd_sc_hd__dlxtp_1.eqn"
FLOP_PATH = CELLS / "sky130_fd_sc_hd__dfrtp_4.eqn"
EXTRACTED = ROOT / "build" / "extracted" / "sky130_fd_sc_hd__dlxtp_1.spice"
DECK = CASES / "dlxtp_1_d_to_q.sp"
SUPPLY_PORTS = ["VGND", "VNB", "VPB", "VPWR"]
STORAGE = "a_713_21"          # output stage's gate in the extracted dlxtp_1

PS = 1e-12
NS = 1e-9
VDD = 1.8

FAST = 20 * PS
LOAD = 0.005
RELATED = [50 * PS, 200 * PS]
CONSTRAINED = [80 * PS]

# judge waveforms
RELAXED_DELAY = 300 * PS
OUTPUT_RAMP = 80 * PS
SAMPLE = 5 * PS



def cell_of(path):
    cell = read_cell(path)
    assert len(cell.elements) == 1
    return cell, cell.elements[0]


def bench_of(cell):
    return Bench(cell=cell.name, netlist=Path("unused.spice"),
                 ports=list(cell.inputs) + SUPPLY_PORTS + list(cell.outputs),
                 inputs=list(cell.inputs), outputs=list(cell.outputs), corner="tt", process="tt",
                 vdd=VDD, temp=25.0, models=Path("unused.lib.spice"))


def find(cell, kind, pin):
    found = [check for check in checks(cell) if check.kind == kind and check.pin == pin]
    assert len(found) == 1, found
    return found[0]


def summary(states):
    return [(state.levels, state.stored, state.captured, state.holds) for state in states]


@pytest.fixture(scope="module")
def latch():
    cell, element = cell_of(LATCH_PATH)
    return cell, element, bench_of(cell)


# Planner points

def planned(latch, kind, edge, offset, related, constrained):
    cell, element, bench = latch
    check = find(cell, kind, "D")
    states = kinds.of(element).table_states(cell, element, check, edge)
    table = Table(check, edge, states, [related], [constrained])
    planner = kinds.of(element).planner(bench, cell, element, FAST, LOAD)
    assert isinstance(planner, LatchPlanner)
    return planner.point(table, states[0], related, constrained, offset)


RAMPS = [(50 * PS, 200 * PS), (200 * PS, 50 * PS)]


@pytest.mark.parametrize("related, constrained", RAMPS, ids=["slower_data", "slower_gate"])
@pytest.mark.parametrize("offset", [70 * PS, 0.0, -70 * PS], ids=["+70ps", "0ps", "-70ps"])
@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_planner_places_data_against_the_closing_edge(latch, kind, edge, offset, related, constrained):
    print("planner: dlxtp_1 %s of D %s at %+.0f ps, GATE %.0f ps, D %.0f ps"
          % (kind, edge, offset / PS, related / PS, constrained / PS))
    point = planned(latch, kind, edge, offset, related, constrained)
    timeline = point.timeline
    new = 1 if edge == "rise" else 0

    # open from time 0 with the old level on D
    assert timeline.initial["GATE"] == 1
    assert timeline.initial["D"] == 1 - new
    assert timeline.pwl("GATE")[0] == (0.0, VDD)
    (closing,) = timeline.edges["GATE"]
    (data,) = timeline.edges["D"]
    assert closing.level == 0 and closing.slew == related
    assert data.level == new and data.slew == constrained

    # D against the closing edge
    if kind == "setup":
        assert closing.time - data.time == pytest.approx(offset, abs=1e-6 * PS)
        assert point.reference == data.time
    else:
        assert data.time - closing.time == pytest.approx(offset, abs=1e-6 * PS)
        assert point.reference == closing.time
    if offset < 0:
        assert (data.time > closing.time) == (kind == "setup")

    # window from the earlier start
    half_related, half_constrained = timeline.ramp(related) / 2, timeline.ramp(constrained) / 2
    starts = (closing.time - half_related, data.time - half_constrained)
    assert point.reference_start == min(starts)
    assert point.stop == pytest.approx(max(closing.time + half_related, data.time + half_constrained) + AFTER)
    settled = PROLOGUE_EDGE + latch[2].settle(LOAD)
    assert min(starts) >= settled - 1e-6 * PS


def test_setup_and_hold_reference_edges_differ(latch):
    """The same edges give a setup timed from D and a hold timed from the closing edge."""
    setup = planned(latch, "setup", "rise", 60 * PS, *RAMPS[0])
    hold = planned(latch, "hold", "rise", -60 * PS, *RAMPS[0])
    print("planner: setup reference %.1f ps, hold reference %.1f ps" % (setup.reference / PS, hold.reference / PS))
    assert setup.timeline.edges == hold.timeline.edges
    assert setup.reference == setup.timeline.edges["D"][0].time
    assert hold.reference == hold.timeline.edges["GATE"][0].time
    assert hold.reference - setup.reference == pytest.approx(60 * PS, abs=1e-6 * PS)


# Criteria on made-up waveforms

def relaxed_point(latch, kind, edge):
    cell, element, bench = latch
    check = find(cell, kind, "D")
    states = data_states(cell, element, check, edge)
    table = Table(check, edge, states, RELATED, CONSTRAINED)
    planner = LatchPlanner(bench, cell, element, FAST, LOAD)
    offset = planner.relaxed(table, RELATED[0], CONSTRAINED[0])
    return planner.point(table, states[0], RELATED[0], CONSTRAINED[0], offset), states[0]


def level(time, corners):
    return np.interp(time, [t for t, _ in corners], [share * VDD for _, share in corners])


def waves(bench, point, output, storage):
    """Q and storage samples every 5 ps and at every corner, from (time, share of VDD) corners."""
    corners = [t for t, _ in output] + [t for t, _ in storage]
    time = np.union1d(np.arange(0.0, point.stop, SAMPLE), corners + [point.stop])
    return {"time": time, bench.node("Q"): level(time, output), bench.node(STORAGE): level(time, storage)}


def change(point, start, old, new, kept=1.0):
    """Corners of Q moving from `old` to `new` centred at `start`, keeping `kept` of the swing
    from 0.3 ns before the window ends."""
    end = old + kept * (new - old)
    return [(0.0, old), (start - OUTPUT_RAMP / 2, old), (start + OUTPUT_RAMP / 2, new),
            (point.stop - 0.5 * NS, new), (point.stop - 0.3 * NS, end), (point.stop, end)]


def inverse(corners):
    return [(t, 1 - share) for t, share in corners]


def steady(point, held):
    return [(0.0, held), (point.stop, held)]


def glitch(point, held, move, at):
    toward = held + move * (1 - 2 * held)
    return [(0.0, held), (at - 50 * PS, held), (at, toward), (at + 50 * PS, held), (point.stop, held)]


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("growth, passes", [(1.099, True), (1.101, False)], ids=["grown_9.9%", "grown_10.1%"])
def test_setup_pushout_from_the_data_edge(latch, edge, growth, passes):
    print("latch setup: D %s, D to Q delay grown to %.3f of the relaxed delay" % (edge, growth))
    bench = latch[2]
    point, state = relaxed_point(latch, "setup", edge)
    judge = Judge(bench, "Q", STORAGE, state.captured, CHANGES)
    judge.reference_delay = RELAXED_DELAY
    data_edge = point.timeline.edges["D"][0].time
    output = change(point, data_edge + growth * RELAXED_DELAY, state.stored, state.captured)
    passed, delay = judge.judge(waves(bench, point, output, inverse(output)), point)
    assert delay == pytest.approx(growth * RELAXED_DELAY, abs=1e-3 * PS)
    assert bool(passed) is passes


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("kept, passes", [(1.0, True), (0.0, False)], ids=["new_level", "old_level"])
def test_setup_output_must_keep_the_new_value_after_closing(latch, edge, kept, passes):
    print("latch setup: D %s, Q keeps %.0f%% of its move when the window ends" % (edge, kept * 100))
    bench = latch[2]
    point, state = relaxed_point(latch, "setup", edge)
    judge = Judge(bench, "Q", STORAGE, state.captured, CHANGES)
    judge.reference_delay = RELAXED_DELAY
    output = change(point, point.reference + RELAXED_DELAY, state.stored, state.captured, kept=kept)
    passed, delay = judge.judge(waves(bench, point, output, inverse(output)), point)
    assert delay == pytest.approx(RELAXED_DELAY, abs=1e-3 * PS)
    assert bool(passed) is passes


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("node", ["Q", "storage"])
@pytest.mark.parametrize("move, passes", [(0.099, True), (0.101, False)], ids=["moved_9.9%", "moved_10.1%"])
def test_hold_move_of_q_and_of_the_storage_node(latch, edge, node, move, passes):
    bench = latch[2]
    point, state = relaxed_point(latch, "hold", edge)
    assert state.holds
    held = state.stored
    print("latch hold: D %s, %s held at %d moves %.1f%% of the swing" % (edge, node, held, move * 100))
    judge = Judge(bench, "Q", STORAGE, held, HOLDS)
    at = point.reference + 200 * PS
    output = glitch(point, held, move, at) if node == "Q" else steady(point, held)
    storage = glitch(point, 1 - held, move, at) if node == "storage" else steady(point, 1 - held)
    passed, worst = judge.judge(waves(bench, point, output, storage), point)
    assert worst == pytest.approx(move * VDD)
    assert bool(passed) is passes


# data_states and transparent_states

def test_dlxtp_data_states():
    cell, element = cell_of(LATCH_PATH)
    found = {(kind, edge): summary(data_states(cell, element, find(cell, kind, "D"), edge))
             for kind in ("setup", "hold") for edge in ("rise", "fall")}
    print("data_states of dlxtp_1: %s" % found)
    assert found == {
        ("setup", "rise"): [({}, 0, 1, False)],
        ("setup", "fall"): [({}, 1, 0, False)],
        ("hold", "rise"): [({}, 0, 0, True)],
        ("hold", "fall"): [({}, 1, 1, True)],
    }


def test_dlxtp_transparent_states():
    cell, element = cell_of(LATCH_PATH)
    found = {(output, pin): summary(transparent_states(cell, element, "D", output, pin))
             for output in ("rise", "fall") for pin in ("rise", "fall")}
    print("transparent_states of dlxtp_1: %s" % found)
    assert found == {
        ("rise", "rise"): [({"GATE": 1}, 0, 1, False)],
        ("rise", "fall"): [],
        ("fall", "rise"): [],
        ("fall", "fall"): [({"GATE": 1}, 1, 0, False)],
    }


TWO_DATA = {
    # pin: other pin
    "A": "B",
    "B": "A",
}


@pytest.mark.parametrize("pin", ["A", "B"])
def test_two_data_pins_data_states(pin):
    cell, element = cell_of(CASES / "latch_two_data.eqn")
    other = TWO_DATA[pin]
    found = {(kind, edge): summary(data_states(cell, element, find(cell, kind, pin), edge))
             for kind in ("setup", "hold") for edge in ("rise", "fall")}
    print("data_states of %s in the two-data latch: %s" % (pin, found))
    assert found == {
        ("setup", "rise"): [({other: 1}, 0, 1, False)],
        ("setup", "fall"): [({other: 1}, 1, 0, False)],
        ("hold", "rise"): [({other: 1}, 0, 0, True)],
        ("hold", "fall"): [({other: 1}, 1, 1, True)],
    }


@pytest.mark.parametrize("pin", ["A", "B"])
def test_two_data_pins_transparent_states(pin):
    cell, element = cell_of(CASES / "latch_two_data.eqn")
    other = TWO_DATA[pin]
    found = {(output, edge): summary(transparent_states(cell, element, pin, output, edge))
             for output in ("rise", "fall") for edge in ("rise", "fall")}
    print("transparent_states of %s in the two-data latch: %s" % (pin, found))
    assert found == {
        ("rise", "rise"): [({other: 1, "GATE": 1}, 0, 1, False)],
        ("rise", "fall"): [],
        ("fall", "rise"): [],
        ("fall", "fall"): [({other: 1, "GATE": 1}, 1, 0, False)],
    }


def test_two_data_pins_state_that_is_excluded_fails():
    print("data_states: a condition with the other pin low leaves A no state, which must raise")
    cell, element = cell_of(CASES / "latch_two_data.eqn")
    check = dataclasses.replace(find(cell, "setup", "A"), condition=~sympy.Symbol("B"))
    with pytest.raises(BenchError, match="setup rise of A has no state where it alone moves Q"):
        data_states(cell, element, check, "rise")


@pytest.mark.parametrize("kind, edge, wanted", [
    ("setup", "rise", [({}, 1, 0, False)]),
    ("setup", "fall", [({}, 0, 1, False)]),
    ("hold", "rise", [({}, 1, 1, True)]),
    ("hold", "fall", [({}, 0, 0, True)]),
])
def test_inverted_data_latch_states(kind, edge, wanted):
    print("data_states: %s %s of D in a latch that stores !D" % (kind, edge))
    cell, element = cell_of(CASES / "latch_inverted_data.eqn")
    assert summary(data_states(cell, element, find(cell, kind, "D"), edge)) == wanted


def test_xor_data_latch_is_timed_in_both_directions():
    print("data_states: setup rise of A in a latch that stores A ^ B keeps B=0 and B=1")
    cell, element = cell_of(CASES / "latch_xor_data.eqn")
    found = data_states(cell, element, find(cell, "setup", "A"), "rise")
    assert [(state.levels, state.stored, state.captured) for state in found] == [({"B": 0}, 0, 1), ({"B": 1}, 1, 0)]


def test_xor_data_latch_arc_is_refused():
    print("transparent_arcs: A moves Q both ways in a latch that stores A ^ B, which must raise")
    cell, element = cell_of(CASES / "latch_xor_data.eqn")
    with pytest.raises(BenchError, match="is not unate"):
        kinds.of(element).arcs(cell, element, ["Q"])


def test_dlxtp_arcs():
    cell, element = cell_of(LATCH_PATH)
    arcs = kinds.of(element).arcs(cell, element, ["Q"])
    found = [(arc.name(), arc.timing_type, arc.timing_sense, arc.related_edge) for arc in arcs]
    print("arcs of dlxtp_1: %s" % found)
    assert found == [("D_Q_rise", "combinational", "positive_unate", "rise"),
                     ("D_Q_fall", "combinational", "positive_unate", "fall"),
                     ("GATE_Q_rise", "rising_edge", "non_unate", "rise"),
                     ("GATE_Q_fall", "rising_edge", "non_unate", "rise")]


# Worst state of run_table

@dataclass
class FakeLatch:
    """Made-up latch that answers a transient from the PWL points of its inputs.

    The latch is open from time 0 and closes at the one falling edge of its enable. A data
    edge more than `setup` before the closing edge moves the output `delay` later and the
    output keeps the new value; an edge within (setup, hold) of the closing edge makes the
    output glitch halfway and return; a later edge leaves the output alone.
    """

    bench: Bench
    element: object
    windows: object                 # other data levels -> (setup, hold), s
    delay: float = 150 * PS
    ramp: float = 60 * PS

    def edges(self, points):
        found = []
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if v0 != v1:
                found.append(((t0 + t1) / 2, int(v1 > self.bench.vdd / 2)))
        return found

    def respond(self, sources, step, stop, vectors):
        pins = self.bench.inputs
        enable = self.element.clock_pin
        initial = {pin: int(sources["v" + pin.lower()][0][1] > self.bench.vdd / 2) for pin in pins}
        edges = {pin: self.edges(sources["v" + pin.lower()]) for pin in pins}
        if initial[enable] != 1 or [new for _, new in edges[enable]] != [0]:
            raise AssertionError("the fake latch needs the enable high from 0 with one closing edge")
        closing = edges[enable][0][0]
        moving = [pin for pin in pins if pin != enable and edges[pin]]
        if len(moving) != 1 or len(edges[moving[0]]) != 1:
            raise AssertionError("the fake latch needs one data edge, not %s" % edges)
        pin = moving[0]
        middle, new = edges[pin][0]
        logic = next_state(self.element, 0)
        stored = evaluate(logic, {p: initial[p] for p in pins if p != enable})
        levels = {p: initial[p] for p in pins if p != enable and p != pin}
        setup, hold = self.windows(levels)
        passed = evaluate(logic, dict(levels, **{pin: new}))

        # Q moves as (50% time, share of VDD)
        moves = []
        if passed != stored and middle <= closing - setup:
            moves.append((middle + self.delay, passed))
        elif passed != stored and middle < closing + hold:
            moves.append((middle + self.delay, 0.5))
            moves.append((middle + self.delay + 2 * self.ramp, stored))

        corners, present = [(0.0, stored)], stored
        for time_, share in moves:
            corners.append((time_ - self.ramp / 2, present))
            corners.append((time_ + self.ramp / 2, share))
            present = share
        times = [t for t, _ in corners if t <= stop]
        time = np.union1d(np.arange(0.0, stop, step), times + [stop])
        output = level(time, corners)
        return {"time": time, vectors[0]: output, vectors[1]: self.bench.vdd - output}


def install(monkeypatch, fake):
    return fake_session.install(monkeypatch, fake, "Q", STORAGE)


SLOW = (70 * PS, 55 * PS)
QUICK = (40 * PS, 30 * PS)


def xor_states(cell, element, kind, edge):
    """Both levels of B for A in the latch that stores A ^ B: with B low Q follows A, with B
    high Q moves against it."""
    check = find(cell, kind, "A")
    new = 1 if edge == "rise" else 0
    follows = data_states(cell, element, dataclasses.replace(check, condition=~sympy.Symbol("B")), edge)
    assert summary(follows) == [({"B": 0}, 1 - new, new if kind == "setup" else 1 - new, kind == "hold")]
    against = State({"B": 1}, new, 1 - new if kind == "setup" else new, holds=kind == "hold")
    return check, follows + [against]


@pytest.mark.parametrize("slower", [0, 1], ids=["slower_B0", "slower_B1"])
@pytest.mark.parametrize("first_worse", [True, False], ids=["first_worse", "second_worse"])
@pytest.mark.parametrize("kind, edge, side", [("setup", "rise", 0), ("setup", "fall", 0), ("hold", "rise", 1),
                                              ("hold", "fall", 1)])
def test_run_table_writes_the_greater_latch_state(monkeypatch, tmp_path, kind, edge, side, slower, first_worse):
    cell, element = cell_of(CASES / "latch_xor_data.eqn")
    bench = bench_of(cell)
    check, states = xor_states(cell, element, kind, edge)
    if (states[0].levels["B"] == slower) != first_worse:
        states = states[::-1]
    windows = {slower: SLOW, 1 - slower: QUICK}
    print("run_table: latch %s of A %s, states %s, slower state B=%d"
          % (kind, edge, [state.label() for state in states], slower))
    sessions = install(monkeypatch, FakeLatch(bench, element, lambda levels: windows[levels["B"]]))
    table = Table(check, edge, states, RELATED, CONSTRAINED)
    planner = kinds.of(element).planner(bench, cell, element, FAST, LOAD)
    values, trials, log, usage = run_table(bench, cell, element, table, tmp_path / "run", FAST, LOAD, STORAGE,
                                           planner=planner)
    print("run_table: %d trials, values %s" % (
        sum(trials.values()), {key: "%.2f ps" % (value[0] / PS) for key, value in values.items()}))
    assert len(sessions) == 1 and sessions[0].closed
    assert usage["analyses"]["tran"] == sessions[0].transients == sum(trials.values())
    slow_label = next(state.label() for state in states if state.levels["B"] == slower)
    quick_label = next(state.label() for state in states if state.levels["B"] != slower)
    assert (states[0].label() == slow_label) == first_worse
    assert sorted(values) == [(RELATED[0], CONSTRAINED[0]), (RELATED[1], CONSTRAINED[0])]
    for value, label, by_state in values.values():
        assert_bisected(by_state[slow_label], SLOW[side])
        assert_bisected(by_state[quick_label], QUICK[side])
        assert label == slow_label
        assert value == by_state[slow_label]


# Timelines and element kinds

def test_latch_timeline_refuses_a_flip_flop():
    cell, element = cell_of(FLOP_PATH)
    with pytest.raises(BenchError, match="needs a flipflop bench, not a latch bench"):
        LatchTimeline(bench_of(cell), cell, element, FAST)
    with pytest.raises(BenchError, match="needs a flipflop bench, not a latch bench"):
        LatchPlanner(bench_of(cell), cell, element, FAST, LOAD)


def test_flop_timeline_refuses_a_latch():
    cell, element = cell_of(LATCH_PATH)
    with pytest.raises(BenchError, match="needs a latch bench, not a flipflop bench"):
        FlopTimeline(bench_of(cell), cell, element, FAST)
    with pytest.raises(BenchError, match="needs a latch bench, not a flipflop bench"):
        Planner(bench_of(cell), cell, element, FAST, LOAD)


def test_element_kinds():
    latch_cell, latch_element = cell_of(LATCH_PATH)
    flop_cell, flop_element = cell_of(FLOP_PATH)
    assert kinds.of(latch_element).name == "latch"
    assert kinds.of(flop_element).name == "flipflop"
    assert isinstance(kinds.of(latch_element).timeline(bench_of(latch_cell), latch_cell, latch_element, FAST),
                      LatchTimeline)
    unknown = dataclasses.replace(flop_element, kind="nokit")
    with pytest.raises(BenchError, match="nokit Q has no bench kind"):
        kinds.of(unknown)


# ngspice: a hand-written deck against run_points

TRANSITION = 0.1 * NS
LOAD_PF = 0.0089506
AGREE_SECONDS = 1 * PS
AGREE_SHARE = 0.01
DECK_LIBRARY = '.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt'


def agrees(first, second):
    return abs(first - second) <= max(AGREE_SECONDS, AGREE_SHARE * min(abs(first), abs(second)))


@pytest.fixture(scope="module")
def context():
    assert EXTRACTED.is_file(), "no extracted netlist %s; run make extract" % EXTRACTED
    return Context(LATCH_PATH, "tt", str(EXTRACTED))


def start_deck(deck, folder):
    """ngspice -b on a deck in its own folder, on one thread."""
    ngspice = shutil.which("ngspice")
    assert ngspice is not None, "ngspice is not on the PATH"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    root = os.environ.get("PDK_ROOT") or "/opt/pdk"
    env = dict(os.environ, PDK_ROOT=root, OMP_NUM_THREADS="1", HOME=str(folder))
    output = open(folder / "ngspice.out", "w")
    process = subprocess.Popen([ngspice, "-b", str(deck)], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                               env=env)
    output.close()
    return process


def finish_deck(process, folder):
    try:
        status = process.wait(timeout=900)
    finally:
        if process.poll() is None:
            process.kill()
            process.wait()
    text = (folder / "ngspice.out").read_text()
    assert status == 0, text[-3000:]
    values = {}
    for name in ("d_q_rise", "d_q_fall"):
        match = re.search(r"(?m)^%s\s*=\s*([-+0-9.eE]+)" % name, text)
        assert match is not None, "no %s in the ngspice output:\n%s" % (name, text[-3000:])
        values[name] = float(match.group(1))
    return values


@pytest.fixture(scope="module")
def hand_runs(context, tmp_path_factory):
    """The hand-written deck, on the model library that the benches read."""
    text = DECK.read_text()
    assert text.count(DECK_LIBRARY) == 1, "the deck has no line %s" % DECK_LIBRARY
    root = os.environ.get("PDK_ROOT") or "/opt/pdk"
    assert DECK_LIBRARY.replace("$PDK_ROOT", root) == '.lib "%s" %s' % (context.bench.models, context.corner.process)
    folder = tmp_path_factory.mktemp("hand_deck")
    started = time.time()
    print("latch: ngspice -b %s" % DECK)
    found = finish_deck(start_deck(DECK, folder), folder)
    print("latch: hand-written deck gave %s in %.0f s" % (found, time.time() - started))
    return found


@pytest.fixture(scope="module")
def points(context, hand_runs, tmp_path_factory):
    """D to Q rise and fall from run_points at the deck's transition and load, one process at a time."""
    found = {}
    for name in ("D_Q_rise", "D_Q_fall"):
        arc = context.arc(name)
        folder = tmp_path_factory.mktemp("points") / name
        results, usage = direct.run_points(context.bench, context.cell, context.element, arc,
                                           [(TRANSITION, LOAD_PF)], folder, context.fast,
                                           context.loads(arc.output)[0])
        assert usage["processes"] == 1
        assert len(results) == 1 and len(results[0]["delay"]) == 1
        print("latch: run_points %s in state %s gave %.2f ps" % (name, results[0]["state"],
                                                                  results[0]["delay"][0] / PS))
        found[name] = results[0]["delay"][0]
    return found


def test_ngspice_deck_uses_the_kit_thresholds(context):
    bench = context.bench
    print("latch: kit thresholds %.2f %.2f %.2f" % (bench.slew_lower, bench.delay_threshold, bench.slew_upper))
    assert (bench.slew_lower, bench.delay_threshold, bench.slew_upper) == (0.2, 0.5, 0.8)
    text = DECK.read_text()
    assert context.bench.vdd == VDD and "vgate gate 0 %g" % VDD in text
    assert "val=%g" % (bench.delay_threshold * bench.vdd) in text
    assert "0.916666667n 0 1.083333333n 1.8" in text
    assert TRANSITION / bench.slew_span == pytest.approx((1.083333333 - 0.916666667) * NS, abs=1e-6 * PS)
    assert "cq q 0 %gp" % LOAD_PF in text
    assert context.storage == STORAGE


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_ngspice_deck_matches_run_points(hand_runs, points, edge):
    deck, bench = hand_runs["d_q_" + edge], points["D_Q_" + edge]
    print("latch: D to Q %s %.2f ps by hand, %.2f ps from run_points"
          % (edge, deck / PS, bench / PS))
    assert agrees(deck, bench)


def test_ngspice_rise_and_fall_differ_beyond_20ps(hand_runs, points):
    """A swapped output edge would pass the comparisons above only if the edges agreed."""
    rise, fall = points["D_Q_rise"], points["D_Q_fall"]
    print("latch: run_points rise %.2f ps, fall %.2f ps" % (rise / PS, fall / PS))
    assert abs(rise - fall) > 20 * PS
    print("latch: deck rise %.2f ps, fall %.2f ps" % (hand_runs["d_q_rise"] / PS, hand_runs["d_q_fall"] / PS))
    assert abs(hand_runs["d_q_rise"] - hand_runs["d_q_fall"]) > 20 * PS
