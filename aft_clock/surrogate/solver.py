"""Surrogate transient solver"""

import bisect
from dataclasses import dataclass
from typing import Protocol

import numpy as np

from . import SurrogateError
from .interpolate import Bicubic, Joint, OutsideTable, TableError, merge

VOLTAGE_TOLERANCE = 1e-6
CURRENT_TOLERANCE = 1e-9
MAX_ITERATIONS = 20
MAX_HALVINGS = 30

# Local truncation error allowed on any node in one step: 100 uV, or the change of the node in
# 0.02 ps at its present slope where that is larger. A crossing moves by the voltage error over
# the slope, so a fast edge can take the looser limit.
TRUNCATION_TOLERANCE = 100e-6
TRUNCATION_TIME = 0.02e-12

# Step changes after a truncation error estimate
SAFETY = 0.8
MOST_GROWTH = 2.0
LEAST_CUT = 0.02

# Safeguarded Newton steps on a cubic crossing, and the step in a fraction of the interval
# that ends them
HERMITE_ITERATIONS = 60
HERMITE_RESOLUTION = 1e-12

# Longest step unless the caller sets one, as a fraction of the window
WINDOW_FRACTION = 0.05

DRIVER_TABLES = ("current", "input", "coupling")
OUTPUT_TABLES = ("current", "miller_in", "miller_out", "output", "gate")
STAGE_TABLES = ("current", "input", "coupling")

# Drive values kept, enough for a step and the step that follows it
DRIVE_TIMES_KEPT = 4

PS = 1e-12


class SolverError(SurrogateError):
    pass


class NoConvergence(SolverError):
    halvings = None


class NoCrossing(SolverError):
    pass


class System(Protocol):
    """Equations C(t, v) dv/dt = F(t, v) of `points` independent points with `size` unknowns each.

    `evaluate(t, v, points)` takes v shaped (p, m) for the points indexed by `points` (all points
    when None) and returns F (p, m), dF/dv (p, m, m), C (p, m, m) and dC/dv (p, m, m, m), where
    dC[:, i, j, l] is the derivative of C[:, i, j] by v[:, l]. The time t is one number, or an
    array of one time per row when the rows belong to two steps; a point may then appear twice.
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
    """A drive's voltage and slope, checked and kept for the last few times asked."""

    def __init__(self, drive, count):
        if not callable(drive):
            raise SolverError("drive must be callable as drive(t), not %r" % (drive,))
        self.drive = drive
        self.count = count
        self.kept = {}

    def _at(self, t):
        if t in self.kept:
            return self.kept[t]
        try:
            voltage, slope = self.drive(t)
        except (TypeError, ValueError) as error:
            raise SolverError("drive at t = %.4f ps did not give a voltage and a slope: %s" % (t / PS, error)) from None
        voltage = np.asarray(voltage, dtype=float)
        slope = np.asarray(slope, dtype=float)
        if voltage.shape != (self.count,) or slope.shape != (self.count,):
            raise SolverError("drive at t = %.4f ps gave shapes %s and %s, not (%d,)"
                              % (t / PS, voltage.shape, slope.shape, self.count))
        if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(slope))):
            raise SolverError("drive at t = %.4f ps gave a value that is not finite" % (t / PS))
        if len(self.kept) >= DRIVE_TIMES_KEPT:
            self.kept.pop(next(iter(self.kept)))
        self.kept[t] = (voltage, slope)
        return voltage, slope

    def __call__(self, t, points):
        """Voltage and slope of the chosen points (all when None) at one time or one time per row."""
        if np.ndim(t) == 0:
            voltage, slope = self._at(float(t))
            if points is None:
                return voltage, slope
            return voltage[points], slope[points]
        if points is None:
            points = np.arange(self.count)
        first, last = float(t[0]), float(t[-1])
        split = int(np.searchsorted(t, last))
        if split and t[split - 1] == first and (t[:split] == first).all() and (t[split:] == last).all():
            early, late = self._at(first), self._at(last)
            head, tail = points[:split], points[split:]
            return (np.concatenate((early[0][head], late[0][tail])),
                    np.concatenate((early[1][head], late[1][tail])))
        voltage = np.empty(points.size)
        slope = np.empty(points.size)
        for time in np.unique(t).tolist():
            rows = t == time
            voltage[rows], slope[rows] = (value[points[rows]] for value in self._at(time))
        return voltage, slope


