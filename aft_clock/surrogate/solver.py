"""Surrogate transient solver"""

from dataclasses import dataclass
from typing import Protocol

import numpy as np

from . import SurrogateError
from .interpolate import Bicubic, OutsideTable, TableError, merge

VOLTAGE_TOLERANCE = 1e-6
CURRENT_TOLERANCE = 1e-9
MAX_ITERATIONS = 20
MAX_HALVINGS = 30

# Local truncation error allowed on any node in one step (V)
TRUNCATION_TOLERANCE = 20e-6

# Step changes after a truncation error estimate
SAFETY = 0.9
MOST_GROWTH = 2.0
LEAST_CUT = 0.2

# Safeguarded Newton steps on a cubic crossing, each at least a bisection
HERMITE_ITERATIONS = 60

# Longest step unless the caller sets one, as a fraction of the window
WINDOW_FRACTION = 0.01

DRIVER_TABLES = ("current", "input", "coupling")
OUTPUT_TABLES = ("current", "miller_in", "miller_out", "output")
STAGE_TABLES = ("current", "input", "coupling")

PS = 1e-12


class SolverError(SurrogateError):
    pass


class NoConvergence(SolverError):
    pass


class NoCrossing(SolverError):
    pass


class System(Protocol):
    """Equations C(t, v) dv/dt = F(t, v) of `points` independent points with `size` unknowns each.

    `evaluate(t, v, points)` takes v shaped (p, m) for the points indexed by `points` (all points
    when None) and returns F (p, m), dF/dv (p, m, m), C (p, m, m) and dC/dv (p, m, m, m), where
    dC[:, i, j, l] is the derivative of C[:, i, j] by v[:, l].
    """

    size: int
    points: int
    bounds: np.ndarray

    def evaluate(self, t, v, points=None):
        ...


def _table_set(tables, names, role):
    if not isinstance(tables, Bicubic):
        try:
            tables = merge(tables, label=role)
        except TypeError:
            raise TableError("the %s tables must be a Bicubic or a list of them, not %r" % (role, tables)) from None
    for name in names:
        tables.index(name)
    return tables


def _load(load):
    try:
        load = np.array(load, dtype=float)
    except (TypeError, ValueError):
        raise SolverError("load must be an array of capacitances, not %r" % (load,)) from None
    if load.ndim != 1 or load.size == 0:
        raise SolverError("load must be a vector with one capacitance per point, not shape %s" % (load.shape,))
    if not np.all(np.isfinite(load)) or np.any(load < 0):
        raise SolverError("load holds a capacitance that is negative or not finite: %s" % load)
    return load


class _Drive:
    """A drive's voltage and slope, checked and kept for the last time asked."""

    def __init__(self, drive, count):
        if not callable(drive):
            raise SolverError("drive must be callable as drive(t), not %r" % (drive,))
        self.drive = drive
        self.count = count
        self.time = None

    def __call__(self, t, points):
        if t != self.time:
            try:
                voltage, slope = self.drive(t)
            except (TypeError, ValueError) as error:
                raise SolverError("drive at t = %.4f ps did not give a voltage and a slope: %s"
                                  % (t / PS, error)) from None
            voltage = np.asarray(voltage, dtype=float)
            slope = np.asarray(slope, dtype=float)
            if voltage.shape != (self.count,) or slope.shape != (self.count,):
                raise SolverError("drive at t = %.4f ps gave shapes %s and %s, not (%d,)"
                                  % (t / PS, voltage.shape, slope.shape, self.count))
            if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(slope))):
                raise SolverError("drive at t = %.4f ps gave a value that is not finite" % (t / PS))
            self.time, self.voltage, self.slope = t, voltage, slope
        if points is None:
            return self.voltage, self.slope
        return self.voltage[points], self.slope[points]


def _map(tables, terms, outputs):
    """Constant matrix from a table set's flattened (n, 2, k, 2) result to the outputs.

    Each term is (output, table name, d/dx order, d/dy order, coefficient).
    """
    matrix = np.zeros((2, len(tables.names), 2, outputs))
    for output, name, along_x, along_y, coefficient in terms:
        matrix[along_x, tables.index(name), along_y, output] += coefficient
    return matrix.reshape(-1, outputs)


# Outputs of a two-stage evaluation, in order: F (2), dF/dv (2 by 2), C (2 by 2), dC/dv (2 by 2 by 2)
TWO_STAGE_OUTPUTS = 18

