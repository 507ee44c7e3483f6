"""Constraint and pulse-width bisection"""

from dataclasses import dataclass, field

from aft_clock import measure, spice
from aft_clock.bisect import BracketError, Search, boundary
from aft_clock.benches.core import BenchError
from aft_clock.benches.flop import PROLOGUE_EDGE, RELAXED, FlopTimeline
from aft_clock.benches.states import asynchronous_pins, forced_value

PUSHOUT = 0.10          # delay growth over the relaxed delay, as the kit's violation_delay_degrade_pct
REACH = 0.90            # share of the new level the output must reach
HOLD = 0.10             # largest move of a held node, share of the swing
AFTER = 1.0e-9          # window after the last edge
RESOLUTION = 0.5e-12
SCAN_FRACTION = 0.1     # first scan step, share of the slower full ramp

CHANGES = "changes"     # the output changes after the reference edge
HOLDS = "holds"         # the output and the storage node hold
LAST = "last"           # the pin released last decides the stored value

OUTCOME = {"setup": CHANGES, "hold": CHANGES, "recovery": CHANGES, "min_pulse_width": CHANGES,
           "removal": HOLDS, "non_seq_setup": LAST, "non_seq_hold": LAST}


@dataclass
class Table:
    """One constraint table: a check, one edge or pulse, its states and grid."""

    check: object
    edge: str
    states: list
    related: list                  # related-pin transitions, s
    constrained: list = None       # constrained-pin transitions, s (None for a pulse width)
    results: list = field(default_factory=list)
    middles: dict = field(default_factory=dict)     # (related, constrained) to Bracket, after refinement

    def name(self):
        return "%s_%s_%s_%s" % (self.check.kind, self.check.pin, self.check.related_pin, self.edge)


@dataclass(frozen=True)
class History:
    """How a bench state is reached. The plain history moves the side pins together and holds an
    asserted pin from the operating point. Another stores a value by a clock pulse, moves the side
    pins one at a time in `order`, and asserts the asynchronous pins in `asserted` order by edges
    of `slew`, each after the last has settled."""

    order: tuple = ()
    stored: int = None
    slew: float = None
    asserted: tuple = ()

    def plain(self):
        return not (self.order or self.asserted)

    def label(self):
        parts = []
        if self.stored is not None:
            parts.append("stores %d" % self.stored)
        if self.order:
            parts.append("moves %s" % " then ".join(self.order))
        if self.asserted:
            parts.append("asserts %s in %.4g ns" % (" then ".join(self.asserted), self.slew * 1e9))
        return ", ".join(parts) or "plain"


@dataclass
class Point:
    """Times of one trial: the reference edge and the window."""

    timeline: object
    reference: float               # 50% time of the reference edge
    reference_start: float
    stop: float


def _place(base, half_related, half_constrained, offset, before):
    """Clock edge and constrained edge times, the constrained edge `offset` before or after."""
    lead = offset if before else -offset
    clock = base + half_related + half_constrained + max(lead, 0.0)
    return clock, clock - lead


