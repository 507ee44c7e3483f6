"""Direct sweep tests"""

import os
import re
import shutil
import subprocess
import time
from pathlib import Path

import numpy as np
import pytest

from aft_clock.benches import direct
from aft_clock.benches.core import BenchError
from aft_clock.benches.core import Bench
from aft_clock.benches.direct import (MAX_WINDOW_DOUBLINGS, Arc, OldLevelError, SettleError, agree, deck_text,
                                      examine, group_states, settled_run, sweep, timeline_for, worst)
from aft_clock.benches.flop import FlopTimeline
from aft_clock.characterize import Context
from aft_clock.surrogate.stages import output_stage_gate, subckt_of

ROOT = Path(__file__).resolve().parents[1]
CELL_PATH = ROOT / "cells" / "sky130_fd_sc_hd__dfrtp_4.eqn"
CELL = "sky130_fd_sc_hd__dfrtp_4"
MODELS = Path("/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice")
KIT_SPICE = Path("/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
PORTS = "CLK D RESET_B VGND VNB VPB VPWR Q"

NS = 1e-9
VDD = 1.8

# grid point of the comparison (kit tt grid, third transition and third load)
TRANSITION_NS = 0.0531329
LOAD_PF = 0.0051650


@pytest.fixture(scope="module")
def context():
    return Context(CELL_PATH, "tt")


# Worst state

def results_of(*tables):
    return [{"state": name, "delay": delay, "transition": transition} for name, delay, transition in tables]


def test_worst_takes_the_slower_state_at_each_point():
    slow_first = ("a", [[3.0, 1.0]], [[30.0, 10.0]])
    slow_second = ("b", [[2.0, 4.0]], [[20.0, 40.0]])
    delay, transition, source = worst(results_of(slow_first, slow_second))
    assert delay == [[3.0, 4.0]]
    assert transition == [[30.0, 40.0]]
    assert source == [["a", "b"]]


def test_worst_is_the_same_in_either_order():
    slow_first = ("a", [[3.0, 1.0]], [[30.0, 10.0]])
    slow_second = ("b", [[2.0, 4.0]], [[20.0, 40.0]])
    delay, transition, source = worst(results_of(slow_second, slow_first))
    assert delay == [[3.0, 4.0]]
    assert transition == [[30.0, 40.0]]
    assert source == [["a", "b"]]


def test_worst_of_one_state_is_a_copy():
    only = results_of(("a", [[1.0]], [[2.0]]))
    delay, transition, source = worst(only)
    delay[0][0] = 9.0
    assert only[0]["delay"] == [[1.0]]
    assert transition == [[2.0]] and source == [["a"]]


def test_worst_of_no_states_fails():
    with pytest.raises(BenchError):
        worst([])


# Side-state groups

PS = 1e-12


def state(name, delay, transition, levels=None):
    return {"state": name, "levels": levels or {}, "delay": [[delay]], "transition": [[transition]]}


def test_states_just_inside_five_percent_agree():
    print("400 ps against 419.9 ps is 4.98% of the smaller")
    assert agree(state("a", 400 * PS, 50 * PS), state("b", 419.9 * PS, 50 * PS))
    assert agree(state("a", 400 * PS, 50 * PS), state("b", 420.0 * PS, 50 * PS))


def test_states_just_past_five_percent_differ():
    assert not agree(state("a", 400 * PS, 50 * PS), state("b", 420.1 * PS, 50 * PS))
    assert not agree(state("b", 420.1 * PS, 50 * PS), state("a", 400 * PS, 50 * PS))
    assert not agree(state("a", 400 * PS, 60 * PS), state("b", 400 * PS, 63.1 * PS))


def test_states_within_two_picoseconds_agree_where_that_is_larger():
    print("20 ps against 22 ps is 10% but only 2 ps")
    assert agree(state("a", 20 * PS, 10 * PS), state("b", 21.99 * PS, 11.99 * PS))
    assert not agree(state("a", 20 * PS, 10 * PS), state("b", 22.01 * PS, 10 * PS))
    assert not agree(state("a", 20 * PS, 10 * PS), state("b", 20 * PS, 12.01 * PS))


def test_groups_split_on_transition_alone():
    low = state("CLK=0", 913 * PS, 83.3 * PS, {"CLK": 0})
    high = state("CLK=1", 922.8 * PS, 64.0 * PS, {"CLK": 1})
    for order in ([low, high], [high, low]):
        groups = group_states(order)
        assert sorted([member["state"] for member in group] for group in groups) == [["CLK=0"], ["CLK=1"]]


def test_groups_join_agreeing_states_in_either_order():
    first = state("a", 400 * PS, 50 * PS)
    second = state("b", 410 * PS, 51 * PS)
    third = state("c", 500 * PS, 50 * PS)
    for order in ([first, second, third], [third, second, first]):
        groups = group_states(order)
        names = sorted(sorted(member["state"] for member in group) for group in groups)
        assert names == [["a", "b"], ["c"]]


def test_group_of_no_states_fails():
    with pytest.raises(BenchError):
        group_states([])


def test_each_group_writes_its_own_slowest_state(context):
    from aft_clock.characterize import side_groups
    arc = context.arc("RESET_B_Q_fall")
    per_state = [state("CLK=0 D=0", 913 * PS, 83.3 * PS, {"CLK": 0, "D": 0}),
                 state("CLK=0 D=1", 913.5 * PS, 83.0 * PS, {"CLK": 0, "D": 1}),
                 state("CLK=1 D=0", 922.8 * PS, 64.0 * PS, {"CLK": 1, "D": 0}),
                 state("CLK=1 D=1", 922.5 * PS, 63.4 * PS, {"CLK": 1, "D": 1})]
    groups = side_groups(context, arc, per_state)
    by_when = {group["when"]: group for group in groups}
    assert sorted(by_when) == ["!CLK", "CLK"]
    assert by_when["!CLK"]["delay"] == [[pytest.approx(0.9135)]]
    assert by_when["!CLK"]["transition"] == [[pytest.approx(0.0830)]]
    assert by_when["CLK"]["transition"] == [[pytest.approx(0.0640)]]
    assert {group["sdf_cond"] for group in groups} == {"cond_RESET_B_Q_1", "cond_RESET_B_Q_2"}


def test_one_group_has_no_condition(context):
    from aft_clock.characterize import side_groups
    arc = context.arc("RESET_B_Q_fall")
    per_state = [state("CLK=0", 913 * PS, 83.3 * PS, {"CLK": 0}), state("CLK=1", 914 * PS, 83.0 * PS, {"CLK": 1})]
    groups = side_groups(context, arc, per_state)
    assert len(groups) == 1 and groups[0]["when"] is None and groups[0]["sdf_cond"] is None


# Guards of a direct run

GUARD_BENCH = Bench(cell="aft_guard", netlist=Path("/nokit/cells.spice"), ports=["A", "Y"], inputs=["A"],
                    outputs=["Y"], corner="tt", process="tt", vdd=VDD, temp=25.0, models=Path("/nokit/models.lib"))


def falling_wave(before, final):
    """Y falls from `before` (V) at 1.0 ns to `final` (V) by 1.2 ns."""
    time_points = np.array([0.0, 1.0, 1.1, 1.2, 2.0]) * NS
    return {"time": time_points, "v(y)": np.array([before, before, 0.5 * (before + final), final, final])}


def test_output_just_inside_its_old_level_is_measured():
    wave = falling_wave(VDD * (1 - 0.0199), 0.0)
    delay, transition = examine(wave, "v(y)", GUARD_BENCH, -1, 1.05 * NS, 0.05 * NS)
    assert delay > 0 and transition > 0


def test_output_just_past_its_old_level_fails():
    wave = falling_wave(VDD * (1 - 0.0201), 0.0)
    with pytest.raises(OldLevelError, match="not at its old level"):
        examine(wave, "v(y)", GUARD_BENCH, -1, 1.05 * NS, 0.05 * NS)


def test_output_just_short_of_settled_asks_for_more_time():
    assert examine(falling_wave(VDD, VDD * 0.0201), "v(y)", GUARD_BENCH, -1, 1.05 * NS, 0.05 * NS) is None
    assert examine(falling_wave(VDD, VDD * 0.0199), "v(y)", GUARD_BENCH, -1, 1.05 * NS, 0.05 * NS) is not None


def test_run_that_never_settles_fails_after_three_doublings():
    stops = []
    with pytest.raises(SettleError, match="did not settle by 8e-09"):
        settled_run(lambda stop: stops.append(stop), 1.0 * NS, lambda wave: None)
    assert stops == [1.0 * NS * 2 ** k for k in range(MAX_WINDOW_DOUBLINGS + 1)]


def test_run_that_settles_on_the_last_doubling_is_kept():
    stops = []
    found = settled_run(lambda stop: stops.append(stop) or stop, 1.0 * NS,
                        lambda stop: (1.0, 2.0) if stop >= 8.0 * NS else None)
    assert found == (1.0, 2.0) and len(stops) == MAX_WINDOW_DOUBLINGS + 1


# Refinement of the transition axis, with made-up figures in place of ngspice

class FakeSweepSession:
    def __init__(self, text, folder):
        self.deck = Path(folder) / "deck.sp"

    def __enter__(self):
        return self

    def __exit__(self, kind, value, traceback):
        return False

    def close(self, check=True):
        pass

    def usage(self):
        return {"processes": 1, "analyses": {}, "cpu_seconds": 0.0}


class SweepState:
    def __init__(self, name, figures):
        self.name = name
        self.levels = {}
        self.figures = figures          # (slew s, load index) -> (delay s, transition s)

    def label(self):
        return self.name


LOADS = [0.001, 0.004, 0.016, 0.064, 0.256]
FAST_SLEW = 10 * PS


def fake_sweep(monkeypatch, states, grid, loads=LOADS):
    """sweep() of made-up states; returns the transitions that refinement added, in ps."""
    class Runner:
        def __init__(self, bench, cell, element, arc, session, fast_slew):
            pass

        def point(self, state, slew, load):
            return state.figures(slew, loads.index(load))

    monkeypatch.setattr(direct.spice, "Session", FakeSweepSession)
    monkeypatch.setattr(direct, "Runner", Runner)
    monkeypatch.setattr(direct, "deck_text", lambda bench, arc, loads, folder: "")
    arc = Arc("Q", "CLK", "rising_edge", "non_unate", "rise", "rise", states=states)
    results, written, added, _ = sweep(None, None, None, arc, grid, loads, Path("unused"), FAST_SLEW)
    assert written == sorted(grid + added)
    assert all(len(result["delay"]) == len(written) for result in results)
    return [round(slew / PS, 6) for slew in added]


def bent(ends, middle, low=100 * PS, high=300 * PS):
    """Straight from `ends` at `low` to `middle` at the middle of the interval and back to `ends`
    at `high`, so linear interpolation between the ends misses the middle by ends - middle."""
    centre = 0.5 * (low + high)
    return lambda slew: middle + (ends - middle) * abs(slew - centre) / (centre - low)


@pytest.mark.parametrize("figure", ["delay", "transition"])
@pytest.mark.parametrize("column", [0, 2, 4], ids=["first_load", "middle_load", "last_load"])
@pytest.mark.parametrize("middle_ps, miss, joins", [
    (400, 0.0249, False), (400, 0.0251, True), (400, -0.0249, False), (400, -0.0251, True),
    (20, 0.99 / 20, False), (20, 1.01 / 20, True), (20, -0.99 / 20, False), (20, -1.01 / 20, True),
])
def test_middle_missed_past_half_the_arc_bound_joins_the_grid(monkeypatch, figure, column, middle_ps, miss, joins):
    print("direct: %s at the %s load, middle %g ps missed by %+.3f ps, %s"
          % (figure, {0: "first", 2: "middle", 4: "last"}[column], middle_ps, miss * middle_ps,
             "joins" if joins else "does not join"))
    shape = bent(middle_ps * (1 + miss) * PS, middle_ps * PS)

    def figures(slew, index):
        value = shape(slew) if index == column else middle_ps * PS
        return (value, 50 * PS) if figure == "delay" else (middle_ps * PS, value)

    added = fake_sweep(monkeypatch, [SweepState("only", figures)], [100 * PS, 300 * PS])
    assert added == ([200.0] if joins else [])


def test_middle_that_one_state_misses_joins_every_state(monkeypatch):
    straight = SweepState("straight", lambda slew, index: (400 * PS, 50 * PS))
    missed = SweepState("missed", lambda slew, index: (bent(420 * PS, 400 * PS)(slew), 50 * PS))
    for order in ([straight, missed], [missed, straight]):
        assert fake_sweep(monkeypatch, order, [100 * PS, 300 * PS]) == [200.0]


def kinked(kink):
    """A delay that is flat at 400 ps up to `kink` and then grows as the transition."""
    return lambda slew, index: (400 * PS + max(0.0, slew - kink), 50 * PS)


@pytest.mark.parametrize("kink_ps, added_ps", [
    (400, [400.0]),                    # the first middle
    (200, [200.0, 400.0]),             # needs two levels and gets both
    (100, [200.0, 400.0]),             # needs a third level and does not get it
])
def test_refinement_goes_two_levels_deep(monkeypatch, kink_ps, added_ps):
    print("direct: a kink at %g ps on the axis 0 to 800 ps adds %s ps" % (kink_ps, added_ps))
    state = SweepState("kinked", kinked(kink_ps * PS))
    assert fake_sweep(monkeypatch, [state], [0.0, 800 * PS]) == added_ps


# Arcs, decks and timelines

def test_arcs_of_dfrtp(context):
    arcs = {arc.name(): arc for arc in context.arcs()}
    assert sorted(arcs) == ["CLK_Q_fall", "CLK_Q_rise", "RESET_B_Q_fall"]
    clear = arcs["RESET_B_Q_fall"]
    assert (clear.timing_type, clear.timing_sense, clear.related_edge) == ("clear", "positive_unate", "fall")
    assert [state.label() for state in arcs["CLK_Q_rise"].states] == ["D=1 RESET_B=1 stored 0 captures 1"]
    assert [state.label() for state in arcs["CLK_Q_fall"].states] == ["D=0 RESET_B=1 stored 1 captures 0"]


def test_deck_names_the_arc(context, tmp_path):
    arc = context.arc("CLK_Q_rise")
    text = deck_text(context.bench, arc, [LOAD_PF, 0.1], tmp_path / "run")
    assert text.splitlines()[0] == "* aft-clock direct sweep of CLK to Q rise: %s at tt" % CELL
    assert "cq q 0 5.165000e-15" in text.splitlines()
    assert "xdut clk d reset_b vgnd vnb vpb vpwr q %s" % CELL in text.splitlines()


def test_related_edge_of_a_timeline(context):
    arc = context.arc("CLK_Q_rise")
    flop = FlopTimeline(context.bench, context.cell, context.element, context.fast)
    slew = TRANSITION_NS * NS
    timeline, start = timeline_for(flop, arc, arc.states[0], slew, LOAD_PF)
    last = timeline.edges["CLK"][-1]
    assert (last.time, last.level, last.slew) == (start, 1, slew)
    assert timeline.level("D", start) == 1 and timeline.level("RESET_B", start) == 1
    assert timeline.level("CLK", start - timeline.ramp(slew)) == 0


def test_output_stage_gate_of_dfrtp(context):
    text, _ = subckt_of(KIT_SPICE.read_text(), CELL)
    assert output_stage_gate(text, "Q") == context.storage == "a_1283_21#"


# Sweep against an independent ngspice deck

def pwl(points):
    return "pwl(%s)" % " ".join("%.6gn %.6g" % (t, v) for t, v in points)


def ramp_points(edges, start_level):
    """Straight ramps given as (50% time in ns, 20%-80% time in ns, new level)."""
    points = [(0.0, start_level * VDD)]
    level = start_level
    for middle, slew, new in edges:
        half = slew / 0.6 / 2
        points.append((middle - half, level * VDD))
        points.append((middle + half, new * VDD))
        level = new
    return points


# Each instance stores the opposite value at 0.2 ns, sees D change at 1.0 ns and the measured
# clock edge at 2.0 ns, far past any set-up time. The reset instance stores 1, has D fall at
# 1.0 ns with its own clock low, and sees RESET_B fall at 2.0 ns.
MEASURED_EDGE_NS = 2.0


def own_deck():
    clock = pwl(ramp_points([(0.2, 0.02, 1), (0.6, 0.02, 0), (MEASURED_EDGE_NS, TRANSITION_NS, 1)], 0))
    data_rise = pwl(ramp_points([(1.0, 0.02, 1)], 0))
    data_fall = pwl(ramp_points([(1.0, 0.02, 0)], 1))
    clock_reset = pwl(ramp_points([(0.2, 0.02, 1), (0.6, 0.02, 0)], 0))
    reset = pwl(ramp_points([(MEASURED_EDGE_NS, TRANSITION_NS, 0)], 1))
    window = "td=%gn" % (MEASURED_EDGE_NS - 0.5)
    return "\n".join([
        "* Independent dfrtp_4 CLK to Q delay and transition at one grid point",
        '.lib "%s" tt' % MODELS,
        '.include "%s"' % KIT_SPICE,
        ".temp 25",
        ".options reltol=1e-4",
        "vpwr vpwr 0 %g" % VDD,
        "vgnd vgnd 0 0",
        "vclk clk 0 %s" % clock,
        "vdrise drise 0 %s" % data_rise,
        "vdfall dfall 0 %s" % data_fall,
        "xrise clk drise vpwr vgnd vgnd vpwr vpwr qrise %s" % CELL,
        "xfall clk dfall vpwr vgnd vgnd vpwr vpwr qfall %s" % CELL,
        "vclkreset clkreset 0 %s" % clock_reset,
        "vreset reset 0 %s" % reset,
        "xreset clkreset dfall reset vgnd vgnd vpwr vpwr qreset %s" % CELL,
        "cqreset qreset 0 %gp" % LOAD_PF,
        "cqrise qrise 0 %gp" % LOAD_PF,
        "cqfall qfall 0 %gp" % LOAD_PF,
        ".tran 1p 3n 0 1p",
        ".meas tran delay_rise trig v(clk) val=0.9 rise=1 %s targ v(qrise) val=0.9 rise=1 %s" % (window, window),
        ".meas tran slew_rise trig v(qrise) val=0.36 rise=1 %s targ v(qrise) val=1.44 rise=1 %s" % (window, window),
        ".meas tran delay_fall trig v(clk) val=0.9 rise=1 %s targ v(qfall) val=0.9 fall=1 %s" % (window, window),
        ".meas tran slew_fall trig v(qfall) val=1.44 fall=1 %s targ v(qfall) val=0.36 fall=1 %s" % (window, window),
        ".meas tran delay_reset trig v(reset) val=0.9 fall=1 %s targ v(qreset) val=0.9 fall=1 %s" % (window, window),
        ".meas tran slew_reset trig v(qreset) val=1.44 fall=1 %s targ v(qreset) val=0.36 fall=1 %s"
        % (window, window),
        ".end",
        ""])


@pytest.fixture(scope="module")
def own_run(tmp_path_factory):
    """ngspice in batch mode on the independent deck, left running beside the sweep."""
    ngspice = shutil.which("ngspice")
    assert ngspice is not None, "ngspice is not on the PATH"
    header = re.search(r"(?im)^\.subckt\s+%s\s+(.*)$" % CELL, KIT_SPICE.read_text())
    assert header is not None and header.group(1).split() == PORTS.split()
    folder = tmp_path_factory.mktemp("own_deck")
    (folder / "own.sp").write_text(own_deck())
    print("direct: independent ngspice -b deck in %s" % folder)
    with open(folder / "own.out", "w") as output:
        process = subprocess.Popen([ngspice, "-b", "own.sp"], cwd=folder, stdout=output,
                                   stderr=subprocess.STDOUT, env=dict(os.environ, HOME=str(folder)))
    try:
        yield process, folder
    finally:
        if process.poll() is None:
            process.kill()
        process.wait()


@pytest.fixture(scope="module")
def own_measurements(own_run):
    """Delays and transitions in s from the independent deck."""
    process, folder = own_run
    started = time.time()
    status = process.wait(timeout=600)
    output = (folder / "own.out").read_text()
    assert status == 0, output[-3000:]
    values = {}
    for name in ("delay_rise", "slew_rise", "delay_fall", "slew_fall", "delay_reset", "slew_reset"):
        match = re.search(r"(?m)^%s\s*=\s*([-+0-9.eE]+)" % name, output)
        assert match is not None, "no %s in the ngspice output:\n%s" % (name, output[-3000:])
        values[name] = float(match.group(1))
    print("direct: independent deck gave %s after %.1f s more" % (values, time.time() - started))
    return values


@pytest.fixture(scope="module")
def swept_rise(context, own_run, tmp_path_factory):
    """Delay and transition in s of CLK to Q rising from direct.sweep, run while the
    independent deck runs, so that two ngspice processes run at a time."""
    arc = context.arc("CLK_Q_rise")
    folder = tmp_path_factory.mktemp("sweep") / "direct_CLK_Q_rise"
    started = time.time()
    print("direct: sweep of CLK_Q_rise in %s" % folder)
    results, grid, added, usage = sweep(context.bench, context.cell, context.element, arc,
                                        [TRANSITION_NS * NS], [LOAD_PF], folder, context.fast)
    print("direct: sweep gave %s in %.1f s" % (results, time.time() - started))
    assert usage["processes"] == 1
    assert grid == [TRANSITION_NS * NS] and added == []
    assert len(results) == 1
    return results[0]


@pytest.fixture(scope="module")
def swept_reset(context, own_run, tmp_path_factory):
    """RESET_B to Q falling from direct.sweep in the state CLK=0 D=0 stored 1."""
    arc = context.arc("RESET_B_Q_fall")
    arc.states = [state for state in arc.states if state.levels == {"CLK": 0, "D": 0}]
    assert len(arc.states) == 1
    folder = tmp_path_factory.mktemp("sweep") / "direct_RESET_B_Q_fall"
    print("direct: sweep of RESET_B_Q_fall in %s" % folder)
    results, grid, added, usage = sweep(context.bench, context.cell, context.element, arc,
                                        [TRANSITION_NS * NS], [LOAD_PF], folder, context.fast)
    print("direct: sweep gave %s" % results)
    return results[0]


def test_sweep_reset_delay_matches_own_deck(swept_reset, own_measurements):
    assert swept_reset["state"] == "CLK=0 D=0 stored 1 captures 0"
    assert swept_reset["delay"][0][0] == pytest.approx(own_measurements["delay_reset"], rel=0.01)


def test_sweep_reset_transition_matches_own_deck(swept_reset, own_measurements):
    assert swept_reset["transition"][0][0] == pytest.approx(own_measurements["slew_reset"], rel=0.01)


def test_reset_and_clock_arcs_differ_beyond_the_tolerance(own_measurements):
    """A reset arc measured from the clock edge, or the reverse, would miss by more than 1%."""
    reset, fall = own_measurements["delay_reset"], own_measurements["delay_fall"]
    assert abs(reset - fall) > 0.03 * min(reset, fall)


def test_sweep_rise_delay_matches_own_deck(swept_rise, own_measurements):
    assert swept_rise["state"] == "D=1 RESET_B=1 stored 0 captures 1"
    assert swept_rise["delay"][0][0] == pytest.approx(own_measurements["delay_rise"], rel=0.01)


def test_sweep_rise_transition_matches_own_deck(swept_rise, own_measurements):
    assert swept_rise["transition"][0][0] == pytest.approx(own_measurements["slew_rise"], rel=0.01)


def test_rise_and_fall_differ_beyond_the_tolerance(own_measurements):
    """The 1% comparisons above would catch a swapped output edge only if the edges differ."""
    rise, fall = own_measurements["delay_rise"], own_measurements["delay_fall"]
    assert abs(rise - fall) > 0.03 * min(rise, fall)
    rise, fall = own_measurements["slew_rise"], own_measurements["slew_fall"]
    assert abs(rise - fall) > 0.03 * min(rise, fall)


def test_own_deck_values_are_plausible(own_measurements):
    for name, value in own_measurements.items():
        assert 10e-12 < value < 2e-9, (name, value)


def test_group_condition_keeps_a_level_that_no_state_took():
    from aft_clock.characterize import group_condition
    from aft_clock.equations import read_cell
    cell = read_cell(Path(__file__).resolve().parents[1] / "cells" / "sky130_fd_sc_hd__dfbbp_1.eqn")
    everyone = [{"CLK": clock, "D": data, "RESET_B": 1} for clock in (0, 1) for data in (0, 1)]
    low = [levels for levels in everyone if not levels["CLK"]]
    high = [levels for levels in everyone if levels["CLK"]]
    assert group_condition(cell, low).liberty() == "!CLK&RESET_B"
    assert group_condition(cell, high).liberty() == "CLK&RESET_B"
