"""Direct sweep of delay and transition"""

from aft_clock import measure, spice
from aft_clock.benches import kinds
from aft_clock.benches.core import Arc, BenchError

MAX_WINDOW_DOUBLINGS = 3
SETTLED = 0.02              # output within this share of the swing at the window's end


def timeline_for(flop, arc, state, slew, load_pf):
    """Timeline of one grid point; returns it with the related edge's 50% time."""
    timeline = flop.new()
    settled = flop.store(timeline, state.stored, load_pf)
    time = flop.move(timeline, state.levels, settled)
    start = time + timeline.ramp(slew) / 2
    level = 1 if arc.related_edge == "rise" else 0
    timeline.edge(arc.related_pin, start, level, slew)
    return timeline, start


def deck_text(bench, arc, loads, folder):
    title = "direct sweep of %s to %s %s" % (arc.related_pin, arc.output, arc.output_edge)
    return bench.deck(title, {pin: loads[0] for pin in bench.outputs}, folder)


def examine(wave, vector, bench, direction, start, half_ramp):
    """Delay and transition of one run, or None while the output has not settled.

    An output that is not at its old level when the related pin starts to move is an error.
    """
    thresholds = (bench.slew_lower, bench.delay_threshold, bench.slew_upper)
    target = 1.0 if direction > 0 else 0.0
    before = measure.value_at(wave["time"], wave[vector], start - half_ramp)
    if abs(before / bench.vdd - (1.0 - target)) > SETTLED:
        raise OldLevelError("%s was at %.3f V, not at its old level" % (vector, before))
    delay, transition = measure.delay_and_transition(wave["time"], wave[vector], bench.vdd, direction, start,
                                                     after=start - half_ramp, thresholds=thresholds)
    final = wave[vector][-1] / bench.vdd
    if delay is None or transition is None or not abs(final - target) < SETTLED:
        return None
    return delay, transition


def settled_run(run, stop, judge):
    """Run with the window doubled until the output settles, at most MAX_WINDOW_DOUBLINGS times."""
    for _ in range(MAX_WINDOW_DOUBLINGS + 1):
        found = judge(run(stop))
        if found is not None:
            return found
        stop = 2 * stop
    raise SettleError("did not settle by %.3g s" % (stop / 2))


class OldLevelError(BenchError):
    pass


class SettleError(BenchError):
    pass


class Runner:
    """Delay and transition of single points of one arc, in one ngspice session."""

    def __init__(self, bench, cell, element, arc, session, fast_slew):
        self.bench = bench
        self.arc = arc
        self.session = session
        self.flop = kinds.of(element).timeline(bench, cell, element, fast_slew)
        self.direction = 1 if arc.output_edge == "rise" else -1
        self.vector = bench.node(arc.output)
        self.count = 0

    def point(self, state, slew, load):
        bench, arc, session = self.bench, self.arc, self.session
        session.alter("c%s" % arc.output.lower(), load * 1e-12)
        timeline, start = timeline_for(self.flop, arc, state, slew, load)
        bench.apply(session, timeline)
        half = timeline.ramp(slew) / 2
        self.count += 1
        label = "run%d" % self.count

        def run(stop):
            return session.tran(bench.step, stop, [self.vector], label)

        try:
            return settled_run(run, start + half + bench.settle(load),
                               lambda wave: examine(wave, self.vector, bench, self.direction, start, half))
        except BenchError as error:
            session.close(check=False)
            raise BenchError("%s: %s %s at slew %.3g s, load %.3g pF (%s): %s"
                             % (session.deck, arc.output, arc.output_edge, slew, load, state.label(),
                                error)) from None


def run_points(bench, cell, element, arc, pairs, folder, fast_slew, resting_load):
    """Delay and transition (s) of every state at each (transition s, load pF) pair, one process.

    Every other output carries `resting_load`, the smallest load of the grid, as in the sweep."""
    with spice.Session(deck_text(bench, arc, [resting_load], folder), folder) as session:
        runner = Runner(bench, cell, element, arc, session, fast_slew)
        results = []
        for state in arc.states:
            values = [runner.point(state, slew, load) for slew, load in pairs]
            results.append({"state": state.label(), "delay": [value[0] for value in values],
                            "transition": [value[1] for value in values]})
        session.close()
    return results, session.usage()