def _map(tables, terms, outputs, width):
    """Constant matrix from a table set's flattened (n, 2, width, 2) result to the outputs.

    Each term is (output, table name, d/dx order, d/dy order, coefficient).
    """
    matrix = np.zeros((2, width, 2, outputs))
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
    (6, "gate", 0, 0, 1.0), (6, "miller_in", 0, 0, 1.0), (7, "miller_in", 0, 0, -1.0),
    (8, "miller_out", 0, 0, -1.0), (9, "miller_out", 0, 0, 1.0), (9, "output", 0, 0, 1.0),
    (10, "gate", 1, 0, 1.0), (10, "miller_in", 1, 0, 1.0),
    (11, "gate", 0, 1, 1.0), (11, "miller_in", 0, 1, 1.0),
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
    """Driver stage into the output stage's gate node vi, and the output stage into vo.

    (Ci + Cg + Cmi + Cd) dvi/dt - Cmi dvo/dt = Id + Cd dvd/dt
    -Cmo dvi/dt + (CL + Co + Cmo) dvo/dt = I

    Id, Ci and Cd are the driver's current, input and coupling tables over (vd, vi); I, Cg, Cmi,
    Cmo and Co are the output's current, gate, miller_in, miller_out and output tables over
    (vi, vo); CL is the load of each point.
    """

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
        self._tables = Joint([self.driver, self.output])
        width = self._tables.width
        self._map = np.concatenate([_map(self.driver, DRIVER_TERMS, TWO_STAGE_OUTPUTS, width),
                                    _map(self.output, OUTPUT_TERMS, TWO_STAGE_OUTPUTS, width),
                                    _map(self.driver, SLOPE_TERMS, TWO_STAGE_OUTPUTS, width)])

    def evaluate(self, t, v, points=None):
        drive, drive_slope = self.drive(t, points)
        n = v.shape[0]
        coordinates = np.empty((2, 2 * n))
        coordinates[0, :n] = drive
        coordinates[1, :n] = v[:, 0]
        coordinates[:, n:] = v.T
        tables = self._tables.evaluate(coordinates, (n, n)).reshape(2, n, -1)
        result = np.concatenate((tables[0], tables[1], tables[0] * drive_slope[:, None]), axis=1) @ self._map
        result[:, LOAD_OUTPUT] += self.load if points is None else self.load[points]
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
        current, own, coupling = (value[row] for row in self._rows)
        current_out, own_out, coupling_out = (by_out[row] for row in self._rows)
        return ((current + coupling * drive_slope)[:, None],
                (current_out + coupling_out * drive_slope)[:, None, None],
                (own + coupling + load)[:, None, None],
                (own_out + coupling_out)[:, None, None, None])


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
        self._inverse = 1.0 / self.duration

    @property
    def breakpoints(self):
        return np.unique(np.concatenate((self.start, self.finish)))

    @property
    def middle(self):
        return self.start + 0.5 * self.duration

    def __call__(self, t):
        fraction = np.clip((t - self.start) * self._inverse, 0.0, 1.0)
        moving = (fraction > 0.0) & (fraction < 1.0)
        return self.begin + (self.end - self.begin) * fraction, np.where(moving, self.rate, 0.0)


def _solve(matrix, vector):
    """Batched solution of small linear systems, written out for one and two unknowns.

    A singular matrix gives values that are not finite; the callers set np.errstate.
    """
    size = vector.shape[1]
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
class _Newton:
    """Result of one damped Newton solve over all points."""

    v: np.ndarray
    target: np.ndarray
    iterations: int
    failed: np.ndarray
    edge: np.ndarray


def _newton_step(current, update, residual, low, high):
    """Newton trial of every row, held inside the bounds.

    Each voltage of a trial that would leave its table stops at the edge, so that the other
    voltages of the point still move. Returns the new values, the undamped trials, the rows that
    converged and the rows held at an edge (None when no row is); a held row cannot converge.
    """
    trial = current - update
    small = (np.abs(update).max(axis=1) < VOLTAGE_TOLERANCE) & (np.abs(residual).max(axis=1) < CURRENT_TOLERANCE)
    if (trial >= low).all() and (trial <= high).all():
        return trial, trial, small, None
    finite = np.all(np.isfinite(update), axis=1)
    values = np.clip(np.where(finite[:, None], trial, current), low, high)
    inside = np.all((trial >= low) & (trial <= high), axis=1)
    return values, trial, inside & small, finite & ~inside