class Planner:
    """Timelines of the flip-flop checks at a given offset."""

    timeline_class = FlopTimeline

    def __init__(self, bench, cell, element, fast_slew, load_pf, slow_slew=None):
        self.flop = self.timeline_class(bench, cell, element, fast_slew)
        self.output = element.output
        self.element = element
        self.cell = cell
        self.load = load_pf
        self.bench = bench
        self.slews = sorted({fast_slew, slow_slew or fast_slew})    # of the asserting edges

    def relaxed(self, table, related, constrained):
        ramps = self.flop.new().ramp(related) + self.flop.new().ramp(constrained or related)
        if table.check.kind == "min_pulse_width":
            return ramps + RELAXED
        return ramps / 2 + RELAXED

    def floor(self, table, related):
        if table.check.kind == "min_pulse_width":
            return self.flop.new().ramp(related)
        return None

    def histories(self, table, state):
        """Every history of a state, the plain one first. Side pins that change move one at a
        time in each order that keeps the stored value; an asserted asynchronous pin is also
        asserted by an edge at the fastest and the slowest transition after each stored value,
        and a pair of them in each order."""
        plain = History()
        kind = table.check.kind
        if kind in ("recovery", "removal"):
            return [plain] + self._asserting(state.levels, [(table.check.pin,)])
        if kind in ("non_seq_setup", "non_seq_hold"):
            pair = (table.check.related_pin, table.check.pin)
            return [plain] + self._asserting(state.levels, [pair, pair[::-1]])
        start, target = self.reached(table, state)
        return [plain] + [History(order=order) for order in self.flop.orders(start, target, state.stored)]

    def reached(self, table, state):
        """Input levels after the stored value is set, and the levels of the state."""
        if table.check.kind in ("setup", "hold"):
            new = 1 if table.edge == "rise" else 0
            return self.flop.stored_levels(state.stored), dict(state.levels, **{table.check.pin: 1 - new})
        if table.check.kind == "min_pulse_width" and table.check.pin == self.element.clock_pin:
            capture_first = (table.edge == "high") == (self.flop.active == 1)
            return self.flop.stored_levels(state.stored, clock_high_after=not capture_first), state.levels
        return self.flop.stored_levels(state.stored), state.levels

    def _asserting(self, levels, assertions):
        found = []
        for stored in (0, 1):
            start = self.flop.stored_levels(stored)
            moved = [pin for pin in levels if start[pin] != levels[pin]]
            orders = self.flop.orders(start, levels, stored) if len(moved) > 1 else [()]
            for slew in self.slews:
                for order in orders:
                    for pins in assertions:
                        found.append(History(order, stored, slew, pins))
        return found

    def point(self, table, state, related, constrained, offset, history=None):
        history = history or History()
        kind = table.check.kind
        if kind in ("setup", "hold"):
            return self._data(table, state, related, constrained, offset, history)
        if kind in ("recovery", "removal"):
            return self._release(table, state, related, constrained, offset, history)
        if kind in ("non_seq_setup", "non_seq_hold"):
            return self._both_released(table, state, related, constrained, offset, history)
        if kind == "min_pulse_width":
            if table.check.pin == self.element.clock_pin:
                return self._clock_pulse(table, state, related, offset, history)
            return self._asynchronous_pulse(table, state, related, offset, history)
        raise BenchError("no bench for %s checks yet" % kind)

    def _asserted(self, timeline, state, history):
        """Set-up edges of an asserting history; returns the earliest start of the next ramp."""
        flop = self.flop
        settled = flop.store(timeline, history.stored, self.load)
        start = flop.move(timeline, state.levels, settled, history.order)
        return flop.assert_pins(timeline, history.asserted, start, history.slew, self.load)

    def _data(self, table, state, related, constrained, offset, history):
        flop, timeline = self.flop, self.flop.new()
        pin = table.check.pin
        settled = flop.store(timeline, state.stored, self.load)
        new = 1 if table.edge == "rise" else 0
        levels = dict(state.levels, **{pin: 1 - new})
        base = flop.move(timeline, levels, settled, history.order)
        half_related = timeline.ramp(related) / 2
        half_constrained = timeline.ramp(constrained) / 2
        clock, data = _place(base, half_related, half_constrained, offset, table.check.kind == "setup")
        timeline.edge(flop.clock, clock, flop.active, related)
        timeline.edge(pin, data, new, constrained)
        stop = max(clock + half_related, data + half_constrained) + AFTER
        return Point(timeline, clock, clock - half_related, stop)

    def _release(self, table, state, related, constrained, offset, history):
        flop, timeline = self.flop, self.flop.new()
        pin = table.check.pin
        if history.asserted:
            settled = self._asserted(timeline, state, history)
        else:
            settled = flop.force(timeline, pin, self.load)
            for other, level in state.levels.items():
                timeline.initial[other] = level
        active = asynchronous_pins(self.element)[pin]
        half_related = timeline.ramp(related) / 2
        half_constrained = timeline.ramp(constrained) / 2
        base = settled
        clock, release = _place(base, half_related, half_constrained, offset, table.check.kind == "recovery")
        timeline.edge(flop.clock, clock, flop.active, related)
        timeline.edge(pin, release, 1 - active, constrained)
        stop = max(clock + half_related, release + half_constrained) + AFTER
        return Point(timeline, clock, clock - half_related, stop)

    def _both_released(self, table, state, related, constrained, offset, history):
        """Set and reset asserted, then released, the constrained pin `offset` before the
        related one for a non-sequential setup and after it for a hold."""
        flop, timeline = self.flop, self.flop.new()
        pins = asynchronous_pins(self.element)
        if history.asserted:
            settled = self._asserted(timeline, state, history)
        else:
            for pin in self.cell.inputs:
                timeline.set(pin, pins[pin] if pin in pins else state.levels[pin])
            settled = PROLOGUE_EDGE + self.bench.settle(self.load)
        half_related = timeline.ramp(related) / 2
        half_constrained = timeline.ramp(constrained) / 2
        check = table.check
        reference, release = _place(settled, half_related, half_constrained, offset, check.kind == "non_seq_setup")
        timeline.edge(check.related_pin, reference, 1 - pins[check.related_pin], related)
        timeline.edge(check.pin, release, 1 - pins[check.pin], constrained)
        stop = max(reference + half_related, release + half_constrained) + AFTER
        return Point(timeline, reference, reference - half_related, stop)

    def _clock_pulse(self, table, state, related, width, history):
        flop, timeline = self.flop, self.flop.new()
        capture_first = (table.edge == "high") == (flop.active == 1)
        settled = flop.store(timeline, state.stored, self.load, clock_high_after=not capture_first)
        base = flop.move(timeline, state.levels, settled, history.order)
        half = timeline.ramp(related) / 2
        first = base + half
        second = first + width
        if capture_first:
            timeline.edge(flop.clock, first, flop.active, related)
            timeline.edge(flop.clock, second, 1 - flop.active, related)
            reference = first
        else:
            timeline.edge(flop.clock, first, 1 - flop.active, related)
            timeline.edge(flop.clock, second, flop.active, related)
            reference = second
        return Point(timeline, reference, reference - half, second + half + AFTER)

    def _asynchronous_pulse(self, table, state, related, width, history):
        flop, timeline = self.flop, self.flop.new()
        pin = table.check.pin
        active = asynchronous_pins(self.element)[pin]
        settled = flop.store(timeline, state.stored, self.load)
        base = flop.move(timeline, state.levels, settled, history.order)
        half = timeline.ramp(related) / 2
        first = base + half
        timeline.edge(pin, first, active, related)
        timeline.edge(pin, first + width, 1 - active, related)
        return Point(timeline, first, first - half, first + width + half + AFTER)


