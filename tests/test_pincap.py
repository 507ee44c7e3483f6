"""Pin capacitance bench tests"""

import os
import time
from pathlib import Path

import numpy as np
import pytest

from liberty.parser import parse_liberty

from aft_clock import planning
from aft_clock.benches.core import Bench, BenchError
from aft_clock.benches.pincap import PinPlan, charge, deck_text, edge_pair, flop_plans, measure_pins
from aft_clock.benches.states import arc_states_clock, asynchronous_pins, data_pins
from aft_clock.benches.stimulus import Timeline
from aft_clock.characterize import CAPACITANCE_SLEW_INDEX

CASES = Path(__file__).resolve().parent / "cases"
MODELS = Path("/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice")
NS = 1e-9
VDD = 1.8

# tests/cases/known_cap.spice holds this capacitor from A to VGND
KNOWN_PF = 0.002000
LOAD_PF = 0.005


def known_bench():
    return Bench(
        cell="aft_known_cap", netlist=CASES / "known_cap.spice",
        ports=["A", "VGND", "VNB", "VPB", "VPWR", "Y"], inputs=["A"], outputs=["Y"],
        corner="tt", process="tt", vdd=VDD, temp=25.0, models=MODELS)


def known_plan():
    """One rise at 1 ns and one fall at 2 ns, each with a window that covers its ramp."""
    timeline = Timeline(VDD, 0.6)
    timeline.set("A", 0)
    timeline.edge("A", 1.0 * NS, 1, 0.1 * NS)
    timeline.edge("A", 2.0 * NS, 0, 0.1 * NS)
    windows = {"rise": (0.8 * NS, 1.5 * NS), "fall": (1.8 * NS, 2.5 * NS)}
    return PinPlan("A", timeline, windows, "alone")


# Charge integration

def test_charge_of_a_constant_current():
    time_points = np.linspace(0.0, 1.0 * NS, 101)
    current = np.full_like(time_points, 2e-3)
    assert charge(time_points, current, 0.2 * NS, 0.7 * NS) == pytest.approx(2e-3 * 0.5 * NS, rel=1e-9)


def test_charge_keeps_its_sign():
    time_points = np.linspace(0.0, 1.0 * NS, 101)
    current = np.full_like(time_points, -1e-3)
    assert charge(time_points, current, 0.0, 1.0 * NS) == pytest.approx(-1e-3 * NS)


def test_charge_window_with_one_sample_fails():
    time_points = np.linspace(0.0, 1.0 * NS, 11)
    current = np.ones_like(time_points)
    with pytest.raises(BenchError, match="no current samples"):
        charge(time_points, current, 0.21 * NS, 0.29 * NS)


def test_charge_window_outside_the_wave_fails():
    time_points = np.linspace(0.0, 1.0 * NS, 11)
    with pytest.raises(BenchError, match="no current samples"):
        charge(time_points, np.ones_like(time_points), 2.0 * NS, 3.0 * NS)


# Deck

def test_deck_drives_the_pin_and_loads_the_output(tmp_path):
    folder = tmp_path / "run" / "pincap"
    text = deck_text(known_bench(), LOAD_PF, folder)
    lines = text.splitlines()
    assert lines[0].startswith("* aft-clock pin capacitance by charge: aft_known_cap")
    assert "xdut a vgnd vnb vpb vpwr y aft_known_cap" in lines
    assert "va a 0 pwl(0 0 1e-9 0)" in lines
    assert "cy y 0 5.000000e-15" in lines
    assert '.include "%s"' % os.path.relpath(CASES / "known_cap.spice", folder) in lines


# Known capacitor through ngspice