def _newton(equations, guess, bounds):
    """Newton per point on residual(v) = 0, with trials held inside the bounds.

    `equations(v, points)` returns the residual (p, m) and its Jacobian (p, m, m) for the points
    indexed by `points`, or for all points when it is None. Points that have converged drop out
    of later iterations.
    """
    v = guess.copy()
    target = guess.copy()
    edge = np.zeros(v.shape[0], dtype=bool)
    low, high = bounds[:, 0], bounds[:, 1]
    active = None
    iterations = 0
    while iterations < MAX_ITERATIONS:
        iterations += 1
        rows = slice(None) if active is None else active
        current = v[rows]
        residual, jacobian = equations(current, active)
        values, trial, converged, held = _newton_step(current, _solve(jacobian, residual), residual, low, high)
        v[rows] = values
        if held is None:
            edge[rows] = False
        else:
            edge[rows] = held
            target[rows] = trial
        active = np.nonzero(~converged)[0] if active is None else active[~converged]
        if not active.size:
            break
    return _Newton(v, target, iterations, active, edge[active])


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
        when = "t = %.4f ps" % (t / PS) if np.ndim(t) == 0 else "t = %.4f to %.4f ps" % (np.min(t) / PS, np.max(t) / PS)
        raise OutsideTable("at %s: %s" % (when, error), error.label, error.axis, error.values) from None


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

    with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
        result = _newton(equations, v, bounds)
    if result.failed.size:
        raise _failure(result, t, bounds, "operating point")
    return result.v


@dataclass
class Transient:
    """Solution on one time axis: v[k, point, unknown] at time[k].

    `slope` is dv/dt at time[k] as the step that ends there leaves it, and `slope_after` is dv/dt
    as the next step starts; they differ where the drive's slope jumps. `iterations` counts the
    Newton iterations of every step tried and `evaluations` the calls of the system's evaluate.
    """

    time: np.ndarray
    v: np.ndarray
    slope: np.ndarray
    slope_after: np.ndarray
    steps: int
    rejected: int
    iterations: int
    evaluations: int

    def edges(self, unknown, vdd, direction, after, thresholds=(0.2, 0.5, 0.8)):
        """Middle crossing time and transition of one unknown at every point, from cubic pieces."""
        return measure_edges(self.time, self.v[:, :, unknown], vdd, direction, after, thresholds,
                             self.slope[:, :, unknown], self.slope_after[:, :, unknown])


@dataclass
class _Trial:
    """One step being tried from `start` to `end`, with its Newton state."""

    start: float
    end: float
    length: float
    solve_time: float
    trapezoid: bool
    at_break: bool
    rate: float
    origin: np.ndarray
    carried: np.ndarray
    predicted: np.ndarray
    v: np.ndarray
    target: np.ndarray
    edge: np.ndarray
    active: np.ndarray = None
    iterations: int = 0
    ratio: float = 0.0
    jacobian: np.ndarray = None
    capacitance: np.ndarray = None


def _slope(system, t, v):
    current_total, _, capacitance, _ = _evaluate(system, t, v)
    return _solve(capacitance, current_total)


