"""Surrogate fit session"""

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from aft_clock import measure, spice
from aft_clock.benches import direct
from aft_clock.benches.core import BenchError
from aft_clock.surrogate import SurrogateError
from aft_clock.surrogate.stages import find_stages, with_ports

DC_POINTS = 39             # points of each DC sweep axis
AC_POINTS = 7              # bias points of each capacitance axis
MARGIN = 0.25              # sweeps reach this far past each rail, V; a clock inverter
                           # overshoots its rail by 0.12 V at a 10 ps ramp
AC_FREQUENCY = 1e8         # low enough that no internal node lags by more than 1%
SETTINGS_KEYS = {"fit_transition_indices", "reference_load_index", "count_arc", "direct"}
CLOCK_TIMING_TYPES = ("rising_edge", "falling_edge")
THROUGH_TIMING_TYPES = CLOCK_TIMING_TYPES + ("combinational",)   # the path is open once the edge has passed


class SessionError(SurrogateError):
    pass


@dataclass
class Settings:
    """A cell's surrogate settings: fit transitions and reference load by grid index, and
    the arcs that are written from the direct sweep with the reason."""

    fit_transition_indices: list
    reference_load_index: int
    direct: dict = field(default_factory=dict)
    count_arc: str = ""


def read_settings(path):
    path = Path(path)
    if not path.is_file():
        raise SessionError("no characterisation settings %s" % path)
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SessionError("%s: %s" % (path, error)) from None
    table = data.get("surrogate")
    if set(data) != {"surrogate"} or not isinstance(table, dict):
        raise SessionError("%s must hold one [surrogate] table and nothing else" % path)
    if set(table) - SETTINGS_KEYS or not {"fit_transition_indices", "reference_load_index"} <= set(table):
        raise SessionError("%s: [surrogate] has keys %s, allowed %s" % (path, sorted(table), sorted(SETTINGS_KEYS)))
    indices = table["fit_transition_indices"]
    if (not isinstance(indices, list) or len(indices) < 2 or not all(isinstance(k, int) for k in indices)
            or indices != sorted(set(indices))):
        raise SessionError("%s: fit_transition_indices must be two or more increasing grid indices" % path)
    if not isinstance(table["reference_load_index"], int):
        raise SessionError("%s: reference_load_index must be a grid index" % path)
    reasons = table.get("direct", {})
    if not isinstance(reasons, dict) or not all(isinstance(v, str) and v.strip() for v in reasons.values()):
        raise SessionError("%s: [surrogate.direct] must give a reason for each arc" % path)
    count_arc = table.get("count_arc", "")
    if not isinstance(count_arc, str):
        raise SessionError("%s: count_arc must name an arc" % path)
    return Settings(indices, table["reference_load_index"], dict(reasons), count_arc)


def settings_path(cell_path):
    return Path(cell_path).with_suffix(".toml")


def axis(vdd, points):
    return np.linspace(-MARGIN, vdd + MARGIN, points)


def source(net):
    return "vf_%s" % net.lower().replace("#", "_")


def node(net):
    return "f_%s" % net.lower().replace("#", "_")


@dataclass
class ArcPlan:
    arc: object            # direct.Arc
    stages: object         # stages.Stages

    @property
    def name(self):
        return self.arc.name()


