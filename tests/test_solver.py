"""Surrogate solver tests"""

import math
import time

import numpy as np
import pytest
from scipy.linalg import expm
from scipy.optimize import brentq

from aft_clock.surrogate import SurrogateError, solver
from aft_clock.surrogate.interpolate import Bicubic, OutsideTable, TableError, merge
from aft_clock.surrogate.solver import (NoConvergence, NoCrossing, OneStage, Ramp, SolverError, TwoStage,
                                        measure_edges, operating_point, transient)

PS = 1e-12
NS = 1e-9
FF = 1e-15
VDD = 1.8

# Non-uniform voltage grids over the surrogate's voltage range
GRID_A = np.array([-0.1, 0.2, 0.45, 0.9, 1.2, 1.5, 1.65, 1.9])
GRID_B = np.array([-0.1, 0.1, 0.5, 0.8, 1.3, 1.7, 1.9])


def within(value, reference, relative=1e-3, absolute=0.1 * PS):
    """The project's accuracy rule: 0.1% or 0.1 ps, whichever is looser."""
    return abs(value - reference) <= max(relative * abs(reference), absolute)


def assert_all_within(values, references, what, relative=1e-3, absolute=0.1 * PS):
    for point, (value, reference) in enumerate(zip(values, references)):
        assert within(value, reference, relative, absolute), "%s of point %d: %.6g ps, expected %.6g ps" % (
            what, point, value / PS, reference / PS)


# Linear tables

def linear_stage(conductance, own, coupling, first=GRID_A, second=GRID_B):
    """Input stage tables: a conductance from vin to v1 and two constant capacitances."""
    vin, v1 = np.meshgrid(first, second, indexing="ij")
    tables = [conductance * (vin - v1), np.full(vin.shape, own), np.full(vin.shape, coupling)]
    return Bicubic(first, second, tables, ["current", "input", "coupling"], axes=("vin", "v1"), label="stage")


class Level:
    """A drive that holds every point at a fixed voltage from t = 0."""

    def __init__(self, voltages):
        self.voltages = np.asarray(voltages, dtype=float)

    def __call__(self, t):
        return self.voltages, np.zeros_like(self.voltages)


# Step source into an RC

@pytest.mark.parametrize("direction", [1, -1], ids=["rising", "falling"])
def test_step_into_rc(direction):
    conductance = 100e-6
    load = np.array([4 * FF, 45 * FF])
    stage = linear_stage(conductance, 6 * FF, 0.0)
    start, end = (0.0, VDD) if direction > 0 else (VDD, 0.0)
    system = OneStage(stage, load, Level([end, end]))
    constants = (6 * FF + load) / conductance
    result = transient(system, [start], 12 * constants.max())
    middle, transition = result.edges(0, VDD, direction, 0.0)
    print("RC %s: 50%% at %s ps, expected %s ps; %d steps" % (
        "rise" if direction > 0 else "fall", np.round(middle / PS, 3), np.round(constants * math.log(2) / PS, 3),
        result.steps))
    assert_all_within(middle, constants * math.log(2), "50% time", relative=2e-3, absolute=0.0)
    assert_all_within(transition, constants * math.log(4), "20%-80% time", relative=2e-3, absolute=0.0)


# Ramp into an RC, with a coupling capacitance from the input

def ramp_response(t, constant, share, begin, rise, swing):
    """Output of C v' = G (vin - v) + Cc vin' for a ramp of `swing` from `begin` over `rise`.

    `constant` is C / G and `share` is Cc / C.
    """
    def unbounded(x):
        x = max(x, 0.0)
        return x - constant * (1 - share) * (1 - math.exp(-x / constant))
    return swing / rise * (unbounded(t - begin) - unbounded(t - begin - rise))


def ramp_edges(constant, share, begin, rise, direction):
    """Delay from the input's 50% point and 20%-80% transition of the closed form."""
    def level(fraction):
        def distance(t):
            change = ramp_response(t, constant, share, begin, rise, VDD)
            return (change if direction > 0 else VDD - change) - fraction * VDD
        return brentq(lambda t: distance(t) * direction, begin, begin + rise + 40 * constant, xtol=1e-18)
    first, second = (level(0.2), level(0.8)) if direction > 0 else (level(0.8), level(0.2))
    return level(0.5) - (begin + 0.5 * rise), second - first


@pytest.mark.parametrize("direction", [1, -1], ids=["rising", "falling"])
def test_ramp_into_rc_at_a_tenth_and_ten_times_the_ramp(direction):
    rise = 200 * PS
    begin = 50 * PS
    conductance = 100e-6
    own, coupling = 1 * FF, 0.5 * FF
    load = np.array([0.1, 10.0]) * rise * conductance - own - coupling
    assert np.all(load > 0)
    stage = linear_stage(conductance, own, coupling)
    low, high = (0.0, VDD) if direction > 0 else (VDD, 0.0)
    drive = Ramp(np.full(2, begin), np.full(2, rise), low, high)
    system = OneStage(stage, load, drive)
    v0 = operating_point(system, 0.0, [VDD / 2])
    assert np.allclose(v0, low, atol=1e-6)
    constants = (own + coupling + load) / conductance
    shares = coupling / (own + coupling + load)
    result = transient(system, v0, begin + rise + 12 * constants.max(), drive.breakpoints)
    delay, transition = result.edges(0, VDD, direction, drive.middle)
    delay = delay - drive.middle
    for point in range(2):
        expected = ramp_edges(constants[point], shares[point], begin, rise, direction)
        print("tau = %.1f ramp: delay %.4f ps (closed form %.4f), transition %.4f ps (%.4f)" % (
            constants[point] / rise, delay[point] / PS, expected[0] / PS, transition[point] / PS, expected[1] / PS))
        assert within(delay[point], expected[0]), "delay of point %d" % point
        assert within(transition[point], expected[1]), "transition of point %d" % point

        # A factor of 2 in any capacitance or in the conductance moves the answer past the limit
        total = own + coupling + load[point]
        for name, changed in (("coupling", (total + coupling, 2 * coupling)), ("input", (total + own, coupling)),
                              ("load", (total + load[point], coupling)), ("conductance", (total / 2, coupling / 2))):
            moved = ramp_edges(changed[0] / conductance, changed[1] / changed[0], begin, rise, direction)
            assert not (within(moved[0], expected[0]) and within(moved[1], expected[1])), name