# Driver terms over (vd, vi): (output, table, d/dvd order, d/dvi order, coefficient)
DRIVER_TERMS = [
    (0, "current", 0, 0, 1.0),
    (2, "current", 0, 1, 1.0),
    (6, "input", 0, 0, 1.0), (6, "coupling", 0, 0, 1.0),
    (10, "input", 0, 1, 1.0), (10, "coupling", 0, 1, 1.0),
]

# Driver terms that the drive's slope multiplies
SLOPE_TERMS = [
    (0, "coupling", 0, 0, 1.0),
    (2, "coupling", 0, 1, 1.0),
]

# Output terms over (vi, vo): (output, table, d/dvi order, d/dvo order, coefficient)
OUTPUT_TERMS = [
    (1, "current", 0, 0, 1.0),
    (4, "current", 1, 0, 1.0),
    (5, "current", 0, 1, 1.0),
    (6, "miller_in", 0, 0, 1.0), (7, "miller_in", 0, 0, -1.0),
    (8, "miller_out", 0, 0, -1.0), (9, "miller_out", 0, 0, 1.0), (9, "output", 0, 0, 1.0),
    (10, "miller_in", 1, 0, 1.0),
    (11, "miller_in", 0, 1, 1.0),
    (12, "miller_in", 1, 0, -1.0),
    (13, "miller_in", 0, 1, -1.0),
    (14, "miller_out", 1, 0, -1.0),
    (15, "miller_out", 0, 1, -1.0),
    (16, "miller_out", 1, 0, 1.0), (16, "output", 1, 0, 1.0),
    (17, "miller_out", 0, 1, 1.0), (17, "output", 0, 1, 1.0),
]

# The load adds to C[1, 1]
LOAD_OUTPUT = 9


class TwoStage:
    """Driver stage into the output stage's gate node vi, and the output stage into vo."""

    size = 2

    def __init__(self, driver, output, load, drive):
        self.driver = _table_set(driver, DRIVER_TABLES, "driver")
        self.output = _table_set(output, OUTPUT_TABLES, "output")
        self.load = _load(load)
        self.points = self.load.size
        self.drive = _Drive(drive, self.points)
        low = max(self.driver.y[0], self.output.x[0])
        high = min(self.driver.y[-1], self.output.x[-1])
        if not high > low:
            raise TableError("the driver's %s range and the output's %s range do not overlap"
                             % (self.driver.axes[1], self.output.axes[0]))
        self.bounds = np.array([[low, high], [self.output.y[0], self.output.y[-1]]])
        self._driver_map = _map(self.driver, DRIVER_TERMS, TWO_STAGE_OUTPUTS)
        self._slope_map = _map(self.driver, SLOPE_TERMS, TWO_STAGE_OUTPUTS)
        self._output_map = _map(self.output, OUTPUT_TERMS, TWO_STAGE_OUTPUTS)
        self._load_row = np.zeros(TWO_STAGE_OUTPUTS)
        self._load_row[LOAD_OUTPUT] = 1.0

    def evaluate(self, t, v, points=None):
        drive, drive_slope = self.drive(t, points)
        load = self.load if points is None else self.load[points]
        n = v.shape[0]
        driver = self.driver._evaluate(drive, v[:, 0]).reshape(n, -1)
        output = self.output._evaluate(v[:, 0], v[:, 1]).reshape(n, -1)
        result = (driver @ self._driver_map + (driver * drive_slope[:, None]) @ self._slope_map
                  + output @ self._output_map + load[:, None] * self._load_row)
        return (result[:, 0:2], result[:, 2:6].reshape(n, 2, 2), result[:, 6:10].reshape(n, 2, 2),
                result[:, 10:18].reshape(n, 2, 2, 2))


class OneStage:
    """An input stage driven by a known voltage vin into its output v1."""

    size = 1

    def __init__(self, stage, load, drive):
        self.stage = _table_set(stage, STAGE_TABLES, "stage")
        self._rows = [self.stage.index(name) for name in STAGE_TABLES]
        self.load = _load(load)
        self.points = self.load.size
        self.drive = _Drive(drive, self.points)
        self.bounds = np.array([[self.stage.y[0], self.stage.y[-1]]])

    def evaluate(self, t, v, points=None):
        drive, drive_slope = self.drive(t, points)
        load = self.load if points is None else self.load[points]
        value, _, by_out = self.stage(drive, v[:, 0])
        current, input, coupling = (value[row] for row in self._rows)
        current_out, input_out, coupling_out = (by_out[row] for row in self._rows)
        return ((current + coupling * drive_slope)[:, None],
                (current_out + coupling_out * drive_slope)[:, None, None],
                (input + coupling + load)[:, None, None],
                (input_out + coupling_out)[:, None, None, None])


