"""Liberty writer"""

from typing import NamedTuple

import sympy
from sympy.logic.boolalg import simplify_logic

from aft_clock.benches.constraint import PUSHOUT, REACH, HOLD, RESOLUTION

CRITERION = (
    "Constraints are bisected to %.1f ps. A check whose correct outcome is an output change passes "
    "while the output's delay after the reference edge stays within %d%% of its value at a relaxed "
    "offset, the output reaches %d%% of its new level and still holds it when the window ends. "
    "A latch's setup is timed from the data edge instead, so its delay is the transparent delay from "
    "data to output. A clock gate's checks are judged on the gated clock and timed from the clock "
    "edge that closes its latch, or from the edge that ends a clock pulse. Removal, a latch's hold "
    "and a clock gate's blocked pulse pass while the output and the output stage's gate move less "
    "than %d%% of the swing. "
    "A non-sequential check of set against reset passes while the pin released last decides the "
    "stored value, the output ending within %d%% of the swing from the level that pin forces. "
    "A pulse width is never less than the full ramp of its edges."
    % (RESOLUTION * 1e12, round(PUSHOUT * 100), round(REACH * 100), round(HOLD * 100), round(HOLD * 100)))


def expression(logic, rename=None):
    """Liberty text of a sympy Boolean expression."""
    rename = rename or {}
    if logic is sympy.true:
        return "1"
    if logic is sympy.false:
        return "0"
    if isinstance(logic, sympy.Symbol):
        return rename.get(str(logic), str(logic))
    if isinstance(logic, sympy.Not):
        inner = logic.args[0]
        text = expression(inner, rename)
        return "!" + (text if isinstance(inner, sympy.Symbol) else "(%s)" % text)
    operators = {sympy.And: "&", sympy.Or: "|", sympy.Xor: "^"}
    for kind, operator in operators.items():
        if isinstance(logic, kind):
            parts = []
            for argument in sorted(logic.args, key=str):
                text = expression(argument, rename)
                if isinstance(argument, (sympy.And, sympy.Or, sympy.Xor)):
                    text = "(%s)" % text
                parts.append(text)
            return operator.join(parts)
    raise ValueError("no Liberty form for %s" % logic)


def sequential_groups(cell):
    """ff and latch groups of a cell model, with IQ and IQ_N as the state variables."""
    groups = []
    for number_, element in enumerate(cell.elements):
        suffix = "" if number_ == 0 else str(number_)
        variable1, variable2 = "IQ" + suffix, "IQ_N" + suffix
        rename = {element.output: variable1}
        attributes = []
        clock = expression(element.clock_reference.sympy())
        clear, preset = element.reset_reference, element.set_reference
        if element.kind == "flipflop":
            attributes.append(("clocked_on", clock))
            attributes.append(("next_state", expression(cell.expand(element.next_state()), rename)))
        else:
            attributes.append(("enable", clock))
            attributes.append(("data_in", expression(cell.expand(element.next_state()), rename)))
        if clear is not None:
            attributes.append(("clear", expression(clear.sympy())))
        if preset is not None:
            attributes.append(("preset", expression(preset.sympy())))
        if clear is not None and preset is not None:
            if element.dominance() is None:
                raise ValueError("%s: %s has a set and a reset but no SET_RESET_ACTIVE" % (cell.name, element.output))
            output, complement = element.dominance()
            attributes.append(("clear_preset_var1", "H" if output else "L"))
            attributes.append(("clear_preset_var2", "H" if complement else "L"))
        kind = "ff" if element.kind == "flipflop" else "latch"
        groups.append({"kind": kind, "variable1": variable1, "variable2": variable2,
                       "attributes": attributes, "output": element.output,
                       "complement": element.complement})
    return groups


class ScanMux(NamedTuple):
    data: str
    scan_in: str
    enable: str


