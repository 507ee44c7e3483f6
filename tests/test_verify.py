"""Condition verifier tests"""

from pathlib import Path

import numpy as np
import pytest

from aft_clock import cli, verify
from aft_clock.benches.states import asynchronous_pins, evaluate, forced_value, next_state
from aft_clock.characterize import Context
from aft_clock.conditions import checks
from aft_clock.equations import EquationError, parse_text, read_cell
from aft_clock.verify import (MAX_SIDE_PINS, RAIL, SETTLED_WINDOW, VerifyError, decide, experiments_of,
                              measured, plan, settled_level, side_states, written_condition)

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
FIXTURES = ROOT / "tests" / "fixtures"
VDD = 1.8

SYNTHETIC = """
NAME = synthetic_dfbb;
INORDER = CLK D RESET_B SET_B;
OUTORDER = Q Q_N;
EQUATION
Q = FLIPFLOP(DATA = D, CLOCK = CLK, SET = !SET_B, RESET = !RESET_B,
             SET_RESET_ACTIVE = 10, COMPLEMENT = Q_N);
ENDEQUATION;
"""


class TruthFlop:
    """Logic model of a flip-flop with set and reset, standing in for ngspice."""

    def __init__(self, cell):
        self.cell = cell
        self.element = cell.elements[0]
        self.active = asynchronous_pins(self.element)
        self.dominant = (self.element.dominance() or (None,))[0]

    def settle(self, stored, levels):
        asserted = [pin for pin, active in self.active.items() if levels[pin] == active]
        if len(asserted) == 2:
            return self.dominant
        if asserted:
            return forced_value(self.element, asserted[0])
        return stored

    def capture(self, stored, levels):
        if any(levels[pin] == active for pin, active in self.active.items()):
            return self.settle(stored, levels)
        data = {pin: level for pin, level in levels.items() if pin != self.element.clock_pin}
        return evaluate(next_state(self.element, stored), data)

    def sensitive(self, check, side):
        pin, clock = check.pin, self.element.clock_pin
        inactive = {p: 1 - a for p, a in self.active.items()}
        side = dict(side)
        tried = (side.pop(self.element.output),) if self.element.output in side else (0, 1)
        if check.kind in ("setup", "hold"):
            outcomes = []
            for stored in tried:
                ends = [self.capture(self.settle(stored, dict(side, **{pin: level})), dict(side, **{pin: level}))
                        for level in (0, 1)]
                outcomes.append(ends[0] != ends[1])
            return any(outcomes)
        if check.kind in ("recovery", "removal"):
            released = dict(side, **{pin: inactive[pin]})
            forced = self.settle(0, dict(side, **{pin: self.active[pin]}))
            before = self.capture(self.settle(forced, released), released)
            after = self.settle(self.capture(forced, dict(side, **{pin: self.active[pin]})), released)
            return before != after
        if check.kind in ("non_seq_setup", "non_seq_hold"):
            other = check.related_pin
            ends = []
            for first, last in ((pin, other), (other, pin)):
                levels = dict(side, **{pin: self.active[pin], other: self.active[other]})
                stored = self.settle(0, levels)
                levels[first] = inactive[first]
                stored = self.settle(stored, levels)
                levels[last] = inactive[last]
                ends.append(self.settle(stored, levels))
            return ends[0] != ends[1]
        if pin == clock:
            return any(self.capture(self.settle(stored, side), side) != self.settle(stored, side)
                       for stored in tried)
        stored = 1 - forced_value(self.element, pin)
        quiet = dict(side, **{pin: inactive[pin]})
        pulsed = self.settle(self.settle(stored, dict(side, **{pin: self.active[pin]})), quiet)
        return pulsed != self.settle(stored, quiet)


@pytest.fixture(scope="module")
def synthetic():
    return parse_text(SYNTHETIC, "synthetic_dfbb.eqn")


def find(found, timing_type, pin):
    matched = [check for check in found if check.timing_type == timing_type and check.pin == pin]
    assert len(matched) == 1, matched
    return matched[0]


# Decision on a synthetic cell

def test_generated_conditions_pass(synthetic):
    print("decision: generated conditions of a set/reset flop against its truth model")
    found = checks(synthetic)
    decision = decide(synthetic, found, TruthFlop(synthetic).sensitive, source="the truth model")
    assert decision.failures == []
    assert len(found) == 13 and decision.states == 64
    assert {(entry["state"], entry["allowed"]) for entry in decision.records[1]["states"]} == {
        ("RESET_B=0 SET_B=0", False), ("RESET_B=0 SET_B=1", False), ("RESET_B=1 SET_B=0", False),
        ("RESET_B=1 SET_B=1", True)}