@dataclass
class Ramp:
    """Linear ramps from `begin` to `end`, one per point, starting at `start` and lasting `duration`."""

    start: np.ndarray
    duration: np.ndarray
    begin: np.ndarray
    end: np.ndarray

    def __post_init__(self):
        arrays = np.broadcast_arrays(*(np.atleast_1d(np.asarray(value, dtype=float))
                                       for value in (self.start, self.duration, self.begin, self.end)))
        if arrays[0].ndim != 1:
            raise SolverError("ramp values must be scalars or vectors, not shape %s" % (arrays[0].shape,))
        self.start, self.duration, self.begin, self.end = (np.array(array) for array in arrays)
        if not all(np.all(np.isfinite(array)) for array in arrays):
            raise SolverError("ramp holds a value that is not finite")
        if np.any(self.duration <= 0):
            raise SolverError("ramp durations must be positive, not %s" % self.duration)
        self.rate = (self.end - self.begin) / self.duration
        self.finish = self.start + self.duration

    @property
    def breakpoints(self):
        return np.unique(np.concatenate((self.start, self.finish)))

    @property
    def middle(self):
        return self.start + 0.5 * self.duration

    def __call__(self, t):
        moving = (t > self.start) & (t < self.finish)
        fraction = np.clip((t - self.start) / self.duration, 0.0, 1.0)
        return self.begin + (self.end - self.begin) * fraction, np.where(moving, self.rate, 0.0)


def _solve(matrix, vector):
    """Batched solution of small linear systems, written out for one and two unknowns."""
    size = vector.shape[1]
    with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
        if size == 1:
            return vector / matrix[:, 0]
        if size == 2:
            a, b = matrix[:, 0, 0], matrix[:, 0, 1]
            c, d = matrix[:, 1, 0], matrix[:, 1, 1]
            determinant = a * d - b * c
            result = np.empty_like(vector)
            result[:, 0] = (d * vector[:, 0] - b * vector[:, 1]) / determinant
            result[:, 1] = (a * vector[:, 1] - c * vector[:, 0]) / determinant
            return result
    try:
        return np.linalg.solve(matrix, vector[..., None])[..., 0]
    except np.linalg.LinAlgError:
        return np.full_like(vector, np.nan)


@dataclass
class Newton:
    """Result of one damped Newton solve over all points."""

    v: np.ndarray
    target: np.ndarray
    iterations: int
    failed: np.ndarray
    edge: np.ndarray


def _newton(equations, guess, bounds):
    """Newton per point on residual(v) = 0, with trials held inside the bounds.

    `equations(v, points)` returns the residual (p, m) and its Jacobian (p, m, m) for the points
    indexed by `points`. Points that have converged drop out of later iterations.
    """
    v = guess.copy()
    target = guess.copy()
    edge = np.zeros(v.shape[0], dtype=bool)
    low, high = bounds[:, 0], bounds[:, 1]
    active = np.arange(v.shape[0])
    iterations = 0
    while active.size and iterations < MAX_ITERATIONS:
        iterations += 1
        current = v[active]
        residual, jacobian = equations(current, active)
        update = -_solve(jacobian, residual)
        trial = current + update
        inside = np.all((trial >= low) & (trial <= high), axis=1)
        small = (np.abs(update).max(axis=1) < VOLTAGE_TOLERANCE) & (np.abs(residual).max(axis=1) < CURRENT_TOLERANCE)
        if inside.all():
            v[active] = trial
            edge[active] = False
            active = active[~small]
            continue

        # Scale each trial back to the nearest table edge that it would cross
        finite = np.all(np.isfinite(update), axis=1)
        update[~finite] = 0.0
        with np.errstate(divide="ignore", invalid="ignore"):
            room = np.where(update > 0, (high - current) / update,
                            np.where(update < 0, (low - current) / update, np.inf))
        fraction = np.minimum(1.0, room.min(axis=1))
        v[active] = current + fraction[:, None] * update
        target[active] = trial
        edge[active] = finite & ~inside
        active = active[~(inside & small)]
    return Newton(v, target, iterations, active, edge[active])


