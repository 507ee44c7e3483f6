"""Direct sweep of delay and transition"""

from dataclasses import dataclass, field

from aft_clock import measure, spice
from aft_clock.benches.core import BenchError
from aft_clock.benches.flop import GAP, FlopTimeline

MAX_WINDOW_DOUBLINGS = 3
SETTLED = 0.02              # output within this share of the swing at the window's end


@dataclass
class Arc:
    """One output arc and edge: the related pin's edge and the output's edge."""

    output: str
    related_pin: str
    timing_type: str           # rising_edge, falling_edge, clear, preset
    timing_sense: str
    related_edge: str          # rise or fall
    output_edge: str           # rise or fall
    states: list = field(default_factory=list)

    def name(self):
        return "%s_%s_%s" % (self.related_pin, self.output, self.output_edge)


def timeline_for(flop, arc, state, slew, load_pf):
    """Timeline of one grid point; returns it with the related edge's 50% time."""
    timeline = flop.new()
    settled = flop.store(timeline, state.stored, load_pf)
    time = flop.move(timeline, state.levels, settled)
    start = time + GAP + timeline.ramp(slew) / 2
    level = 1 if arc.related_edge == "rise" else 0
    timeline.edge(arc.related_pin, start, level, slew)
    return timeline, start


def deck_text(bench, arc, loads):
    title = {"arc": "%s to %s %s" % (arc.related_pin, arc.output, arc.output_edge)}
    return bench.deck("direct.sp", title, {pin: loads[0] for pin in bench.outputs})


def sweep(bench, cell, element, arc, transitions, loads, folder, fast_slew):
    """Every grid point and side state of one arc in one ngspice process.

    Returns per-state tables of delay and transition in seconds, indexed [transition][load].
    """
    flop = FlopTimeline(bench, cell, element, fast_slew)
    with spice.Session(deck_text(bench, arc, loads), folder) as session:
        direction = 1 if arc.output_edge == "rise" else -1
        vector = bench.node(arc.output)
        results = []
        for number, state in enumerate(arc.states):
            delays = [[None] * len(loads) for _ in transitions]
            slews = [[None] * len(loads) for _ in transitions]
            for i, slew in enumerate(transitions):
                for j, load in enumerate(loads):
                    session.alter("c%s" % arc.output.lower(), load * 1e-12)
                    timeline, start = timeline_for(flop, arc, state, slew, load)
                    bench.apply(session, timeline)
                    stop = start + timeline.ramp(slew) / 2 + bench.settle(load)
                    for _ in range(MAX_WINDOW_DOUBLINGS + 1):
                        wave = session.tran(bench.step, stop, [vector], "s%d_t%d_l%d" % (number, i, j))
                        delay, transition = measure.delay_and_transition(
                            wave["time"], wave[vector], bench.vdd, direction, start,
                            after=start - timeline.ramp(slew) / 2,
                            thresholds=(bench.slew_lower, bench.delay_threshold, bench.slew_upper))
                        final = wave[vector][-1] / bench.vdd
                        target = 1.0 if direction > 0 else 0.0
                        before = measure.value_at(wave["time"], wave[vector], start - timeline.ramp(slew) / 2)
                        if abs(before / bench.vdd - (1.0 - target)) > SETTLED:
                            session.close(check=False)
                            raise BenchError("%s: %s was at %.3f V, not at its old level, when %s moved (%s)"
                                             % (session.deck, arc.output, before, arc.related_pin, state.label()))
                        if delay is not None and transition is not None and abs(final - target) < SETTLED:
                            break
                        stop = 2 * stop
                    else:
                        session.close(check=False)
                        raise BenchError("%s: %s %s did not settle by %.3g s (slew %.3g s, load %.3g pF, %s)"
                                         % (session.deck, arc.output, arc.output_edge, stop / 2, slew, load,
                                            state.label()))
                    delays[i][j] = delay
                    slews[i][j] = transition
            results.append({"state": state.label(), "delay": delays, "transition": slews})
        session.close()
    return results, session.usage()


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