def test_missing_term_fails_and_names_the_state(synthetic):
    print("decision: setup condition without its reset term")
    found = checks(synthetic)
    find(found, "setup_rising", "D").when = "SET_B"
    decision = decide(synthetic, found, TruthFlop(synthetic).sensitive, source="the truth model")
    assert decision.failures == [
        'synthetic_dfbb: setup_rising of D against CLK, when "SET_B": state RESET_B=0 SET_B=1 is allowed, '
        'but D does not change the stored value in the truth model']


def test_extra_term_fails(synthetic):
    print("decision: clock pulse width condition with an extra D term")
    found = checks(synthetic)
    find(found, "min_pulse_width", "CLK").when = "D&RESET_B&SET_B"
    decision = decide(synthetic, found, TruthFlop(synthetic).sensitive, source="the truth model")
    assert len(decision.failures) == 1
    assert "state D=0 RESET_B=1 SET_B=1 is excluded, but CLK changes the stored value" in decision.failures[0]


def test_condition_on_the_stored_value():
    print("decision: setup and hold of edfxtp_1, whose DE condition names Q, against its truth model")
    cell = read_cell(CELLS / "sky130_fd_sc_hd__edfxtp_1.eqn")
    found = [check for check in checks(cell) if check.kind in ("setup", "hold")]
    decision = decide(cell, found, TruthFlop(cell).sensitive, source="the truth model")
    assert decision.failures == []
    assert [entry["state"] for entry in decision.records[2]["states"]] == [
        "D=0 Q=0", "D=0 Q=1", "D=1 Q=0", "D=1 Q=1"]
    find(found, "setup_rising", "DE").when = "D&!Q"
    find(found, "hold_rising", "DE").when = "D|Q"
    decision = decide(cell, found, TruthFlop(cell).sensitive, source="the truth model")
    assert [failure.split(": ", 1)[1] for failure in decision.failures] == [
        'setup_rising of DE against CLK, when "D&!Q": state D=0 Q=1 is excluded, '
        'but DE changes the stored value in the truth model',
        'hold_rising of DE against CLK, when "D|Q": state D=1 Q=1 is allowed, '
        'but DE does not change the stored value in the truth model']


def test_stored_value_in_a_release_condition_fails(synthetic):
    print("decision: a recovery condition cannot name Q, which its experiment forces")
    found = checks(synthetic)
    find(found, "recovery_rising", "RESET_B").when = "D&SET_B&!Q"
    decision = decide(synthetic, found, TruthFlop(synthetic).sensitive)
    assert len(decision.failures) == 1 and "uses Q, which is not a side pin" in decision.failures[0]


@pytest.mark.parametrize("when, reason", [
    ("RESET_B&", "expected a pin, found the end"),
    ("RESET_B&D", "uses D, which is not a side pin"),
    ("RESET_B+SET_B", "unreadable character"),
    ("(RESET_B&SET_B", "expected ), found the end"),
])
def test_unreadable_condition_fails(synthetic, when, reason):
    print("decision: condition %r cannot be read" % when)
    found = checks(synthetic)
    find(found, "setup_rising", "D").when = when
    decision = decide(synthetic, found, TruthFlop(synthetic).sensitive)
    assert len(decision.failures) == 1 and reason in decision.failures[0]


def test_state_that_cannot_be_judged_fails(synthetic):
    print("decision: a state whose runs failed is a failure, not a pass")

    def broken(check, levels):
        raise VerifyError("v(q) ends at 0.900 V")

    decision = decide(synthetic, checks(synthetic)[:1], broken)
    assert len(decision.failures) == 8
    assert "state D=0 RESET_B=0 SET_B=0 could not be judged: v(q) ends at 0.900 V" in decision.failures[0]


def test_condition_reading():
    print("written conditions: the Liberty operators and their precedence")
    pins = ["A", "B", "C"]
    condition = written_condition("!A&B|A^C&1", pins)
    for number in range(8):
        a, b, c = (number >> 2) & 1, (number >> 1) & 1, number & 1
        expected = bool((not a and b) or ((a ^ c) and True))
        assert verify.holds(condition, {"A": a, "B": b, "C": c}) is expected
    assert written_condition(None, pins) is verify.sympy.true


