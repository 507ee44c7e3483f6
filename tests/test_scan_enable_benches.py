"""Scan flop and enable flop benches"""

import os
import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from aft_clock import planning, spice
from aft_clock.benches import constraint
from aft_clock.benches.core import Bench
from aft_clock.benches.states import data_states, evaluate, next_state

import fake_session
from fake_session import assert_bisected

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
CASES = ROOT / "tests" / "cases"
FIXTURES = ROOT / "tests" / "fixtures"
SCAN_PATH = CELLS / "sky130_fd_sc_hd__sdfxtp_1.eqn"
ENABLE_PATH = CELLS / "sky130_fd_sc_hd__edfxtp_1.eqn"
ENABLE_NETLIST = FIXTURES / "sky130_fd_sc_hd__edfxtp_1.extracted.spice"
DECK = CASES / "edfxtp_1_de_setup.sp"

PS = 1e-12
NS = 1e-9


def check_number(context, pin, kind):
    found = [number for number, check in enumerate(context.checks) if check.pin == pin and check.kind == kind]
    assert len(found) == 1, found
    return found[0]


# SCE setup of the scan flop: worst of two states

CAPTURES_ONE = "D=0 SCD=1 stored 0 captures 1"
CAPTURES_ZERO = "D=1 SCD=0 stored 1 captures 0"
RELATED_NS = (0.01, 0.5)
SLOW = (180 * PS, 230 * PS)         # worse state's setup at each related transition
QUICK = (80 * PS, 130 * PS)


@dataclass
class ScanFlop:
    """Made-up scan flop that answers a transient from the PWL points of its inputs.

    Its setup time depends on the captured value and on the clock's transition. An input that
    moves within (setup, hold) of a rising clock edge makes Q glitch halfway and return;
    otherwise Q follows the next-state function 150 ps after the edge.
    """

    bench: Bench
    element: object
    setups: dict                    # (captured, clock transition in ps) -> setup, s
    hold: float = 30 * PS
    clock_to_q: float = 150 * PS
    ramp: float = 60 * PS

    def edges(self, points):
        """(50% time, 20% to 80% transition, new level) of every ramp of a PWL source."""
        found = []
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if v0 != v1:
                found.append(((t0 + t1) / 2, (t1 - t0) * self.bench.slew_span, int(v1 > self.bench.vdd / 2)))
        return found

    def respond(self, sources, step, stop, vectors):
        pins = self.bench.inputs
        missing = [pin for pin in pins if "v" + pin.lower() not in sources]
        if missing:
            raise AssertionError("no PWL points for %s" % missing)
        initial = {pin: int(sources["v" + pin.lower()][0][1] > self.bench.vdd / 2) for pin in pins}
        edges = {pin: self.edges(sources["v" + pin.lower()]) for pin in pins}

        def level_at(pin, time):
            value = initial[pin]
            for middle, _, new in edges[pin]:
                if middle <= time:
                    value = new
            return value

        # Q moves as (50% time, share of VDD)
        clock = self.element.clock_pin
        stored, moves = 0, []
        for time, transition, new in edges[clock]:
            if new != 1:
                continue
            levels = {pin: level_at(pin, time) for pin in pins if pin != clock}
            captured = evaluate(next_state(self.element, stored), levels)
            setup = self.setups[(captured, round(transition / PS))]
            if any(time - setup < middle < time + self.hold for pin in levels for middle, _, _ in edges[pin]):
                moves.append((time + self.clock_to_q, 0.5))
                moves.append((time + self.clock_to_q + 2 * self.ramp, stored))
                continue
            if captured != stored:
                moves.append((time + self.clock_to_q, captured))
                stored = captured

        corners, present = [(0.0, 0)], 0
        for middle, share in moves:
            corners.append((middle - self.ramp / 2, present))
            corners.append((middle + self.ramp / 2, share))
            present = share
        times = [t for t, _ in corners if t <= stop]
        time = np.union1d(np.arange(0.0, stop, step), times + [stop])
        output = np.interp(time, [t for t, _ in corners], [share * self.bench.vdd for _, share in corners])
        return {"time": time, vectors[0]: output, vectors[1]: self.bench.vdd - output}


