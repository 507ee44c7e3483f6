"""Clock gate bench tests"""

import dataclasses
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from aft_clock.benches import kinds
from aft_clock.benches.clockgate import (ClockGatePlanner, check_pulse, clock_arcs, clock_levels, clock_pulse_states,
                                         enable_states, gated_output)
from aft_clock.benches.constraint import AFTER, CHANGES, HOLDS, Judge, Table, run_table
from aft_clock.benches.core import Bench, BenchError
from aft_clock.benches.flop import PROLOGUE_EDGE
from aft_clock.characterize import Context
from aft_clock.conditions import checks
from aft_clock.equations import read_cell
from aft_clock.surrogate.stages import find_stages, load_subckt, output_stage_gate

import fake_session
from fake_session import assert_bisected

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
CASES = ROOT / "tests" / "cases"
FIXTURES = ROOT / "tests" / "fixtures"
GATE_CELL = "sky130_fd_sc_hd__dlclkp_4"
GATE_PATH = CELLS / (GATE_CELL + ".eqn")
EXTRACTED = FIXTURES / (GATE_CELL + ".extracted.spice")
SUPPLY_PORTS = ["VGND", "VNB", "VPB", "VPWR"]
STORAGE = "a_953_297"         # output stage's gate in the extracted dlclkp_4, the NAND of CLK and the latch

PS = 1e-12
NS = 1e-9
VDD = 1.8

FAST = 20 * PS
LOAD = 0.005
RELATED = [50 * PS, 80 * PS]
CONSTRAINED = [80 * PS]

# judge waveforms
RELAXED_DELAY = 250 * PS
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
    return [(state.levels, state.stored, state.captured, state.holds, state.level) for state in states]


@pytest.fixture(scope="module")
def gate():
    cell, element = cell_of(GATE_PATH)
    return cell, element, bench_of(cell)


# Kind and gated output

def test_dlclkp_is_a_clock_gate(gate):
    cell, element, bench = gate
    kind = kinds.of(element)
    print("kinds: %s %s is a %s" % (cell.name, element.output, kind.name))
    assert kind.name == "clock_gate"
    assert gated_output(cell, element) == "GCLK"
    assert kind.observed(cell, element) == "GCLK"
    assert clock_levels(cell, element) == {(0, 0): 0, (0, 1): 0, (1, 0): 0, (1, 1): 1}
    check_pulse(cell, element)
    planner = kind.planner(bench, cell, element, FAST, LOAD)
    assert isinstance(planner, ClockGatePlanner)
    assert planner.output == "GCLK"


@pytest.mark.parametrize("name, words", [
    ("clock_gate_or_output.eqn", "nokit_clock_gate_or: GCLK is not the clock ANDed with the latch L"),
    ("clock_gate_open_high.eqn", "nokit_clock_gate_open_high: the latch L must be open while CLK is low"),
    ("clock_gate_two_outputs.eqn", "nokit_clock_gate_two_outputs: 2 outputs read the latch L, not one"),
], ids=["or_output", "open_while_high", "two_outputs"])
def test_made_up_clock_gate_is_refused(name, words):
    print("kinds: %s must be refused with %r" % (name, words))
    cell, element = cell_of(CASES / name)
    assert element.output in cell.temps
    with pytest.raises(BenchError) as info:
        check_pulse(cell, element)
    assert str(info.value) == words
    with pytest.raises(BenchError) as info:
        kinds.of(element)
    assert str(info.value) == words


def test_two_outputs_refused_by_gated_output():
    cell, element = cell_of(CASES / "clock_gate_two_outputs.eqn")
    print("gated_output: GCLK and GCLK_N of %s both read L" % cell.name)
    with pytest.raises(BenchError, match="2 outputs read the latch L, not one"):
        gated_output(cell, element)


# States and arcs

