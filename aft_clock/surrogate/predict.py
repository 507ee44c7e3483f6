"""Surrogate predictions of delay and transition"""

import sys

import numpy as np
from scipy.interpolate import PchipInterpolator

from aft_clock import measure
from aft_clock.surrogate import SurrogateError
from aft_clock.surrogate.interpolate import merge
from aft_clock.surrogate.model import ModelError, tables
from aft_clock.surrogate.solver import OneStage, Ramp, TwoStage, measure_edges, operating_point, transient

THRESHOLDS = (0.2, 0.5, 0.8)
SHAPE_START = -40.0         # shape samples, in widths of Vd's own 20%-80% transition
SHAPE_STOP = 60.0
SHAPE_POINTS = 2001
LEAD = 20e-12               # quiet time before the earliest input ramp
EDGE_MARGIN = 5e-12         # a recording is read from this far before the related edge starts
KEY_MERGE = 0.002           # recordings whose V1 transitions agree this closely are one
KEY_SATURATED = 0.01        # V1 this much faster than the fastest recording is that recording
KEY_ROUNDING = 0.001        # V1 this much slower than the slowest recording is that recording
INPUT_SETTLE = 0.3e-9       # after the input ramp, for the input stage's output
SETTLE_BASE = 0.4e-9        # after Vd's transition, for the output, as the benches allow
SETTLE_PER_PF = 9e-9

# A waveform file's times must lie within 1 us of zero, far past the slowest input of the kit's
# grid (1.5 ns). The same file written in ns or ps has times 1e9 or 1e12 times larger than in
# seconds, so its edge lands past the limit and the file is refused instead of being solved.
LONGEST_TIME = 1e-6

# A waveform file whose last sample lies further than this fraction of VDD from both rails gets a
# warning, because its prediction is of an input edge that stops short of the rail
RAIL_DISTANCE = 0.02


class PredictError(SurrogateError):
    pass


def _edge(time, wave, vdd, what, after):
    """50% time and 20%-80% transition of a recorded waveform's edge after `after`, s."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    direction = 1 if wave[-1] > measure.value_at(time, wave, after) else -1
    middle, transition = measure.delay_and_transition(time, wave, vdd, direction, 0.0, after, THRESHOLDS)
    if middle is None or transition is None:
        raise PredictError("the recorded %s has no full edge" % what)
    return middle, transition, direction


class Family:
    """Recorded Vd waveforms of one state, selected by V1's transition and shifted to V1's 50% time.

    Each waveform is kept as a shape against time in units of its own 20%-80% transition, and
    the shape, the width and the lag of Vd behind V1 are interpolated across the family by a
    monotone cubic in the logarithm of V1's transition. Where `v1` gives the input stage model's
    own 50% time and transition for each recording's ramp, the family is keyed by those, so that
    the model's error in V1 cancels and a ramp of the fit returns its recording.
    """

    def __init__(self, members, vdd, slew_span, v1=None):
        if len(members) < 2:
            raise PredictError("a waveform family needs two or more recordings")
        if v1 is not None and len(v1) != len(members):
            raise PredictError("%d V1 edges were given for %d recordings" % (len(v1), len(members)))
        self.vdd = vdd
        self.units = np.linspace(SHAPE_START, SHAPE_STOP, SHAPE_POINTS)
        rows = []
        for number, member in enumerate(members):
            time = np.asarray(member["time"], dtype=float)

            # the recording also holds the set-up edges, so it is read from the related edge on
            begin = -member["slew"] / slew_span / 2 - EDGE_MARGIN
            v1_middle, v1_transition, v1_direction = _edge(time, member["v1"], vdd, "V1", begin)
            if v1 is not None:
                v1_middle, v1_transition = v1[number]
            vd_middle, vd_transition, direction = _edge(time, member["vd"], vdd, "Vd", begin)
            query = np.maximum(vd_middle + self.units * vd_transition, begin)
            shape = np.interp(query, time, np.asarray(member["vd"], dtype=float))
            rows.append((v1_transition, vd_middle - v1_middle, vd_transition, shape, direction, v1_direction))
        rows.sort(key=lambda row: row[0])

        # A fast input leaves V1's transition at the input stage's own, so neighbours that agree
        # within KEY_MERGE are one recording, the first kept
        kept = [rows[0]]
        for row in rows[1:]:
            if row[0] > kept[-1][0] * (1 + KEY_MERGE):
                kept.append(row)
        rows = kept
        if len(rows) < 2:
            raise PredictError("the recorded V1 transitions do not differ: %s" % [row[0] for row in rows])
        keys = np.log([row[0] for row in rows])
        if len({row[4] for row in rows}) != 1 or len({row[5] for row in rows}) != 1:
            raise PredictError("the recorded waveforms do not all move the same way")
        self.direction = rows[0][4]
        self.v1_direction = rows[0][5]
        self.v1_transitions = np.array([row[0] for row in rows])
        self.keys = keys
        self.lag = PchipInterpolator(keys, [row[1] for row in rows])
        self.width = PchipInterpolator(keys, [row[2] for row in rows])
        self.shape = PchipInterpolator(keys, np.array([row[3] for row in rows]), axis=0)

    def select(self, v1_transition, v1_middle):
        """Vd drive of every point from V1's transition and 50% time, arrays of n points."""
        v1_transition = np.asarray(v1_transition, dtype=float)
        keys = np.log(v1_transition)
        outside = (keys < self.keys[0] + np.log(1 - KEY_SATURATED)) | (keys > self.keys[-1] + np.log(1 + KEY_ROUNDING))
        if np.any(outside):
            raise PredictError("V1 transitions %s ps lie outside the recorded %.4g to %.4g ps"
                               % (np.round(v1_transition[outside] * 1e12, 3), self.v1_transitions[0] * 1e12,
                                  self.v1_transitions[-1] * 1e12))
        keys = np.clip(keys, self.keys[0], self.keys[-1])
        return Recorded(np.asarray(v1_middle) + self.lag(keys), self.width(keys), self.shape(keys), self.units)


