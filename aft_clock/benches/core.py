"""Bench set-up shared by every deck"""

import re
from dataclasses import dataclass, field
from pathlib import Path

from aft_clock import spice

SUPPLIES = {"VPWR": "vpwr", "VPB": "vpb", "VGND": "vgnd", "VNB": "vnb"}

# settling allowance of an output after its input edge ends, per pF of load
SETTLE_BASE = 0.4e-9
SETTLE_PER_PF = 9e-9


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

    @property
    def slew_span(self):
        return self.slew_upper - self.slew_lower

    def node(self, name):
        """ngspice vector name of a pin or of an internal net of the cell."""
        if name in self.ports:
            return "v(%s)" % name.lower()
        return "v(xdut.%s)" % name.lower()

    def deck(self, template, title, loads, extra=None):
        """Filled deck text with a PWL source on every input and a capacitor on every output."""
        sources = "\n".join("v%s %s 0 pwl(0 0 1e-9 0)" % (pin.lower(), pin.lower()) for pin in self.inputs)
        load_lines = "\n".join("c%s %s 0 %.6e" % (pin.lower(), pin.lower(), loads[pin] * 1e-12)
                               for pin in self.outputs)
        ports = " ".join(SUPPLIES.get(port, port.lower()) for port in self.ports)
        values = {
            "cell": self.cell, "corner": self.corner, "models": self.models, "process": self.process,
            "netlist": self.netlist, "temp": self.temp, "options": self.options, "vdd": self.vdd,
            "sources": sources, "ports": ports, "loads": load_lines,
        }
        values.update(title)
        if extra:
            values.update(extra)
        return spice.render(template, values)

    def apply(self, session, timeline):
        for pin in self.inputs:
            session.alter_pwl("v%s" % pin.lower(), timeline.pwl(pin))

    def settle(self, load_pf):
        return SETTLE_BASE + SETTLE_PER_PF * load_pf


def output_stage_gate(subckt, output):
    """Common gate net of the devices between an output and a supply rail."""
    gates = set()
    for line in subckt.splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith(("X", "M")) or len(fields) < 5:
            continue
        drain, gate, source = fields[1], fields[2], fields[3]
        channel = {drain, source}
        if output in channel and (channel - {output}) <= set(SUPPLIES):
            gates.add(gate)
    if len(gates) != 1:
        raise BenchError("output %s has gate nets %s in its output stage; one was expected"
                         % (output, sorted(gates) or "none"))
    return gates.pop()


def subckt_of(netlist_text, cell):
    match = re.search(r"(?ims)^\.subckt\s+%s\s.*?^\.ends" % re.escape(cell), netlist_text)
    if match is None:
        raise BenchError("no subcircuit %s" % cell)
    return match.group(0)