ENABLE_STATES = {
    # (check, GATE edge): (levels, stored, captured, holds, level of GCLK)
    ("setup", "rise"): [({}, 0, 1, False, 1)],
    ("setup", "fall"): [({}, 1, 0, True, 0)],
    ("hold", "rise"): [({}, 0, 0, True, 0)],
    ("hold", "fall"): [({}, 1, 1, False, 1)],
}


@pytest.mark.parametrize("kind, edge", list(ENABLE_STATES), ids=["_".join(key) for key in ENABLE_STATES])
def test_enable_states(gate, kind, edge):
    cell, element, _ = gate
    check = find(cell, kind, "GATE")
    assert check.related_pin == "CLK" and check.timing_type == kind + "_rising"
    found = summary(enable_states(cell, element, check, edge))
    print("enable_states: %s of GATE %s gives %s" % (kind, edge, found))
    assert found == ENABLE_STATES[(kind, edge)]
    assert summary(kinds.of(element).table_states(cell, element, check, edge)) == found


def test_enable_states_refuse_the_clock(gate):
    cell, element, _ = gate
    check = dataclasses.replace(find(cell, "setup", "GATE"), pin="CLK")
    print("enable_states: a setup of CLK must raise")
    with pytest.raises(BenchError, match="the clock gate's enable must be its one data pin, not CLK"):
        enable_states(cell, element, check, "rise")


def test_clock_pulse_states(gate):
    cell, element, _ = gate
    check = find(cell, "min_pulse_width", "CLK")
    assert check.edges == ("low",)
    found = summary(clock_pulse_states(cell, element, check))
    print("clock_pulse_states: CLK low pulse gives %s" % found)
    assert found == [({"GATE": 1}, 0, 1, False, 1)]
    assert summary(kinds.of(element).table_states(cell, element, check, "low")) == found


def test_clock_arcs(gate):
    cell, element, _ = gate
    arcs = clock_arcs(cell, element, ["GCLK"])
    found = [(arc.output, arc.related_pin, arc.timing_type, arc.timing_sense, arc.related_edge, arc.output_edge,
              summary(arc.states)) for arc in arcs]
    print("clock_arcs: %s" % found)
    assert found == [
        ("GCLK", "CLK", "combinational", "positive_unate", "rise", "rise", [({"CLK": 0, "GATE": 1}, 1, 1, False, 1)]),
        ("GCLK", "CLK", "combinational", "positive_unate", "fall", "fall", [({"CLK": 1, "GATE": 1}, 1, 1, False, 0)]),
    ]
    assert [arc.name() for arc in kinds.of(element).arcs(cell, element, ["GCLK"])] == ["CLK_GCLK_rise", "CLK_GCLK_fall"]


def test_clock_arcs_without_the_gated_output(gate):
    cell, element, _ = gate
    print("clock_arcs: no arc when GCLK is not driven")
    assert clock_arcs(cell, element, []) == []


# Planner points

def planned(gate, kind, edge, offset, related, constrained):
    cell, element, bench = gate
    check = find(cell, kind, "GATE")
    states = kinds.of(element).table_states(cell, element, check, edge)
    table = Table(check, edge, states, [related], [constrained])
    planner = kinds.of(element).planner(bench, cell, element, FAST, LOAD)
    return planner.point(table, states[0], related, constrained, offset)


RAMPS = [(50 * PS, 200 * PS), (200 * PS, 50 * PS)]


