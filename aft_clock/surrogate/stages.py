"""Surrogate stage finder"""

import re
from collections import deque
from dataclasses import dataclass
from pathlib import Path

from aft_clock.kit import KitError, subckt_in_text

from . import SurrogateError

SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")

FET_MODEL = re.compile(r"^sky130_fd_pr__(?:special_)?([np])fet_\w+$")
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?$", re.I)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15}

# Fields of a device line up to its model (name, drain, gate, source, bulk, model)
DEVICE_FIELDS = 6


class StageError(SurrogateError):
    pass


@dataclass(frozen=True)
class Device:
    """One transistor, with its width and length in um."""

    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    polarity: str
    width: float
    length: float

    @property
    def channel(self):
        return (self.drain, self.source)


@dataclass(frozen=True)
class Group:
    """Devices joined through their channel terminals, with their channel and gate nets."""

    devices: tuple
    nets: tuple
    gates: tuple


@dataclass(frozen=True)
class Stages:
    """The nets and stages that the surrogate models for one arc."""

    cell: str
    output: str
    related_pin: str
    output_stage: Group
    vi: str
    driver_stage: Group
    vd: str
    side_inputs: tuple
    vd_is_pin: bool
    input_stage: Group | None
    v1: str | None


@dataclass(frozen=True)
class _Header:
    name: str
    ports: list
    params: list
    first: int
    last: int


# Netlist text

def _header(subckt_text):
    lines = subckt_text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() != ".subckt" or len(words) < 2:
            raise StageError(f"subcircuit text begins with {line.strip()!r}, not a .subckt line")
        last = index
        while last + 1 < len(lines) and lines[last + 1].lstrip().startswith("+"):
            last += 1
            words.extend(lines[last].lstrip()[1:].split())
        ports = []
        params = []
        for word in words[2:]:
            if params or "=" in word or word.lower() == "params:":
                params.append(word)
            else:
                ports.append(word)
        if not ports:
            raise StageError(f"subcircuit {words[1]} has no ports")
        return _Header(words[1], ports, params, index, last)
    raise StageError("subcircuit text holds no .subckt line")


