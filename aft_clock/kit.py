"""Process kit reader."""

import os
import re
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty
from liberty.types import EscapedString


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    table: str


@dataclass(frozen=True)
class KitCorner(Corner):
    liberty: Path


CORNERS = {
    "tt": Corner("tt", "tt", 1.80, 25.0, "tt_025C_1v80"),
    "ss": Corner("ss", "ss", 1.60, 100.0, "ss_100C_1v60"),
    "ff": Corner("ff", "ff", 1.95, 100.0, "ff_100C_1v95"),
}

DEFAULT_PDK_ROOT = "/opt/pdk"

THRESHOLD_NAMES = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)

UNIT_NAMES = (
    "time_unit",
    "voltage_unit",
    "current_unit",
    "leakage_power_unit",
    "pulling_resistance_unit",
    "capacitive_load_unit",
)

DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
DELAY_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
CONSTRAINT_VARIABLE = "related_pin_transition"

# Grids are returned as read, so the kit must state them in ns and pF
TIME_UNIT = (1.0, "ns")
LOAD_UNIT = (1.0, "pf")

# Allowed difference between the corner table and the Liberty header (V, C)
MATCH_TOLERANCE = 1e-6


@dataclass(frozen=True)
class OperatingConditions:
    name: str
    process: float
    voltage: float
    temperature: float


@dataclass
class CellInfo:
    name: str
    corner: KitCorner
    liberty: Path
    lef: Path
    spice: Path
    transitions: list
    loads: dict
    constraint_transitions: list
    thresholds: dict
    units: dict
    nom_voltage: float
    nom_temperature: float
    nom_process: float
    operating_conditions: OperatingConditions
    voltage_map: dict
    pg_pins: dict
    pins: dict
    area: float
    width: float
    height: float
    subckt: str
    ports: list


@dataclass(frozen=True)
class _LibertyCell:
    transitions: tuple
    loads: tuple
    constraint_transitions: tuple
    thresholds: tuple
    units: tuple
    nom_voltage: float
    nom_temperature: float
    nom_process: float
    operating_conditions: OperatingConditions
    voltage_map: tuple
    pg_pins: tuple
    pins: tuple


_liberty_cache = {}
_lef_cache = {}

_FIRST_CELL = re.compile(r"^[ \t]*cell\s*\(", re.M)
_LIBERTY_TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|/\*.*?\*/|[{}]', re.S)
_UNIT = re.compile(r"^\s*([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*([A-Za-z]+)\s*$")


def clear_cache():
    _liberty_cache.clear()
    _lef_cache.clear()


def _file_stamp(path):
    try:
        status = path.stat()
    except OSError as error:
        raise KitError(f"cannot read {path}: {error.strerror}") from error
    return status.st_mtime_ns, status.st_size


def _read_text(path, what):
    try:
        return path.read_text(encoding="utf-8", errors="replace")
    except OSError as error:
        raise KitError(f"cannot read {what} {path}: {error.strerror}") from error


# Liberty

def _group_end(text, open_brace):
    depth = 0
    for token in _LIBERTY_TOKEN.finditer(text, open_brace):
        symbol = token.group()
        if symbol == "{":
            depth += 1
        elif symbol == "}":
            depth -= 1
            if depth == 0:
                return token.end()
    return None


def _line_of(text, position):
    return text.count("\n", 0, position) + 1