def test_ramp_without_slopes_is_coarser():
    rise = 200 * PS
    stage = linear_stage(200e-6, 3 * FF, 1.5 * FF)
    load = np.array([15.5 * FF])
    drive = Ramp(np.array([50 * PS]), np.array([rise]), 0.0, VDD)
    result = transient(OneStage(stage, load, drive), [0.0], 1 * NS, drive.breakpoints)
    cubic = result.edges(0, VDD, 1, drive.middle)
    straight = measure_edges(result.time, result.v[:, :, 0], VDD, 1, drive.middle)
    constant = (3 + 1.5 + 15.5) * FF / 200e-6
    expected = ramp_edges(constant, 1.5 / 20, 50 * PS, rise, 1)
    print("transition error: %.4f ps from cubic pieces, %.4f ps from lines" % (
        (cubic[1][0] - expected[1]) / PS, (straight[1][0] - expected[1]) / PS))
    assert abs(cubic[1][0] - expected[1]) <= abs(straight[1][0] - expected[1])


# A linear two-stage system with known coupling

LINEAR = dict(driver=100e-6, output=1e-3, input=5 * FF, gate=1.2 * FF, coupling=2 * FF, miller_in=2 * FF,
              miller_out=1.5 * FF, output_capacitance=3 * FF, load=20 * FF)


def linear_two_stage_tables(values):
    vd, vi = np.meshgrid(GRID_A, GRID_B, indexing="ij")
    driver = Bicubic(GRID_A, GRID_B, [values["driver"] * (vd - vi), np.full(vd.shape, values["input"]),
                                      np.full(vd.shape, values["coupling"])],
                     ["current", "input", "coupling"], axes=("vd", "vi"), label="driver")
    vi, vo = np.meshgrid(GRID_B, GRID_A, indexing="ij")
    output = Bicubic(GRID_B, GRID_A, [values["output"] * (vi - vo), np.full(vi.shape, values["miller_in"]),
                                      np.full(vi.shape, values["miller_out"]),
                                      np.full(vi.shape, values["output_capacitance"]),
                                      np.full(vi.shape, values["gate"])],
                     ["current", "miller_in", "miller_out", "output", "gate"], axes=("vi", "vo"), label="output")
    return driver, output


def linear_two_stage_edges(values, begin, rise):
    """Output delay and transition of the linear two-stage system, from matrix exponentials."""
    gate_node = values["input"] + values["gate"] + values["miller_in"] + values["coupling"]
    output_node = values["load"] + values["output_capacitance"] + values["miller_out"]
    capacitance = np.array([[gate_node, -values["miller_in"]], [-values["miller_out"], output_node]])
    conductance = np.array([[-values["driver"], 0.0], [values["output"], -values["output"]]])
    inverse = np.linalg.inv(capacitance)
    system = np.zeros((4, 4))
    system[:2, :2] = inverse @ conductance
    system[:2, 2] = inverse @ [values["driver"], 0.0]
    system[:2, 3] = inverse @ [values["coupling"], 0.0]
    system[2, 3] = 1.0

    def state(t):
        # State (vi, vo, vd, dvd/dt) at t, through the state at the ramp's end when t is later
        ramp = np.array([0.0, 0.0, 0.0, VDD / rise])
        if t <= begin:
            return np.zeros(4)
        if t <= begin + rise:
            return expm(system * (t - begin)) @ ramp
        settled = expm(system * rise) @ ramp
        settled[3] = 0.0
        return expm(system * (t - begin - rise)) @ settled

    def level(fraction):
        return brentq(lambda t: state(t)[1] - fraction * VDD, begin, begin + rise + 5 * NS, xtol=1e-18)

    return level(0.5) - (begin + 0.5 * rise), level(0.8) - level(0.2)


def test_linear_two_stage_against_matrix_exponential():
    begin, rise = 40 * PS, 120 * PS
    driver, output = linear_two_stage_tables(LINEAR)
    drive = Ramp(np.array([begin]), np.array([rise]), 0.0, VDD)
    system = TwoStage(driver, output, np.array([LINEAR["load"]]), drive)
    v0 = operating_point(system, 0.0, [1.0, 1.0])
    assert np.allclose(v0, 0.0, atol=1e-6)
    result = transient(system, v0, 2 * NS, drive.breakpoints)
    delay, transition = result.edges(1, VDD, 1, drive.middle)
    expected = linear_two_stage_edges(LINEAR, begin, rise)
    print("linear two-stage: delay %.4f ps (closed form %.4f), transition %.4f ps (%.4f), %d steps" % (
        (delay[0] - drive.middle[0]) / PS, expected[0] / PS, transition[0] / PS, expected[1] / PS, result.steps))
    assert within(delay[0] - drive.middle[0], expected[0])
    assert within(transition[0], expected[1])

    # Each capacitance and conductance doubled moves the closed form far past the limit
    for name in LINEAR:
        changed = linear_two_stage_edges(dict(LINEAR, **{name: 2 * LINEAR[name]}), begin, rise)
        print("  %s doubled: delay %.3f ps, transition %.3f ps" % (name, changed[0] / PS, changed[1] / PS))
        assert not (within(changed[0], expected[0], 5e-3, 0.5 * PS)
                    and within(changed[1], expected[1], 5e-3, 0.5 * PS)), name


def test_miller_tables_are_not_swapped():
    values = dict(LINEAR, miller_in=3 * FF, miller_out=0.5 * FF)
    swapped = dict(values, miller_in=0.5 * FF, miller_out=3 * FF)
    begin, rise = 40 * PS, 120 * PS
    driver, output = linear_two_stage_tables(values)
    drive = Ramp(np.array([begin]), np.array([rise]), 0.0, VDD)
    result = transient(TwoStage(driver, output, np.array([values["load"]]), drive), [0.0, 0.0], 2 * NS,
                       drive.breakpoints)
    delay = result.edges(1, VDD, 1, drive.middle)[0][0] - drive.middle[0]
    expected = linear_two_stage_edges(values, begin, rise)[0]
    wrong = linear_two_stage_edges(swapped, begin, rise)[0]
    print("delay %.4f ps, closed form %.4f ps, with the Miller tables swapped %.4f ps" % (
        delay / PS, expected / PS, wrong / PS))
    assert within(delay, expected) and not within(delay, wrong)


# A capacitance that depends on the voltage