@pytest.fixture(scope="module")
def scan_context():
    return planning.Context(SCAN_PATH, "tt")


def test_sce_setup_plans_both_captured_values(scan_context):
    context = scan_context
    number = check_number(context, "SCE", "setup")
    check = context.checks[number]
    print("SCE setup: condition %s, edges %s" % (check.when, check.edges))
    assert check.when == "!D&SCD|D&!SCD"
    states = data_states(context.cell, context.element, check, "rise")
    print("SCE setup rise: states %s" % [state.label() for state in states])
    assert [state.label() for state in states] == [CAPTURES_ONE, CAPTURES_ZERO]
    assert sorted(state.captured for state in states) == [0, 1]
    assert all(state.captured != state.stored and not state.holds for state in states)


@pytest.mark.parametrize("first_worse", [True, False], ids=["first_state_worse", "second_state_worse"])
def test_sce_setup_writes_the_worse_state(monkeypatch, tmp_path, scan_context, first_worse):
    """The worse state swaps between the two related transitions, so each run has it first at
    one point and second at the other."""
    context = scan_context
    number = check_number(context, "SCE", "setup")
    worse = [CAPTURES_ONE, CAPTURES_ZERO] if first_worse else [CAPTURES_ZERO, CAPTURES_ONE]
    captured = {CAPTURES_ONE: 1, CAPTURES_ZERO: 0}
    setups = {}
    for row, (related, label) in enumerate(zip(RELATED_NS, worse)):
        transition = round(related * NS / PS)
        for other in (CAPTURES_ONE, CAPTURES_ZERO):
            setups[(captured[other], transition)] = SLOW[row] if other == label else QUICK[row]
    print("SCE setup: worse state %s" % ", ".join("%s at %g ns" % (label, related)
                                                   for related, label in zip(RELATED_NS, worse)))

    job = planning.Job("between", str(SCAN_PATH), "tt", check=number, edge="rise", folder=str(tmp_path / "run"),
                       points=(RELATED_NS, (0.01,)))
    plan = context.plan(job)
    expected = data_states(context.cell, context.element, context.checks[number], "rise")
    assert [state.label() for state in plan.table.states] == [state.label() for state in expected]
    flop = ScanFlop(context.bench, context.element, setups)
    sessions = fake_session.install(monkeypatch, flop, context.observed, context.storage)
    result, usage = planning.run_constraint(job, context, tmp_path / "run")
    print("SCE setup: %d trials, values %s ns, worst %s" % (result["trials"], result["values"], result["worst_state"]))

    assert len(sessions) == 1 and sessions[0].closed
    assert result["states"] == [CAPTURES_ONE, CAPTURES_ZERO]
    assert result["index_1"] == pytest.approx(list(RELATED_NS))
    for row, label in enumerate(worse):
        by_state = result["by_state"][row][0]
        other = CAPTURES_ZERO if label == CAPTURES_ONE else CAPTURES_ONE
        print("SCE setup at %g ns: %s %.2f ps, %s %.2f ps, written %.2f ps"
              % (RELATED_NS[row], label, by_state[label] * 1e3, other, by_state[other] * 1e3,
                 result["values"][row][0] * 1e3))
        assert sorted(by_state) == sorted([CAPTURES_ONE, CAPTURES_ZERO])
        assert_bisected(by_state[label] * NS, SLOW[row])
        assert_bisected(by_state[other] * NS, QUICK[row])
        assert result["worst_state"][row][0] == label
        assert result["values"][row][0] == by_state[label]


# DE setup of the enable flop: a hand-written deck against the bisection

DECK_STATE = "D=0 stored 1 captures 0"
SWAPPED_STATE = "D=0 stored 1 holds"
DECK_LIBRARY = '.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt'
DECK_NETLIST = '.include "../fixtures/sky130_fd_sc_hd__edfxtp_1.extracted.spice"'
VDD = 1.8
SLEW_SPAN = 0.6
TRANSITION = 10 * PS
LOAD_PF = 0.0005
CLOCK_EDGE = 4 * NS
RELAXED_SKEW = 1300 * PS