def scan_mux(cell):
    """Data, scan input and scan enable of a mux-scan flip-flop, None for any other cell."""
    if len(cell.elements) != 1 or cell.elements[0].kind != "flipflop":
        return None
    element = cell.elements[0]

    # Hold the asynchronous inputs inactive
    inactive = {}
    for reference in (element.set_reference, element.reset_reference):
        if reference is not None:
            inactive[sympy.Symbol(reference.pin)] = sympy.true if reference.inverted else sympy.false
    next_state = simplify_logic(element.next_state().xreplace(inactive))

    symbols = next_state.free_symbols
    if len(symbols) != 3 or not all(str(symbol) in cell.inputs for symbol in symbols):
        return None

    # A mux reads the same with its select inverted and its legs swapped, so the logic cannot show
    # an active-low scan enable. The leg passed while the select is high is taken as the scan input.
    for select in sorted(symbols, key=str):
        high = simplify_logic(next_state.xreplace({select: sympy.true}))
        low = simplify_logic(next_state.xreplace({select: sympy.false}))
        if isinstance(high, sympy.Symbol) and isinstance(low, sympy.Symbol) and high != low:
            return ScanMux(str(low), str(high), str(select))
    return None


SCAN_SIGNAL_TYPES = ("test_scan_in", "test_scan_enable", "test_scan_out", "test_scan_out_inverted")


def scan_test_cell(cell, groups, pins):
    """test_cell data of a mux-scan flip-flop: its flip-flop with the scan enable inactive and its
    signal pins with their scan roles; None for any other cell."""
    scan = scan_mux(cell)
    if scan is None:
        return None
    group = groups[0]
    next_state = cell.elements[0].next_state().xreplace({sympy.Symbol(scan.enable): sympy.false})
    rename = {cell.elements[0].output: group["variable1"]}
    attributes = [(name, expression(simplify_logic(next_state), rename) if name == "next_state" else value)
                  for name, value in group["attributes"]]
    roles = {scan.scan_in: "test_scan_in", scan.enable: "test_scan_enable",
             group["variable1"]: "test_scan_out", group["variable2"]: "test_scan_out_inverted"}

    test_pins = []
    for pin in pins:
        entry = {"name": pin["name"], "direction": pin["direction"]}
        if pin["direction"] == "output":
            entry["function"] = pin["function"]
        role = roles.get(entry.get("function", pin["name"]))
        if role:
            entry["signal_type"] = role
        test_pins.append(entry)
    return {"sequential": [dict(group, attributes=attributes)], "pins": test_pins}


def number(value):
    return "%.6g" % value


def index_line(name, values):
    return '%s("%s");' % (name, ", ".join(number(v) for v in values))


class Writer:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def line(self, text=""):
        self.lines.append(("    " * self.depth + text) if text else "")

    def open(self, text):
        self.line(text + " {")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")

    def attribute(self, name, value, quote=True):
        if quote:
            self.line('%s : "%s";' % (name, value))
        else:
            self.line("%s : %s;" % (name, value))

    def table(self, name, template, index_1, values, index_2=None):
        self.open('%s ("%s")' % (name, template))
        self.line(index_line("index_1", index_1))
        if index_2 is not None:
            self.line(index_line("index_2", index_2))
            rows = ['"%s"' % ", ".join(number(v) for v in row) for row in values]
            self.line("values(%s);" % (", \\\n" + "    " * (self.depth + 1)).join(rows))
        else:
            self.line('values("%s");' % ", ".join(number(v) for v in values))
        self.close()

    def text(self):
        return "\n".join(self.lines) + "\n"


def templates(cells):
    """Template name and variables for every table shape that the cells use."""
    shapes = {}
    for cell in cells:
        for arc in cell["arcs"]:
            for name in ARC_TABLES.get(arc["timing_type"], ()):
                index_1, index_2 = arc_index(arc, name)
                shape = ("delay", len(index_1), len(index_2))
                shapes[shape] = ("delay_%dx%d" % shape[1:],
                                 ["input_net_transition", "total_output_net_capacitance"])
        for check in cell["checks"]:
            for name in check.get("tables", ()):
                index_1, index_2 = arc_index(check, name)
                if index_2 is None:
                    shape = ("width", len(index_1), 0)
                    shapes[shape] = ("width_%d" % shape[1], ["related_pin_transition"])
                else:
                    shape = ("constraint", len(index_1), len(index_2))
                    shapes[shape] = ("constraint_%dx%d" % shape[1:],
                                     ["related_pin_transition", "constrained_pin_transition"])
    return shapes