def test_voltage_dependent_capacitance_against_charge():
    current = 50e-6
    base = np.array([8 * FF, 8 * FF])
    slope = np.array([0.4, -0.3])
    load = np.array([2 * FF, 5 * FF])
    vin, v1 = np.meshgrid(GRID_A, GRID_B, indexing="ij")
    for point in range(2):
        tables = [np.full(vin.shape, current), base[point] * (1 + slope[point] * v1), np.zeros(vin.shape)]
        stage = Bicubic(GRID_A, GRID_B, tables, ["current", "input", "coupling"], axes=("vin", "v1"))
        system = OneStage(stage, load[point:point + 1], Level([0.0]))

        def charge(v):
            return base[point] * (v + slope[point] * v * v / 2) + load[point] * v

        result = transient(system, [0.0], charge(1.7) / current)
        middle, transition = result.edges(0, VDD, 1, 0.0)
        print("slope %+.1f/V: 50%% at %.4f ps, charge gives %.4f ps" % (
            slope[point], middle[0] / PS, charge(0.9) / current / PS))
        assert within(middle[0], charge(0.9) / current)
        assert within(transition[0], (charge(1.44) - charge(0.36)) / current)


# Jacobians of the systems

def square_law(vin, vout, n_gain, p_gain, threshold=0.45, leak=1e-8):
    """Current into vout of an inverter made of two smooth square-law devices."""
    def overdrive(x):
        return 0.04 * np.logaddexp(0.0, x / 0.04)
    n = 0.5 * n_gain * (overdrive(vin - threshold) ** 2 - overdrive(vin - vout - threshold) ** 2) + leak * vout
    p = 0.5 * p_gain * (overdrive(VDD - vin - threshold) ** 2 - overdrive(vout - vin - threshold) ** 2) \
        + leak * (VDD - vout)
    return p - n


def made_up_model(current_points=39, capacitance_points=7):
    """Driver and output table sets of a two-stage output path, with capacitances of realistic size."""
    fine = np.linspace(-0.1, 1.9, current_points)
    coarse = np.linspace(-0.1, 1.9, capacitance_points)
    a, b = np.meshgrid(fine, fine, indexing="ij")
    driver_current = Bicubic(fine, fine, [square_law(a, b, 200e-6, 150e-6)], ["current"], axes=("vd", "vi"))
    output_current = Bicubic(fine, fine, [square_law(a, b, 3e-3, 2.4e-3)], ["current"], axes=("vi", "vo"))
    a, b = np.meshgrid(coarse, coarse, indexing="ij")
    driver_capacitance = Bicubic(coarse, coarse, [(3.0 + 0.6 * np.tanh((b - 0.9) / 0.5) + 0.3 * a / VDD) * FF,
                                                  (0.5 + 0.1 * np.tanh((a - b) / 0.6)) * FF],
                                 ["input", "coupling"], axes=("vd", "vi"))
    output_capacitance = Bicubic(coarse, coarse, [(1.6 + 0.4 * np.tanh((a - b) / 0.5)) * FF,
                                                  (1.5 + 0.4 * np.tanh((a - b) / 0.5) + 0.1 * b / VDD) * FF,
                                                  (6.0 - 1.0 * np.tanh((b - 0.9) / 0.6)) * FF,
                                                  (2.0 + 0.5 * np.tanh((a - b) / 0.4)) * FF],
                                 ["miller_in", "miller_out", "output", "gate"], axes=("vi", "vo"))
    return merge([driver_current, driver_capacitance], "driver"), merge([output_current, output_capacitance], "output")


def finite_difference(system, t, v, step=1e-6):
    """dF/dv and dC/dv of a system by central differences."""
    size = v.shape[1]
    by_current = np.empty(v.shape + (size,))
    by_capacitance = np.empty(v.shape[:1] + (size, size, size))
    for unknown in range(size):
        up, down = v.copy(), v.copy()
        up[:, unknown] += step
        down[:, unknown] -= step
        high, low = system.evaluate(t, up), system.evaluate(t, down)
        by_current[:, :, unknown] = (high[0] - low[0]) / (2 * step)
        by_capacitance[:, :, :, unknown] = (high[2] - low[2]) / (2 * step)
    return by_current, by_capacitance


def test_two_stage_derivatives_match_differences():
    driver, output = made_up_model(21, 7)
    drive = Ramp(np.array([10 * PS, 20 * PS, 30 * PS]), np.array([50 * PS, 80 * PS, 400 * PS]), 0.0, VDD)
    system = TwoStage(driver, output, np.array([1 * FF, 30 * FF, 200 * FF]), drive)
    v = np.array([[1.3, 0.2], [0.7, 1.1], [0.25, 1.65]])
    current, conductance, capacitance, by_voltage = system.evaluate(40 * PS, v)
    expected_conductance, expected_by_voltage = finite_difference(system, 40 * PS, v)
    print("largest conductance %.3g S, largest capacitance slope %.3g F/V" % (
        np.abs(conductance).max(), np.abs(by_voltage).max()))
    np.testing.assert_allclose(conductance, expected_conductance, rtol=1e-5, atol=1e-9)
    np.testing.assert_allclose(by_voltage, expected_by_voltage, rtol=1e-5, atol=1e-21)
    assert np.abs(by_voltage).max() > 1e-16


def test_two_stage_equations_by_hand():
    driver, output = made_up_model(21, 7)
    drive = Ramp(np.array([10 * PS]), np.array([50 * PS]), 0.0, VDD)
    load = np.array([30 * FF])
    system = TwoStage(driver, output, load, drive)
    gate, out = 0.7, 1.1
    current, _, capacitance, _ = system.evaluate(30 * PS, np.array([[gate, out]]))
    vd, slope = drive(30 * PS)
    d, _, _ = driver(vd, [gate])
    o, _, _ = output([gate], [out])
    named_d = dict(zip(driver.names, d[:, 0]))
    named_o = dict(zip(output.names, o[:, 0]))
    assert current[0] == pytest.approx([named_d["current"] + named_d["coupling"] * slope[0], named_o["current"]],
                                       rel=1e-12)
    assert capacitance[0] == pytest.approx(np.array(
        [[named_d["input"] + named_o["gate"] + named_o["miller_in"] + named_d["coupling"], -named_o["miller_in"]],
         [-named_o["miller_out"], load[0] + named_o["output"] + named_o["miller_out"]]]), rel=1e-12)