def _describe(points, values, limit=4):
    shown = ["point %d at (%s) V" % (point, ", ".join("%.6f" % value for value in row))
             for point, row in zip(points[:limit], values[:limit])]
    if len(points) > limit:
        shown.append("%d more" % (len(points) - limit))
    return "; ".join(shown)


def _failure(result, time, bounds, what):
    """The error for a Newton solve that left points unconverged."""
    points = result.failed
    if result.edge.any():
        outside = points[result.edge]
        return OutsideTable("%s at t = %.4f ps leaves the tables (%s): %s" % (
            what, time / PS, ", ".join("%.4g to %.4g V" % tuple(row) for row in bounds),
            _describe(outside, result.target[outside])), values=result.target[outside].ravel())
    return NoConvergence("%s at t = %.4f ps did not converge in %d iterations: %s" % (
        what, time / PS, MAX_ITERATIONS, _describe(points, result.v[points])))


def _evaluate(system, t, v, points=None):
    try:
        return system.evaluate(t, v, points)
    except OutsideTable as error:
        raise OutsideTable("at t = %.4f ps: %s" % (t / PS, error), error.label, error.axis, error.values) from None


def _checked_state(system, v, what):
    try:
        v = np.array(v, dtype=float)
    except (TypeError, ValueError):
        raise SolverError("%s is not an array of voltages: %r" % (what, v)) from None
    if v.ndim == 1 and v.size == system.size:
        v = np.tile(v, (system.points, 1))
    if v.shape != (system.points, system.size):
        raise SolverError("%s has shape %s, not (%d, %d)" % (what, v.shape, system.points, system.size))
    if not np.all(np.isfinite(v)):
        raise SolverError("%s holds a value that is not finite" % what)
    return v


def operating_point(system, t, guess):
    """DC state F(t, v) = 0 of every point, by damped Newton from `guess`."""
    v = _checked_state(system, guess, "operating point guess")
    bounds = np.asarray(system.bounds, dtype=float)
    v = np.clip(v, bounds[:, 0], bounds[:, 1])

    def equations(current, points):
        current_total, conductance, _, _ = _evaluate(system, t, current, points)
        return current_total, conductance

    result = _newton(equations, v, bounds)
    if result.failed.size:
        raise _failure(result, t, bounds, "operating point")
    return result.v


@dataclass
class Transient:
    """Solution on one time axis: v[k, point, unknown] at time[k].

    `slope` is dv/dt at time[k] as the step that ends there leaves it, and `slope_after` is dv/dt
    as the next step starts; they differ where the drive's slope jumps.
    """

    time: np.ndarray
    v: np.ndarray
    slope: np.ndarray
    slope_after: np.ndarray
    steps: int
    rejected: int
    iterations: int


def _slope(system, t, v):
    current_total, _, capacitance, _ = _evaluate(system, t, v)
    return _solve(capacitance, current_total)


