"""Piecewise-linear input timelines"""

from dataclasses import dataclass, field


TOUCH = 1e-15              # edges closer than this are taken to touch, not overlap


class StimulusError(ValueError):
    pass


@dataclass
class Edge:
    time: float      # 50% crossing, s
    level: int       # level after the edge
    slew: float      # lower to upper threshold time, s


@dataclass
class Timeline:
    """Input levels and straight-ramp edges of every driven pin."""

    vdd: float
    slew_span: float = 0.6          # (upper - lower threshold) / 100
    initial: dict = field(default_factory=dict)
    edges: dict = field(default_factory=dict)

    def ramp(self, slew):
        return slew / self.slew_span

    def set(self, pin, level):
        if level not in (0, 1):
            raise StimulusError("level of %s must be 0 or 1, not %r" % (pin, level))
        if pin in self.edges and self.edges[pin]:
            raise StimulusError("%s already has edges; set its initial level first" % pin)
        self.initial[pin] = int(level)

    def level(self, pin, time=None):
        """Level of a pin after its last edge before `time` (all edges when None)."""
        level = self.initial[pin]
        for edge in self.edges.get(pin, []):
            if time is None or edge.time <= time:
                level = edge.level
        return level

    def edge(self, pin, time, level, slew):
        """Add an edge; an edge to the present level is no edge and is refused."""
        if pin not in self.initial:
            raise StimulusError("%s has no initial level" % pin)
        if level not in (0, 1):
            raise StimulusError("level of %s must be 0 or 1, not %r" % (pin, level))
        if not slew > 0:
            raise StimulusError("slew of %s must be positive, not %r" % (pin, slew))
        previous = self.edges.setdefault(pin, [])
        if previous and previous[-1].time >= time:
            raise StimulusError("edges of %s must be added in time order" % pin)
        if self.level(pin) == int(level):
            raise StimulusError("%s is already at %d at %.4g s" % (pin, level, time))
        start = time - self.ramp(slew) / 2
        if start <= 0:
            raise StimulusError("edge of %s at %.4g s starts before 0" % (pin, time))
        if previous:
            last = previous[-1]
            if start < last.time + self.ramp(last.slew) / 2 - TOUCH:
                raise StimulusError("edges of %s at %.4g and %.4g s overlap" % (pin, last.time, time))
        previous.append(Edge(time, int(level), slew))

    def drive(self, pin, level, time, slew):
        """Move a pin to `level` at `time` unless it is there already."""
        if self.level(pin) != int(level):
            self.edge(pin, time, level, slew)

    def last_time(self):
        ends = [edge.time + self.ramp(edge.slew) / 2 for edges in self.edges.values() for edge in edges]
        return max(ends, default=0.0)

    def pwl(self, pin):
        """Time-voltage points of a pin, starting at 0."""
        level = self.initial[pin]
        points = [(0.0, level * self.vdd)]
        for edge in self.edges.get(pin, []):
            half = self.ramp(edge.slew) / 2
            points.append((edge.time - half, level * self.vdd))
            points.append((edge.time + half, edge.level * self.vdd))
            level = edge.level
        if len(points) == 1:
            points.append((1e-9, level * self.vdd))
        return points