def test_one_stage_derivatives_match_differences():
    fine = np.linspace(-0.1, 1.9, 21)
    a, b = np.meshgrid(fine, fine, indexing="ij")
    stage = Bicubic(fine, fine, [square_law(a, b, 400e-6, 300e-6), (2.0 + 0.5 * np.tanh(b - a)) * FF,
                                 (0.7 + 0.2 * np.sin(2 * b)) * FF], ["current", "input", "coupling"])
    drive = Ramp(np.array([0.0, 5 * PS]), np.array([40 * PS, 90 * PS]), VDD, 0.0)
    system = OneStage(stage, np.array([2 * FF, 9 * FF]), drive)
    v = np.array([[0.4], [1.3]])
    _, conductance, _, by_voltage = system.evaluate(20 * PS, v)
    expected_conductance, expected_by_voltage = finite_difference(system, 20 * PS, v)
    np.testing.assert_allclose(conductance, expected_conductance, rtol=1e-5, atol=1e-9)
    np.testing.assert_allclose(by_voltage, expected_by_voltage, rtol=1e-5, atol=1e-21)


# Operating point

def test_operating_point_of_the_made_up_model():
    driver, output = made_up_model(21, 7)
    drive = Ramp(np.full(3, 100 * PS), np.full(3, 50 * PS), 0.0, VDD)
    system = TwoStage(driver, output, np.full(3, 10 * FF), drive)
    v = operating_point(system, 0.0, np.array([[0.9, 0.9], [0.1, 1.7], [1.7, 0.1]]))
    gate = brentq(lambda x: driver(np.array([0.0]), np.array([x]))[0][0, 0], 0.5, 1.9, xtol=1e-14)
    out = brentq(lambda x: output(np.array([gate]), np.array([x]))[0][0, 0], -0.1, 1.0, xtol=1e-14)
    print("operating point vi %.6f V, vo %.6f V" % (gate, out))
    np.testing.assert_allclose(v, np.tile([gate, out], (3, 1)), atol=1e-6)


class Relaxing:
    """A made-up system F = -G (v - target) whose reported slope is twice the true one.

    Newton then halves the error on every iteration, so the iteration that converges is known.
    """

    size = 1

    def __init__(self, conductance, target, points=1):
        self.conductance = conductance
        self.target = target
        self.points = points
        self.bounds = np.array([[-10.0, 10.0]])

    def evaluate(self, t, v, points=None):
        count = v.shape[0]
        return (-self.conductance * (v - self.target), np.full((count, 1, 1), -2 * self.conductance),
                np.full((count, 1, 1), 1 * FF), np.zeros((count, 1, 1, 1)))


@pytest.mark.parametrize("error, converges", [(1.0, True), (1.1, False)],
                         ids=["update under 1 uV on iteration 20", "update still 1.05 uV on iteration 20"])
def test_update_limit_and_iteration_limit(error, converges):
    system = Relaxing(1e-6, 0.9)
    print("error %.2f V halves on each iteration; update on iteration 20 is %.3g V" % (error, error / 2 ** 20))
    if converges:
        v = operating_point(system, 0.0, [0.9 + error])
        assert abs(v[0, 0] - 0.9) < 1e-6
    else:
        with pytest.raises(NoConvergence, match=r"did not converge in 20 iterations: point 0 at \(0\.9"):
            operating_point(system, 0.0, [0.9 + error])


@pytest.mark.parametrize("error, converges", [(0.5, True), (0.53, False)],
                         ids=["residual 0.95 nA on iteration 20", "residual 1.01 nA on iteration 20"])
def test_residual_limit(error, converges):
    system = Relaxing(1e-3, 0.9)
    print("residual on iteration 20 is %.4g A" % (1e-3 * error / 2 ** 19))
    if converges:
        operating_point(system, 0.0, [0.9 + error])
    else:
        with pytest.raises(NoConvergence, match=r"did not converge in 20 iterations: point 0 at \(0\.9"):
            operating_point(system, 0.0, [0.9 + error])


def test_limits_are_counts_and_values():
    assert solver.VOLTAGE_TOLERANCE == 1e-6
    assert solver.CURRENT_TOLERANCE == 1e-9
    assert solver.MAX_ITERATIONS == 20 and isinstance(solver.MAX_ITERATIONS, int)
    assert solver.MAX_HALVINGS == 30 and isinstance(solver.MAX_HALVINGS, int)


def test_operating_point_without_solution_fails():
    class Source:
        size, points = 1, 2
        bounds = np.array([[-0.1, 1.9]])

        def evaluate(self, t, v, points=None):
            count = v.shape[0]
            return (np.full((count, 1), 1e-6), np.zeros((count, 1, 1)), np.full((count, 1, 1), FF),
                    np.zeros((count, 1, 1, 1)))

    with pytest.raises(NoConvergence, match=r"point 0 at \(0\.300000\) V; point 1 at \(0\.300000\) V"):
        operating_point(Source(), 0.0, [0.3])


# Steps that cannot converge and nodes that leave their tables

class Discontinuous:
    """A node charged by +I below 0.9 V and discharged by -I above it, with nothing in between."""

    size, points = 1, 1
    bounds = np.array([[-0.1, 1.9]])
    current = 1e-5
    capacitance = 10 * FF

    def evaluate(self, t, v, points=None):
        count = v.shape[0]
        return (np.where(v < 0.9, self.current, -self.current), np.zeros((count, 1, 1)),
                np.full((count, 1, 1), self.capacitance), np.zeros((count, 1, 1, 1)))


def test_discontinuous_current_raises_no_convergence():
    system = Discontinuous()
    arrival = system.capacitance * 0.9 / system.current
    with pytest.raises(NoConvergence) as caught:
        transient(system, [0.0], 3 * arrival)
    message = str(caught.value)
    print(message)
    assert caught.value.halvings == 30 and " ps after 30 halvings " in message
    started = float(message.split("step from t = ")[1].split(" ps")[0]) * PS
    assert abs(started - arrival) < 1e-3 * arrival
    assert "point 0 at (0.9" in message or "point 0 at (0.8999" in message