class Judge:
    """Pass or fail of one trial by the outcome class of its check."""

    def __init__(self, bench, output, storage, expected, outcome):
        self.bench = bench
        self.output = output
        self.storage = storage          # output stage's gate, the inverse of the output
        self.expected = expected        # new level (changes) or held level (holds) of the output
        self.outcome = outcome
        self.reference_delay = None

    def delay(self, wave, point):
        direction = 1 if self.expected else -1
        vector = self.bench.node(self.output)
        crossing = measure.crossing(wave["time"], wave[vector], self.bench.delay_threshold * self.bench.vdd,
                                    direction, point.reference_start)
        return None if crossing is None else crossing - point.reference

    def changes(self, wave, point):
        vector = self.bench.node(self.output)
        delay = self.delay(wave, point)
        if delay is None:
            return False, None
        direction = 1 if self.expected else -1
        level = (REACH if self.expected else 1 - REACH) * self.bench.vdd
        reached = measure.crossing(wave["time"], wave[vector], level, direction, point.reference + delay)
        final = wave[vector][-1] / self.bench.vdd
        holds = abs(final - self.expected) < HOLD
        within = self.reference_delay is None or delay <= (1 + PUSHOUT) * self.reference_delay
        return reached is not None and holds and within, delay

    def holds(self, wave, point):
        worst = 0.0
        for node, level in ((self.output, self.expected), (self.storage, 1 - self.expected)):
            vector = self.bench.node(node)
            worst = max(worst, measure.largest_excursion(
                wave["time"], wave[vector], level * self.bench.vdd, point.reference_start))
        return worst < HOLD * self.bench.vdd, worst

    def last(self, wave, point):
        """Both nodes settled at the level that the pin released last forces, at the window's end."""
        worst = 0.0
        for node, level in ((self.output, self.expected), (self.storage, 1 - self.expected)):
            final = wave[self.bench.node(node)][-1] / self.bench.vdd
            worst = max(worst, abs(float(final) - level))
        return worst < HOLD, worst

    def judge(self, wave, point):
        for node in (self.output, self.storage):
            if self.bench.node(node) not in wave:
                raise BenchError("the waveform has no %s" % self.bench.node(node))
        if self.outcome == CHANGES:
            return self.changes(wave, point)
        if self.outcome == LAST:
            return self.last(wave, point)
        return self.holds(wave, point)