def template_of(shapes, kind, index_1, index_2=None):
    return shapes[(kind, len(index_1), 0 if index_2 is None else len(index_2))][0]


def write_header(out, library, corner, kit_cell, shapes, command, left_out=(), replaced=()):
    out.line("/* %s" % library)
    out.line("   Generated by aft-clock with: %s" % command)
    if replaced:
        out.line("   Every table but those replaced by an override file comes from aft-clock's own ngspice")
        out.line("   runs; do not edit.")
    else:
        out.line("   Every table comes from aft-clock's own ngspice runs; do not edit.")
    if left_out:
        out.line("   Measured but left out of this library, each under its row of the pending list:")
        for entry in left_out:
            out.line("     %s: %s" % (entry.label(), entry.row))
    for path in dict.fromkeys(replacement.path for replacement in replaced):
        out.line("   Replaced by %s, not measured by aft-clock:" % path)
        for replacement in replaced:
            if replacement.path == path:
                out.line("     %s" % replacement.summary())
    words = CRITERION.split()
    line = "  "
    for word in words:
        if len(line) + len(word) > 94:
            out.line(line)
            line = "  "
        line += " " + word
    out.line(line)
    out.line("*/")
    out.open('library ("%s")' % library)
    out.line('technology ("cmos");')
    out.attribute("delay_model", "table_lookup", quote=False)
    out.attribute("time_unit", "1ns")
    out.attribute("voltage_unit", "1V")
    out.attribute("current_unit", "1mA")
    out.attribute("leakage_power_unit", "1nW")
    out.attribute("pulling_resistance_unit", "1kohm")
    out.line('capacitive_load_unit (1, pf);')
    thresholds = kit_cell.thresholds
    for name in ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
                 "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                 "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_derate_from_library"):
        out.attribute(name, number(thresholds[name]), quote=False)
    out.attribute("nom_process", number(1.0), quote=False)
    out.attribute("nom_voltage", number(corner.vdd), quote=False)
    out.attribute("nom_temperature", number(corner.temp), quote=False)
    out.attribute("default_operating_conditions", corner.name)
    out.open('operating_conditions ("%s")' % corner.name)
    out.attribute("process", number(1.0), quote=False)
    out.attribute("voltage", number(corner.vdd), quote=False)
    out.attribute("temperature", number(corner.temp), quote=False)
    out.close()
    for name, level in (("VPWR", corner.vdd), ("VGND", 0.0), ("VPB", corner.vdd), ("VNB", 0.0)):
        out.line('voltage_map ("%s", %s);' % (name, number(level)))
    for (kind, first, second), (name, variables) in sorted(shapes.items()):
        out.open('lu_table_template ("%s")' % name)
        for k, variable in enumerate(variables):
            out.attribute("variable_%d" % (k + 1), variable, quote=False)
        out.line(index_line("index_1", range(1, first + 1)))
        if second:
            out.line(index_line("index_2", range(1, second + 1)))
        out.close()


CLOCK_GATE_ROLES = ("clock_gate_clock_pin", "clock_gate_enable_pin", "clock_gate_out_pin")


def write_cell(out, cell, shapes):
    out.line()
    out.open('cell ("%s")' % cell["cell"])
    out.attribute("area", number(cell["area"]), quote=False)
    if cell.get("clock_gating_integrated_cell"):
        out.attribute("clock_gating_integrated_cell", cell["clock_gating_integrated_cell"])
    for pin, pg_type in cell["pg_pins"].items():
        out.open('pg_pin ("%s")' % pin)
        out.attribute("voltage_name", pin)
        out.attribute("pg_type", pg_type, quote=False)
        out.close()
    write_sequential(out, cell["sequential"])
    for pin in cell["pins"]:
        write_pin(out, cell, pin, shapes)
    if cell.get("test_cell"):
        write_test_cell(out, cell["test_cell"])
    out.close()