def test_halvings_approach_the_failure_time():
    class Failing:
        size, points = 1, 1
        bounds = np.array([[-0.1, 1.9]])
        limit = 333 * PS

        def evaluate(self, t, v, points=None):
            count = v.shape[0]
            bad = np.broadcast_to(np.asarray(t) > self.limit, (count,))[:, None]
            return (np.where(bad, np.nan, -1e-4 * (v - 1.0)), np.full((count, 1, 1), -1e-4),
                    np.full((count, 1, 1), 5 * FF), np.zeros((count, 1, 1, 1)))

    with pytest.raises(NoConvergence) as caught:
        transient(Failing(), [0.0], 1 * NS)
    message = str(caught.value)
    print(message)
    started = float(message.split("step from t = ")[1].split(" ps")[0]) * PS
    assert started <= Failing.limit and Failing.limit - started < 1e-6 * Failing.limit
    assert caught.value.halvings == 30


class FailsUntilShort:
    """A node at rest whose equations are not finite past `limit` until a step has ended short of it.

    The first step then needs exactly the halvings that bring its end under `limit`, and every
    later step converges at once.
    """

    size, points = 1, 1
    bounds = np.array([[-0.1, 1.9]])

    def __init__(self, limit):
        self.limit = limit
        self.healed = False
        self.failed = []

    def evaluate(self, t, v, points=None):
        count = v.shape[0]
        t = np.broadcast_to(np.asarray(t, dtype=float), (count,))
        if np.any((t > 0.5 * self.limit) & (t <= self.limit)):
            self.healed = True
        bad = (t > self.limit) & (not self.healed)
        self.failed += t[bad].tolist()
        return (np.where(bad, np.nan, 0.0)[:, None], np.zeros((count, 1, 1)), np.full((count, 1, 1), 5 * FF),
                np.zeros((count, 1, 1, 1)))


@pytest.mark.parametrize("needed", [30, 31])
def test_halving_limit(needed):
    stop = 1 * NS
    first = transient(FailsUntilShort(math.inf), [0.9], stop).time[1]
    system = FailsUntilShort(1.5 * first / 2 ** needed)
    print("first step %.4g ps; the step converges only under %.4g ps" % (first / PS, system.limit / PS))
    if needed <= 30:
        result = transient(system, [0.9], stop)
        halvings = math.log2(first / result.time[1])
        print("accepted a first step of %.4g ps after %g halvings, %d rejected" % (result.time[1] / PS, halvings,
                                                                                  result.rejected))
        assert halvings == needed and result.rejected == needed
        return
    with pytest.raises(NoConvergence) as caught:
        transient(system, [0.9], stop)
    shortest = min(system.failed)
    print("%s; shortest step tried %.4g ps, %g halvings below the first" % (caught.value, shortest / PS,
                                                                          math.log2(first / shortest)))
    assert caught.value.halvings == 30 and " ps after 30 halvings " in str(caught.value)
    assert math.log2(first / shortest) == caught.value.halvings


class PulledStep:
    """A node at v0 pulled through G towards `target` from 0.75 of the first step on.

    Its reported conductance is -(C/t + 2G), which makes the Jacobian of a backward Euler step
    from t = 0 to t exactly twice the true one, so Newton halves the error on every iteration
    and the iteration that converges is known. A step halved from the first one ends before the
    pull starts and converges at once.
    """

    size, points = 1, 1
    bounds = np.array([[-20.0, 20.0]])
    conductance = 1e-6
    capacitance = 0.1 * FF

    def __init__(self, v0, target, onset):
        self.v0, self.target, self.onset = v0, target, onset

    def evaluate(self, t, v, points=None):
        count = v.shape[0]
        t = np.broadcast_to(np.asarray(t, dtype=float), (count,))[:, None]
        pulled = t > self.onset
        level = np.where(pulled, self.target, self.v0)
        reported = np.where(pulled, -(self.capacitance / t + 2 * self.conductance), -self.conductance)
        return (-self.conductance * (v - level), reported[:, :, None], np.full((count, 1, 1), self.capacitance),
                np.zeros((count, 1, 1, 1)))


@pytest.mark.parametrize("error, converges", [(1.0, True), (1.1, False)],
                         ids=["update under 1 uV on iteration 20", "update still 1.05 uV on iteration 20"])
def test_transient_newton_limit(error, converges):
    step = 10 * PS
    ratio = PulledStep.conductance * step / PulledStep.capacitance
    target = 0.9 - error * (1 + ratio) / ratio
    system = PulledStep(0.9, target, 0.75 * step)
    result = transient(system, [0.9], step, step=step)
    print("first step's error %.2f V halves on each iteration; update on iteration 20 is %.3g V; accepted at %s ps, "
          "%d rejected, %d iterations" % (error, error / 2 ** 20, np.round(result.time / PS, 4), result.rejected,
                                          result.iterations))
    if converges:
        assert list(result.time) == [0.0, step] and result.rejected == 0 and result.iterations == 20
    else:
        assert result.time[1] == 0.5 * step and result.rejected == 1


@pytest.mark.parametrize("share, accepted", [(0.95, True), (1.05, False)],
                         ids=["error 0.95 of the limit", "error 1.05 of the limit"])
def test_truncation_error_is_checked_again_after_convergence(share, accepted):
    """The first iterate sits halfway between the prediction and the solution, so its error
    estimate is half of the converged one and passes in both cases."""
    step = 10 * PS
    ratio = PulledStep.conductance * step / PulledStep.capacitance
    distance = 2 * share * solver.TRUNCATION_TOLERANCE
    target = 0.9 - distance * (1 + ratio) / ratio ** 2
    system = PulledStep(0.9, target, 0.0)
    result = transient(system, [0.9], step, max_step=step / solver.WINDOW_FRACTION)
    print("solution %.1f uV from the prediction: first step to %.4f ps, %d rejected" % (
        distance / 1e-6, result.time[1] / PS, result.rejected))
    exact = target + (0.9 - target) * np.exp(-result.time * PulledStep.conductance / PulledStep.capacitance)
    print("largest difference from the exact solution %.3g uV" % (np.abs(result.v[:, 0, 0] - exact).max() / 1e-6))
    if accepted:
        assert result.time[1] == step and result.rejected == 0
    else:
        assert result.time[1] < step and result.rejected >= 1


def test_node_pushed_past_its_table_raises_outside_table():
    short = np.array([-0.1, 0.2, 0.5, 0.8, 1.0, 1.2])
    stage = linear_stage(300e-6, 4 * FF, 1 * FF, GRID_A, short)
    drive = Ramp(np.array([20 * PS, 20 * PS]), np.array([100 * PS, 300 * PS]), 0.0, VDD)
    with pytest.raises(OutsideTable) as caught:
        transient(OneStage(stage, np.array([3 * FF, 3 * FF]), drive), [0.0], 600 * PS, drive.breakpoints)
    message = str(caught.value)
    print(message)
    assert "leaves the tables" in message and "t = " in message
    assert "-0.1 to 1.2 V" in message
    assert any(value > 1.2 for value in caught.value.values)