def transient(system, v0, stop, breakpoints=(), start=0.0, tolerance=TRUNCATION_TOLERANCE,
              max_step=None, step=None):
    """Integrate C(t, v) dv/dt = F(t, v) of all points from `start` to `stop`.

    Steps land on every breakpoint, where the drive's slope may jump. `step` fixes the step
    length and turns off the truncation error control.
    """
    v = _checked_state(system, v0, "initial state")
    bounds = np.asarray(system.bounds, dtype=float)
    low, high = bounds[:, 0], bounds[:, 1]
    if np.any(v < low) or np.any(v > high):
        wrong = np.nonzero(np.any((v < low) | (v > high), axis=1))[0]
        raise OutsideTable("initial state leaves the tables: %s" % _describe(wrong, v[wrong]), values=v[wrong].ravel())
    if not (np.isfinite(start) and np.isfinite(stop) and stop > start):
        raise SolverError("window from %r to %r s is empty or not finite" % (start, stop))
    window = stop - start
    fixed = step is not None
    if fixed and not step > 0:
        raise SolverError("fixed step must be positive, not %r" % (step,))
    longest = step if fixed else (window * WINDOW_FRACTION if max_step is None else max_step)
    if not longest > 0:
        raise SolverError("longest step must be positive, not %r" % (longest,))
    marks = np.asarray(breakpoints, dtype=float).ravel()
    if not np.all(np.isfinite(marks)):
        raise SolverError("breakpoints hold a value that is not finite")
    marks = list(np.unique(marks[(marks > start) & (marks < stop)])) + [stop]

    # The drive's slope may jump at a breakpoint, so the step that ends on one takes the slope
    # from just before it and the next step starts from the slope just after it
    slope = _slope(system, np.nextafter(start, np.inf), v)
    times, states, slopes, slopes_after = [start], [v], [slope], [slope]
    t = start
    h = longest if fixed else longest * WINDOW_FRACTION
    previous_slope = previous_step = None
    restart = True
    mark = 0
    halvings = 0
    cut = False
    steps = rejected = iterations = 0

    while t < stop:
        while marks[mark] <= t:
            mark += 1
        remaining = marks[mark] - t
        landing = h >= remaining
        if landing:
            h = remaining
        elif 2.0 * h > remaining:
            h = 0.5 * remaining
        t_next = marks[mark] if landing else t + h
        if not t_next > t:
            raise NoConvergence("step at t = %.4f ps fell below the time resolution after %d halvings: %s"
                                % (t / PS, halvings, _describe(np.arange(v.shape[0]), v)))
        at_break = landing and mark < len(marks) - 1
        t_solve = np.nextafter(t_next, -np.inf) if at_break else t_next

        trapezoid = not restart
        if trapezoid:
            rate, history = 2.0 / h, slope
            predicted = v + h * slope + (0.5 * h * h / previous_step) * (slope - previous_slope)
        else:
            rate, history = 1.0 / h, 0.0 * slope
            predicted = v + h * slope
        start_state = v

        def equations(current, points):
            current_total, conductance, capacitance, slope_by_v = _evaluate(system, t_solve, current, points)
            derivative = rate * (current - start_state[points]) - history[points]
            residual = np.einsum("nij,nj->ni", capacitance, derivative) - current_total
            jacobian = (rate * capacitance + np.einsum("nijl,nj->nil", slope_by_v, derivative)
                        - conductance)
            return residual, jacobian

        result = _newton(equations, np.clip(predicted, low, high), bounds)
        iterations += result.iterations
        if result.failed.size:
            rejected += 1
            halvings += 1
            cut = True
            if halvings > MAX_HALVINGS:
                raise _failure(result, t_next, bounds, "step from t = %.4f ps after %d halvings"
                               % (t / PS, MAX_HALVINGS))
            h *= 0.5
            continue

        new_v = result.v
        growth = MOST_GROWTH
        if not fixed:
            if trapezoid:
                error = np.abs(new_v - predicted).max() / (3.0 * (1.0 + previous_step / h))
                order = 3.0
            else:
                error = 0.5 * np.abs(new_v - predicted).max()
                order = 2.0
            ratio = error / tolerance
            growth = SAFETY * ratio ** (-1.0 / order) if ratio > 0 else MOST_GROWTH
            if ratio > 1.0:
                rejected += 1
                h *= min(SAFETY, max(LEAST_CUT, growth))
                continue

        steps += 1
        previous_slope, previous_step = slope, h
        slope = rate * (new_v - v) - history
        t, v = t_next, new_v
        times.append(t)
        states.append(v)
        slopes.append(slope)
        restart = at_break
        if at_break:
            slope = _slope(system, np.nextafter(t, np.inf), v)
        slopes_after.append(slope)
        if not cut:
            halvings = 0
        if fixed:
            h = step
        elif cut:
            h = min(h, h * growth)
        else:
            h = min(longest, h * min(MOST_GROWTH, growth))
        cut = False

    return Transient(np.array(times), np.array(states), np.array(slopes), np.array(slopes_after),
                     steps, rejected, iterations)