def deck_text(bench, table, load_pf, folder):
    kind = "pulse-width" if table.constrained is None else "constraint"
    title = "%s bisection of %s %s %s" % (kind, table.check.timing_type, table.check.pin, table.edge)
    return bench.deck(title, {pin: load_pf for pin in bench.outputs}, folder)


def run_table(bench, cell, element, table, folder, fast_slew, load_pf, storage, refine=True, planner=None):
    """All points and states of one table in one ngspice process, the worst state and history
    per point.

    Values are keyed by (related, constrained) transition, constrained None for a pulse width.
    With `refine`, the middle of every interval is checked against linear interpolation, at
    most REFINE_LEVELS deep. A pulse width is bisected there, and a middle missed by more than
    REFINE_SECONDS joins the grid, because the full-ramp floor puts a kink between the kit's
    points. A constraint table is bracketed there (refine_grid), and a middle missed by more
    than GRID_REFINE_SECONDS adds its row, its column or both. The middles of the final grid
    are kept in `table.middles`.
    The `planner` places the edges of the element's kind, a flip-flop's by default.
    """
    planner = planner or Planner(bench, cell, element, fast_slew, load_pf)
    output = planner.output
    with spice.Session(deck_text(bench, table, load_pf, folder), folder) as session:
        vectors = [bench.node(output), bench.node(storage)]
        outcome = OUTCOME[table.check.kind]
        counter = [0]
        values = {}
        trials = {}
        log = []

        def simulate(point):
            bench.apply(session, point.timeline)
            counter[0] += 1
            return session.tran(bench.step, point.stop, vectors, "trial%d" % counter[0])

        def measure(related, constrained, guess):
            """Worst state's value at one point, each state at the worst of its histories."""
            worst_value = None
            by_state = {}
            for state in table.states:
                value, label = None, None
                for history in planner.histories(table, state):
                    found = bisect_history(related, constrained, state, history, guess, value)
                    if found is not None:
                        value, label = found, pair_label(state, history)
                by_state[state.label()] = value
                if worst_value is None or value > worst_value[0]:
                    worst_value = (value, label)
            values[(related, constrained)] = (worst_value[0], worst_value[1], by_state)
            return worst_value[0]

        def judged(related, constrained, state, history, relaxed_trial):
            """Judge and label of one state and history at one point. A delay check takes its
            reference from a trial at the relaxed offset, and so does any with `relaxed_trial`."""
            state_outcome = HOLDS if state.holds else outcome
            if state.level is not None:
                expected = state.level
            elif state.holds:
                expected = state.stored
            elif state_outcome == LAST:
                expected = state.captured
            elif table.check.kind == "removal":
                expected = forced_value(element, table.check.pin)
            elif table.check.kind == "min_pulse_width" and table.check.pin != element.clock_pin:
                expected = forced_value(element, table.check.pin)
            else:
                expected = state.captured
            label = pair_label(state, history)
            judge = Judge(bench, output, storage, expected, state_outcome)
            relaxed = planner.relaxed(table, related, constrained)
            if not (relaxed_trial or state_outcome == CHANGES):
                return judge, label, relaxed
            point = planner.point(table, state, related, constrained, relaxed, history)
            wave = simulate(point)
            passed, reference = judge.judge(wave, point)
            if not passed:
                session.close(check=False)
                raise BenchError("%s: the relaxed offset %.4g s of %s (%s) does not give the expected outcome"
                                 % (session.deck, relaxed, table.name(), label))
            if state_outcome == CHANGES:
                judge.reference_delay = reference
            log.append([related * 1e9, None if constrained is None else constrained * 1e9, label,
                        round(relaxed * 1e12, 3), True,
                        None if reference is None else round(float(reference) * (1e12 if state_outcome == CHANGES else 1), 3)])
            return judge, label, relaxed

        def attempt(related, constrained, state, history, judge, label, offset):
            point = planner.point(table, state, related, constrained, offset, history)
            passed, figure = judge.judge(simulate(point), point)
            log.append([related * 1e9, None if constrained is None else constrained * 1e9, label,
                        round(offset * 1e12, 3), bool(passed),
                        None if figure is None else round(float(figure) * (1e12 if judge.outcome == CHANGES else 1), 3)])
            return passed

        def bisect_history(related, constrained, state, history, guess, known):
            """Boundary of one history, bisected; with a `known` value of an earlier history, a
            history that passes there is not bisected further (None), because only the largest
            boundary is written, and one that fails is bisected from it upward."""
            judge, label, relaxed = judged(related, constrained, state, history, True)

            def trial(offset):
                return attempt(related, constrained, state, history, judge, label, offset)

            ramp = planner.flop.new().ramp(max(related, constrained or related))
            step = SCAN_FRACTION * ramp
            try:
                if known is None:
                    value, tried = boundary(trial, 0.0, step, RESOLUTION,
                                            guess=guess, floor=planner.floor(table, related))
                else:
                    search = Search(trial, RESOLUTION)
                    if search.passes(known):
                        trials[(related, constrained, label)] = 2
                        return None
                    value = search.bisect(*search.scan(known, step))
                    tried = search.trials
            except BracketError as error:
                session.close(check=False)
                raise BenchError("%s: %s (%s) at %.3g/%s s: %s" % (
                    session.deck, table.name(), label, related, constrained, error)) from None
            if value > relaxed:
                session.close(check=False)
                raise BenchError("%s: %s value %.4g s lies beyond its relaxed offset %.4g s"
                                 % (session.deck, table.name(), value, relaxed))
            trials[(related, constrained, label)] = len(tried) + 1
            return value

        judges = {}

        def screen(related, constrained, estimate, bracket):
            """Bracket of the latest boundary of every state and history at a middle, from
            trials at the estimate plus and minus GRID_REFINE_SECONDS. Every state and history must
            pass at the upper offset, and one that fails at the lower offset is enough, so the
            worst ones of the neighbouring grid points are tried first."""
            bracket = bracket or Bracket()
            upper, lower = estimate + GRID_REFINE_SECONDS, estimate - GRID_REFINE_SECONDS
            near = {values[key][1] for key in _corners(table, related, constrained)}
            pairs = [(state, history) for state in table.states for history in planner.histories(table, state)]
            pairs.sort(key=lambda pair: pair_label(*pair) not in near)

            def passes(state, history, offset):
                key = (related, constrained, pair_label(state, history))
                counted = key + ("screened",)
                if key not in judges:
                    judges[key] = judged(related, constrained, state, history, False)
                    trials[counted] = trials.get(counted, 0) + (judges[key][0].outcome == CHANGES)
                judge, label, _ = judges[key]
                trials[counted] = trials.get(counted, 0) + 1
                return attempt(related, constrained, state, history, judge, label, offset)

            def first_failure(offset):
                return next((pair for pair in pairs if not passes(*pair, offset)), None)

            if not bracket.confirms_high(upper):
                failed = first_failure(upper)
                if failed:
                    return bracket.fails(upper, pair_label(*failed))
                bracket = bracket.passes(upper)
            if not bracket.confirms_low(lower):
                failed = first_failure(lower)
                if failed:
                    return bracket.fails(lower, pair_label(*failed))
                bracket = bracket.passes(lower)
            return bracket

        grid = [(i, j) for i in range(len(table.related))
                for j in range(len(table.constrained) if table.constrained else 1)]
        guess = None
        for i, j in _snake(grid):
            guess = measure(table.related[i], table.constrained[j] if table.constrained else None, guess)

        if refine and table.constrained is None:
            known = {x: values[(x, None)][0] for x in table.related}
            table.related = refine_axis(lambda x, guess: measure(x, None, guess), known, table.related)
            table.middles = {(0.5 * (low + high), None): Bracket.bisected(known[0.5 * (low + high)])
                             for low, high in zip(table.related, table.related[1:])}
            for key in [key for key in values if key[0] not in table.related]:
                del values[key]
        elif refine:
            known = {key: found[0] for key, found in values.items()}
            table.related, table.constrained, table.middles = refine_grid(
                lambda x, y, guess: measure(x, y, guess), screen, known, table.related, table.constrained)
        session.close()
    return values, trials, log, session.usage()