# the deck is judged by the criterion that the constraint benches apply
PUSHOUT = 0.10
REACH = 0.90
HOLD = 0.10

# Allow 10 ps, the bound that the tables keep between their points. A factor of 2 and the
# falling edge's values must lie outside it, which the last deck test checks.
TOLERANCE = 10 * PS

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
ROW = re.compile(r"skew_ps %s start_s %s delay_s %s stored_v %s lowest_v %s final_v %s" % ((NUMBER,) * 6))
FIELDS = ("skew", "start", "delay", "stored", "lowest", "final")


def deck_skews(text):
    """Skews of the deck's foreach loop, s."""
    found = re.findall(r"(?m)^\s*foreach skew ([0-9 ]+)$", text)
    assert len(found) == 1, "the deck has %d foreach skew lines" % len(found)
    return [float(word) * PS for word in found[0].split()]


def read_rows(text, skews):
    """One row per skew from ngspice's output; a missing or garbled measurement fails."""
    errors = [line for line in text.splitlines() if re.search(r"(?i)\berror\b|failed", line)]
    assert not errors, "ngspice reported %s" % errors[:4]
    lines = [line.strip() for line in text.splitlines() if line.startswith("skew_ps")]
    assert len(lines) == len(skews), "ngspice wrote %d skew rows for %d skews" % (len(lines), len(skews))
    rows = []
    for line, skew in zip(lines, skews):
        match = ROW.fullmatch(line)
        assert match is not None, "garbled or missing measurement: %s" % line
        row = dict(zip(FIELDS, (float(value) for value in match.groups())))
        row["skew"] *= PS
        assert row["skew"] == pytest.approx(skew, abs=1e-6 * PS), line
        rows.append(row)
    return rows


def passes(row, relaxed_delay, vdd):
    """The constraint benches' outcome for Q falling: the delay within the pushout of the
    relaxed delay, Q down to 10% of the supply, and Q still there at the end."""
    return (row["delay"] <= (1 + PUSHOUT) * relaxed_delay and row["lowest"] <= (1 - REACH) * vdd
            and row["final"] < HOLD * vdd)


def setup_from_rows(rows, vdd):
    """Skew where the delay reaches the pushout limit, interpolated between the last failing
    and the first passing skew."""
    relaxed = [row for row in rows if row["skew"] == pytest.approx(RELAXED_SKEW, abs=1e-6 * PS)]
    assert len(relaxed) == 1, "no single row at the relaxed skew"
    reference = relaxed[0]["delay"]
    assert passes(relaxed[0], reference, vdd), "Q does not fall at the relaxed skew: %s" % relaxed[0]
    swept = sorted((row for row in rows if row is not relaxed[0]), key=lambda row: row["skew"])
    outcome = [passes(row, reference, vdd) for row in swept]
    assert outcome == sorted(outcome) and any(outcome) and not all(outcome), (
        "the skews do not bracket the setup time: %s" % list(zip([row["skew"] / PS for row in swept], outcome)))
    first = outcome.index(True)
    failing, passing = swept[first - 1], swept[first]
    limit = (1 + PUSHOUT) * reference
    assert failing["delay"] > limit, "the last failing skew fails on the level, not the delay: %s" % failing
    share = (failing["delay"] - limit) / (failing["delay"] - passing["delay"])
    return failing["skew"] + share * (passing["skew"] - failing["skew"]), reference


def start_deck(deck, folder):
    """ngspice -b on a deck in its own folder, on one thread, with the benches' spiceinit."""
    ngspice = shutil.which("ngspice")
    assert ngspice is not None, "ngspice is not on the PATH"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spice.SPICEINIT)
    root = os.environ.get("PDK_ROOT") or "/opt/pdk"
    env = dict(os.environ, PDK_ROOT=root, OMP_NUM_THREADS="1", HOME=str(folder))
    with open(folder / "ngspice.out", "w") as output:
        return subprocess.Popen([ngspice, "-b", str(deck)], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                env=env)


def finish_deck(process, folder, skews):
    try:
        status = process.wait(timeout=600)
    finally:
        if process.poll() is None:
            process.kill()
            process.wait()
    text = (folder / "ngspice.out").read_text()
    assert status == 0, text[-3000:]
    return read_rows(text, skews)