def write_sequential(out, groups):
    for group in groups:
        out.open('%s ("%s", "%s")' % (group["kind"], group["variable1"], group["variable2"]))
        for name, value in group["attributes"]:
            out.attribute(name, value)
        out.close()


def write_test_cell(out, test_cell):
    out.open("test_cell ()")
    write_sequential(out, test_cell["sequential"])
    for pin in test_cell["pins"]:
        out.open('pin ("%s")' % pin["name"])
        out.attribute("direction", pin["direction"], quote=False)
        if "function" in pin:
            out.attribute("function", pin["function"])
        if "signal_type" in pin:
            out.attribute("signal_type", pin["signal_type"], quote=False)
        out.close()
    out.close()


def write_pin(out, cell, pin, shapes):
    out.open('pin ("%s")' % pin["name"])
    out.attribute("direction", pin["direction"], quote=False)
    if pin.get("clock"):
        out.attribute("clock", "true", quote=False)
    for role in CLOCK_GATE_ROLES:
        if pin.get(role):
            out.attribute(role, "true", quote=False)
    if pin["direction"] == "input":
        rise, fall = pin["rise_capacitance"], pin["fall_capacitance"]
        out.attribute("capacitance", number((rise + fall) / 2), quote=False)
        out.attribute("rise_capacitance", number(rise), quote=False)
        out.attribute("fall_capacitance", number(fall), quote=False)
        out.attribute("max_transition", number(pin["max_transition"]), quote=False)
    else:
        out.attribute("function", pin["function"])
        out.attribute("max_capacitance", number(pin["max_capacitance"]), quote=False)
    out.attribute("related_power_pin", "VPWR")
    out.attribute("related_ground_pin", "VGND")
    for check in cell["checks"]:
        if check["pin"] == pin["name"]:
            write_check(out, check, shapes)
    for arc in cell["arcs"]:
        if arc["pin"] == pin["name"]:
            write_arc(out, arc, shapes)
    out.close()


def write_condition(out, group):
    if group.get("when"):
        out.attribute("when", group["when"])
        out.attribute("sdf_cond", group["sdf_cond"])


def write_check(out, check, shapes):
    out.open("timing ()")
    out.attribute("related_pin", check["related_pin"])
    out.attribute("timing_type", check["timing_type"], quote=False)
    if check.get("related_output_pin"):
        out.attribute("related_output_pin", check["related_output_pin"])
    write_condition(out, check)
    for name in ("rise_constraint", "fall_constraint"):
        if name in check:
            index_1, index_2 = arc_index(check, name)
            template = template_of(shapes, "width" if index_2 is None else "constraint", index_1, index_2)
            out.table(name, template, index_1, check[name], index_2)
    out.close()


def write_arc(out, arc, shapes):
    out.open("timing ()")
    out.attribute("related_pin", arc["related_pin"])
    out.attribute("timing_type", arc["timing_type"], quote=False)
    out.attribute("timing_sense", arc["timing_sense"], quote=False)
    write_condition(out, arc)
    for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        if name in arc:
            index_1, index_2 = arc_index(arc, name)
            template = template_of(shapes, "delay", index_1, index_2)
            out.table(name, template, index_1, arc[name], index_2)
    out.close()


def arc_index(group, table):
    """Indices of one table of an arc or check; a table whose grid gained points carries its own."""
    index_1, index_2 = group.get("indices", {}).get(table, (group["index_1"], group.get("index_2")))
    return index_1, index_2


ARC_TABLES = {
    "rising_edge": ("cell_rise", "rise_transition", "cell_fall", "fall_transition"),
    "falling_edge": ("cell_rise", "rise_transition", "cell_fall", "fall_transition"),
    "clear": ("cell_fall", "fall_transition"),
    "preset": ("cell_rise", "rise_transition"),
    "combinational": ("cell_rise", "rise_transition", "cell_fall", "fall_transition"),
}