def test_side_pin_limit():
    print("states: %d side pins are enumerated, %d are refused" % (MAX_SIDE_PINS, MAX_SIDE_PINS + 1))
    names = ["P%d" % k for k in range(MAX_SIDE_PINS + 1)]
    assert len(side_states(names[:-1])) == 2 ** MAX_SIDE_PINS
    with pytest.raises(VerifyError, match="exceed the limit"):
        side_states(names)


def test_experiments_are_shared(synthetic):
    print("plan: setup and hold, recovery and removal, and the four release orders share experiments")
    found = checks(synthetic)
    experiments = plan(synthetic, found)
    assert sorted(experiments) == sorted([
        ("clock", "CLK", "high"), ("clock", "CLK", "low"), ("data", "D"), ("release", "RESET_B"),
        ("release", "SET_B"), ("order", "RESET_B", "SET_B"), ("pulse", "RESET_B"), ("pulse", "SET_B")])
    assert experiments[("order", "RESET_B", "SET_B")] == ["CLK", "D"]


# Settled readings

def wave_ending_at(share, glitch=None):
    time = np.linspace(0.0, 2e-9, 401)
    values = np.full(time.size, share * VDD)
    if glitch is not None:
        values[-5] = glitch * VDD
    return {"time": time, "v(q)": values}


@pytest.mark.parametrize("share, level", [(0.0, 0), (RAIL - 0.0001, 0), (1 - RAIL + 0.0001, 1), (1.0, 1)])
def test_reading_within_the_rail_limit(share, level):
    print("readings: output settled at %.4f of VDD" % share)
    assert settled_level(wave_ending_at(share), "v(q)", VDD)[0] == level


@pytest.mark.parametrize("share", [RAIL + 0.0001, 0.5, 1 - RAIL - 0.0001])
def test_reading_mid_rail_fails(share):
    print("readings: output at %.4f of VDD is an error" % share)
    with pytest.raises(VerifyError, match="not within 10% of a rail"):
        settled_level(wave_ending_at(share), "v(q)", VDD)


def test_reading_that_moves_in_the_window_fails():
    print("readings: a sample past the limit inside the settling window is an error")
    with pytest.raises(VerifyError, match="not within"):
        settled_level(wave_ending_at(0.0, glitch=RAIL + 0.0001), "v(q)", VDD)


def test_reading_without_the_output_vector_fails():
    print("readings: a waveform without v(q) is an error")
    wave = wave_ending_at(1.0)
    with pytest.raises(VerifyError, match="has no v\\(q\\)"):
        settled_level({"time": wave["time"], "v(q_n)": wave["v(q)"]}, "v(q)", VDD)


def test_reading_shorter_than_the_window_fails():
    print("readings: a run shorter than the settling window is an error")
    wave = {"time": np.array([0.0, 0.5 * SETTLED_WINDOW]), "v(q)": np.array([0.0, 0.0])}
    with pytest.raises(VerifyError, match="shorter than the settling window"):
        settled_level(wave, "v(q)", VDD)


# Runs without ngspice

@pytest.fixture(scope="module")
def dfrtp():
    return Context(CELLS / "sky130_fd_sc_hd__dfrtp_4.eqn", "tt")


def test_two_runs_differ_only_in_the_constrained_pin(dfrtp):
    print("timelines: the two runs of every trial differ only in the constrained pin")
    experiments = verify.Experiments(dfrtp.bench, dfrtp.cell, dfrtp.element, dfrtp.fast, dfrtp.loads("Q")[0])
    for key, pins in plan(dfrtp.cell, dfrtp.checks).items():
        constrained = key[1]
        for levels in side_states(pins):
            for trial in experiments.trials(key, levels):
                (_, first), (_, second) = trial.runs
                for pin in dfrtp.cell.inputs:
                    same = first.pwl(pin) == second.pwl(pin)
                    assert same is (pin != constrained), (key, levels, trial.name, pin)
                assert trial.stop > max(first.last_time(), second.last_time())


class FakeSession:
    """Stands in for ngspice: every run ends with the output at `share` of VDD."""

    share = 0.5
    vectors = None

    def __init__(self, deck_text, folder):
        self.count = 0

    def __enter__(self):
        return self

    def __exit__(self, *_):
        return False

    def alter_pwl(self, source, points):
        pass

    def tran(self, step, stop, vectors, label):
        self.count += 1
        time = np.linspace(0.0, stop, 200)
        names = self.vectors or vectors
        return {"time": time, **{name: np.full(time.size, self.share * VDD) for name in names}}

    def close(self):
        pass

    def usage(self):
        return {"processes": 1, "analyses": {"tran": self.count}, "cpu_seconds": 0.0}