def pair_label(state, history):
    return state.label() if history.plain() else "%s after %s" % (state.label(), history.label())


def _corners(table, related, constrained):
    """Grid points of the interval or cell that holds a point."""
    def enclosing(axis, x):
        if x in axis:
            return [x]
        return [max(v for v in axis if v < x), min(v for v in axis if v > x)]

    return [(x, y) for x in enclosing(table.related, related) for y in enclosing(table.constrained, constrained)]


@dataclass(frozen=True)
class Bracket:
    """Where the latest boundary of a point lies: above `low`, where `label` fails, and at or
    below `high`, where every state and history passes."""

    low: float = None
    high: float = None
    label: str = None
    exact: bool = False             # bisected to RESOLUTION

    @classmethod
    def bisected(cls, value):
        return cls(value - RESOLUTION, value, None, True)

    def confirms_high(self, offset):
        return self.high is not None and self.high <= offset

    def confirms_low(self, offset):
        return self.low is not None and self.low >= offset

    def fails(self, offset, label):
        if self.low is not None and self.low >= offset:
            return self
        return Bracket(offset, self.high, label, False)

    def passes(self, offset):
        if self.high is not None and self.high <= offset:
            return self
        return Bracket(self.low, offset, self.label, False)

    def within(self, estimate, tolerance):
        return self.confirms_low(estimate - tolerance - 1e-18) and self.confirms_high(estimate + tolerance + 1e-18)

    def record(self, related, constrained):
        """The bracket in ns, as a measurement file keeps it."""
        return {"at_ns": [related * 1e9] + ([] if constrained is None else [constrained * 1e9]),
                "low_ns": None if self.low is None else self.low * 1e9,
                "high_ns": None if self.high is None else self.high * 1e9,
                "label": self.label, "bisected": self.exact}