class RecordError(ValueError):
    pass


def _shape(values):
    if values and isinstance(values[0], list):
        return (len(values), len(values[0]), all(len(row) == len(values[0]) for row in values))
    return (len(values), 0, True)


def check_record(cell):
    """Refuse a record with a missing or misshapen table, before anything is written."""
    name = cell.get("cell", "?")
    for pin in cell["pins"]:
        if pin["direction"] == "input":
            for key in ("rise_capacitance", "fall_capacitance"):
                if not isinstance(pin.get(key), (int, float)):
                    raise RecordError("%s pin %s has no %s" % (name, pin["name"], key))
    for arc in cell["arcs"]:
        where = "%s %s to %s %s" % (name, arc["related_pin"], arc["pin"], arc["timing_type"])
        if arc["timing_type"] not in ARC_TABLES:
            raise RecordError("%s: no tables are known for this timing type" % where)
        for table in ARC_TABLES[arc["timing_type"]]:
            if table not in arc:
                raise RecordError("%s has no %s" % (where, table))
            index_1, index_2 = arc_index(arc, table)
            wanted = (len(index_1), len(index_2), True)
            if _shape(arc[table]) != wanted:
                raise RecordError("%s: %s is not %d by %d" % (where, table, wanted[0], wanted[1]))
    for check in cell["checks"]:
        where = "%s %s %s against %s" % (name, check["timing_type"], check["pin"], check["related_pin"])
        if not check.get("tables"):
            raise RecordError("%s names no tables" % where)
        if "index_1" not in check:
            raise RecordError("%s has no measured table" % where)
        for table in check["tables"]:
            if table not in check:
                raise RecordError("%s has no %s" % (where, table))
            index_1, index_2 = arc_index(check, table)
            wanted = (len(index_1), len(index_2) if index_2 is not None else 0, True)
            if _shape(check[table]) != wanted:
                raise RecordError("%s: %s has the wrong size" % (where, table))
    if cell.get("test_cell") is not None:
        check_test_cell(cell)


def check_test_cell(cell):
    """Refuse a test_cell without one flip-flop, with other pins than its cell or with a scan
    role missing, doubled or unknown."""
    name = cell.get("cell", "?")
    test_cell = cell["test_cell"]
    groups = test_cell.get("sequential") or []
    if len(groups) != 1 or groups[0].get("kind") != "ff":
        raise RecordError("%s: the test_cell holds %d sequential groups, not one ff" % (name, len(groups)))
    if "next_state" not in dict(groups[0].get("attributes", ())):
        raise RecordError("%s: the test_cell ff has no next_state" % name)
    names = [pin.get("name") for pin in test_cell.get("pins", ())]
    if names != [pin["name"] for pin in cell["pins"]]:
        raise RecordError("%s: the test_cell pins %s are not the cell's pins" % (name, " ".join(map(str, names))))

    roles = [pin["signal_type"] for pin in test_cell["pins"] if "signal_type" in pin]
    unknown = sorted(set(roles) - set(SCAN_SIGNAL_TYPES))
    if unknown:
        raise RecordError("%s: unknown signal_type %s in the test_cell" % (name, ", ".join(unknown)))
    for role in ("test_scan_in", "test_scan_enable"):
        if roles.count(role) != 1:
            raise RecordError("%s: the test_cell has %d %s pins, not one" % (name, roles.count(role), role))
    if not {"test_scan_out", "test_scan_out_inverted"} & set(roles):
        raise RecordError("%s: the test_cell has no scan output" % name)


def library_text(library, corner, kit_cell, cells, command, left_out=(), replaced=()):
    """Text of a library; `left_out` holds the entries of the groups dropped from its cells, and
    `replaced` the tables that override files replaced."""
    for cell in cells:
        check_record(cell)
    shapes = templates(cells)
    out = Writer()
    write_header(out, library, corner, kit_cell, shapes, command, left_out, replaced)
    for cell in cells:
        write_cell(out, cell, shapes)
    out.close()
    return out.text()