@pytest.fixture(scope="module")
def enable_context():
    assert ENABLE_NETLIST.is_file(), "no extracted netlist %s" % ENABLE_NETLIST
    return planning.Context(ENABLE_PATH, "tt", str(ENABLE_NETLIST))


def bisect_de_setup(context, edge, folder):
    """planning.run_constraint of DE setup at 10 ps on both pins, one ngspice process."""
    number = check_number(context, "DE", "setup")
    job = planning.Job("between", str(ENABLE_PATH), "tt", str(ENABLE_NETLIST), check=number, edge=edge,
                       folder=str(folder), points=((TRANSITION / NS,), (TRANSITION / NS,)))
    started = time.time()
    result, usage = planning.run_constraint(job, context, folder)
    assert usage["processes"] == 1
    values = ", ".join("%s %.2f ps" % (label, value * 1e3) for label, value in result["by_state"][0][0].items())
    print("DE setup %s: bisected %s, worst %s, %d trials in %.0f s"
          % (edge, values, result["worst_state"][0][0], result["trials"], time.time() - started))
    return result


@pytest.fixture(scope="module")
def measured(enable_context, tmp_path_factory):
    """The deck and then the falling edge's bisection, with the rising edge's bisection
    alongside, so that at most two ngspice processes run at a time."""
    root = tmp_path_factory.mktemp("de_setup")
    skews = deck_skews(DECK.read_text())
    with ThreadPoolExecutor(max_workers=1) as pool:
        rising = pool.submit(bisect_de_setup, enable_context, "rise", root / "rise")
        started = time.time()
        print("DE setup: ngspice -b %s" % DECK)
        rows = finish_deck(start_deck(DECK, root / "deck"), root / "deck", skews)
        for row in rows:
            print("DE setup deck: skew %7.1f ps, CLK to Q %.2f ps, Q before the edge %.3f V, lowest %.4f V, "
                  "final %.4f V" % (row["skew"] / PS, row["delay"] / PS, row["stored"], row["lowest"], row["final"]))
        print("DE setup deck: %d transients in %.0f s" % (len(rows), time.time() - started))
        falling = bisect_de_setup(enable_context, "fall", root / "fall")
        return {"rows": rows, "rise": rising.result(), "fall": falling}


def test_deck_follows_the_kit_and_the_bench(enable_context):
    context = enable_context
    bench = context.bench
    text = DECK.read_text()
    print("DE setup deck: kit thresholds %.2f %.2f %.2f, %.2f V, %.0f C"
          % (bench.slew_lower, bench.delay_threshold, bench.slew_upper, bench.vdd, bench.temp))
    assert text.count(DECK_LIBRARY) == 1, "the deck has no line %s" % DECK_LIBRARY
    root = os.environ.get("PDK_ROOT") or "/opt/pdk"
    assert DECK_LIBRARY.replace("$PDK_ROOT", root) == '.lib "%s" %s' % (bench.models, context.corner.process)
    assert text.count(DECK_NETLIST) == 1, "the deck has no line %s" % DECK_NETLIST
    assert (DECK.parent / "../fixtures/sky130_fd_sc_hd__edfxtp_1.extracted.spice").resolve() == ENABLE_NETLIST
    assert ".temp %g\n" % bench.temp in text and ".options %s\n" % bench.options in text
    assert (bench.vdd, bench.slew_span) == pytest.approx((VDD, SLEW_SPAN))
    assert "vvpwr vpwr 0 %g\n" % bench.vdd in text and "vvpb vpb 0 %g\n" % bench.vdd in text
    assert "xdut clk d de vgnd vnb vpb vpwr q sky130_fd_sc_hd__edfxtp_1" in text
    assert bench.ports == ["CLK", "D", "DE", "VGND", "VNB", "VPB", "VPWR", "Q"]

    # load, thresholds and ramps
    assert context.loads("Q")[0] == LOAD_PF and "cq q 0 %gp\n" % LOAD_PF in text
    assert text.count("val=%g" % (bench.delay_threshold * bench.vdd)) == 2
    assert TRANSITION / bench.slew_span == pytest.approx((4.008333333 - 3.991666667) * NS, abs=1e-6 * PS)
    assert "3.991666667n 0 4.008333333n 1.8)" in text
    assert "ramp_start = (4000 - $skew - 8.333333)" in text and "ramp_end = (4000 - $skew + 8.333333)" in text
    assert "0.091666667n 0 0.108333333n 1.8" in text
    assert (constraint.PUSHOUT, constraint.REACH, constraint.HOLD) == (PUSHOUT, REACH, HOLD)

    skews = deck_skews(text)
    print("DE setup deck: skews %s ps" % [round(skew / PS) for skew in skews])
    assert skews[0] == pytest.approx(RELAXED_SKEW) and len(skews) == 6


