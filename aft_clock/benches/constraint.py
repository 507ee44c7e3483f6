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
    With `refine`, a pulse-width table is bisected at the middle of each interval as well, and
    a middle that linear interpolation misses by more than REFINE_SECONDS joins the grid, at most
    REFINE_LEVELS deep, because the full-ramp floor puts a kink between the kit's points.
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
                        value = found
                        label = state.label() if history.plain() else "%s after %s" % (state.label(), history.label())
                by_state[state.label()] = value
                if worst_value is None or value > worst_value[0]:
                    worst_value = (value, label)
            values[(related, constrained)] = (worst_value[0], worst_value[1], by_state)
            return worst_value[0]

        def bisect_history(related, constrained, state, history, guess, known):
            """Boundary of one history, bisected; with a `known` value of an earlier history, a
            history that passes there is not bisected further (None), because only the largest
            boundary is written, and one that fails is bisected from it upward."""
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
            label = state.label() if history.plain() else "%s after %s" % (state.label(), history.label())
            judge = Judge(bench, output, storage, expected, state_outcome)
            relaxed = planner.relaxed(table, related, constrained)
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

            def trial(offset):
                point = planner.point(table, state, related, constrained, offset, history)
                passed, figure = judge.judge(simulate(point), point)
                log.append([related * 1e9, None if constrained is None else constrained * 1e9, label,
                            round(offset * 1e12, 3), bool(passed),
                            None if figure is None else round(float(figure) * (1e12 if state_outcome == CHANGES else 1), 3)])
                return passed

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

        grid = [(i, j) for i in range(len(table.related))
                for j in range(len(table.constrained) if table.constrained else 1)]
        guess = None
        for i, j in _snake(grid):
            guess = measure(table.related[i], table.constrained[j] if table.constrained else None, guess)

        if refine and table.constrained is None:
            table.related = refine_axis(lambda x, guess: measure(x, None, guess),
                                        {x: values[(x, None)][0] for x in table.related}, table.related)
            for key in [key for key in values if key[0] not in table.related]:
                del values[key]
        session.close()
    return values, trials, log, session.usage()


REFINE_LEVELS = 3
REFINE_SECONDS = 5e-12          # half the 10 ps bound between points


def refine_axis(measure, known, axis, levels=REFINE_LEVELS, tolerance=REFINE_SECONDS):
    """An axis with the middle of each interval added where linear interpolation misses the
    value measured there by more than `tolerance`, recursing into the halves `levels` deep.

    `measure(x, guess)` returns the value at x; `known` holds the values at the axis points.
    """
    axis = sorted(axis)
    pending = list(zip(axis, axis[1:]))
    for _ in range(levels):
        needed = []
        for low, high in pending:
            middle = 0.5 * (low + high)
            estimate = 0.5 * (known[low] + known[high])
            known[middle] = measure(middle, estimate)
            if abs(known[middle] - estimate) > tolerance:
                needed.append((low, high))
                axis.append(middle)
        pending = [pair for low, high in needed for pair in ((low, 0.5 * (low + high)), (0.5 * (low + high), high))]
        if not pending:
            break
    return sorted(axis)


def _snake(grid):
    """Grid points in an order where each follows a neighbour."""
    rows = sorted({i for i, _ in grid})
    order = []
    for n, i in enumerate(rows):
        row = sorted(j for k, j in grid if k == i)
        order.extend((i, j) for j in (row if n % 2 == 0 else reversed(row)))
    return order