def test_drive_past_its_table_raises_outside_table():
    stage = linear_stage(300e-6, 4 * FF, 1 * FF)
    drive = Ramp(np.array([20 * PS]), np.array([100 * PS]), 0.0, 2.0)
    with pytest.raises(OutsideTable, match=r"at t = .* ps: table set stage: vin = ") as caught:
        transient(OneStage(stage, np.array([3 * FF]), drive), [0.0], 400 * PS, drive.breakpoints)
    print(caught.value)
    assert caught.value.axis == "vin" and min(caught.value.values) > 1.9


def test_initial_state_outside_raises():
    stage = linear_stage(300e-6, 4 * FF, 1 * FF)
    with pytest.raises(OutsideTable, match="initial state"):
        transient(OneStage(stage, np.array([3 * FF]), Level([0.0])), [1.95], 1 * NS)


# Many points together

def made_up_points(slews, loads):
    slews, loads = np.meshgrid(slews, loads, indexing="ij")
    slews, loads = slews.ravel(), loads.ravel()
    return Ramp(np.full(slews.size, 100 * PS), slews / 0.6, 0.0, VDD), loads


def solve_model(driver, output, drive, loads, stop=5 * NS, **options):
    system = TwoStage(driver, output, loads, drive)
    v0 = operating_point(system, 0.0, [VDD, 0.0])
    result = transient(system, v0, stop, drive.breakpoints, **options)
    middle, transition = result.edges(1, VDD, 1, drive.middle)
    return result, middle - drive.middle, transition


def test_points_together_match_each_alone():
    driver, output = made_up_model(21, 7)
    drive, loads = made_up_points(np.array([10, 130, 1500]) * PS, np.array([0.5, 50]) * FF)
    together, delay, transition = solve_model(driver, output, drive, loads)
    print("together: %d steps" % together.steps)
    for point in range(loads.size):
        alone = Ramp(drive.start[point:point + 1], drive.duration[point:point + 1], 0.0, VDD)
        result, delay_alone, transition_alone = solve_model(driver, output, alone, loads[point:point + 1])
        print("point %d: delay %.3f ps together, %.3f ps alone; transition %.3f ps, %.3f ps; %d steps alone" % (
            point, delay[point] / PS, delay_alone[0] / PS, transition[point] / PS, transition_alone[0] / PS,
            result.steps))
        assert within(delay[point], delay_alone[0])
        assert within(transition[point], transition_alone[0])


def test_worst_point_sets_the_step_in_either_order():
    driver, output = made_up_model(21, 7)
    fast = Ramp(np.array([100 * PS, 100 * PS]), np.array([20 * PS, 2 * NS]), 0.0, VDD)
    slow = Ramp(fast.start[::-1], fast.duration[::-1], 0.0, VDD)
    loads = np.array([0.5 * FF, 400 * FF])
    first, delay, transition = solve_model(driver, output, fast, loads)
    second, delay_swapped, transition_swapped = solve_model(driver, output, slow, loads[::-1])
    print("fast point first: %d steps; slow point first: %d steps" % (first.steps, second.steps))
    assert abs(first.steps - second.steps) <= 0.02 * first.steps
    np.testing.assert_allclose(delay, delay_swapped[::-1], rtol=1e-4)
    np.testing.assert_allclose(transition, transition_swapped[::-1], rtol=1e-4)
    fast_alone = solve_model(driver, output, Ramp(fast.start[:1], fast.duration[:1], 0.0, VDD), loads[:1])[0]
    slow_alone = solve_model(driver, output, Ramp(fast.start[1:], fast.duration[1:], 0.0, VDD), loads[1:])[0]
    print("fast point alone: %d steps; slow point alone: %d steps" % (fast_alone.steps, slow_alone.steps))
    assert first.steps >= max(fast_alone.steps, slow_alone.steps) * 0.9


# Accuracy against a fine fixed step

def test_adaptive_steps_match_a_fine_fixed_step():
    driver, output = made_up_model()
    drive, loads = made_up_points(np.array([10, 130, 1500]) * PS, np.array([0.5, 16, 600]) * FF)
    adaptive, delay, transition = solve_model(driver, output, drive, loads)
    started = time.process_time()
    fine, fine_delay, fine_transition = solve_model(driver, output, drive, loads, step=0.25 * PS)
    print("adaptive: %d steps; fixed 0.25 ps: %d steps in %.1f s" % (adaptive.steps, fine.steps,
                                                                    time.process_time() - started))
    for point in range(loads.size):
        print("point %d: delay %.4f ps (fine %.4f), transition %.4f ps (fine %.4f)" % (
            point, delay[point] / PS, fine_delay[point] / PS, transition[point] / PS, fine_transition[point] / PS))
    assert_all_within(delay, fine_delay, "delay")
    assert_all_within(transition, fine_transition, "transition")


# Work of one table

def test_work_of_a_49_point_table():
    """The table's work is held by counts, which repeat on any machine; its processor time is
    printed, and the report compares the solver with ngspice in every CI run."""
    driver, output = made_up_model()
    print("driver %r, output %r" % (driver, output))
    slews = np.array([0.01, 0.023, 0.055, 0.13, 0.3, 0.7, 1.5]) * NS
    drive, loads = made_up_points(slews, np.array([0.5, 1.6, 5, 16, 50, 160, 600]) * FF)
    system = TwoStage(driver, output, loads, drive)
    v0 = operating_point(system, 0.0, [VDD, 0.0])
    times = []
    for run in range(3):
        started = time.process_time()
        result = transient(system, v0, 5 * NS, drive.breakpoints)
        times.append(time.process_time() - started)
        print("run %d: %.3f s of processor time, %d steps, %d rejected, %d Newton iterations, %d evaluations" % (
            run, times[-1], result.steps, result.rejected, result.iterations, result.evaluations))
    delay, transition = result.edges(1, VDD, 1, drive.middle)
    print("best of %d runs: %.3f s" % (len(times), min(times)))
    assert np.all(np.isfinite(delay)) and np.all(transition > 0)
    assert result.steps <= 550 and result.evaluations <= 650


# Edge measurement