@pytest.mark.parametrize("related, constrained", RAMPS, ids=["slower_gate", "slower_clock"])
@pytest.mark.parametrize("offset", [70 * PS, 0.0, -70 * PS], ids=["+70ps", "0ps", "-70ps"])
@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_planner_places_the_enable_against_the_rising_clock(gate, kind, edge, offset, related, constrained):
    print("planner: dlclkp_4 %s of GATE %s at %+.0f ps, CLK %.0f ps, GATE %.0f ps"
          % (kind, edge, offset / PS, related / PS, constrained / PS))
    point = planned(gate, kind, edge, offset, related, constrained)
    timeline = point.timeline
    new = 1 if edge == "rise" else 0

    # CLK low from time 0, so the latch is open, with the old level on GATE
    assert timeline.initial["CLK"] == 0
    assert timeline.pwl("CLK")[0] == (0.0, 0.0)
    assert timeline.initial["GATE"] == 1 - new
    (closing,) = timeline.edges["CLK"]
    (enable,) = timeline.edges["GATE"]
    assert closing.level == 1 and closing.slew == related
    assert enable.level == new and enable.slew == constrained

    # GATE against the rising CLK edge, which is the reference in both checks
    if kind == "setup":
        assert closing.time - enable.time == pytest.approx(offset, abs=1e-6 * PS)
    else:
        assert enable.time - closing.time == pytest.approx(offset, abs=1e-6 * PS)
    assert point.reference == closing.time

    # window from the earlier start
    half_related, half_constrained = timeline.ramp(related) / 2, timeline.ramp(constrained) / 2
    starts = (closing.time - half_related, enable.time - half_constrained)
    assert point.reference_start == min(starts)
    assert point.stop == pytest.approx(max(closing.time + half_related, enable.time + half_constrained) + AFTER)
    settled = PROLOGUE_EDGE + gate[2].settle(LOAD)
    assert min(starts) >= settled - 1e-6 * PS


def pulse_point(gate, related, width):
    cell, element, bench = gate
    check = find(cell, "min_pulse_width", "CLK")
    states = kinds.of(element).table_states(cell, element, check, "low")
    table = Table(check, "low", states, [related])
    planner = kinds.of(element).planner(bench, cell, element, FAST, LOAD)
    return planner.point(table, states[0], related, None, width), planner


@pytest.mark.parametrize("related", [50 * PS, 200 * PS], ids=["50ps", "200ps"])
@pytest.mark.parametrize("extra", [10 * PS, 300 * PS], ids=["ramp+10ps", "ramp+300ps"])
def test_planner_low_pulse_is_timed_from_its_ending_edge(gate, related, extra):
    ramp = related / gate[2].slew_span
    width = ramp + extra
    print("planner: dlclkp_4 CLK low pulse of %.1f ps, CLK %.0f ps" % (width / PS, related / PS))
    point, planner = pulse_point(gate, related, width)
    timeline = point.timeline
    assert timeline.ramp(related) == pytest.approx(ramp)

    # latch open from time 0 with GATE low, closed by the prologue edge
    assert timeline.initial == {"CLK": 0, "GATE": 0}
    prologue, falling, rising = timeline.edges["CLK"]
    assert (prologue.time, prologue.level, prologue.slew) == (PROLOGUE_EDGE, 1, FAST)

    # GATE rises while the latch is closed, before the pulse starts
    (enable,) = timeline.edges["GATE"]
    assert enable.level == 1
    assert enable.time - timeline.ramp(enable.slew) / 2 > prologue.time + timeline.ramp(FAST) / 2
    assert enable.time + timeline.ramp(enable.slew) / 2 < falling.time - timeline.ramp(related) / 2

    # the low pulse, timed from the rising edge that ends it
    assert (falling.level, rising.level) == (0, 1)
    assert falling.slew == rising.slew == related
    assert rising.time - falling.time == pytest.approx(width, abs=1e-6 * PS)
    assert point.reference == rising.time
    assert point.reference_start == pytest.approx(rising.time - timeline.ramp(related) / 2)
    assert point.stop == pytest.approx(rising.time + timeline.ramp(related) / 2 + AFTER)


# Criteria on made-up waveforms

def table_of(gate, kind, edge):
    cell, element, _ = gate
    pin = "CLK" if kind == "min_pulse_width" else "GATE"
    check = find(cell, kind, pin)
    states = kinds.of(element).table_states(cell, element, check, edge)
    assert len(states) == 1
    constrained = None if kind == "min_pulse_width" else CONSTRAINED
    return Table(check, edge, states, RELATED, constrained), states[0]


