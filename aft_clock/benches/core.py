"""Bench set-up shared by every deck"""

import os
from dataclasses import dataclass, field
from pathlib import Path

from aft_clock import spice

SUPPLIES = {"VPWR": "vpwr", "VPB": "vpb", "VGND": "vgnd", "VNB": "vnb"}
TEMPLATE = "bench.sp"

# settling allowance of an output after its input edge ends, per pF of load; a weak cell
# gets the allowance that its largest load needs, because the kit's load grid grows with
# the drive strength
SETTLE_BASE = 0.8e-9
SETTLE_PER_PF = 9e-9
SETTLE_AT_LARGEST_LOAD = 4.96e-9


class BenchError(RuntimeError):
    pass


@dataclass
class Bench:
    """Everything a deck needs about one cell at one corner."""

    cell: str
    netlist: Path
    ports: list
    inputs: list
    outputs: list
    corner: str
    process: str
    vdd: float
    temp: float
    models: Path
    slew_lower: float = 0.2
    slew_upper: float = 0.8
    delay_threshold: float = 0.5
    probes: list = field(default_factory=list)
    options: str = "reltol=1e-4"
    step: float = 5e-12
    largest_load: float = 0.0      # pF, the largest load of the kit's grid on any output

    @property
    def slew_span(self):
        return self.slew_upper - self.slew_lower

    def node(self, name):
        """ngspice vector name of a pin or of an internal net of the cell."""
        if name in self.ports:
            return "v(%s)" % name.lower()
        return "v(xdut.%s)" % name.lower()

    def deck(self, title, loads, folder, more=""):
        """Filled deck text with a PWL source on every input and a capacitor on every output.

        The netlist is included by a path relative to `folder`, where ngspice runs; a file
        of the kit keeps its absolute path under the PDK root.
        """
        sources = "\n".join("v%s %s 0 pwl(0 0 1e-9 0)" % (pin.lower(), pin.lower()) for pin in self.inputs)
        load_lines = "\n".join("c%s %s 0 %.6e" % (pin.lower(), pin.lower(), loads[pin] * 1e-12)
                               for pin in self.outputs)
        ports = " ".join(SUPPLIES.get(port, port.lower()) for port in self.ports)
        values = {
            "title": title, "cell": self.cell, "corner": self.corner, "models": self.models,
            "process": self.process, "netlist": include_path(self.netlist, folder), "temp": self.temp,
            "options": self.options, "vdd": self.vdd, "sources": sources, "ports": ports,
            "loads": load_lines, "more": more,
        }
        return spice.render(TEMPLATE, values)

    def apply(self, session, timeline):
        for pin in self.inputs:
            session.alter_pwl("v%s" % pin.lower(), timeline.pwl(pin))

    def settle(self, load_pf):
        per_pf = SETTLE_PER_PF
        if self.largest_load > 0:
            per_pf = max(per_pf, SETTLE_AT_LARGEST_LOAD / self.largest_load)
        return SETTLE_BASE + per_pf * load_pf


@dataclass
class Arc:
    """One output arc and edge: the related pin's edge and the output's edge."""

    output: str
    related_pin: str
    timing_type: str           # rising_edge, falling_edge, clear, preset, combinational
    timing_sense: str
    related_edge: str          # rise or fall
    output_edge: str           # rise or fall
    states: list = field(default_factory=list)

    def name(self):
        return "%s_%s_%s" % (self.related_pin, self.output, self.output_edge)


def include_path(path, folder):
    """Path by which a deck run in `folder` includes a netlist."""
    path = Path(path)
    if path.is_absolute() and is_kit_file(path):
        return str(path)
    return os.path.relpath(os.path.abspath(path), os.path.abspath(folder))


def is_kit_file(path):
    root = Path(os.environ.get("PDK_ROOT") or "/opt/pdk").resolve()
    return root in Path(path).resolve().parents