def _slice_liberty(text, path, cell):
    first_cell = _FIRST_CELL.search(text)
    if first_cell is None:
        raise KitError(f"Liberty {path} holds no cell group")

    # Find the name with str.find first because a multiline regex over the
    # whole 12 MB file takes about 0.3 s.
    pattern = re.compile(r'[ \t]*cell\s*\(\s*"?' + re.escape(cell) + r'"?\s*\)\s*\{')
    matches = []
    position = text.find(cell, first_cell.start())
    while position >= 0:
        line_start = text.rfind("\n", 0, position) + 1
        match = pattern.match(text, line_start)
        if match is not None and (not matches or matches[-1].start() != line_start):
            matches.append(match)
        position = text.find(cell, position + len(cell))
    if not matches:
        raise KitError(f"cell {cell} is not in Liberty {path}")
    if len(matches) > 1:
        lines = ", ".join(str(_line_of(text, match.start())) for match in matches)
        raise KitError(f"cell {cell} is defined {len(matches)} times in Liberty {path} (lines {lines})")

    start = matches[0].start()
    end = _group_end(text, matches[0].end() - 1)
    if end is None:
        raise KitError(
            f"cell {cell} in Liberty {path} (line {_line_of(text, start)}) has no closing brace")
    return text[:first_cell.start()], text[start:end], _line_of(text, start)


def _parse_sliced(header, block, block_line, path, cell):
    try:
        return parse_liberty(header + block + "\n}\n")
    except LibertyParserError as error:
        cause = getattr(error, "e", error)
        line = getattr(error, "line_num", None)
        header_lines = header.count("\n")
        if line is None:
            where = ""
        elif line < header_lines:
            where = f" near line {line + 1}"
        else:
            where = f" near line {block_line + line - header_lines}"
        raise KitError(
            f"cannot parse Liberty {path} (header or cell {cell}){where}: {cause!r}") from error


def _single(group, name, where):
    values = [attribute.value for attribute in group.attributes if attribute.name == name]
    if not values:
        raise KitError(f"{where} has no {name}")
    if len(values) > 1:
        raise KitError(f"{where} has {len(values)} {name} attributes")
    return values[0]


def _text(value, name, where):
    if isinstance(value, EscapedString):
        return value.value
    if isinstance(value, str):
        return value
    raise KitError(f"{name} of {where} is not a name: {value!r}")