REFINE_LEVELS = 3
REFINE_SECONDS = 5e-12          # half the 10 ps bound between points
# the bound less the bisection resolution, so a bracketed middle stays inside the bound once the
# library rounds the table
GRID_REFINE_SECONDS = 9.5e-12


def refine_axis(measure, known, axis, levels=REFINE_LEVELS, tolerance=REFINE_SECONDS):
    """An axis with the middle of each interval added where linear interpolation misses the
    value measured there by more than `tolerance`, recursing into the halves `levels` deep.
    The halves of the deepest level are measured too and not added, so every interval of the
    axis has its middle in `known`.

    `measure(x, guess)` returns the value at x; `known` holds the values at the axis points.
    """
    axis = sorted(axis)
    pending = list(zip(axis, axis[1:]))
    for level in range(levels + 1):
        needed = []
        for low, high in pending:
            middle = 0.5 * (low + high)
            estimate = 0.5 * (known[low] + known[high])
            known[middle] = measure(middle, estimate)
            if abs(known[middle] - estimate) > tolerance and level < levels:
                needed.append((low, high))
                axis.append(middle)
        pending = [pair for low, high in needed for pair in ((low, 0.5 * (low + high)), (0.5 * (low + high), high))]
        if not pending:
            break
    return sorted(axis)