def sampled(corners, step):
    times = np.array([t for t, _ in corners])
    values = np.array([v for _, v in corners])
    dense = np.arange(times[0], times[-1] + step / 2, step)
    return dense, np.interp(dense, times, values)


def test_edges_of_rising_and_falling_ramps():
    time_axis, rising = sampled([(0, 0.0), (1 * NS, 0.0), (3 * NS, VDD), (6 * NS, VDD)], 0.01 * NS)
    falling = VDD - np.interp(time_axis, [0, 2 * NS, 3 * NS, 6 * NS], [0.0, 0.0, VDD, VDD])
    middle, transition = measure_edges(time_axis, np.stack([rising, rising], axis=1), VDD, 1, 0.0)
    np.testing.assert_allclose(middle, 2 * NS)
    np.testing.assert_allclose(transition, 1.2 * NS)
    middle, transition = measure_edges(time_axis, falling[:, None], VDD, -1, 0.0)
    np.testing.assert_allclose(middle, 2.5 * NS)
    np.testing.assert_allclose(transition, 0.6 * NS)


def test_edge_after_a_given_time_in_both_orders():
    # Point 0 rises at 2 ns and 10 ns, point 1 at 4 ns and 6 ns
    time_axis, first = sampled([(0, 0.0), (1 * NS, 0.0), (3 * NS, VDD), (5 * NS, VDD), (6 * NS, 0.0),
                                (9 * NS, 0.0), (11 * NS, VDD), (12 * NS, VDD)], 0.01 * NS)
    second = np.interp(time_axis, [0, 3.5 * NS, 4.5 * NS, 5 * NS, 5.5 * NS, 6.5 * NS, 12 * NS],
                       [0.0, 0.0, VDD, VDD, 0.0, VDD, VDD])
    waves = np.stack([first, second], axis=1)
    middle, _ = measure_edges(time_axis, waves, VDD, 1, 0.0)
    np.testing.assert_allclose(middle, [2 * NS, 4 * NS])
    middle, _ = measure_edges(time_axis, waves, VDD, 1, np.array([2.5 * NS, 4.5 * NS]))
    np.testing.assert_allclose(middle, [10 * NS, 6 * NS])


def test_transition_starts_at_the_last_low_crossing_in_both_orders():
    # Each point crosses 20% twice before its 50% point, the earlier dip on point 1
    time_axis = np.linspace(0, 10 * NS, 1001)
    first = np.interp(time_axis, [0, 1 * NS, 2 * NS, 3 * NS, 5 * NS, 7 * NS], [0.0, 0.3 * VDD, 0.1 * VDD, 0.1 * VDD,
                                                                               VDD, VDD])
    second = np.interp(time_axis, [0, 0.5 * NS, 1 * NS, 3 * NS, 5 * NS], [0.0, 0.3 * VDD, 0.1 * VDD, 0.1 * VDD, VDD])
    middle, transition = measure_edges(time_axis, np.stack([first, second], axis=1), VDD, 1, 0.0)
    np.testing.assert_allclose(middle, [3 * NS + 0.4 / 0.9 * 2 * NS, 3 * NS + 0.4 / 0.9 * 2 * NS])
    np.testing.assert_allclose(transition, [0.6 / 0.9 * 2 * NS, 0.6 / 0.9 * 2 * NS])


def test_cubic_crossings_are_exact_on_a_cubic():
    time_axis = np.array([0.0, 0.9, 2.1, 3.0]) * NS
    coefficients = np.array([0.0, 0.25, 0.35, -0.08])

    def wave(t):
        x = t / NS
        return VDD * (coefficients[1] * x + coefficients[2] * x ** 2 + coefficients[3] * x ** 3) / 1.2

    def slope(t):
        x = t / NS
        return VDD * (coefficients[1] + 2 * coefficients[2] * x + 3 * coefficients[3] * x ** 2) / 1.2 / NS

    def crossing(fraction):
        return brentq(lambda t: wave(t) - fraction * VDD, 0.0, 3 * NS, xtol=1e-22)

    middle, transition = measure_edges(time_axis, wave(time_axis)[:, None], VDD, 1, 0.0,
                                       slope=slope(time_axis)[:, None])
    print("cubic: 50%% at %.6f ns, closed form %.6f ns" % (middle[0] / NS, crossing(0.5) / NS))
    assert middle[0] == pytest.approx(crossing(0.5), rel=1e-12)
    assert transition[0] == pytest.approx(crossing(0.8) - crossing(0.2), rel=1e-12)

    # At 0.6 of the swing the 80% crossing lies in the last interval
    scaled = measure_edges(time_axis, 0.6 * wave(time_axis)[:, None], VDD, 1, 0.0,
                           slope=0.6 * slope(time_axis)[:, None])
    late = brentq(lambda t: 0.6 * wave(t) - 0.8 * VDD, 0.0, 3 * NS, xtol=1e-22)
    early = brentq(lambda t: 0.6 * wave(t) - 0.2 * VDD, 0.0, 3 * NS, xtol=1e-22)
    assert time_axis[-2] < late < time_axis[-1]
    assert scaled[1][0] == pytest.approx(late - early, rel=1e-12)
    straight = measure_edges(time_axis, wave(time_axis)[:, None], VDD, 1, 0.0)
    assert abs(straight[0][0] - crossing(0.5)) > 1e-3 * crossing(0.5)


def test_missing_crossings_name_the_point():
    time_axis = np.linspace(0, 4 * NS, 401)
    rising = np.interp(time_axis, [0, 1 * NS, 2 * NS], [0.0, 0.0, VDD])
    short = np.interp(time_axis, [0, 1 * NS, 2 * NS], [0.0, 0.0, 0.7 * VDD])
    with pytest.raises(NoCrossing, match="rising 50% crossing after the given time at point 1$"):
        measure_edges(time_axis, np.stack([rising, np.zeros_like(rising)], axis=1), VDD, 1, 0.0)
    with pytest.raises(NoCrossing, match="80% crossing after the 50% crossing at point 0$"):
        measure_edges(time_axis, np.stack([short, rising], axis=1), VDD, 1, 0.0)
    with pytest.raises(NoCrossing, match="falling 50% crossing after the given time at points 0, 1"):
        measure_edges(time_axis, np.stack([rising, rising], axis=1), VDD, -1, 0.0)
    with pytest.raises(NoCrossing, match="at point 0$"):
        measure_edges(time_axis, np.stack([rising, rising], axis=1), VDD, 1, np.array([1.6 * NS, 1.4 * NS]))