def test_deck_starts_from_the_bisected_state(measured):
    rows = measured["rows"]
    rising = measured["rise"]
    half = TRANSITION / SLEW_SPAN / 2
    for row in rows:
        assert row["start"] == pytest.approx(CLOCK_EDGE - row["skew"] - half, abs=0.01 * PS)
        assert row["stored"] > REACH * VDD, "Q does not hold 1 before the edge: %s" % row
    assert rising["states"] == [DECK_STATE, "D=1 stored 0 captures 1"]
    assert DECK_STATE in rising["by_state"][0][0]
    assert rising["index_1"] == rising["index_2"] == pytest.approx([TRANSITION / NS])
    assert rising["load_pf"] == LOAD_PF and rising["pin"] == "DE" and rising["edge"] == "rise"


def test_deck_matches_the_bisection(measured):
    rising = measured["rise"]
    found, reference = setup_from_rows(measured["rows"], VDD)
    bisected = rising["by_state"][0][0][DECK_STATE] * NS
    print("DE setup rise, %s: %.2f ps from the deck (relaxed CLK to Q %.2f ps), %.2f ps bisected"
          % (DECK_STATE, found / PS, reference / PS, bisected / PS))
    swept = sorted(row["skew"] for row in measured["rows"] if row["skew"] != pytest.approx(RELAXED_SKEW))
    assert swept[0] < bisected < swept[-1], "the deck's skews do not lie around the bisected value"
    assert abs(found - bisected) <= TOLERANCE
    assert rising["worst_state"][0][0] == DECK_STATE
    assert rising["values"][0][0] == rising["by_state"][0][0][DECK_STATE]


def test_tolerance_separates_a_factor_of_two_and_a_swapped_edge(measured):
    rising = measured["rise"]
    falling = measured["fall"]
    bisected = rising["by_state"][0][0][DECK_STATE] * NS
    swapped = falling["by_state"][0][0][SWAPPED_STATE] * NS
    written = falling["values"][0][0] * NS
    found, _ = setup_from_rows(measured["rows"], VDD)
    print("DE setup: rising %.2f ps (%s), falling %.2f ps (%s), falling written %.2f ps (%s), deck %.2f ps"
          % (bisected / PS, DECK_STATE, swapped / PS, SWAPPED_STATE, written / PS, falling["worst_state"][0][0],
             found / PS))
    for other in (2 * bisected, bisected / 2, swapped, written):
        assert abs(other - bisected) > TOLERANCE
        assert abs(other - found) > TOLERANCE


# Deck output checks

def rows_text(rows):
    return "\n".join("skew_ps %g start_s %g delay_s %s stored_v 1.79997 lowest_v %s final_v %s" % row
                     for row in rows) + "\n"


GOOD = [(1300, 2.69167e-09, "3.25e-10", "4.1e-05", "4.1e-05"),
        (330, 3.66167e-09, "3.81e-10", "6.6e-05", "6.6e-05"),
        (350, 3.64167e-09, "3.56e-10", "5.4e-05", "5.4e-05")]
GOOD_SKEWS = [1300 * PS, 330 * PS, 350 * PS]


def test_read_rows_of_a_clean_run():
    print("deck output: three clean rows")
    rows = read_rows(rows_text(GOOD), GOOD_SKEWS)
    assert [row["delay"] for row in rows] == [3.25e-10, 3.81e-10, 3.56e-10]