def sweep(bench, cell, element, arc, transitions, loads, folder, fast_slew, refine=True):
    """Every grid point and side state of one arc in one ngspice process.

    Returns per-state tables of delay and transition in seconds, indexed [transition][load],
    the transitions of the written grid, and the ngspice use. With `refine`, the middle of every
    transition interval is run at the first, middle and last load, and an interval whose linear
    interpolation misses it by more than half the arc bound gains its middle as a grid point.
    """
    with spice.Session(deck_text(bench, arc, loads, folder), folder) as session:
        point = Runner(bench, cell, element, arc, session, fast_slew).point
        grid = list(transitions)
        tables = {number: {} for number in range(len(arc.states))}
        for number, state in enumerate(arc.states):
            for slew in grid:
                tables[number][slew] = [point(state, slew, load) for load in loads]

        added = []
        if refine:
            pending = list(zip(grid, grid[1:]))
            for _ in range(REFINE_LEVELS):
                needed = []
                for low, high in pending:
                    middle = 0.5 * (low + high)
                    for number, state in enumerate(arc.states):
                        if any(_misses(tables[number], low, high, middle, j, point(state, middle, loads[j]))
                               for j in sorted({0, len(loads) // 2, len(loads) - 1})):
                            needed.append((low, high))
                            break
                pending = []
                for low, high in needed:
                    middle = 0.5 * (low + high)
                    for number, state in enumerate(arc.states):
                        tables[number][middle] = [point(state, middle, load) for load in loads]
                    added.append(middle)
                    pending += [(low, middle), (middle, high)]
                if not pending:
                    break
        session.close()

    grid = sorted(tables[0])
    results = []
    for number, state in enumerate(arc.states):
        rows = [tables[number][slew] for slew in grid]
        results.append({"state": state.label(), "levels": dict(state.levels),
                        "delay": [[value[0] for value in row] for row in rows],
                        "transition": [[value[1] for value in row] for row in rows]})
    return results, grid, sorted(added), session.usage()


REFINE_LEVELS = 2
REFINE_SHARE = 0.025        # half the arc bound of 5% or 2 ps
REFINE_SECONDS = 1e-12


def _misses(table, low, high, middle, column, simulated):
    """Linear interpolation between two grid rows misses a point run between them."""
    weight = (middle - low) / (high - low)
    for k in range(2):
        estimate = (1 - weight) * table[low][column][k] + weight * table[high][column][k]
        if abs(estimate - simulated[k]) > max(REFINE_SHARE * abs(simulated[k]), REFINE_SECONDS):
            return True
    return False


AGREE_SHARE = 0.05          # side states agree within this share of the smaller value
AGREE_SECONDS = 2e-12       # or within this, whichever is larger


def agree(first, second, share=AGREE_SHARE, seconds=AGREE_SECONDS):
    """Two side states agree on delay and on transition at every grid point."""
    for table in ("delay", "transition"):
        for row_a, row_b in zip(first[table], second[table]):
            for a, b in zip(row_a, row_b):
                if abs(a - b) > max(share * min(abs(a), abs(b)), seconds):
                    return False
    return True


def group_states(results):
    """Side states in groups that agree; each state joins the first group that it agrees with
    in full, so a transition is never written from another state than its delay."""
    if not results:
        raise BenchError("no side state was swept")
    groups = []
    for result in results:
        for group in groups:
            if all(agree(result, member) for member in group):
                group.append(result)
                break
        else:
            groups.append([result])
    return groups


def worst(results):
    """Slowest state's delay at each point, with that state's transition."""
    if not results:
        raise BenchError("no side state was swept")
    first = results[0]
    delay = [row[:] for row in first["delay"]]
    transition = [row[:] for row in first["transition"]]
    source = [[first["state"]] * len(row) for row in first["delay"]]
    for result in results[1:]:
        for i, row in enumerate(result["delay"]):
            for j, value in enumerate(row):
                if value > delay[i][j]:
                    delay[i][j] = value
                    transition[i][j] = result["transition"][i][j]
                    source[i][j] = result["state"]
    return delay, transition, source