def middles(related, constrained):
    """Middles of a grid: of each related interval on each constrained point, of each
    constrained interval on each related point, and of each cell."""
    between = [0.5 * (low + high) for low, high in zip(related, related[1:])]
    across = [0.5 * (low + high) for low, high in zip(constrained, constrained[1:])]
    return ([(x, y) for x in between for y in constrained] + [(x, y) for x in related for y in across]
            + [(x, y) for x in between for y in across])


def bilinear(known, related, constrained, x, y):
    """Value of a grid at a point inside it, linear in each axis; an axis of one point is
    constant."""
    def locate(axis, value):
        if len(axis) == 1:
            return 0, 0, 0.0
        k = max(i for i in range(len(axis) - 1) if axis[i] <= value) if value < axis[-1] else len(axis) - 2
        return k, k + 1, (value - axis[k]) / (axis[k + 1] - axis[k])

    i, i1, u = locate(related, x)
    j, j1, v = locate(constrained, y)
    return ((1 - u) * (1 - v) * known[(related[i], constrained[j])] + u * (1 - v) * known[(related[i1], constrained[j])]
            + (1 - u) * v * known[(related[i], constrained[j1])] + u * v * known[(related[i1], constrained[j1])])


def refine_grid(measure, screen, known, related, constrained, levels=REFINE_LEVELS, tolerance=GRID_REFINE_SECONDS):
    """Axes of a two-dimensional table with middles added where bilinear interpolation misses
    the boundary there by more than `tolerance`, at most `levels` deep, and the bracket of
    every middle of the final grid.

    `screen(x, y, estimate, bracket)` narrows a Bracket with trials at the estimate plus and
    minus `tolerance`; `measure(x, y, guess)` bisects a point. A middle of an interval that
    misses adds its transition to that axis. A middle of a cell that misses adds both of its
    transitions, unless a row or column through it joins from an interval. Every new grid
    point is bisected.
    A middle of the final grid that still misses at the last level is bisected, so its figure
    is exact. `known` holds the values of the grid points and gains the new ones.
    """
    related, constrained = sorted(related), sorted(constrained)
    brackets = {}
    for level in range(levels + 1):
        new_related, new_constrained, guesses, cells = set(), set(), {}, []
        for x, y in middles(related, constrained):
            estimate = bilinear(known, related, constrained, x, y)
            bracket = brackets[(x, y)] = screen(x, y, estimate, brackets.get((x, y)))
            if bracket.within(estimate, tolerance):
                continue
            if level == levels:
                brackets[(x, y)] = Bracket.bisected(measure(x, y, estimate))
                continue
            guesses[(x, y)] = estimate
            if x in related:
                new_constrained.add(y)
            elif y in constrained:
                new_related.add(x)
            else:
                cells.append((x, y))

        # a missed cell middle whose row or column joins already is checked again at the next level
        for x, y in cells:
            if x not in new_related and y not in new_constrained:
                new_related.add(x)
                new_constrained.add(y)
        if not (new_related or new_constrained):
            break
        old = (related, constrained)
        related = sorted(set(related) | new_related)
        constrained = sorted(set(constrained) | new_constrained)
        for x in related:
            for y in constrained:
                if (x, y) not in known:
                    guess = guesses.get((x, y), bilinear(known, old[0], old[1], x, y))
                    known[(x, y)] = measure(x, y, guess)
    return related, constrained, {point: brackets[point] for point in middles(related, constrained)}


def _snake(grid):
    """Grid points in an order where each follows a neighbour."""
    rows = sorted({i for i, _ in grid})
    order = []
    for n, i in enumerate(rows):
        row = sorted(j for k, j in grid if k == i)
        order.extend((i, j) for j in (row if n % 2 == 0 else reversed(row)))
    return order