def test_missing_delay_fails():
    print("deck output: a failed meas leaves the delay out of its row")
    text = rows_text(GOOD).replace("delay_s 3.81e-10 ", "delay_s ")
    with pytest.raises(AssertionError, match="garbled or missing measurement"):
        read_rows(text, GOOD_SKEWS)


def test_missing_row_fails():
    print("deck output: a skew without a row")
    text = "".join(rows_text(GOOD).splitlines(keepends=True)[:2])
    with pytest.raises(AssertionError, match="2 skew rows for 3 skews"):
        read_rows(text, GOOD_SKEWS)


def test_garbled_number_fails():
    print("deck output: a delay that is no number")
    text = rows_text(GOOD).replace("3.81e-10", "3.81e-1O")
    with pytest.raises(AssertionError, match="garbled or missing measurement"):
        read_rows(text, GOOD_SKEWS)


def test_ngspice_error_fails():
    print("deck output: an error line from ngspice")
    text = rows_text(GOOD) + "Error: measure  delay  trig(TARG) : out of interval\n"
    with pytest.raises(AssertionError, match="ngspice reported"):
        read_rows(text, GOOD_SKEWS)


def test_missing_ngspice_fails(monkeypatch, tmp_path):
    print("deck run: no ngspice on the PATH")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(AssertionError, match="ngspice is not on the PATH"):
        start_deck(DECK, tmp_path / "deck")


def deck_row(skew_ps, delay_ps, lowest=0.0, final=0.0):
    return {"skew": skew_ps * PS, "start": 0.0, "delay": delay_ps * PS, "stored": VDD, "lowest": lowest,
            "final": final}


RELAXED_ROW = deck_row(1300, 300.0)


@pytest.mark.parametrize("delay_ps, passed", [(329.97, True), (330.03, False)], ids=["just_inside", "just_past"])
def test_pushout_limit(delay_ps, passed):
    print("deck criterion: %.2f ps against a relaxed 300 ps" % delay_ps)
    assert passes(deck_row(350, delay_ps), 300 * PS, VDD) is passed


@pytest.mark.parametrize("lowest, final, passed", [(0.1799, 0.0, True), (0.1801, 0.0, False), (0.0, 0.1799, True),
                                                   (0.0, 0.1801, False)],
                         ids=["reach_inside", "reach_past", "final_inside", "final_past"])
def test_level_limits(lowest, final, passed):
    print("deck criterion: lowest %.4f V, final %.4f V" % (lowest, final))
    assert passes(deck_row(350, 300.0, lowest, final), 300 * PS, VDD) is passed


@pytest.mark.parametrize("order", ["ascending", "descending"])
def test_interpolation_between_unequal_delays(order):
    rows = [RELAXED_ROW, deck_row(300, 400.0), deck_row(320, 350.0), deck_row(340, 320.0), deck_row(360, 310.0)]
    if order == "descending":
        rows = [RELAXED_ROW] + rows[:0:-1]
    found, reference = setup_from_rows(rows, VDD)
    print("deck interpolation, rows %s: %.3f ps" % (order, found / PS))
    assert reference == 300 * PS
    assert found == pytest.approx((320 + 20 * (350 - 330) / (350 - 320)) * PS, abs=1e-6 * PS)


@pytest.mark.parametrize("delays", [(400.0, 390.0, 380.0), (310.0, 320.0, 325.0), (400.0, 310.0, 380.0)],
                         ids=["all_fail", "all_pass", "fail_pass_fail"])
def test_interpolation_needs_a_bracket(delays):
    print("deck interpolation: delays %s ps do not bracket one crossing" % (delays,))
    rows = [RELAXED_ROW] + [deck_row(skew, delay) for skew, delay in zip((300, 320, 340), delays)]
    with pytest.raises(AssertionError, match="do not bracket"):
        setup_from_rows(rows, VDD)


def test_interpolation_needs_a_failing_delay():
    print("deck interpolation: the last failing skew fails on Q's level only")
    rows = [RELAXED_ROW, deck_row(300, 320.0, lowest=0.5), deck_row(320, 310.0)]
    with pytest.raises(AssertionError, match="fails on the level"):
        setup_from_rows(rows, VDD)