@pytest.mark.parametrize("share, vectors, reason", [(0.5, None, "not within 10% of a rail"),
                                                     (0.0, ["v(q_n)"], "has no v\\(q\\)")],
                         ids=["mid_rail", "no_output_vector"])
def test_failed_runs_fail_the_check(dfrtp, monkeypatch, tmp_path, share, vectors, reason):
    print("runs: every state of a run that ends mid-rail or lacks v(q) fails")
    monkeypatch.setattr(FakeSession, "share", share)
    monkeypatch.setattr(FakeSession, "vectors", vectors)
    monkeypatch.setattr(verify.spice, "Session", FakeSession)
    job = verify.Job(str(CELLS / "sky130_fd_sc_hd__dfrtp_4.eqn"), "tt", "", ("release", "RESET_B"), ("D",),
                     str(tmp_path / "run"))
    result = verify.run_experiment(job)
    assert [state["sensitive"] for state in result["states"]] == [None, None]
    recovery = [check for check in dfrtp.checks if check.kind == "recovery"]
    decision = decide(dfrtp.cell, recovery, measured(dfrtp.element, [result]))
    assert len(decision.failures) == 2
    assert all("could not be judged" in failure for failure in decision.failures)
    with pytest.raises(VerifyError, match=reason):
        measured(dfrtp.element, [result])(recovery[0], {"D": 1})


def test_state_naming_q_counts_only_its_own_stored_value():
    print("runs: a state with Q=1 reads only the trials that stored 1")
    cell = read_cell(CELLS / "sky130_fd_sc_hd__edfxtp_1.eqn")
    check = [check for check in checks(cell) if check.kind == "setup" and check.pin == "DE"][0]
    trials = [{"stored": 0, "changes": True}, {"stored": 1, "changes": False}]
    result = {"key": ["data", "DE"], "states": [{"levels": {"D": 1}, "sensitive": True, "error": None,
                                                 "trials": trials}]}
    sensitive = measured(cell.elements[0], [result])
    assert [sensitive(check, levels) for levels in ({"D": 1}, {"D": 1, "Q": 0}, {"D": 1, "Q": 1})] == [
        True, True, False]


def test_missing_experiment_fails(dfrtp):
    print("runs: a check whose experiment has no result fails")
    decision = decide(dfrtp.cell, dfrtp.checks[:1], measured(dfrtp.element, []))
    assert len(decision.failures) == 4 and "no clock pulse CLK high experiment was run" in decision.failures[0]


# Equation files

@pytest.mark.parametrize("path", [FIXTURES / "garbled_dtb10.eqn", CELLS / "missing.eqn"], ids=["garbled", "missing"])
def test_bad_equation_file_fails(path, capsys):
    print("cli: aft-clock verify %s must fail" % path.name)
    with pytest.raises(EquationError):
        verify.verify([path], "tt", build="unused")
    assert cli.main(["verify", "--build", "unused", str(path)]) == 1
    assert "error" in capsys.readouterr().err


# ngspice

def test_recovery_of_dfrtp_4_in_ngspice(tmp_path):
    print("ngspice: release of RESET_B against CLK on the extracted dfrtp_4, 4 transients")
    netlist = FIXTURES / "sky130_fd_sc_hd__dfrtp_4.extracted.spice"
    context = Context(CELLS / "sky130_fd_sc_hd__dfrtp_4.eqn", "tt", str(netlist))
    job = verify.Job(str(CELLS / "sky130_fd_sc_hd__dfrtp_4.eqn"), "tt", str(netlist), ("release", "RESET_B"), ("D",), str(tmp_path / "run"))
    result = verify.run_experiment(job)
    print("ngspice: %d transients, %.1f s CPU" % (result["transients"], result["usage"]["cpu_seconds"]))
    assert result["transients"] == 4
    assert [(state["state"], state["sensitive"], state["error"]) for state in result["states"]] == [
        ("D=0", False, None), ("D=1", True, None)]
    recovery = [check for check in context.checks if check.kind in ("recovery", "removal")]
    assert [experiments_of(check, context.element) for check in recovery] == [[("release", "RESET_B")]] * 2
    assert decide(context.cell, recovery, measured(context.element, [result])).failures == []