class Recorded:
    """Vd of each point from its own shape samples, held flat outside them."""

    def __init__(self, middle, width, shapes, units):
        self.middle = np.asarray(middle, dtype=float)
        self.width = np.asarray(width, dtype=float)
        self.shapes = np.asarray(shapes, dtype=float)
        self.rises = np.diff(self.shapes, axis=1)
        self.units = units
        self.step = units[1] - units[0]
        self.rows = np.arange(self.middle.size)

    def __call__(self, t):
        position = ((t - self.middle) / self.width - self.units[0]) / self.step
        inside = (position >= 0) & (position <= self.units.size - 1)
        index = np.clip(position.astype(int), 0, self.units.size - 2)
        fraction = np.clip(position - index, 0.0, 1.0)
        rise = self.rises[self.rows, index]
        slope = np.where(inside, rise / (self.step * self.width), 0.0)
        return self.shapes[self.rows, index] + rise * fraction, slope

    def end(self):
        return self.middle + self.units[-1] * self.width


class Waveform:
    """The same sampled input waveform for every point, linear between samples."""

    def __init__(self, times, volts, count):
        self.times = np.asarray(times, dtype=float)
        self.volts = np.asarray(volts, dtype=float)
        self.count = count
        self.rates = np.diff(self.volts) / np.diff(self.times)

    def __call__(self, t):
        value = np.interp(t, self.times, self.volts)
        k = np.searchsorted(self.times, t, side="right") - 1
        slope = self.rates[k] if 0 <= k < self.rates.size else 0.0
        return np.full(self.count, value), np.full(self.count, slope)