def relaxed_point(gate, kind, edge):
    cell, element, bench = gate
    table, state = table_of(gate, kind, edge)
    planner = kinds.of(element).planner(bench, cell, element, FAST, LOAD)
    constrained = table.constrained[0] if table.constrained else None
    offset = planner.relaxed(table, RELATED[0], constrained)
    return planner.point(table, state, RELATED[0], constrained, offset), state


def judge_of(bench, state):
    """The judge that run_table builds for a clock-gate state."""
    return Judge(bench, "GCLK", STORAGE, state.level, HOLDS if state.holds else CHANGES)


def level(time, corners):
    return np.interp(time, [t for t, _ in corners], [share * VDD for _, share in corners])


def waves(bench, point, output, storage):
    """GCLK and storage samples every 5 ps and at every corner, from (time, share of VDD) corners."""
    corners = [t for t, _ in output] + [t for t, _ in storage]
    time = np.union1d(np.arange(0.0, point.stop, SAMPLE), corners + [point.stop])
    return {"time": time, bench.node("GCLK"): level(time, output), bench.node(STORAGE): level(time, storage)}


def rise(point, start):
    """Corners of GCLK rising centred at `start` and staying high."""
    return [(0.0, 0), (start - OUTPUT_RAMP / 2, 0), (start + OUTPUT_RAMP / 2, 1), (point.stop, 1)]


def inverse(corners):
    return [(t, 1 - share) for t, share in corners]


def steady(point, held):
    return [(0.0, held), (point.stop, held)]


def glitch(point, held, move, at):
    toward = held + move * (1 - 2 * held)
    return [(0.0, held), (at - 50 * PS, held), (at, toward), (at + 50 * PS, held), (point.stop, held)]


PULSING = [("setup", "rise"), ("hold", "fall"), ("min_pulse_width", "low")]
BLOCKED = [("setup", "fall"), ("hold", "rise")]


@pytest.mark.parametrize("kind, edge", PULSING, ids=["_".join(key) for key in PULSING])
@pytest.mark.parametrize("growth, passes", [(1.099, True), (1.101, False)], ids=["grown_9.9%", "grown_10.1%"])
def test_gclk_delay_pushout_from_the_clock_edge(gate, kind, edge, growth, passes):
    print("clock gate %s %s: CLK to GCLK delay grown to %.3f of the relaxed delay" % (kind, edge, growth))
    bench = gate[2]
    point, state = relaxed_point(gate, kind, edge)
    assert not state.holds and state.level == 1
    clock = point.timeline.edges["CLK"][-1]
    assert clock.level == 1 and point.reference == clock.time
    judge = judge_of(bench, state)
    judge.reference_delay = RELAXED_DELAY
    output = rise(point, clock.time + growth * RELAXED_DELAY)
    passed, delay = judge.judge(waves(bench, point, output, inverse(output)), point)
    assert delay == pytest.approx(growth * RELAXED_DELAY, abs=1e-3 * PS)
    assert bool(passed) is passes


@pytest.mark.parametrize("kind, edge", PULSING, ids=["_".join(key) for key in PULSING])
def test_gclk_that_stays_low_fails_where_it_must_pulse(gate, kind, edge):
    print("clock gate %s %s: GCLK stays low, which must fail" % (kind, edge))
    bench = gate[2]
    point, state = relaxed_point(gate, kind, edge)
    judge = judge_of(bench, state)
    judge.reference_delay = RELAXED_DELAY
    passed, delay = judge.judge(waves(bench, point, steady(point, 0), steady(point, 1)), point)
    assert not passed and delay is None