class _Integration:
    """Accepted points of one transient solve and the steps being tried."""

    def __init__(self, system, v, start, stop, marks, tolerance, longest, fixed):
        self.system = system
        self.bounds = np.asarray(system.bounds, dtype=float)
        self.low, self.high = self.bounds[:, 0], self.bounds[:, 1]
        self.count = v.shape[0]
        self.everything = np.arange(self.count)
        self.stop = stop
        self.marks = marks
        self.tolerance = tolerance
        self.longest = longest
        self.fixed = fixed

        # The drive's slope may jump at a breakpoint, so the step that ends on one takes the slope
        # from just before it and the next step starts from the slope just after it
        self.t, self.v = start, v
        self.slope = _slope(system, np.nextafter(start, np.inf), v)
        self.times, self.states, self.slopes, self.slopes_after = [start], [v], [self.slope], [self.slope]
        self.previous_slope = self.previous_step = None
        self._restart()
        self.length = longest if fixed else longest * WINDOW_FRACTION
        self.halvings = 0
        self.held = None
        self.cut = False
        self.steps = self.rejected = self.iterations = self.evaluations = 0

    def _restart(self):
        """Start the divided differences afresh at the present point, with its slope as a repeated node."""
        self.restart = True
        self.nodes = (None, self.t)
        self.first, self.second = self.slope, None

    def _differences(self, end, v):
        """First, second and third divided differences that a new point at (end, v) adds."""
        first = (v - self.v) / (end - self.t)
        second = (first - self.first) / (end - self.nodes[1])
        third = None if self.second is None else (second - self.second) / (end - self.nodes[0])
        return first, second, third

    def _trial(self, t, v, slope, previous_slope, previous_step, restart, length):
        """A step of about `length` from state (t, v), shortened to land on the next breakpoint."""
        mark = bisect.bisect_right(self.marks, t)
        target = self.marks[mark]
        remaining = target - t
        landing = length >= remaining
        if landing:
            length = remaining
        elif 2.0 * length > remaining:
            length = 0.5 * remaining
        end = target if landing else t + length
        if not end > t:
            error = NoConvergence("step at t = %.4f ps fell below the time resolution after %d halvings: %s"
                                  % (t / PS, self.halvings, _describe(self.everything, v)))
            error.halvings = self.halvings
            raise error
        at_break = landing and mark < len(self.marks) - 1
        if restart:
            rate, carried = 1.0 / length, np.zeros_like(v)
            predicted = v + length * slope
        else:
            rate, carried = 2.0 / length, slope
            predicted = v + length * slope + (0.5 * length * length / previous_step) * (slope - previous_slope)
        guess = np.clip(predicted, self.low, self.high)
        return _Trial(t, end, length, np.nextafter(end, -np.inf) if at_break else end, not restart, at_break,
                      rate, v, carried, predicted, guess, np.empty_like(guess),
                      np.zeros(self.count, dtype=bool))

    def _iterate(self, trials):
        """One Newton iteration of every unconverged point of one or two trials, in one evaluation.

        The second trial follows the first before the first has converged, so a point that the
        first trial still moves cannot converge in the second on this iteration.
        """
        trial = trials[0]
        if len(trials) == 1:
            points = trial.active
            rows = slice(None) if points is None else points
            current = trial.v[rows]
            current_total, conductance, capacitance, slope_by_v = _evaluate(self.system, trial.solve_time,
                                                                            current, points)
            rate = trial.rate
            origin, carried = trial.origin[rows], trial.carried[rows]
            jacobian = rate * capacitance
        else:
            follower = trials[1]
            rows = trial.active
            split = rows.size
            points = np.concatenate((rows, self.everything))
            current = np.concatenate((trial.v[rows], follower.v))
            times = np.empty(points.size)
            times[:split] = trial.solve_time
            times[split:] = follower.solve_time
            current_total, conductance, capacitance, slope_by_v = _evaluate(self.system, times, current, points)
            rate = np.empty((points.size, 1))
            rate[:split] = trial.rate
            rate[split:] = follower.rate
            origin = np.concatenate((trial.origin[rows], follower.origin))
            carried = np.concatenate((trial.carried[rows], follower.carried))
            jacobian = rate[:, :, None] * capacitance
        self.evaluations += 1

        # The difference from the start is taken first, since the rate may be 1e21 per second
        derivative = rate * (current - origin) - carried
        residual = np.einsum("nij,nj->ni", capacitance, derivative) - current_total
        jacobian += (derivative[:, None, None, :] @ slope_by_v)[:, :, 0] - conductance
        values, target, converged, edge = _newton_step(current, _solve(jacobian, residual), residual,
                                                       self.low, self.high)
        if len(trials) == 1:
            self._settle(trial, rows, values, target, converged, edge)
            return
        head, tail = slice(None, split), slice(split, None)
        self._settle(trial, rows, values[head], target[head], converged[head], None if edge is None else edge[head])
        converged = converged[tail]
        converged[rows] = False
        self._settle(follower, slice(None), values[tail], target[tail], converged,
                     None if edge is None else edge[tail])
        follower.jacobian, follower.capacitance = jacobian[tail], capacitance[tail]

    def _settle(self, trial, rows, values, target, converged, edge):
        trial.v[rows] = values
        if edge is None:
            trial.edge[rows] = False
        else:
            trial.edge[rows] = edge
            trial.target[rows] = target
        trial.active = np.nonzero(~converged)[0] if trial.active is None else trial.active[~converged]
        trial.iterations += 1
        self.iterations += 1

    def _ratio(self, trial):
        """Local truncation error of a trial's present solution over its limit, worst point.

        The trapezoidal estimate takes the third divided difference of the solution itself, not
        of its slopes, so that the rule's decaying ringing on a stiff node does not shrink the step.
        """
        if self.fixed:
            return 0.0
        if not trial.trapezoid:
            error = 0.5 * np.abs(trial.v - trial.predicted)
        else:
            error = 0.5 * trial.length ** 3 * np.abs(self._differences(trial.end, trial.v)[2])
        allowed = np.abs(trial.v - self.v) * (TRUNCATION_TIME / trial.length)
        np.maximum(allowed, self.tolerance, out=allowed)
        return (error / allowed).max()

    def _proposal(self, trial):
        """Length of the step after an accepted trial."""
        if self.fixed:
            return self.longest
        order = 3.0 if trial.trapezoid else 2.0
        growth = SAFETY * trial.ratio ** (-1.0 / order) if trial.ratio > 0 else MOST_GROWTH
        if self.cut:
            return min(trial.length, trial.length * growth)
        return min(self.longest, trial.length * min(MOST_GROWTH, growth))

    def _reject(self, trial):
        self.rejected += 1
        order = 3.0 if trial.trapezoid else 2.0
        self.length = trial.length * min(SAFETY, max(LEAST_CUT, SAFETY * trial.ratio ** (-1.0 / order)))

    def _fail(self, trial):
        """Halve the step after a trial that did not converge, or give up.

        A run of halvings ends only with a step that converges at the length first tried, so a
        node that creeps towards a table edge or a jump in its current also reaches the limit.
        Such steps shrink until the voltages no longer resolve the 1 nA residual, and those last
        trials fail without a point held at the edge, so the error names the last failure of
        the run that held a point at an edge, if any. The error's `halvings` is the number of
        halvings made before giving up.
        """
        self.rejected += 1
        self.halvings += 1
        self.cut = True
        result = _Newton(trial.v, trial.target, trial.iterations, trial.active, trial.edge[trial.active])
        if result.edge.any():
            self.held = (result, trial.start, trial.end)
        if self.halvings > MAX_HALVINGS:
            halved = self.halvings - 1
            result, start, end = (result, trial.start, trial.end) if self.held is None else self.held
            error = _failure(result, end, self.bounds,
                             "step from t = %.4f ps after %d halvings" % (start / PS, halved))
            error.halvings = halved
            raise error
        self.length = 0.5 * trial.length

    def _first_iteration_done(self, trial):
        """Reject, accept or keep a trial after its first iteration; returns the trial if kept."""
        trial.ratio = self._ratio(trial)
        if trial.ratio > 1.0:
            self._reject(trial)
            return None
        if trial.active.size:
            return trial
        self._accept(trial)
        return None

    def _accept(self, trial):
        self.steps += 1
        first, second, _ = self._differences(trial.end, trial.v)
        self.nodes = (self.nodes[1], self.t)
        self.first, self.second = first, second
        self.previous_slope, self.previous_step = self.slope, trial.length
        self.slope = trial.rate * (trial.v - trial.origin) - trial.carried
        self.t, self.v = trial.end, trial.v
        self.times.append(self.t)
        self.states.append(self.v)
        self.slopes.append(self.slope)
        self.restart = trial.at_break
        if trial.at_break:
            self.slope = _slope(self.system, np.nextafter(self.t, np.inf), self.v)
            self._restart()
        self.slopes_after.append(self.slope)
        self.length = self._proposal(trial)
        if not self.cut:
            self.halvings = 0
            self.held = None
        self.cut = False

    def _converged(self, trial):
        """Accept a trial whose every point has converged, unless its error has grown past the limit."""
        if trial.iterations > 2:
            trial.ratio = self._ratio(trial)
            if trial.ratio > 1.0:
                self._reject(trial)
                return False
        self._accept(trial)
        return True

    def _rebase(self, trial):
        """Move a following trial's first iterate to the start that its step has now converged to.

        The iterate is linear in the start through the residual, so the Jacobian of the shared
        iteration gives the change without another evaluation.
        """
        shift = trial.rate * (self.v - trial.origin) + self.slope - trial.carried
        trial.origin, trial.carried = self.v, self.slope
        change = _solve(trial.jacobian, np.einsum("nij,nj->ni", trial.capacitance, shift))
        np.clip(trial.v + change, self.low, self.high, out=trial.v)

    def run(self):
        pending = None
        while pending is not None or self.t < self.stop:
            if pending is None:
                trial = self._trial(self.t, self.v, self.slope, self.previous_slope, self.previous_step,
                                    self.restart, self.length)
                self._iterate([trial])
                pending = self._first_iteration_done(trial)
                continue

            # The next step starts from the present iterate while this one converges, so that
            # both share one evaluation; a step that ends on a breakpoint is not followed
            follower = None
            if not pending.at_break and pending.end < self.stop:
                follower = self._trial(pending.end, pending.v.copy(),
                                       pending.rate * (pending.v - pending.origin) - pending.carried,
                                       self.slope, pending.length, False, self._proposal(pending))
            self._iterate([pending] if follower is None else [pending, follower])
            if pending.active.size:
                if pending.iterations >= MAX_ITERATIONS:
                    self._fail(pending)
                    pending = None
                continue
            if not self._converged(pending) or follower is None:
                pending = None
                continue
            self._rebase(follower)
            pending = self._first_iteration_done(follower)

        return Transient(np.array(self.times), np.array(self.states), np.array(self.slopes),
                         np.array(self.slopes_after), self.steps, self.rejected, self.iterations, self.evaluations)