def _crossings(time, waves, level, direction, slope, slope_after):
    """Time of every crossing of `level` in one direction, not a number elsewhere.

    With slopes, each interval is a cubic Hermite polynomial and its crossing is found by
    Newton steps kept inside a shrinking bracket; without them the interval is a line.
    """
    shifted = (waves - level) * direction
    hit = (shifted[:-1] < 0) & (shifted[1:] >= 0)
    crossing = np.full(hit.shape, np.nan)
    step, point = np.nonzero(hit)
    low, high = shifted[step, point], shifted[step + 1, point]
    fraction = low / (low - high)
    length = time[step + 1] - time[step]
    if slope is not None:
        start = slope_after[step, point] * direction * length
        end = slope[step + 1, point] * direction * length
        below, above = np.zeros_like(fraction), np.ones_like(fraction)
        for _ in range(HERMITE_ITERATIONS):
            square = fraction * fraction
            cube = square * fraction
            value = ((2 * cube - 3 * square + 1) * low + (cube - 2 * square + fraction) * start
                     + (3 * square - 2 * cube) * high + (cube - square) * end)
            derivative = ((6 * square - 6 * fraction) * (low - high) + (3 * square - 4 * fraction + 1) * start
                          + (3 * square - 2 * fraction) * end)
            below = np.where(value < 0, fraction, below)
            above = np.where(value >= 0, fraction, above)
            with np.errstate(divide="ignore", invalid="ignore"):
                trial = fraction - value / derivative
            inside = np.isfinite(trial) & (trial > below) & (trial < above)
            fraction = np.where(inside, trial, 0.5 * (below + above))
    crossing[step, point] = time[step] + fraction * length
    return crossing


def measure_edges(time, waves, vdd, direction, after, thresholds=(0.2, 0.5, 0.8), slope=None, slope_after=None):
    """Middle crossing time after `after` and the transition around it, one per point.

    `waves` is shaped (k, n) on `time` (k,); `direction` is +1 for a rising edge and -1 for a
    falling one. The transition runs from the last crossing of the first threshold before the
    middle crossing to the first crossing of the second threshold after it. `slope` (the
    derivative as each step ends) and `slope_after` (as the next step starts, which differs at
    breakpoints) make the crossings cubic.
    """
    time = np.asarray(time, dtype=float)
    waves = np.asarray(waves, dtype=float)
    if time.ndim != 1 or time.size < 2 or waves.ndim != 2 or waves.shape[0] != time.size:
        raise SolverError("waves of shape %s do not fit %d time points" % (waves.shape, time.size))
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(waves))):
        raise SolverError("time or waves hold a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise SolverError("time is not strictly increasing")
    if slope is not None:
        slope = np.asarray(slope, dtype=float)
        slope_after = slope if slope_after is None else np.asarray(slope_after, dtype=float)
        if slope.shape != waves.shape or slope_after.shape != waves.shape:
            raise SolverError("slopes of shapes %s and %s do not fit waves of shape %s"
                              % (slope.shape, slope_after.shape, waves.shape))
        if not (np.all(np.isfinite(slope)) and np.all(np.isfinite(slope_after))):
            raise SolverError("slopes hold a value that is not finite")
    elif slope_after is not None:
        raise SolverError("slope_after needs slope")
    if direction not in (1, -1):
        raise SolverError("direction must be +1 or -1, not %r" % (direction,))
    low, middle, high = thresholds
    if not 0 < low < middle < high < 1:
        raise SolverError("thresholds %r are not increasing fractions" % (thresholds,))
    if not (np.isfinite(vdd) and vdd > 0):
        raise SolverError("vdd must be positive, not %r" % (vdd,))
    after = np.broadcast_to(np.asarray(after, dtype=float), waves.shape[1:])
    if not np.all(np.isfinite(after)):
        raise SolverError("start times hold a value that is not finite")

    def crossings(fraction):
        return _crossings(time, waves, fraction * vdd, direction, slope, slope_after)

    crossing = crossings(middle)
    middle_time = np.where(crossing >= after, crossing, np.inf).min(axis=0)
    _require(middle_time, "%g%% crossing after the given time" % (100 * middle), direction)

    first, second = (low, high) if direction > 0 else (high, low)
    crossing = crossings(first)
    first_time = np.where(crossing <= middle_time, crossing, -np.inf).max(axis=0)
    _require(first_time, "%g%% crossing before the %g%% crossing" % (100 * first, 100 * middle), direction)
    crossing = crossings(second)
    second_time = np.where(crossing >= middle_time, crossing, np.inf).min(axis=0)
    _require(second_time, "%g%% crossing after the %g%% crossing" % (100 * second, 100 * middle), direction)
    return middle_time, second_time - first_time


def _require(times, what, direction):
    missing = np.nonzero(~np.isfinite(times))[0]
    if missing.size:
        raise NoCrossing("no %s %s at point%s %s" % (
            "rising" if direction > 0 else "falling", what, "s" if missing.size > 1 else "",
            ", ".join(str(point) for point in missing)))