@pytest.mark.parametrize("kind, edge", BLOCKED, ids=["_".join(key) for key in BLOCKED])
@pytest.mark.parametrize("node", ["GCLK", STORAGE])
@pytest.mark.parametrize("move, passes", [(0.099, True), (0.101, False)], ids=["moved_9.9%", "moved_10.1%"])
def test_blocked_pulse_moves_of_gclk_and_the_nand_node(gate, kind, edge, node, move, passes):
    bench = gate[2]
    point, state = relaxed_point(gate, kind, edge)
    assert state.holds and state.level == 0
    print("clock gate %s %s: %s moves %.1f%% of the swing from its held level" % (kind, edge, node, move * 100))
    judge = judge_of(bench, state)
    at = point.reference + 200 * PS
    output = glitch(point, 0, move, at) if node == "GCLK" else steady(point, 0)
    storage = glitch(point, 1, move, at) if node == STORAGE else steady(point, 1)
    passed, worst = judge.judge(waves(bench, point, output, storage), point)
    assert worst == pytest.approx(move * VDD)
    assert bool(passed) is passes


@pytest.mark.parametrize("kind, edge", BLOCKED, ids=["_".join(key) for key in BLOCKED])
def test_blocked_pulse_that_lets_gclk_through_fails(gate, kind, edge):
    print("clock gate %s %s: GCLK pulses, which must fail" % (kind, edge))
    bench = gate[2]
    point, state = relaxed_point(gate, kind, edge)
    output = rise(point, point.reference + RELAXED_DELAY)
    passed, worst = judge_of(bench, state).judge(waves(bench, point, output, inverse(output)), point)
    assert not passed and worst == pytest.approx(VDD)


def test_judge_without_the_nand_node_fails(gate):
    print("clock gate: a waveform without %s must raise" % STORAGE)
    bench = gate[2]
    point, state = relaxed_point(gate, "setup", "fall")
    wave = waves(bench, point, steady(point, 0), steady(point, 1))
    del wave[bench.node(STORAGE)]
    with pytest.raises(BenchError, match="the waveform has no v\\(xdut.a_953_297\\)"):
        judge_of(bench, state).judge(wave, point)


# run_table on a made-up clock gate

@dataclass
class FakeGate:
    """Made-up clock gate that answers a transient from the PWL points of its inputs.

    The latch is open while CLK is low and closes when CLK rises. A GATE edge more than
    `setup` before the closing edge is latched, one more than `hold` after it is not, and one
    in between leaves the latch undecided, so GCLK rises halfway and falls back. A low pulse
    of at least `width` lets a high GATE through; a shorter one leaves the latch undecided.
    GCLK follows CLK `delay` after its rising edge while the latch holds 1, and the NAND
    node is its inverse.
    """

    bench: Bench
    setup: float
    hold: float
    width: float
    delay: float = 150 * PS
    ramp: float = 60 * PS

    def edges(self, points):
        found = []
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if v0 != v1:
                found.append(((t0 + t1) / 2, int(v1 > self.bench.vdd / 2)))
        return found

    def latched(self, initial, clock, enable):
        """The latched value (None while undecided) and the time of the rising CLK edge that shows it."""
        if initial["CLK"] != 0:
            raise AssertionError("the fake clock gate needs CLK low from 0, not %s" % initial)
        if [new for _, new in clock] == [1]:
            closing = clock[0][0]
            if len(enable) != 1:
                raise AssertionError("the fake clock gate needs one GATE edge, not %s" % enable)
            middle, new = enable[0]
            if middle <= closing - self.setup:
                return new, closing
            if middle >= closing + self.hold:
                return initial["GATE"], closing
            return None, closing
        if [new for _, new in clock] == [1, 0, 1]:
            (_, _), (falling, _), (rising, _) = clock
            if initial["GATE"] != 0 or [new for _, new in enable] != [1] or enable[0][0] >= falling:
                raise AssertionError("the fake clock gate needs GATE to rise before the low pulse, not %s" % enable)
            return (1 if rising - falling >= self.width else None), rising
        raise AssertionError("the fake clock gate needs one rising CLK edge or a low pulse, not %s" % clock)

    def respond(self, sources, step, stop, vectors):
        pins = self.bench.inputs
        initial = {pin: int(sources["v" + pin.lower()][0][1] > self.bench.vdd / 2) for pin in pins}
        value, rising = self.latched(initial, self.edges(sources["vclk"]), self.edges(sources["vgate"]))

        # GCLK moves as (50% time, share of VDD)
        moves = []
        if value == 1:
            moves.append((rising + self.delay, 1))
        elif value is None:
            moves.append((rising + self.delay, 0.5))
            moves.append((rising + self.delay + 2 * self.ramp, 0))

        corners, present = [(0.0, 0)], 0
        for time_, share in moves:
            corners.append((time_ - self.ramp / 2, present))
            corners.append((time_ + self.ramp / 2, share))
            present = share
        times = [t for t, _ in corners if t <= stop]
        time = np.union1d(np.arange(0.0, stop, step), times + [stop])
        output = level(time, corners)
        return {"time": time, vectors[0]: output, vectors[1]: self.bench.vdd - output}