def _number(value, name, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise KitError(f"{name} of {where} is not a number: {value!r}")
    return float(value)


def _unit(value, name, where):
    if isinstance(value, list):
        if len(value) != 2:
            raise KitError(f"{name} of {where} must have a number and a unit: {value!r}")
        return (_number(value[0], name, where), _text(value[1], name, where))
    match = _UNIT.match(_text(value, name, where))
    if match is None:
        raise KitError(f"{name} of {where} is not a number with a unit: {value!r}")
    return (float(match.group(1)), match.group(2))


def _index(table, key, where):
    if len(table.args) == 1 and _text(table.args[0], "template", where) == "scalar":
        raise KitError(f"{where} is a scalar table without {key}")
    values = [attribute.value for attribute in table.attributes if attribute.name == key]
    if not values:
        raise KitError(f"{where} has no {key}")
    if len(values) > 1:
        raise KitError(f"{where} has {len(values)} {key} attributes")
    arguments = values[0]
    if not isinstance(arguments, list) or len(arguments) != 1:
        raise KitError(f"{key} of {where} is not one quoted list: {arguments!r}")
    text = _text(arguments[0], key, where).replace("\\\n", " ")

    points = []
    for item in text.split(","):
        try:
            points.append(float(item))
        except ValueError:
            raise KitError(f"{key} of {where} holds a bad number: {item.strip()!r}") from None
    for previous, point in zip(points, points[1:]):
        if point <= previous:
            raise KitError(f"{key} of {where} does not increase: {points}")
    return tuple(points)


def _templates(library, where):
    templates = {}
    for group in library.get_groups("lu_table_template"):
        if len(group.args) != 1:
            raise KitError(f"lu_table_template in {where} has arguments {group.args!r}")
        name = _text(group.args[0], "lu_table_template", where)
        variables = []
        for key in ("variable_1", "variable_2", "variable_3"):
            values = group.get_attributes(key)
            if values:
                variables.append(_text(values[0], key, f"template {name}"))
        templates[name] = tuple(variables)
    return templates


def _check_variables(table, templates, expected, where):
    if len(table.args) != 1:
        raise KitError(f"{where} has template arguments {table.args!r}")
    name = _text(table.args[0], "template", where)
    if name not in templates:
        raise KitError(f"{where} uses template {name}, which the header does not define")
    variables = templates[name]
    if variables[:len(expected)] != expected:
        raise KitError(
            f"{where} uses template {name} with variables {variables}, expected {expected}")


def _header(library, where):
    thresholds = {}
    for name in THRESHOLD_NAMES:
        thresholds[name] = _number(_single(library, name, where), name, where)
    for name in THRESHOLD_NAMES[:-1]:
        if not 0.0 < thresholds[name] < 100.0:
            raise KitError(f"{name} of {where} is outside 0 to 100 %: {thresholds[name]}")
    for edge in ("rise", "fall"):
        lower = thresholds[f"slew_lower_threshold_pct_{edge}"]
        upper = thresholds[f"slew_upper_threshold_pct_{edge}"]
        if lower >= upper:
            raise KitError(
                f"slew thresholds of {where} for {edge} are not ordered: lower {lower}, upper {upper}")
    derate = thresholds["slew_derate_from_library"]
    if not 0.0 < derate <= 1.0:
        raise KitError(f"slew_derate_from_library of {where} is outside 0 to 1: {derate}")

    units = {}
    for name in UNIT_NAMES:
        units[name] = _unit(_single(library, name, where), name, where)
    time_unit = units["time_unit"]
    if (time_unit[0], time_unit[1].lower()) != TIME_UNIT:
        raise KitError(f"time_unit of {where} is {units['time_unit']}, the reader takes only 1 ns")
    load_unit = units["capacitive_load_unit"]
    if (load_unit[0], load_unit[1].lower()) != LOAD_UNIT:
        raise KitError(
            f"capacitive_load_unit of {where} is {units['capacitive_load_unit']}, the reader takes only 1 pF")

    nominal = {
        name: _number(_single(library, name, where), name, where)
        for name in ("nom_voltage", "nom_temperature", "nom_process")
    }

    default_name = _text(
        _single(library, "default_operating_conditions", where), "default_operating_conditions", where)
    groups = [
        group for group in library.get_groups("operating_conditions")
        if group.args and _text(group.args[0], "operating_conditions", where) == default_name
    ]
    if len(groups) != 1:
        raise KitError(
            f"{where} has {len(groups)} operating_conditions groups named {default_name}, expected 1")
    conditions_where = f"operating_conditions {default_name} of {where}"
    conditions = OperatingConditions(
        name=default_name,
        process=_number(_single(groups[0], "process", conditions_where), "process", conditions_where),
        voltage=_number(_single(groups[0], "voltage", conditions_where), "voltage", conditions_where),
        temperature=_number(
            _single(groups[0], "temperature", conditions_where), "temperature", conditions_where),
    )

    voltage_map = {}
    for arguments in library.get_attributes("voltage_map"):
        if not isinstance(arguments, list) or len(arguments) != 2:
            raise KitError(f"voltage_map of {where} is not a name and a voltage: {arguments!r}")
        supply = _text(arguments[0], "voltage_map", where)
        voltage_map[supply] = _number(arguments[1], f"voltage_map {supply}", where)
    if not voltage_map:
        raise KitError(f"{where} has no voltage_map")

    return thresholds, units, nominal, conditions, voltage_map


def _same_grid(grids, what, where):
    reference_table, reference = grids[0]
    for table, grid in grids[1:]:
        if grid != reference:
            raise KitError(
                f"{what} of {where} disagree: {reference_table} has {list(reference)}, "
                f"{table} has {list(grid)}")
    return reference


def _cell(library, cell, templates, voltage_map, where):
    cells = library.get_groups("cell")
    if len(cells) != 1:
        raise KitError(f"sliced Liberty of {where} holds {len(cells)} cells, expected 1")
    group = cells[0]

    pg_pins = {}
    for pg_pin in group.get_groups("pg_pin"):
        if len(pg_pin.args) != 1:
            raise KitError(f"pg_pin group of {where} has arguments {pg_pin.args!r}")
        name = _text(pg_pin.args[0], "pg_pin", where)
        pin_where = f"pg_pin {name} of {where}"
        pg_pins[name] = _text(_single(pg_pin, "pg_type", pin_where), "pg_type", pin_where)
        voltage_name = _text(_single(pg_pin, "voltage_name", pin_where), "voltage_name", pin_where)
        if voltage_name not in voltage_map:
            raise KitError(f"{pin_where} names voltage {voltage_name}, which has no voltage_map")
    if not pg_pins:
        raise KitError(f"{where} has no pg_pin groups")

    pins = {}
    transitions = []
    loads = {}
    constraints = []
    for pin in group.get_groups("pin"):
        if len(pin.args) != 1:
            raise KitError(f"pin group of {where} has arguments {pin.args!r}")
        name = _text(pin.args[0], "pin", where)
        pin_where = f"pin {name} of {where}"
        pins[name] = _text(_single(pin, "direction", pin_where), "direction", pin_where)

        pin_loads = []
        for timing in pin.get_groups("timing"):
            related = timing.get_attributes("related_pin")
            arc = f"{_text(related[0], 'related_pin', pin_where)} to {name}" if related else name
            for table in timing.groups:
                table_where = f"{table.group_name} of arc {arc} in {where}"
                if table.group_name in DELAY_TABLES:
                    index_1 = _index(table, "index_1", table_where)
                    index_2 = _index(table, "index_2", table_where)
                    _check_variables(table, templates, DELAY_VARIABLES, table_where)
                    transitions.append((table_where, index_1))
                    pin_loads.append((table_where, index_2))
                elif table.group_name in CONSTRAINT_TABLES:
                    index_1 = _index(table, "index_1", table_where)
                    _check_variables(table, templates, (CONSTRAINT_VARIABLE,), table_where)
                    constraints.append((table_where, index_1))
        if pin_loads:
            loads[name] = _same_grid(pin_loads, "load indices (index_2)", f"pin {name}")

    if not transitions:
        raise KitError(f"{where} has no delay tables ({', '.join(DELAY_TABLES)})")
    if not constraints:
        raise KitError(f"{where} has no constraint tables ({', '.join(CONSTRAINT_TABLES)})")

    return (
        _same_grid(transitions, "transition indices (index_1)", "delay tables"),
        tuple(loads.items()),
        _same_grid(constraints, "transition indices (index_1)", "constraint tables"),
        tuple(pg_pins.items()),
        tuple(pins.items()),
    )


def read_liberty_cell(path, cell):
    path = Path(path)
    stamp = _file_stamp(path)
    key = (path.resolve(), cell)
    cached = _liberty_cache.get(key)
    if cached is not None and cached[0] == stamp:
        return cached[1]

    text = _read_text(path, "Liberty")

    # Read indices only. The parser gets the header and this one cell, and
    # no table values are returned or stored.
    header, block, block_line = _slice_liberty(text, path, cell)
    library = _parse_sliced(header, block, block_line, path, cell)

    where = f"Liberty {path}"
    thresholds, units, nominal, conditions, voltage_map = _header(library, where)
    templates = _templates(library, where)
    transitions, loads, constraints, pg_pins, pins = _cell(
        library, cell, templates, voltage_map, f"cell {cell} in {where}")

    result = _LibertyCell(
        transitions=transitions,
        loads=loads,
        constraint_transitions=constraints,
        thresholds=tuple(thresholds.items()),
        units=tuple(units.items()),
        nom_voltage=nominal["nom_voltage"],
        nom_temperature=nominal["nom_temperature"],
        nom_process=nominal["nom_process"],
        operating_conditions=conditions,
        voltage_map=tuple(voltage_map.items()),
        pg_pins=pg_pins,
        pins=pins,
    )
    _liberty_cache[key] = (stamp, result)
    return result


# LEF

def read_lef_size(path, cell):
    path = Path(path)
    stamp = _file_stamp(path)
    key = (path.resolve(), cell)
    cached = _lef_cache.get(key)
    if cached is not None and cached[0] == stamp:
        return cached[1]

    text = _read_text(path, "LEF")
    name = re.escape(cell)
    starts = list(re.finditer(r"^[ \t]*MACRO[ \t]+" + name + r"[ \t]*$", text, re.M))
    if not starts:
        raise KitError(f"cell {cell} is not in LEF {path}")
    if len(starts) > 1:
        raise KitError(f"cell {cell} has {len(starts)} MACRO blocks in LEF {path}")
    end = re.compile(r"^[ \t]*END[ \t]+" + name + r"[ \t]*$", re.M).search(text, starts[0].end())
    if end is None:
        raise KitError(f"MACRO {cell} in LEF {path} has no END {cell}")

    block = text[starts[0].end():end.start()]
    sizes = re.findall(r"^[ \t]*SIZE[ \t]+(\S+)[ \t]+BY[ \t]+(\S+)[ \t]*;", block, re.M)
    if len(sizes) != 1:
        raise KitError(f"MACRO {cell} in LEF {path} has {len(sizes)} SIZE statements, expected 1")
    try:
        width, height = float(sizes[0][0]), float(sizes[0][1])
    except ValueError:
        raise KitError(f"SIZE of MACRO {cell} in LEF {path} is not numeric: {sizes[0]}") from None
    if width <= 0.0 or height <= 0.0:
        raise KitError(f"SIZE of MACRO {cell} in LEF {path} is not positive: {width} BY {height}")

    _lef_cache[key] = (stamp, (width, height))
    return width, height


# SPICE

def read_subckt(path, cell):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"netlist {path} for subckt {cell} does not exist")
    return subckt_in_text(_read_text(path, "netlist"), cell, f"netlist {path}")