class Predictor:
    """Predictions of one arc of a model, for any set of points."""

    def __init__(self, model, arc_name, slew_span=None, thresholds=None):
        if arc_name not in model["arcs"]:
            raise ModelError("the model has no arc %s (it has %s)" % (arc_name, ", ".join(model["arcs"])))
        self.model = model
        self.name = arc_name
        self.arc = model["arcs"][arc_name]
        self.vdd = model["vdd"]
        self.thresholds = tuple(thresholds or model["thresholds"])
        self.slew_span = slew_span or model["slew_span"]
        self.sets = tables(model)
        self.output = merge(self.sets["outputs"][self.arc["output"]], label="output " + self.arc["output"])
        self.input = None
        if not self.arc["vd_is_pin"]:
            self.input = merge(self.sets["inputs"][self.arc["input"]], label="input " + self.arc["input"])
        self.table_seconds = 0.0
        self.families = {}
        self.v1_edges = {}
        self.counts = {"steps": 0, "rejected": 0, "iterations": 0}

    def state(self, label=None):
        states = self.arc["states"]
        if label is None:
            return states[0]
        for state in states:
            if state["state"] == label:
                return state
        raise ModelError("arc %s has no state %r (it has %s)"
                         % (self.name, label, ", ".join(repr(state["state"]) for state in states)))

    def ramps(self, transitions):
        """Input ramps of every point, the latest 50% time first for a common axis."""
        transitions = np.asarray(transitions, dtype=float)
        full = transitions / self.slew_span
        middle = LEAD + full.max() / 2
        old = self.vdd if self.arc["related_edge"] == "fall" else 0.0
        return Ramp(middle - full / 2, full, old, self.vdd - old), np.full(transitions.size, middle)

    def points(self, transitions, loads_pf, state=None):
        """Delay and transition (s) of each (transition, load) pair under ramp inputs."""
        ramp, middle = self.ramps(transitions)
        return self.solve(ramp, middle, ramp.breakpoints, loads_pf, state)

    def waveform(self, times, volts, loads_pf, state=None):
        """Delay and transition (s) at each load for one sampled input waveform."""
        times = np.asarray(times, dtype=float)
        volts = np.asarray(volts, dtype=float)
        if times.ndim != 1 or times.size < 2 or times.shape != volts.shape or np.any(np.diff(times) <= 0):
            raise PredictError("an input waveform needs two or more samples at increasing times")
        direction = 1 if self.arc["related_edge"] == "rise" else -1
        middle = measure.crossing(times, volts, 0.5 * self.vdd, direction)
        if middle is None:
            raise PredictError("the input waveform does not cross 50%% of %.3g V %s"
                               % (self.vdd, "rising" if direction > 0 else "falling"))
        count = len(loads_pf)
        drive = Waveform(times, volts, count)
        return self.solve(drive, np.full(count, middle), [times[0], times[-1]], loads_pf, state)

    def solve(self, drive, middle, breakpoints, loads_pf, state=None):
        state = self.state(state)
        loads = np.asarray(loads_pf, dtype=float) * 1e-12
        count = loads.size
        driver = merge(self.sets["drivers"][state["driver"]], label="driver " + state["driver"])
        start = state["start"]
        if self.arc["vd_is_pin"]:
            vd = drive
            tail = np.max(middle) + np.max(getattr(drive, "duration", [0.0]))
        else:
            vd = self._recorded(drive, middle, breakpoints, count, state)
            tail = np.max(vd.end())
        system = TwoStage(driver, self.output, loads, vd)
        guess = np.tile([start["vi"], start["vo"]], (count, 1))
        v0 = operating_point(system, 0.0, guess)
        stop = max(tail, np.max(middle)) + SETTLE_BASE + SETTLE_PER_PF * loads.max() * 1e12
        result = transient(system, v0, stop, breakpoints=[b for b in breakpoints if 0 < b < stop])
        self._count(result)
        direction = 1 if self.arc["output_edge"] == "rise" else -1
        crossing, transition = measure_edges(result.time, result.v[:, :, 1], self.vdd, direction,
                                             np.min(middle) - 1e-15, self.thresholds, result.slope[:, :, 1],
                                             result.slope_after[:, :, 1])
        return crossing - middle, transition

    def _recorded(self, drive, middle, breakpoints, count, state):
        """Vd from V1, which the input stage's own model gives for the input waveform. V1 does
        not see the output's load, so it is solved once for each distinct input."""
        family = self.family(state)
        if isinstance(drive, Ramp):
            v1_middle, v1_transition = self.ramp_edges(drive, family.v1_direction)
            return family.select(v1_transition, v1_middle)
        single = Waveform(drive.times, drive.volts, 1)
        v1_middle, v1_transition = self._v1(single, middle[:1], breakpoints, 1, family.v1_direction)
        return family.select(np.repeat(v1_transition, count), np.repeat(v1_middle, count))

    def ramp_edges(self, ramp, direction):
        """V1's 50% time and transition for each input ramp.

        Each ramp is solved once for the predictor, keyed by its exact start, duration and
        levels, so that a table's ramps take the solution that keyed the family for the same
        ramps and no state or table solves them again.
        """
        keys = [tuple(row) + (direction,)
                for row in np.stack([ramp.start, ramp.duration, ramp.begin, ramp.end], axis=1).tolist()]
        missing = list(dict.fromkeys(key for key in keys if key not in self.v1_edges))
        if missing:
            new = Ramp(*np.array([key[:4] for key in missing]).T)
            middle, transition = self._v1(new, new.middle, new.breakpoints, len(missing), direction)
            self.v1_edges.update(zip(missing, zip(middle.tolist(), transition.tolist())))
        edges = np.array([self.v1_edges[key] for key in keys])
        return edges[:, 0], edges[:, 1]

    def family(self, state):
        """A state's recordings, keyed by the input stage model's V1 for each fit ramp."""
        if state["state"] not in self.families:
            members = state["family"]
            recorded = Family(members, self.vdd, self.slew_span)
            ramp, middle = self.ramps([member["slew"] for member in members])
            v1_middle, v1_transition = self.ramp_edges(ramp, recorded.v1_direction)
            self.families[state["state"]] = Family(members, self.vdd, self.slew_span,
                                                   list(zip(v1_middle - middle, v1_transition)))
        return self.families[state["state"]]

    def _v1(self, drive, middle, breakpoints, count, direction):
        system = OneStage(self.input, np.zeros(count), drive)
        v1_start = self.vdd if direction < 0 else 0.0
        v0 = operating_point(system, 0.0, np.full((count, 1), v1_start))
        finish = drive.finish if isinstance(drive, Ramp) else drive.times[-1]
        stop = np.max(finish) + INPUT_SETTLE
        result = transient(system, v0, stop, breakpoints=[b for b in breakpoints if 0 < b < stop])
        self._count(result)
        return measure_edges(result.time, result.v[:, :, 0], self.vdd, direction, np.min(middle) - stop,
                             self.thresholds, result.slope[:, :, 0], result.slope_after[:, :, 0])

    def _count(self, result):
        self.counts["steps"] += result.steps
        self.counts["rejected"] += result.rejected
        self.counts["iterations"] += result.iterations