def test_known_capacitor_rise_and_fall(tmp_path):
    started = time.time()
    print("pincap: ngspice on tests/cases/known_cap.spice")
    results, usage = measure_pins(known_bench(), [known_plan()], tmp_path / "pincap", LOAD_PF)
    print("pincap: %s in %.1f s" % (results, time.time() - started))

    assert set(results) == {"A"}
    assert results["A"]["state"] == "alone"
    assert results["A"]["rise"] == pytest.approx(KNOWN_PF, rel=0.01)
    assert results["A"]["fall"] == pytest.approx(KNOWN_PF, rel=0.01)
    assert usage["processes"] == 1
    assert usage["analyses"] == {"tran": 1}
    assert (tmp_path / "pincap" / "deck.sp").is_file()
    assert "tran" in (tmp_path / "pincap" / "commands.txt").read_text()


# State in which a data pin is measured

ROOT = Path(__file__).resolve().parents[1]
FIXTURES = ROOT / "tests" / "fixtures"
LIBRARY = ROOT / "liberty" / "aftclock_tt.lib"
UNDERSTATED = 0.04          # largest share by which the written value may lie below the measured one


def plans_of(short, netlist=""):
    cell = "sky130_fd_sc_hd__%s" % short
    context = planning.Context(ROOT / "cells" / ("%s.eqn" % cell), "tt", netlist)
    load = context.loads(context.bench.outputs[0])[0]
    slew = context.transitions[CAPACITANCE_SLEW_INDEX]
    plans = flop_plans(context.bench, context.cell, context.element, slew, context.fast, load)
    return context, {plan.pin: plan for plan in plans}, slew, load


def written_capacitance(cell, pin):
    library = parse_liberty(LIBRARY.read_text())
    for group in library.get_groups("cell"):
        if str(group.args[0]).strip('"') != cell:
            continue
        for pin_group in group.get_groups("pin"):
            if str(pin_group.args[0]).strip('"') == pin:
                return float(pin_group["rise_capacitance"]), float(pin_group["fall_capacitance"])
    raise AssertionError("%s has no pin %s in %s" % (cell, pin, LIBRARY))


def test_scan_flop_d_against_the_written_value_with_d_selected(tmp_path):
    """sdfxtp_1's D measured with CLK, SCD and SCE low, where the mux passes D to the master."""
    cell = "sky130_fd_sc_hd__sdfxtp_1"
    context, _, slew, load = plans_of("sdfxtp_1", str(FIXTURES / ("%s.extracted.spice" % cell)))
    timeline = Timeline(context.bench.vdd, context.bench.slew_span)
    for pin in context.cell.inputs:
        timeline.set(pin, 0)
    windows = edge_pair(timeline, "D", 1, 1.0 * NS, slew)
    plan = PinPlan("D", timeline, windows, "CLK=0 SCD=0 SCE=0")
    results, _ = measure_pins(context.bench, [plan], tmp_path / "pincap", load)
    rise, fall = written_capacitance(cell, "D")
    print("sdfxtp_1 D with SCE=0: rise %.4f fF, fall %.4f fF; written rise %.4f fF, fall %.4f fF"
          % (results["D"]["rise"] * 1e3, results["D"]["fall"] * 1e3, rise * 1e3, fall * 1e3))
    assert rise >= (1 - UNDERSTATED) * results["D"]["rise"]
    assert fall >= (1 - UNDERSTATED) * results["D"]["fall"]


def test_scan_flop_pins_are_measured_where_the_mux_selects_them():
    _, plans, _, _ = plans_of("sdfxtp_1")
    states = {pin: plan.state for pin, plan in plans.items()}
    print("sdfxtp_1 pin states: %s" % states)
    assert "SCE=0" in states["D"].split()
    assert "SCE=1" in states["SCD"].split()


@pytest.mark.parametrize("short", ["dfrtp_4", "dfbbp_1", "edfxtp_1"])
def test_a_data_pin_that_the_first_arc_state_selects_stays_there(short):
    context, plans, _, _ = plans_of(short)
    first = arc_states_clock(context.cell, context.element, "rise")[0].label()
    for pin in data_pins(context.cell, context.element):
        if pin in asynchronous_pins(context.element):
            continue
        print("%s %s measured in %s" % (short, pin, plans[pin].state))
        assert plans[pin].state == first