class Plan:
    """The solved and recorded nets of every arc of a cell, and the forced copy's ports."""

    def __init__(self, context, settings):
        self.context = context
        self.settings = settings
        bench = context.bench
        self.subckt, self.ports = context.kit.subckt(context.cell.name, str(bench.netlist))
        grid = context.transitions
        for index in settings.fit_transition_indices:
            if not 0 <= index < len(grid):
                raise SessionError("fit transition index %d is outside the grid of %d" % (index, len(grid)))
        self.fit_transitions = [grid[k] for k in settings.fit_transition_indices]
        self.arcs = []
        for arc in context.arcs():
            stages = find_stages(self.subckt, self.ports, arc.output, arc.related_pin)
            self.arcs.append(ArcPlan(arc, stages))
        nets = []
        for plan in self.arcs:
            for net in (plan.stages.vi, plan.stages.vd, plan.stages.v1, *plan.stages.side_inputs):
                if net and net not in self.ports and net not in nets:
                    nets.append(net)
        self.nets = nets
        self.name = "%s__forced" % context.cell.name

    def ports_and_nets(self):
        """Every signal pin and forced net, whose levels a recording keeps."""
        supplies = ("VPWR", "VPB", "VGND", "VNB")
        return [port for port in self.ports if port not in supplies] + self.nets

    def reference_load(self, output):
        loads = self.context.loads(output)
        index = self.settings.reference_load_index
        if not 0 <= index < len(loads):
            raise SessionError("reference load index %d is outside the grid of %d" % (index, len(loads)))
        return loads[index]

    def forced_text(self):
        return with_ports(self.subckt, self.nets, self.name)

    def write_forced(self, path):
        """The copy of the subcircuit with the solved and recorded nets as ports."""
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        text = self.forced_text()
        if not path.is_file() or path.read_text() != text:
            path.write_text(text)
        return path

    def deck(self, forced_path, folder):
        bench = self.context.bench
        supplies = {"VPWR": "vpwr", "VPB": "vpb", "VGND": "vgnd", "VNB": "vnb"}
        lines = ["* forced copy: every pin and solved net held by a DC source",
                 '.include "%s"' % spice_path(forced_path, folder)]
        connections = []
        for port in self.ports:
            if port in supplies:
                connections.append(supplies[port])
            else:
                lines.append("%s %s 0 dc 0 ac 0" % (source(port), node(port)))
                connections.append(node(port))
        for net in self.nets:
            lines.append("%s %s 0 dc 0 ac 0" % (source(net), node(net)))
            connections.append(node(net))
        lines.append("xforced %s %s" % (" ".join(connections), self.name))
        loads = {pin: self.reference_load(pin) for pin in bench.outputs}
        return bench.deck("surrogate fit session", loads, folder, "\n".join(lines) + "\n")


def spice_path(path, folder):
    from aft_clock.benches.core import include_path
    return include_path(path, folder)


class Recorder:
    """Runs the analyses of one session and collects what the model builder needs."""

    def __init__(self, plan, session):
        self.plan = plan
        self.session = session
        self.bench = plan.context.bench
        self.vdd = self.bench.vdd
        self.dc_axis = axis(self.vdd, DC_POINTS)
        self.ac_axis = axis(self.vdd, AC_POINTS)
        self.held = {}

    def hold(self, levels):
        """Set forced sources to DC levels, given in V, by net or pin."""
        commands = []
        for net, level in levels.items():
            commands.append("alter %s dc = %.9g" % (source(net), level))
            self.held[net] = level
        if commands:
            self.session.command(commands)

    def sweep(self, inner, outer, measured, label):
        """Nested DC sweep of two forced nets; the current into `measured` from the cell, A."""
        vector = "i(%s)" % source(measured)
        found = self.session.dc((source(inner), self.dc_axis[0], self.dc_axis[-1], DC_POINTS),
                                (source(outer), self.dc_axis[0], self.dc_axis[-1], DC_POINTS),
                                [vector], label)
        # rows follow the outer source, so transpose to [inner][outer]
        return found[vector].T

    def capacitances(self, first, second, label):
        """Transcapacitances among two forced nets at every bias pair, F, indexed [first][second].

        C[x][y] is the charge drawn into net x by a unit step on net y; the source current is the
        current from the cell into the net, so C = -Im(i) / omega.
        """
        nets = (first, second)
        vectors = ["i(%s)" % source(net) for net in nets]
        omega = 2 * np.pi * AC_FREQUENCY
        result = {(x, y): np.zeros((AC_POINTS, AC_POINTS)) for x in nets for y in nets}
        for excited in nets:
            settings = []
            for a in self.ac_axis:
                for b in self.ac_axis:
                    commands = ["alter %s dc = %.9g" % (source(first), a),
                                "alter %s dc = %.9g" % (source(second), b)]
                    for net in nets:
                        commands.append("alter @%s[acmag] = %d" % (source(net), 1 if net == excited else 0))
                    settings.append(commands)
            found = self.session.ac_points(AC_FREQUENCY, settings, vectors, "%s_%s" % (label, excited))
            for net, vector in zip(nets, vectors):
                result[(net, excited)] = (-found[vector].imag / omega).reshape(AC_POINTS, AC_POINTS)
        self.session.command(["alter @%s[acmag] = 0" % source(net) for net in nets])
        self.hold({first: self.held.get(first, 0.0), second: self.held.get(second, 0.0)})
        return {"%s,%s" % key: value.tolist() for key, value in result.items()}

    def record(self, plan, state, slew, load, vectors):
        """One transient of the full cell into a state and through the related edge; the
        vectors in V against time from the related edge's 50% point, s."""
        context = self.plan.context
        arc = plan.arc
        flop = context.kind.timeline(self.bench, context.cell, context.element, context.fast)

        # Load every other output as the direct sweep does, because a complement output's
        # inverter couples back onto the node that the model records as Vd
        quiet = context.loads(arc.output)[0]
        for pin in self.bench.outputs:
            self.session.alter("c%s" % pin.lower(), (load if pin == arc.output else quiet) * 1e-12)
        timeline, start = direct.timeline_for(flop, arc, state, slew, load)
        self.bench.apply(self.session, timeline)
        half = timeline.ramp(slew) / 2
        output = self.bench.node(arc.output)
        direction = 1 if arc.output_edge == "rise" else -1
        names = [output] + [vector for vector in vectors if vector != output]
        label = "record_%s_%d" % (arc.name(), len(self.session.analyses) + self.session.count)

        def run(stop):
            return self.session.tran(self.bench.step, stop, names, label)

        waves = {}

        def judge(wave):
            waves["last"] = wave
            return direct.examine(wave, output, self.bench, direction, start, half)

        try:
            delay, transition = direct.settled_run(run, start + half + self.bench.settle(load), judge)
        except BenchError as error:
            raise SessionError("%s: recording %s at %.3g s, %.3g pF: %s"
                               % (self.session.deck, arc.name(), slew, load, error)) from None
        wave = waves["last"]
        before = start - half
        levels = {vector: measure.value_at(wave["time"], wave[vector], before) for vector in names}
        settled = {vector: float(wave[vector][-1]) for vector in names}
        return {"slew": slew, "load": load, "delay": delay, "transition": transition,
                "time": (wave["time"] - start).tolist(),
                "waves": {vector: wave[vector].tolist() for vector in names}, "before": levels,
                "after": settled}