def subckt_in_text(text, cell, where="the netlist"):
    """Text and ports of one subcircuit of a netlist's text."""
    lines = text.splitlines(keepends=True)
    starts = []
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            starts.append(number)
    if not starts:
        raise KitError(f"subckt {cell} is not in {where}")
    if len(starts) > 1:
        raise KitError(f"subckt {cell} is defined {len(starts)} times in {where}")
    start = starts[0]

    words = lines[start].split()[2:]
    following = start + 1
    while following < len(lines) and lines[following].lstrip().startswith("+"):
        words.extend(lines[following].lstrip()[1:].split())
        following += 1
    ports = []
    for word in words:
        if "=" in word or word.lower() == "params:":
            break
        ports.append(word)
    if not ports:
        raise KitError(f"subckt {cell} in {where} has no ports")

    for number in range(following, len(lines)):
        words = lines[number].split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            raise KitError(
                f"subckt {cell} in {where} (line {start + 1}) holds a nested .subckt "
                f"at line {number + 1}")
        if keyword == ".ends":
            return "".join(lines[start:number + 1]), ports
    raise KitError(f"subckt {cell} in {where} (line {start + 1}) has no .ends")


# Kit

class Kit:
    def __init__(self, pdk_root=None, pdk="sky130A", library="sky130_fd_sc_hd"):
        if pdk_root is None:
            pdk_root = os.environ.get("PDK_ROOT", DEFAULT_PDK_ROOT)
            if not pdk_root:
                raise KitError("PDK_ROOT is set but empty")
        self.root = Path(pdk_root)
        self.pdk = pdk
        self.library = library

        if not self.root.is_dir():
            raise KitError(f"PDK root {self.root} does not exist (PDK_ROOT or pdk_root)")
        if not (self.root / pdk).is_dir():
            raise KitError(f"PDK {pdk} does not exist under {self.root}")
        if not self.library_dir.is_dir():
            raise KitError(f"library {library} of PDK {pdk} does not exist: {self.library_dir}")

    @property
    def library_dir(self):
        return self.root / self.pdk / "libs.ref" / self.library

    @property
    def lef(self):
        return self.library_dir / "lef" / f"{self.library}.lef"

    @property
    def spice(self):
        return self.library_dir / "spice" / f"{self.library}.spice"

    @property
    def model_library(self):
        path = self.root / self.pdk / "libs.tech" / "combined" / "sky130.lib.spice"
        if not path.is_file():
            raise KitError(f"device model library {path} does not exist")
        return path

    def liberty(self, corner):
        return self.library_dir / "lib" / f"{self.library}__{corner.table}.lib"

    def corner(self, name):
        if name not in CORNERS:
            raise KitError(f"corner {name!r} does not exist, the corners are {', '.join(CORNERS)}")
        corner = CORNERS[name]
        liberty = self.liberty(corner)
        if not liberty.is_file():
            raise KitError(f"Liberty {liberty} of corner {name} does not exist")

        # Check the model section
        models = self.model_library
        text = _read_text(models, "device model library")
        section = re.escape(corner.process)
        if not re.search(r"^\.lib[ \t]+" + section + r"[ \t]*$", text, re.M | re.I):
            raise KitError(f"device model library {models} has no section .lib {corner.process}")
        if not re.search(r"^\.endl[ \t]+" + section + r"[ \t]*$", text, re.M | re.I):
            raise KitError(f"section {corner.process} of {models} has no .endl")

        return KitCorner(corner.name, corner.process, corner.vdd, corner.temp, corner.table, liberty)

    def subckt(self, cell, netlist=None):
        return read_subckt(self.spice if netlist is None else Path(netlist), cell)

    def cell(self, cell, corner):
        corner = self.corner(corner)
        liberty = read_liberty_cell(corner.liberty, cell)

        # Check the Liberty against the corner table
        if abs(liberty.nom_voltage - corner.vdd) > MATCH_TOLERANCE:
            raise KitError(
                f"nom_voltage {liberty.nom_voltage} V of {corner.liberty} does not match "
                f"corner {corner.name} ({corner.vdd} V)")
        if abs(liberty.nom_temperature - corner.temp) > MATCH_TOLERANCE:
            raise KitError(
                f"nom_temperature {liberty.nom_temperature} C of {corner.liberty} does not match "
                f"corner {corner.name} ({corner.temp} C)")

        width, height = read_lef_size(self.lef, cell)
        text, ports = self.subckt(cell)

        # Check the Liberty pins against the subckt ports
        pins = {name for name, direction in liberty.pins if direction != "internal"}
        pins |= set(dict(liberty.pg_pins))
        if pins != set(ports):
            raise KitError(
                f"pins of {cell} in {corner.liberty} ({' '.join(sorted(pins))}) differ from "
                f"the ports of its subckt in {self.spice} ({' '.join(sorted(ports))})")

        return CellInfo(
            name=cell,
            corner=corner,
            liberty=corner.liberty,
            lef=self.lef,
            spice=self.spice,
            transitions=list(liberty.transitions),
            loads={pin: list(grid) for pin, grid in liberty.loads},
            constraint_transitions=list(liberty.constraint_transitions),
            thresholds=dict(liberty.thresholds),
            units=dict(liberty.units),
            nom_voltage=liberty.nom_voltage,
            nom_temperature=liberty.nom_temperature,
            nom_process=liberty.nom_process,
            operating_conditions=liberty.operating_conditions,
            voltage_map=dict(liberty.voltage_map),
            pg_pins=dict(liberty.pg_pins),
            pins=dict(liberty.pins),
            area=width * height,
            width=width,
            height=height,
            subckt=text,
            ports=ports,
        )