def transient(system, v0, stop, breakpoints=(), start=0.0, tolerance=TRUNCATION_TOLERANCE,
              max_step=None, step=None):
    """Integrate C(t, v) dv/dt = F(t, v) of all points from `start` to `stop`.

    Steps land on every breakpoint, where the drive's slope may jump. `tolerance` is the voltage
    part of the truncation error limit. `step` fixes the step length and turns off the
    truncation error control.
    """
    v = _checked_state(system, v0, "initial state")
    bounds = np.asarray(system.bounds, dtype=float)
    low, high = bounds[:, 0], bounds[:, 1]
    if np.any(v < low) or np.any(v > high):
        wrong = np.nonzero(np.any((v < low) | (v > high), axis=1))[0]
        raise OutsideTable("initial state leaves the tables: %s" % _describe(wrong, v[wrong]), values=v[wrong].ravel())
    if not (np.isfinite(start) and np.isfinite(stop) and stop > start):
        raise SolverError("window from %r to %r s is empty or not finite" % (start, stop))
    fixed = step is not None
    if fixed and not step > 0:
        raise SolverError("fixed step must be positive, not %r" % (step,))
    longest = step if fixed else ((stop - start) * WINDOW_FRACTION if max_step is None else max_step)
    if not longest > 0:
        raise SolverError("longest step must be positive, not %r" % (longest,))
    if not tolerance > 0:
        raise SolverError("tolerance must be positive, not %r" % (tolerance,))
    marks = np.asarray(breakpoints, dtype=float).ravel()
    if not np.all(np.isfinite(marks)):
        raise SolverError("breakpoints hold a value that is not finite")
    marks = np.unique(marks[(marks > start) & (marks < stop)]).tolist() + [float(stop)]
    with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
        return _Integration(system, v, float(start), float(stop), marks, tolerance, longest, fixed).run()


def _crossings(time, waves, level, direction, slope, slope_after):
    """Time of every crossing of `level` in one direction, not a number elsewhere.

    With slopes, each interval is a cubic Hermite polynomial and its crossing is found by
    Newton steps kept inside a shrinking bracket; without them the interval is a line.
    """
    shifted = (waves - level) * direction
    hit = (shifted[:-1] < 0) & (shifted[1:] >= 0)
    crossing = np.full(hit.shape, np.nan)
    interval, point = np.nonzero(hit)
    low, high = shifted[interval, point], shifted[interval + 1, point]
    fraction = low / (low - high)
    length = time[interval + 1] - time[interval]
    if slope is not None:
        start = slope_after[interval, point] * direction * length
        end = slope[interval + 1, point] * direction * length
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
                correction = value / derivative
            trial = fraction - correction
            inside = np.isfinite(trial) & (trial > below) & (trial < above)
            fraction = np.where(inside, trial, 0.5 * (below + above))
            if np.all(inside & (np.abs(correction) < HERMITE_RESOLUTION)):
                break
    crossing[interval, point] = time[interval] + fraction * length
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