def expected_analyses(plan):
    """Analyses that a session of the plan runs when no window has to be doubled: a DC sweep
    per output stage, driver stage and input stage, two AC analyses per bias point of each,
    and the recordings."""
    outputs = {p.arc.output for p in plan.arcs}
    drivers = {(p.stages.vd, p.stages.vi, p.stages.side_inputs) for p in plan.arcs}
    inputs = {(p.stages.related_pin, p.stages.v1) for p in plan.arcs if not p.stages.vd_is_pin}
    sweeps = len(outputs) + len(drivers) + len(inputs)
    transients = 0
    for arc_plan in plan.arcs:
        if arc_plan.stages.vd_is_pin:
            transients += len(arc_plan.arc.states)
        else:
            transients += len(arc_plan.arc.states) * len(plan.fit_transitions) + 2
    return {"dc": sweeps, "ac": 2 * AC_POINTS * AC_POINTS * sweeps, "tran": transients}


def run(plan, forced_path, folder):
    """Every analysis of the surrogate in one ngspice process."""
    context = plan.context
    bench = context.bench
    vdd = bench.vdd
    data = {"cell": context.cell.name, "corner": context.corner.name, "vdd": vdd,
            "dc_axis": axis(vdd, DC_POINTS).tolist(), "ac_axis": axis(vdd, AC_POINTS).tolist(),
            "ac_frequency": AC_FREQUENCY, "fit_transitions": plan.fit_transitions,
            "expected_analyses": expected_analyses(plan), "slew_span": bench.slew_span,
            "thresholds": [bench.slew_lower, bench.delay_threshold, bench.slew_upper],
            "outputs": {}, "drivers": {}, "inputs": {}, "arcs": {}}
    with spice.Session(plan.deck(forced_path, folder), folder) as session:
        recorder = Recorder(plan, session)

        # Side levels and recorded waveforms from the full cell
        for arc_plan in plan.arcs:
            stages = arc_plan.stages
            arc = arc_plan.arc
            load = plan.reference_load(arc.output)
            vectors = [bench.node(net) for net in plan.ports_and_nets()]
            states = []
            for state in arc.states:
                slews = plan.fit_transitions if not stages.vd_is_pin else [plan.fit_transitions[0]]
                records = [recorder.record(arc_plan, state, slew, load, vectors) for slew in slews]
                states.append({"state": state.label(), "levels": dict(state.levels), "records": records})
            loads = context.loads(arc.output)
            load_check = []
            if not stages.vd_is_pin:
                middle = plan.fit_transitions[len(plan.fit_transitions) // 2]
                for other in (loads[0], loads[-1]):
                    load_check.append(recorder.record(arc_plan, arc.states[0], middle, other, vectors))
            data["arcs"][arc.name()] = {
                "output": arc.output, "related_pin": arc.related_pin, "output_edge": arc.output_edge,
                "related_edge": arc.related_edge, "timing_type": arc.timing_type,
                "vi": stages.vi, "vd": stages.vd, "vd_is_pin": stages.vd_is_pin, "v1": stages.v1,
                "side_inputs": list(stages.side_inputs), "reference_load": load,
                "states": states, "load_check": load_check}

        # Output stages, with every forced level as in the first recorded state, so that each
        # operating point is the one the cell had and no sweep needs gmin stepping
        for output in bench.outputs:
            first = next(p for p in plan.arcs if p.arc.output == output)
            vi = first.stages.vi
            recorder.hold(state_levels(bench, plan, data["arcs"][first.name]["states"][0], held_at(first)))
            current = recorder.sweep(vi, output, output, "output_%s" % output)
            caps = recorder.capacitances(vi, output, "output_%s" % output)
            data["outputs"][output] = {"vi": vi, "current": current.tolist(), "capacitance": caps}

        # Driver stages, one per distinct side state
        for arc_plan in plan.arcs:
            stages = arc_plan.stages
            name = arc_plan.name
            for group in data["arcs"][name]["states"]:
                levels = state_levels(bench, plan, group, held_at(arc_plan))
                key = driver_key(stages, levels)
                group["driver"] = key
                if key in data["drivers"]:
                    continue
                recorder.hold(levels)
                current = recorder.sweep(stages.vd, stages.vi, stages.vi, "driver_%d" % len(data["drivers"]))
                caps = recorder.capacitances(stages.vd, stages.vi, "driver_%d" % len(data["drivers"]))
                output = arc_plan.arc.output
                data["drivers"][key] = {"vd": stages.vd, "vi": stages.vi, "levels": levels,
                                        "output": output, "output_level": recorder.held.get(output, 0.0),
                                        "current": current.tolist(), "capacitance": caps}

        # Input stages of clock arcs
        for arc_plan in plan.arcs:
            stages = arc_plan.stages
            if stages.vd_is_pin:
                continue
            key = "%s>%s" % (stages.related_pin, stages.v1)
            data["arcs"][arc_plan.name]["input"] = key
            if key in data["inputs"]:
                continue
            group = data["arcs"][arc_plan.name]["states"][0]
            recorder.hold(state_levels(bench, plan, group))
            current = recorder.sweep(stages.related_pin, stages.v1, stages.v1, "input_%d" % len(data["inputs"]))
            caps = recorder.capacitances(stages.related_pin, stages.v1, "input_%d" % len(data["inputs"]))
            data["inputs"][key] = {"pin": stages.related_pin, "v1": stages.v1, "current": current.tolist(),
                                   "capacitance": caps}
        session.close()
    data["usage"] = session.usage()
    return data


def state_levels(bench, plan, group, when="before"):
    """DC level of every pin and forced net, V, as the full cell held them just before the
    related edge of a state's first recording, or when its window ended."""
    before = group["records"][0][when]
    levels = {}
    for net in plan.ports_and_nets():
        vector = bench.node(net)
        if vector not in before:
            raise SessionError("no recorded level of %s" % net)
        levels[net] = round(before[vector], 6)
    return levels


def held_at(arc_plan):
    """When the nets that a sweep holds take their levels. A clock arc's stages switch after
    the clock edge, with the master's path open and the keeper cut off, so its sweeps hold the
    levels at the window's end. An asynchronous arc's model holds its side nets at the stored
    state, which the pin then overrides, so its sweeps hold the levels before the edge. The
    arc's timing type decides, not whether Vd is the pin: dfbbp_1's RESET_B reaches Q_N's driver
    through an inverter, and at the window's end that driver already holds Q_N high. A latch's
    data-to-output arc runs through the open latch like a clock arc after its edge."""
    return "after" if arc_plan.arc.timing_type in THROUGH_TIMING_TYPES else "before"


def driver_key(stages, levels):
    # Add 0.0 so that a level a few uV below ground keys as 0.00, not as a second driver at -0.00
    side = ",".join("%s=%.2f" % (net, round(levels[net], 2) + 0.0) for net in sorted(stages.side_inputs))
    return "%s>%s[%s]" % (stages.vd, stages.vi, side)