def _logical_lines(text):
    """Lines with their continuations joined, each with the number of its first line."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            lines[-1][1] += " " + stripped[1:]
        else:
            lines.append([number, stripped])
    return lines


def _value(word, line, cell, number):
    match = NUMBER.match(word)
    if match is None:
        raise StageError(f"subcircuit {cell} line {number}: garbled number {word!r}: {line}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def parse_devices(subckt_text):
    """Transistors of one subcircuit; capacitors are skipped and any other element is an error."""
    header = _header(subckt_text)
    cell = header.name
    devices = []
    names = set()
    started = ended = False
    for number, line in _logical_lines(subckt_text):
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if started:
                raise StageError(f"subcircuit {cell} line {number}: nested .subckt: {line}")
            started = True
            continue
        if keyword == ".ends":
            ended = True
            break

        if keyword.startswith("c"):
            if len(words) < 4:
                raise StageError(f"subcircuit {cell} line {number}: capacitor line has "
                                 f"{len(words)} fields, at least 4 are needed: {line}")
            continue
        if not keyword.startswith("x"):
            raise StageError(f"subcircuit {cell} line {number}: unknown element {words[0]}: {line}")
        if len(words) < DEVICE_FIELDS:
            raise StageError(f"subcircuit {cell} line {number}: device line has {len(words)} "
                             f"fields, at least {DEVICE_FIELDS} are needed: {line}")
        model = FET_MODEL.match(words[5])
        if model is None:
            raise StageError(f"subcircuit {cell} line {number}: unknown element {words[0]} "
                             f"of model {words[5]}: {line}")
        if words[0] in names:
            raise StageError(f"subcircuit {cell} line {number}: device {words[0]} is defined twice")
        names.add(words[0])

        # Read parameters
        params = {}
        for word in words[DEVICE_FIELDS:]:
            key, equals, value = word.partition("=")
            if not equals or not key or not value:
                raise StageError(f"subcircuit {cell} line {number}: garbled parameter {word!r}: {line}")
            params[key.lower()] = value
        for key in ("w", "l"):
            if key not in params:
                raise StageError(f"subcircuit {cell} line {number}: device {words[0]} has no {key}: {line}")

        # The kit's models set scale=1u, so w=420000u and w=0.42 are both 0.42 um
        devices.append(Device(
            name=words[0], drain=words[1], gate=words[2], source=words[3], bulk=words[4],
            model=words[5], polarity=model.group(1),
            width=_value(params["w"], line, cell, number),
            length=_value(params["l"], line, cell, number)))

    if not ended:
        raise StageError(f"subcircuit {cell} has no .ends")
    if not devices:
        raise StageError(f"subcircuit {cell} holds no transistors")
    return devices


def subckt_of(netlist_text, cell):
    """Text and ports of one subcircuit of a netlist."""
    try:
        return subckt_in_text(netlist_text, cell)
    except KitError as error:
        raise StageError(str(error)) from None


def load_subckt(path, cell):
    """Text and ports of one subcircuit of a netlist file."""
    path = Path(path)
    if not path.is_file():
        raise StageError(f"netlist {path} for subcircuit {cell} does not exist")
    try:
        return subckt_of(path.read_text(), cell)
    except StageError as error:
        raise StageError(f"{path}: {error}") from None


# Stages

def channel_groups(devices):
    """Devices joined through drain and source, with the supplies left out of the joins."""
    parent = {}

    def root(net):
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    # Join channel nets
    for device in devices:
        nets = [net for net in device.channel if net not in SUPPLIES]
        for net in nets:
            parent.setdefault(net, net)
        if len(nets) == 2:
            parent[root(nets[0])] = root(nets[1])

    members = {}
    for device in devices:
        nets = [net for net in device.channel if net not in SUPPLIES]
        if nets:
            members.setdefault(root(nets[0]), []).append(device)

    groups = []
    for group in members.values():
        nets = sorted({net for device in group for net in device.channel if net not in SUPPLIES})
        gates = sorted({device.gate for device in group if device.gate not in SUPPLIES})
        groups.append(Group(tuple(group), tuple(nets), tuple(gates)))
    return groups


def _distances(groups, sources, excluded):
    """Fewest groups from the source nets to each channel net that they reach.

    A net reaches a group that it gates, and the group's channel nets go on to the groups
    that they gate. The excluded group is never entered.
    """
    gated = {}
    for index, group in enumerate(groups):
        if group is excluded:
            continue
        for net in group.gates:
            gated.setdefault(net, []).append(index)

    distance = {}
    entered = set()
    queue = deque((net, 0) for net in sources)
    while queue:
        net, steps = queue.popleft()
        for index in gated.get(net, ()):
            if index in entered:
                continue
            entered.add(index)
            for channel_net in groups[index].nets:
                if channel_net not in distance:
                    distance[channel_net] = steps + 1
                    queue.append((channel_net, steps + 1))
    return distance


def _output_stage(devices, output, cell):
    stage = []
    for device in devices:
        if output not in device.channel:
            continue
        other = [net for net in device.channel if net != output]
        if len(other) != 1 or other[0] not in SUPPLIES:
            joined = other[0] if other else output
            raise StageError(f"output {output} of {cell} connects through the channel of "
                             f"{device.name} to {joined}, which is not a supply")
        stage.append(device)
    if not stage:
        raise StageError(f"output {output} of {cell} has no device between it and a supply")

    gates = sorted({device.gate for device in stage})
    if len(gates) != 1:
        raise StageError(f"output stage of {output} in {cell} has gate nets {', '.join(gates)}, "
                         f"not exactly one")
    if gates[0] in SUPPLIES:
        raise StageError(f"output stage of {output} in {cell} is gated by supply {gates[0]}")
    return Group(tuple(stage), (output,), tuple(gates))


def output_stage_gate(subckt_text, output):
    """Vi, the common gate net of the devices between an output and the supplies."""
    cell = _header(subckt_text).name
    return _output_stage(parse_devices(subckt_text), output, cell).gates[0]


def _nearest(options, what):
    """The option with the fewest steps; a tie is an error naming every tied net."""
    fewest = min(steps for _, steps, _ in options)
    tied = [option for option in options if option[1] == fewest]
    if len(tied) > 1:
        nets = sorted(net for _, _, names in tied for net in names)
        raise StageError(f"{what} has {len(tied)} candidates at {fewest} stages: {', '.join(nets)}")
    return tied[0]


def _input_stage(groups, driver, related_pin, vd, cell):
    options = []
    for group in groups:
        if group is driver or related_pin not in group.gates:
            continue
        if vd in group.nets:
            options.append((group, 0, (vd,)))
            continue

        # Steps from each output of the group to Vd
        steps = {}
        for net in group.nets:
            reached = _distances(groups, [net], driver)
            if vd in reached:
                steps[net] = reached[vd]
        if steps:
            fewest = min(steps.values())
            options.append((group, fewest, tuple(net for net in group.nets if steps.get(net) == fewest)))

    if not options:
        raise StageError(f"related pin {related_pin} of {cell} gates no stage on the path to Vd {vd}")
    group, _, outputs = _nearest(options, f"input stage of {related_pin} to Vd {vd} in {cell}")
    if len(outputs) > 1:
        raise StageError(f"input stage of {related_pin} in {cell} has {len(outputs)} candidate "
                         f"outputs V1 toward Vd {vd}: {', '.join(outputs)}")
    return group, outputs[0]


def find_stages(subckt_text, ports, output, related_pin):
    """Output, driver and input stages of the arc from `related_pin` to `output`.

    Where the related pin reaches the driver stage by more than one gate net, or gates more
    than one stage on the way to Vd, the nearest one in stages is taken, because the netlist
    alone does not say which path the side state sensitises and the shortest one switches the
    driver first. A tie is an error that names the nets.
    """
    cell = _header(subckt_text).name
    devices = parse_devices(subckt_text)
    ports = list(ports)
    for role, pin in (("output", output), ("related pin", related_pin)):
        if pin not in ports:
            raise StageError(f"{role} {pin} is not a port of {cell} ({' '.join(ports)})")
        if pin in SUPPLIES:
            raise StageError(f"{role} {pin} of {cell} is a supply")
    if output == related_pin:
        raise StageError(f"output and related pin of {cell} are both {output}")
    if not any(device.gate == related_pin for device in devices):
        raise StageError(f"related pin {related_pin} of {cell} gates no device")

    output_stage = _output_stage(devices, output, cell)
    vi = output_stage.gates[0]
    groups = channel_groups(devices)
    driver = next((group for group in groups if vi in group.nets), None)
    if driver is None:
        raise StageError(f"no channel-connected group of {cell} drives Vi {vi} of {output}")

    # Find Vd
    if related_pin in driver.gates:
        vd = related_pin
    else:
        reached = _distances(groups, [related_pin], driver)
        options = [(net, reached[net], (net,)) for net in driver.gates if net in reached]
        if not options:
            raise StageError(f"related pin {related_pin} of {cell} does not reach the driver "
                             f"stage of Vi {vi} (gates {', '.join(driver.gates)})")
        vd = _nearest(options, f"Vd of {related_pin} to {output} in {cell}")[0]
    vd_is_pin = vd == related_pin

    input_stage = None
    v1 = None
    if not vd_is_pin:
        input_stage, v1 = _input_stage(groups, driver, related_pin, vd, cell)

    return Stages(
        cell=cell,
        output=output,
        related_pin=related_pin,
        output_stage=output_stage,
        vi=vi,
        driver_stage=driver,
        vd=vd,
        side_inputs=tuple(net for net in driver.gates if net != vd),
        vd_is_pin=vd_is_pin,
        input_stage=input_stage,
        v1=v1,
    )


# Subcircuit copy

def with_ports(subckt_text, nets, name):
    """Copy of the subcircuit named `name`, with internal nets added after its ports."""
    header = _header(subckt_text)
    devices = parse_devices(subckt_text)
    nets = list(nets)
    if not nets:
        raise StageError(f"no nets to add to the ports of {header.name}")
    if not name or len(name.split()) != 1 or name != name.strip():
        raise StageError(f"subcircuit name {name!r} is not a single word")

    known = {net for device in devices for net in (device.drain, device.gate, device.source, device.bulk)}
    for net in nets:
        if net in header.ports:
            raise StageError(f"net {net} is already a port of {header.name}")
        if net not in known:
            raise StageError(f"net {net} is not a net of {header.name}")
        if nets.count(net) > 1:
            raise StageError(f"net {net} is named {nets.count(net)} times for the ports of {header.name}")

    lines = subckt_text.splitlines(keepends=True)
    words = [".subckt", name] + header.ports + nets + header.params
    copy = lines[:header.first] + [" ".join(words) + "\n"]
    for line in lines[header.last + 1:]:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".ends" and words[1] == header.name:
            line = f"{words[0]} {name}\n"
        copy.append(line)
    return "".join(copy)