def install(monkeypatch, fake):
    return fake_session.install(monkeypatch, fake, "GCLK", STORAGE)


FAKE_SETUP = 70 * PS
FAKE_HOLD = 45 * PS
FAKE_WIDTH = 160 * PS         # above the full ramp of both RELATED transitions


@pytest.mark.parametrize("kind, edge, boundary", [
    ("setup", "rise", FAKE_SETUP), ("setup", "fall", FAKE_SETUP),
    ("hold", "rise", FAKE_HOLD), ("hold", "fall", FAKE_HOLD),
    ("min_pulse_width", "low", FAKE_WIDTH),
])
def test_run_table_bisects_the_made_up_clock_gate(monkeypatch, tmp_path, gate, kind, edge, boundary):
    cell, element, bench = gate
    table, state = table_of(gate, kind, edge)
    print("run_table: made-up clock gate, %s %s, boundary %.1f ps" % (kind, edge, boundary / PS))
    sessions = install(monkeypatch, FakeGate(bench, FAKE_SETUP, FAKE_HOLD, FAKE_WIDTH))
    planner = kinds.of(element).planner(bench, cell, element, FAST, LOAD)
    values, trials, log, usage = run_table(bench, cell, element, table, tmp_path / "run", FAST, LOAD, STORAGE,
                                           planner=planner)
    print("run_table: %d trials, values %s" % (
        sum(trials.values()), {key: "%.2f ps" % (value[0] / PS) for key, value in values.items()}))
    assert len(sessions) == 1 and sessions[0].closed
    assert usage["analyses"]["tran"] == sessions[0].transients == sum(trials.values())
    constrained = table.constrained[0] if table.constrained else None
    assert sorted(values) == [(related, constrained) for related in RELATED]
    for value, label, by_state in values.values():
        assert label == state.label()
        assert_bisected(value, boundary)


# Stages of the extracted netlist

def test_extracted_netlist_stages():
    text, ports = load_subckt(EXTRACTED, GATE_CELL)
    print("stages: %s CLK to GCLK in %s" % (GATE_CELL, EXTRACTED.name))
    stages = find_stages(text, ports, "GCLK", "CLK")
    assert stages.vi == STORAGE
    assert stages.vd == "CLK" and stages.vd_is_pin
    assert stages.side_inputs == ("a_627_153",)
    assert output_stage_gate(text, "GCLK") == STORAGE


def test_context_observes_gclk_in_the_extracted_netlist():
    print("context: %s at tt on %s" % (GATE_CELL, EXTRACTED.name))
    context = Context(GATE_PATH, "tt", str(EXTRACTED))
    assert context.kind.name == "clock_gate"
    assert context.observed == "GCLK"
    assert context.storage == STORAGE