@pytest.mark.parametrize("change, match", [
    (dict(waves=np.zeros((5, 2))), "do not fit"),
    (dict(time=np.array([0.0, 1.0, 1.0, 2.0])), "not strictly increasing"),
    (dict(waves=np.array([[0.0], [np.nan], [1.8], [1.8]])), "not finite"),
    (dict(direction=0), "direction"),
    (dict(thresholds=(0.5, 0.2, 0.8)), "thresholds"),
    (dict(vdd=0.0), "vdd"),
    (dict(after=np.nan), "not finite"),
    (dict(slope=np.zeros((3, 1))), "slopes"),
    (dict(slope_after=np.zeros((4, 1))), "needs slope"),
], ids=["waves shape", "time", "nan wave", "direction", "thresholds", "vdd", "after", "slope shape",
        "slope_after alone"])
def test_garbled_measurement_input_fails(change, match):
    arguments = dict(time=np.array([0.0, 1.0, 2.0, 3.0]), waves=np.array([[0.0], [0.0], [1.8], [1.8]]), vdd=VDD,
                     direction=1, after=0.0)
    arguments.update(change)
    with pytest.raises(SolverError, match=match):
        measure_edges(**arguments)


# Ramps and drives

def test_ramp_values_and_slopes():
    ramp = Ramp(np.array([10 * PS, 20 * PS]), np.array([40 * PS, 80 * PS]), 0.0, VDD)
    for t, voltages, slopes in [(5 * PS, [0.0, 0.0], [0.0, 0.0]),
                                (30 * PS, [0.9, 0.225], [VDD / (40 * PS), VDD / (80 * PS)]),
                                (60 * PS, [VDD, 0.9], [0.0, VDD / (80 * PS)]),
                                (200 * PS, [VDD, VDD], [0.0, 0.0])]:
        voltage, slope = ramp(t)
        np.testing.assert_allclose(voltage, voltages, atol=1e-12)
        np.testing.assert_allclose(slope, slopes)
    np.testing.assert_allclose(ramp.breakpoints, [10 * PS, 20 * PS, 50 * PS, 100 * PS])
    np.testing.assert_allclose(ramp.middle, [30 * PS, 60 * PS])
    # Either side of a corner
    assert ramp(np.nextafter(10 * PS, 0))[1][0] == 0.0
    assert ramp(np.nextafter(10 * PS, 1))[1][0] == VDD / (40 * PS)


@pytest.mark.parametrize("duration", [0.0, -1 * PS, np.nan], ids=["zero", "negative", "nan"])
def test_garbled_ramp_fails(duration):
    with pytest.raises(SolverError):
        Ramp(np.array([0.0]), np.array([duration]), 0.0, VDD)


@pytest.mark.parametrize("drive, match", [
    (lambda t: (np.zeros(2), np.zeros(2)), "shapes"),
    (lambda t: (np.zeros(1), np.array([np.nan])), "not finite"),
    (lambda t: np.zeros(1), "voltage and a slope"),
    ("not a function", "callable"),
], ids=["shape", "nan", "one value", "not callable"])
def test_garbled_drive_fails(drive, match):
    stage = linear_stage(300e-6, 4 * FF, 1 * FF)
    with pytest.raises(SolverError, match=match):
        transient(OneStage(stage, np.array([3 * FF]), drive), [0.0], 1 * NS)


# Garbled systems and solve requests

def test_missing_table_fails():
    driver, output = linear_two_stage_tables(LINEAR)
    vd, vi = np.meshgrid(GRID_A, GRID_B, indexing="ij")
    partial = Bicubic(GRID_A, GRID_B, [vd, vi], ["current", "input"], axes=("vd", "vi"))
    with pytest.raises(TableError, match="no table coupling"):
        TwoStage(partial, output, np.array([FF]), Level([0.0]))
    vi, vo = np.meshgrid(GRID_B, GRID_A, indexing="ij")
    without_gate = Bicubic(GRID_B, GRID_A, [vi, vi, vi, vi], ["current", "miller_in", "miller_out", "output"],
                           axes=("vi", "vo"))
    with pytest.raises(TableError, match="no table gate"):
        TwoStage(driver, without_gate, np.array([FF]), Level([0.0]))


@pytest.mark.parametrize("load, match", [(np.array([-1 * FF]), "negative"), (np.ones((2, 2)) * FF, "vector"),
                                         (np.array([np.nan]), "not finite"), (np.array([]), "vector")],
                         ids=["negative", "matrix", "nan", "empty"])
def test_garbled_load_fails(load, match):
    driver, output = linear_two_stage_tables(LINEAR)
    with pytest.raises(SolverError, match=match):
        TwoStage(driver, output, load, Level([0.0]))


def test_gate_ranges_that_do_not_overlap_fail():
    driver, output = linear_two_stage_tables(LINEAR)
    vi, vo = np.meshgrid(GRID_B + 2.5, GRID_A, indexing="ij")
    far = Bicubic(GRID_B + 2.5, GRID_A, np.stack([vi, vi, vi, vi, vi]),
                  ["current", "miller_in", "miller_out", "output", "gate"], axes=("vi", "vo"))
    with pytest.raises(TableError, match="do not overlap"):
        TwoStage(driver, far, np.array([FF]), Level([0.0]))


@pytest.mark.parametrize("arguments, match", [
    (dict(v0=np.zeros((2, 2))), "shape"),
    (dict(v0=[np.nan]), "not finite"),
    (dict(stop=0.0), "empty"),
    (dict(breakpoints=[np.nan]), "breakpoints"),
    (dict(tolerance=0.0), "tolerance"),
    (dict(step=-1 * PS), "fixed step"),
    (dict(max_step=0.0), "longest step"),
], ids=["state shape", "nan state", "empty window", "nan breakpoint", "tolerance", "step", "max step"])
def test_garbled_solve_request_fails(arguments, match):
    stage = linear_stage(300e-6, 4 * FF, 1 * FF)
    request = dict(v0=[0.0], stop=1 * NS)
    request.update(arguments)
    with pytest.raises(SolverError, match=match):
        transient(OneStage(stage, np.array([3 * FF]), Level([0.0])), **request)


def test_errors_are_surrogate_errors():
    for error in (SolverError, NoConvergence, NoCrossing, OutsideTable):
        assert issubclass(error, SurrogateError)