def table(predictor, transitions, loads_pf, state=None):
    """Delay and transition tables (s), indexed [transition][load], all points solved together."""
    grid_t, grid_l = np.meshgrid(np.asarray(transitions, dtype=float), np.asarray(loads_pf, dtype=float),
                                 indexing="ij")
    delay, transition = predictor.points(grid_t.ravel(), grid_l.ravel(), state)
    shape = grid_t.shape
    return delay.reshape(shape), transition.reshape(shape)


def table_span(model):
    """Lowest and highest voltage (V) that every table of a model covers."""
    dc, ac = model["dc_axis"], model["ac_axis"]
    return max(dc[0], ac[0]), min(dc[-1], ac[-1])


def read_waveform(path, model=None):
    """Time (s) and voltage (V) columns of a waveform file; '#' starts a comment.

    With a model, a voltage outside the span of its tables fails, and a warning names the file
    when the last sample lies further than RAIL_DISTANCE of VDD from both rails."""
    from pathlib import Path

    path = Path(path)
    if not path.is_file():
        raise PredictError("no waveform file %s" % path)
    try:
        lines = path.read_text().splitlines()
    except UnicodeDecodeError:
        raise PredictError("%s is not a text file" % path) from None
    if model is not None:
        span = table_span(model)
    times, volts, numbers = [], [], []
    for number, line in enumerate(lines, 1):
        words = line.split("#")[0].replace(",", " ").split()
        if not words:
            continue
        try:
            time_value, volt_value = (float(word) for word in words)
        except ValueError:
            raise PredictError("%s:%d is not a time and a voltage: %r" % (path, number, line)) from None
        for name, value in (("time", time_value), ("voltage", volt_value)):
            if not np.isfinite(value):
                raise PredictError("%s:%d: the %s is not a finite number: %r" % (path, number, name, line))
        if abs(time_value) > LONGEST_TIME:
            raise PredictError("%s:%d: time %g lies past %g s, which no cell input reaches, so the file is not in "
                               "seconds; write times in seconds (%g ns is %g s, %g ps is %g s)"
                               % (path, number, time_value, LONGEST_TIME, time_value, time_value * 1e-9, time_value,
                                  time_value * 1e-12))
        if model is not None and not span[0] <= volt_value <= span[1]:
            raise PredictError("%s:%d: voltage %g lies outside %g to %g V, the span of the model's tables for its %g V "
                               "supply; the file must hold voltages in volts and times in seconds (%g mV is %g V)"
                               % (path, number, volt_value, span[0], span[1], model["vdd"], volt_value,
                                  volt_value * 1e-3))
        if times and time_value <= times[-1]:
            raise PredictError("%s:%d: time %g s does not increase on %g s at line %d"
                               % (path, number, time_value, times[-1], numbers[-1]))
        times.append(time_value)
        volts.append(volt_value)
        numbers.append(number)
    if not times:
        raise PredictError("%s:%d: the file ends without a sample; a waveform needs two or more"
                           % (path, max(len(lines), 1)))
    if len(times) < 2:
        raise PredictError("%s:%d: the only sample of the file; a waveform needs two or more" % (path, numbers[0]))

    # warn of an input that stops short of a rail
    if model is not None:
        vdd = model["vdd"]
        distance = min(abs(volts[-1]), abs(volts[-1] - vdd))
        if distance > RAIL_DISTANCE * vdd:
            print("aft-clock: warning: %s:%d: the input ends at %g V, %.3g V from the nearer rail, which is more "
                  "than %g%% of the %g V supply, so the prediction is of an input edge that stops short"
                  % (path, numbers[-1], volts[-1], distance, RAIL_DISTANCE * 100, vdd), file=sys.stderr)
    return np.array(times), np.array(volts)


def predict_file(model_file, arc, waveform_file, loads_pf, state=None):
    """(load, delay, transition) at each load for the waveform in a file."""
    from aft_clock.surrogate.model import read

    model = read(model_file)
    times, volts = read_waveform(waveform_file, model)
    predictor = Predictor(model, arc)
    delay, transition = predictor.waveform(times, volts, loads_pf, state)
    return list(zip(loads_pf, delay, transition))
