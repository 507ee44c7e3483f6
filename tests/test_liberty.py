"""Liberty writer tests"""

import copy
import json
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
import sympy
from liberty.parser import parse_liberty
from liberty.types import EscapedString

from aft_clock import characterize, left_out
from aft_clock.characterize import CharacterizeError, Context, cell_record
from aft_clock.files import write_atomic
from aft_clock.liberty import expression, library_text, sequential_groups

ROOT = Path(__file__).resolve().parents[1]
CELL_PATH = ROOT / "cells" / "sky130_fd_sc_hd__dfrtp_4.eqn"
CELL = "sky130_fd_sc_hd__dfrtp_4"
LIBRARY = "aftclock_tt"
COMMAND = "aft-clock characterize --corner tt cells/sky130_fd_sc_hd__dfrtp_4.eqn"


# Synthetic job results in the form that run_job returns

def delay_table(base, rows, columns):
    return [[round(base + 0.01 * i + 0.1 * j, 6) for j in range(columns)] for i in range(rows)]


def job_results(context):
    """Made-up results whose tables all differ, so that a swapped table shows."""
    capacitance = {pin: {"rise": 0.0017 + 0.0001 * k, "fall": 0.00165 + 0.0001 * k, "state": "made up"}
                   for k, pin in enumerate(context.cell.inputs)}
    results = [{"kind": "pincap", "pins": capacitance}]
    transitions = [t * 1e9 for t in context.transitions]
    for number, arc in enumerate(context.arcs()):
        loads = context.loads(arc.output)
        results.append({
            "kind": "direct", "arc": arc.name(), "output": arc.output, "related_pin": arc.related_pin,
            "timing_type": arc.timing_type, "timing_sense": arc.timing_sense, "output_edge": arc.output_edge,
            "index_1": transitions, "index_2": loads,
            "groups": [{"states": ["all"], "when": None, "sdf_cond": None,
                        "delay": delay_table(0.3 + 0.05 * number, len(transitions), len(loads)),
                        "transition": delay_table(0.02 + 0.003 * number, len(transitions), len(loads))}]})
    related = [t * 1e9 for t in context.constraint_transitions]
    for number, check in enumerate(context.checks):
        for side, edge in enumerate(check.edges):
            width = check.kind == "min_pulse_width"
            base = 0.1 + 0.02 * number + 0.007 * side
            results.append({
                "kind": "constraint", "check": number, "pin": check.pin, "related_pin": check.related_pin,
                "timing_type": check.timing_type, "edge": edge, "when": check.when, "sdf_cond": check.sdf_cond,
                "index_1": related, "index_2": None if width else related,
                "values": ([round(base + 0.01 * i, 6) for i in range(len(related))] if width
                           else delay_table(base, len(related), len(related)))})
    return results


@pytest.fixture(scope="module")
def context():
    return Context(CELL_PATH, "tt")


@pytest.fixture(scope="module")
def results(context):
    return job_results(context)


@pytest.fixture(scope="module")
def record(context, results):
    return cell_record(context, results)


def write_library(context, records, path):
    write_atomic(path, library_text(LIBRARY, context.corner, context.info, records, COMMAND))
    return path


@pytest.fixture(scope="module")
def library_file(context, record, tmp_path_factory):
    path = write_library(context, [record], tmp_path_factory.mktemp("lib") / "aftclock_tt.lib")
    print("liberty: wrote %s" % path)
    return path


@pytest.fixture(scope="module")
def library(library_file):
    return parse_liberty(library_file.read_text())


def text(value):
    return value.value if isinstance(value, EscapedString) else value


def attributes(group):
    return {attribute.name: text(attribute.value) for attribute in group.attributes}


def named(groups, name):
    found = [group for group in groups if text(group.args[0]) == name]
    assert len(found) == 1, (name, [group.args for group in groups])
    return found[0]


def cell_group(library):
    return named(library.get_groups("cell"), CELL)


def timings(library, pin, timing_type, related_pin=None):
    groups = named(cell_group(library).get_groups("pin"), pin).get_groups("timing")
    found = [group for group in groups if attributes(group)["timing_type"] == timing_type
             and (related_pin is None or attributes(group)["related_pin"] == related_pin)]
    assert found, (pin, timing_type)
    return found


def result_of(results, **keys):
    found = [r for r in results if all(r.get(k) == v for k, v in keys.items())]
    assert len(found) == 1, keys
    return found[0]


# Header

def test_library_name_and_units(library, library_file):
    assert library.group_name == "library" and text(library.args[0]) == LIBRARY
    header = attributes(library)
    assert header["time_unit"] == "1ns"
    assert header["capacitive_load_unit"] == [1, "pf"]
    assert header["voltage_unit"] == "1V"
    assert "capacitive_load_unit (1, pf);" in library_file.read_text()


def test_thresholds(library):
    header = attributes(library)
    for name in ("input_threshold_pct", "output_threshold_pct"):
        assert header[name + "_rise"] == 50 and header[name + "_fall"] == 50
    for edge in ("rise", "fall"):
        assert header["slew_lower_threshold_pct_" + edge] == 20
        assert header["slew_upper_threshold_pct_" + edge] == 80
    assert header["slew_derate_from_library"] == 1


def test_comment_names_the_command(library_file):
    lines = library_file.read_text().splitlines()
    assert lines[0] == "/* %s" % LIBRARY
    assert lines[1].strip() == "Generated by aft-clock with: %s" % COMMAND


SETUP_ROW = "spec:arc:%s/setup_rising_D" % CELL
SETUP = left_out.Entry(CELL, "D", "CLK", "setup_rising", SETUP_ROW, "made up for the test")
RECOVERY = left_out.Entry(CELL, "RESET_B", "CLK", "recovery_rising", "spec:arc:%s/recovery_rising_RESET_B" % CELL,
                          "made up for the test")


def header(text):
    return text[:text.index("*/")].splitlines()


def test_header_without_left_out_groups_names_none(library_file):
    assert not [line for line in header(library_file.read_text()) if "left out" in line]


@pytest.mark.parametrize("entries", [[SETUP, RECOVERY], [RECOVERY, SETUP]])
def test_header_lists_each_left_out_group_with_its_row(context, record, entries):
    kept, dropped = left_out.apply(record, entries)
    text = library_text(LIBRARY, context.corner, context.info, [kept], COMMAND, dropped)
    lines = [line.strip() for line in header(text)]
    start = lines.index("Measured but left out of this library, each under its row of the pending list:")
    listed = lines[start + 1:start + 3]
    print("header:", listed)
    assert sorted(listed) == sorted("%s: %s" % (entry.label(), entry.row) for entry in entries)
    parse_liberty(text)


def test_written_library_lists_the_groups_that_the_list_leaves_out(context, record, tmp_path):
    build = tmp_path / "build"
    measurement = characterize.measurement_path(build, "tt", CELL)
    measurement.parent.mkdir(parents=True)
    measurement.write_text(json.dumps({"cell": CELL, "corner": "tt", "record": record}))
    listed = tmp_path / "left_out.toml"
    listed.write_text('[[left_out]]\ncell = "%s"\npin = "D"\nrelated_pin = "CLK"\ntiming_type = "setup_rising"\n'
                      'row = "%s"\nreason = "made up for the test"\n' % (CELL, SETUP_ROW))
    pending = tmp_path / "pending"
    pending.write_text("%s    made up for the test\n" % SETUP_ROW)

    path = characterize.write_library("tt", [CELL], build, COMMAND, listed, pending)
    text = path.read_text()
    assert "%s: %s" % (SETUP.label(), SETUP_ROW) in [line.strip() for line in header(text)]
    setups = [group for group in named(parse_liberty(text).get_groups("cell"), CELL).get_groups("pin")
              for timing in group.get_groups("timing") if attributes(timing)["timing_type"] == "setup_rising"]
    assert setups == []


def test_unreadable_measurement_file_is_named(tmp_path):
    measurement = characterize.measurement_path(tmp_path, "tt", CELL)
    measurement.parent.mkdir(parents=True)
    measurement.write_text('{"cell": "%s", "rec' % CELL)
    (tmp_path / "left_out.toml").write_text("")
    (tmp_path / "pending").write_text("")
    with pytest.raises(CharacterizeError, match="unreadable measurement file %s" % re.escape(str(measurement))):
        characterize.write_library("tt", [CELL], tmp_path, COMMAND, tmp_path / "left_out.toml", tmp_path / "pending")


# Cell

def test_pg_pins(library):
    pg_pins = {text(group.args[0]): attributes(group) for group in cell_group(library).get_groups("pg_pin")}
    types = {pin: values["pg_type"] for pin, values in pg_pins.items()}
    assert types == {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}
    assert all(values["voltage_name"] == pin for pin, values in pg_pins.items())


def test_ff_group(library):
    ff = cell_group(library).get_groups("ff")
    assert len(ff) == 1
    assert [text(arg) for arg in ff[0].args] == ["IQ", "IQ_N"]
    assert attributes(ff[0]) == {"clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"}


def test_q_function(library):
    assert attributes(named(cell_group(library).get_groups("pin"), "Q"))["function"] == "IQ"


def test_input_capacitance(library, record):
    pins = {pin["name"]: pin for pin in record["pins"]}
    for name in ("CLK", "D", "RESET_B"):
        written = attributes(named(cell_group(library).get_groups("pin"), name))
        assert written["rise_capacitance"] == pytest.approx(pins[name]["rise_capacitance"])
        assert written["fall_capacitance"] == pytest.approx(pins[name]["fall_capacitance"])
    assert attributes(named(cell_group(library).get_groups("pin"), "CLK"))["clock"] == "true"


def test_setup_group_with_condition(library, results):
    setup = timings(library, "D", "setup_rising")
    assert len(setup) == 1
    written = attributes(setup[0])
    assert written["related_pin"] == "CLK"
    assert written["when"] == "RESET_B"
    # the SDF condition names the Verilog model's condition wire, so an annotator can match it
    assert written["sdf_cond"] == "cond_setup_D"
    rise = result_of(results, kind="constraint", timing_type="setup_rising", edge="rise")["values"]
    fall = result_of(results, kind="constraint", timing_type="setup_rising", edge="fall")["values"]
    assert np.allclose(setup[0].get_groups("rise_constraint")[0].get_array("values"), rise)
    assert np.allclose(setup[0].get_groups("fall_constraint")[0].get_array("values"), fall)


def test_min_pulse_width_groups(library, results):
    clock = timings(library, "CLK", "min_pulse_width")
    reset = timings(library, "RESET_B", "min_pulse_width")
    assert len(clock) == 1 and len(reset) == 1
    assert attributes(clock[0])["when"] == "RESET_B"
    high = result_of(results, kind="constraint", pin="CLK", timing_type="min_pulse_width", edge="high")["values"]
    low = result_of(results, kind="constraint", pin="CLK", timing_type="min_pulse_width", edge="low")["values"]
    assert np.allclose(clock[0].get_groups("rise_constraint")[0].get_array("values"), [high])
    assert np.allclose(clock[0].get_groups("fall_constraint")[0].get_array("values"), [low])
    assert reset[0].get_groups("rise_constraint") == []
    assert len(reset[0].get_groups("fall_constraint")) == 1


def test_clock_arc_tables_are_not_swapped(library, results):
    arcs = timings(library, "Q", "rising_edge", "CLK")
    assert len(arcs) == 1
    assert attributes(arcs[0])["timing_sense"] == "non_unate"
    for edge in ("rise", "fall"):
        result = result_of(results, kind="direct", arc="CLK_Q_" + edge)
        assert np.allclose(arcs[0].get_groups("cell_" + edge)[0].get_array("values"), result["groups"][0]["delay"])
        assert np.allclose(arcs[0].get_groups(edge + "_transition")[0].get_array("values"), result["groups"][0]["transition"])


def test_clear_arc(library):
    clear = timings(library, "Q", "clear", "RESET_B")
    assert len(clear) == 1
    assert attributes(clear[0])["timing_sense"] == "positive_unate"
    assert clear[0].get_groups("cell_fall") and not clear[0].get_groups("cell_rise")


# Readers

def sta_read(library_file, commands=""):
    """OpenSTA's output after read_liberty and the given Tcl commands, and its warning and error lines."""
    sta = shutil.which("sta")
    assert sta is not None, "OpenSTA (sta) is not on the PATH"
    script = library_file.parent / "read.tcl"
    script.write_text("read_liberty %s\n%s" % (library_file, commands))
    print("liberty: OpenSTA read_liberty %s" % library_file)
    run = subprocess.run([sta, "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=120)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    problems = [line for line in output.splitlines() if re.search(r"(?i)\b(warning|error)\b", line)]
    return output, problems


def sta_pins(library_file, cell):
    """Pins of a cell as OpenSTA lists them after read_liberty, with no warning or error."""
    listing = "foreach pin [get_lib_pins %s/%s/*] { puts \"pin [get_full_name $pin]\" }\n" % (LIBRARY, cell)
    output, problems = sta_read(library_file, listing)
    assert problems == []
    return set(re.findall(r"(?m)^pin (\S+)$", output)), output


def yosys_reads(library_file):
    yosys = shutil.which("yosys")
    assert yosys is not None, "yosys is not on the PATH"
    print("liberty: Yosys read_liberty -lib %s" % library_file)
    run = subprocess.run([yosys, "-p", "read_liberty -lib %s" % library_file], capture_output=True, text=True,
                         timeout=120)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert "Imported 1 cell types from liberty file." in run.stdout
    assert not re.search(r"(?m)^(ERROR|Warning)", output), output


def test_opensta_reads_without_warnings(library_file):
    pins, output = sta_pins(library_file, CELL)
    assert {"CLK", "D", "RESET_B", "Q"} <= pins, output


def test_yosys_reads(library_file):
    yosys_reads(library_file)


# Latch

LATCH_PATH = ROOT / "cells" / "sky130_fd_sc_hd__dlxtp_1.eqn"
LATCH_CELL = "sky130_fd_sc_hd__dlxtp_1"


@pytest.fixture(scope="module")
def latch_context():
    return Context(LATCH_PATH, "tt")


@pytest.fixture(scope="module")
def latch_results(latch_context):
    return job_results(latch_context)


@pytest.fixture(scope="module")
def latch_record(latch_context, latch_results):
    return cell_record(latch_context, latch_results)


@pytest.fixture(scope="module")
def latch_library_file(latch_context, latch_record, tmp_path_factory):
    path = write_library(latch_context, [latch_record], tmp_path_factory.mktemp("latch_lib") / "aftclock_tt.lib")
    print("liberty: wrote %s" % path)
    return path


@pytest.fixture(scope="module")
def latch_library(latch_library_file):
    return parse_liberty(latch_library_file.read_text())


def latch_timings(library, pin, timing_type, related_pin):
    cell = named(library.get_groups("cell"), LATCH_CELL)
    groups = named(cell.get_groups("pin"), pin).get_groups("timing")
    return [group for group in groups if attributes(group)["timing_type"] == timing_type
            and attributes(group)["related_pin"] == related_pin]


def test_latch_record(latch_record):
    print("liberty: record of %s" % LATCH_CELL)
    assert latch_record["sequential"] == [{"kind": "latch", "variable1": "IQ", "variable2": "IQ_N",
                                           "attributes": [("enable", "GATE"), ("data_in", "D")],
                                           "output": "Q", "complement": None}]
    combinational = [arc for arc in latch_record["arcs"] if arc["timing_type"] == "combinational"]
    assert [(arc["pin"], arc["related_pin"], arc["timing_sense"]) for arc in combinational] == [
        ("Q", "D", "positive_unate")]
    assert all(name in combinational[0] for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"))


def test_latch_group(latch_library, latch_library_file):
    text_written = latch_library_file.read_text()
    assert re.search(r'(?m)^\s*latch \("IQ", ?"IQ_N"\) \{$', text_written), "no latch group line"
    assert 'enable : "GATE";' in text_written and 'data_in : "D";' in text_written
    cell = named(latch_library.get_groups("cell"), LATCH_CELL)
    groups = cell.get_groups("latch")
    assert len(groups) == 1 and cell.get_groups("ff") == []
    assert [text(arg) for arg in groups[0].args] == ["IQ", "IQ_N"]
    assert attributes(groups[0]) == {"enable": "GATE", "data_in": "D"}
    assert attributes(named(cell.get_groups("pin"), "Q"))["function"] == "IQ"
    assert attributes(named(cell.get_groups("pin"), "GATE"))["clock"] == "true"


def test_latch_combinational_arc_tables_are_not_swapped(latch_library, latch_results):
    arcs = latch_timings(latch_library, "Q", "combinational", "D")
    assert len(arcs) == 1
    assert attributes(arcs[0])["timing_sense"] == "positive_unate"
    for edge in ("rise", "fall"):
        result = result_of(latch_results, kind="direct", arc="D_Q_" + edge)
        print("liberty: D to Q %s tables" % edge)
        assert np.allclose(arcs[0].get_groups("cell_" + edge)[0].get_array("values"), result["groups"][0]["delay"])
        assert np.allclose(arcs[0].get_groups(edge + "_transition")[0].get_array("values"),
                           result["groups"][0]["transition"])


def test_latch_enable_arcs_and_checks(latch_library, latch_results):
    enable = latch_timings(latch_library, "Q", "rising_edge", "GATE")
    assert len(enable) == 1 and attributes(enable[0])["timing_sense"] == "non_unate"
    for timing_type in ("setup_falling", "hold_falling"):
        found = latch_timings(latch_library, "D", timing_type, "GATE")
        assert len(found) == 1
        for edge in ("rise", "fall"):
            values = result_of(latch_results, kind="constraint", timing_type=timing_type, edge=edge)["values"]
            assert np.allclose(found[0].get_groups(edge + "_constraint")[0].get_array("values"), values)
    width = latch_timings(latch_library, "GATE", "min_pulse_width", "GATE")
    assert len(width) == 1
    assert width[0].get_groups("rise_constraint") and not width[0].get_groups("fall_constraint")


def test_latch_opensta_reads_without_warnings(latch_library_file):
    pins, output = sta_pins(latch_library_file, LATCH_CELL)
    assert {"D", "GATE", "Q"} <= pins, output


def test_latch_yosys_reads(latch_library_file):
    yosys_reads(latch_library_file)


# Clock gate

GATE_PATH = ROOT / "cells" / "sky130_fd_sc_hd__dlclkp_4.eqn"
GATE_CELL = "sky130_fd_sc_hd__dlclkp_4"
GATE_ROLES = {"CLK": "clock_gate_clock_pin", "GATE": "clock_gate_enable_pin", "GCLK": "clock_gate_out_pin"}

# A flip-flop drives the clock gate's enable, both clocked by clk
GATED_NETLIST = """module gated (clk, d, reset_b, gclk);
  input clk, d, reset_b;
  output gclk;
  wire enable;
  sky130_fd_sc_hd__dfrtp_4 flop (.CLK(clk), .D(d), .RESET_B(reset_b), .Q(enable));
  sky130_fd_sc_hd__dlclkp_4 gate (.CLK(clk), .GATE(enable), .GCLK(gclk));
endmodule
"""


@pytest.fixture(scope="module")
def gate_context():
    return Context(GATE_PATH, "tt")


@pytest.fixture(scope="module")
def gate_results(gate_context):
    return job_results(gate_context)


@pytest.fixture(scope="module")
def gate_record(gate_context, gate_results):
    return cell_record(gate_context, gate_results)


@pytest.fixture(scope="module")
def gate_library_file(gate_context, gate_record, tmp_path_factory):
    path = write_library(gate_context, [gate_record], tmp_path_factory.mktemp("gate_lib") / "aftclock_tt.lib")
    print("liberty: wrote %s" % path)
    return path


@pytest.fixture(scope="module")
def gate_library(gate_library_file):
    return parse_liberty(gate_library_file.read_text())


def test_clock_gate_record(gate_record):
    print("liberty: record of %s" % GATE_CELL)
    assert gate_record["sequential"] == [{"kind": "latch", "variable1": "IQ", "variable2": "IQ_N",
                                          "attributes": [("enable", "!CLK"), ("data_in", "GATE")],
                                          "output": "L", "complement": None}]
    assert gate_record["clock_gating_integrated_cell"] == "latch_posedge"
    pins = {pin["name"]: pin for pin in gate_record["pins"]}
    assert sorted(pins) == ["CLK", "GATE", "GCLK"]
    assert pins["GCLK"]["function"] == "CLK&IQ"
    for name, pin in pins.items():
        assert [role for role in GATE_ROLES.values() if pin.get(role)] == [GATE_ROLES[name]]
    arcs = [(arc["pin"], arc["related_pin"], arc["timing_type"], arc["timing_sense"]) for arc in gate_record["arcs"]]
    assert arcs == [("GCLK", "CLK", "combinational", "positive_unate")]
    found = [(check["pin"], check["related_pin"], check["timing_type"], check.get("related_output_pin"))
             for check in gate_record["checks"]]
    assert found == [("CLK", "CLK", "min_pulse_width", "GCLK"), ("GATE", "CLK", "setup_rising", None),
                     ("GATE", "CLK", "hold_rising", None)]


def test_clock_gate_group_and_pins(gate_library, gate_library_file, gate_results):
    text_written = gate_library_file.read_text()
    assert 'clock_gating_integrated_cell : "latch_posedge";' in text_written
    assert 'enable : "!CLK";' in text_written and 'data_in : "GATE";' in text_written
    cell = named(gate_library.get_groups("cell"), GATE_CELL)
    assert attributes(cell)["clock_gating_integrated_cell"] == "latch_posedge"
    groups = cell.get_groups("latch")
    assert len(groups) == 1 and cell.get_groups("ff") == []
    assert attributes(groups[0]) == {"enable": "!CLK", "data_in": "GATE"}
    pins = {name: attributes(named(cell.get_groups("pin"), name)) for name in GATE_ROLES}
    print("liberty: clock gate pins %s" % {name: {key: value for key, value in written.items()
                                                    if key.startswith("clock")} for name, written in pins.items()})
    for name, role in GATE_ROLES.items():
        assert pins[name][role] == "true"
        assert [other for other in GATE_ROLES.values() if other in pins[name]] == [role]
    assert pins["CLK"]["clock"] == "true" and "clock" not in pins["GATE"]
    assert pins["GCLK"]["function"] == "CLK&IQ"

    gate_pin = named(cell.get_groups("pin"), "GATE")
    for timing_type in ("setup_rising", "hold_rising"):
        found = [group for group in gate_pin.get_groups("timing") if attributes(group)["timing_type"] == timing_type]
        assert len(found) == 1 and attributes(found[0])["related_pin"] == "CLK"
        for edge in ("rise", "fall"):
            values = result_of(gate_results, kind="constraint", timing_type=timing_type, edge=edge)["values"]
            assert np.allclose(found[0].get_groups(edge + "_constraint")[0].get_array("values"), values)


def test_clock_gate_opensta_reads_without_warnings(gate_library_file):
    pins, output = sta_pins(gate_library_file, GATE_CELL)
    assert {"CLK", "GATE", "GCLK"} <= pins, output


def test_clock_gate_yosys_reads(gate_library_file):
    yosys_reads(gate_library_file)


def gating_report(records, context, folder):
    """OpenSTA's min and max path reports to the clock gate's GATE pin in a design where a dfrtp_4
    drives it; both records go into one library, because a second library of the same name
    draws a warning."""
    sta = shutil.which("sta")
    assert sta is not None, "OpenSTA (sta) is not on the PATH"
    folder.mkdir(parents=True, exist_ok=True)
    library_file = write_library(context, records, folder / "aftclock_tt.lib")
    netlist = folder / "gated.v"
    netlist.write_text(GATED_NETLIST)
    script = folder / "gating.tcl"
    script.write_text("read_liberty %s\nread_verilog %s\nlink_design gated\n"
                      "create_clock -name clk -period 10 [get_ports clk]\n"
                      "set_input_delay 0 -clock clk [get_ports {d reset_b}]\n"
                      "report_checks -to [get_pins gate/GATE] -path_delay min_max\n" % (library_file, netlist))
    print("liberty: OpenSTA report_checks to gate/GATE with %s" % library_file)
    run = subprocess.run([sta, "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=120)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    problems = [line for line in output.splitlines() if re.search(r"(?i)\b(warning|error)\b", line)]
    assert problems == [], output
    return output


def test_opensta_reports_a_clock_gating_check_on_gate(context, record, gate_context, gate_record, tmp_path):
    output = gating_report([record, gate_record], gate_context, tmp_path / "gating")
    endpoints = re.findall(r"(?m)^Endpoint: (.*)$", output)
    types = re.findall(r"(?m)^Path Type: (\w+)$", output)
    print("liberty: OpenSTA endpoints %s, path types %s" % (endpoints, types))
    assert sorted(types) == ["max", "min"], output
    assert endpoints == ["gate (rising clock gating-check end-point clocked by clk)"] * 2, output
    assert "clock gating" in output
    assert "library setup time" in output and "library hold time" in output


def test_opensta_reports_no_clock_gating_without_the_attributes(context, record, gate_context, gate_record,
                                                                tmp_path):
    """The same design with the clock-gate attributes taken out, so the check above can fail."""
    plain = copy.deepcopy(gate_record)
    del plain["clock_gating_integrated_cell"]
    for pin in plain["pins"]:
        for role in GATE_ROLES.values():
            pin.pop(role, None)
    output = gating_report([record, plain], gate_context, tmp_path / "plain")
    endpoints = re.findall(r"(?m)^Endpoint: (.*)$", output)
    print("liberty: OpenSTA endpoints without the attributes %s" % endpoints)
    assert len(endpoints) == 2
    assert "clock gating" not in output


# Scan and enable flops

SCAN_CELL = "sky130_fd_sc_hd__sdfxtp_1"
ENABLE_CELL = "sky130_fd_sc_hd__edfxtp_1"

# Test cell and scan role of each signal port, as OpenSTA's reader stores them
SCAN_ROLES = """foreach name {%s %s} {
  set cell [get_lib_cell %s/$name]
  set test_cell [$cell test_cell]
  if {$test_cell == "NULL"} {
    puts "$name test_cell none"
    continue
  }
  puts "$name test_cell read"
  set ports [$test_cell liberty_port_iterator]
  while {[$ports has_next]} {
    set port [$ports next]
    puts "$name port [get_name $port] [$port scan_signal_type]"
  }
  $ports finish
}
""" % (SCAN_CELL, ENABLE_CELL, LIBRARY)


@pytest.fixture(scope="module")
def scan_records():
    records = []
    for name in (SCAN_CELL, ENABLE_CELL):
        scan_context = Context(ROOT / "cells" / ("%s.eqn" % name), "tt")
        records.append(cell_record(scan_context, job_results(scan_context)))
    return records


@pytest.fixture(scope="module")
def scan_library_file(context, scan_records, tmp_path_factory):
    path = write_library(context, scan_records, tmp_path_factory.mktemp("scan") / "aftclock_tt.lib")
    print("liberty: wrote %s" % path)
    return path


@pytest.fixture(scope="module")
def scan_library(scan_library_file):
    return parse_liberty(scan_library_file.read_text())


def test_scan_flop_ff_and_test_cell(scan_library):
    cell = named(scan_library.get_groups("cell"), SCAN_CELL)
    ff = cell.get_groups("ff")
    assert len(ff) == 1 and [text(arg) for arg in ff[0].args] == ["IQ", "IQ_N"]
    assert attributes(ff[0]) == {"clocked_on": "CLK", "next_state": "(D&!SCE)|(SCD&SCE)"}

    test_cells = cell.get_groups("test_cell")
    assert len(test_cells) == 1
    test_ff = test_cells[0].get_groups("ff")
    assert len(test_ff) == 1 and [text(arg) for arg in test_ff[0].args] == ["IQ", "IQ_N"]
    assert attributes(test_ff[0]) == {"clocked_on": "CLK", "next_state": "D"}
    pins = {text(group.args[0]): attributes(group) for group in test_cells[0].get_groups("pin")}
    print("liberty: test_cell pins %s" % pins)
    assert pins == {"CLK": {"direction": "input"}, "D": {"direction": "input"},
                    "SCD": {"direction": "input", "signal_type": "test_scan_in"},
                    "SCE": {"direction": "input", "signal_type": "test_scan_enable"},
                    "Q": {"direction": "output", "function": "IQ", "signal_type": "test_scan_out"}}


def test_enable_flop_ff_without_test_cell(scan_library):
    cell = named(scan_library.get_groups("cell"), ENABLE_CELL)
    ff = cell.get_groups("ff")
    assert len(ff) == 1
    assert attributes(ff[0]) == {"clocked_on": "CLK", "next_state": "(D&DE)|(IQ&!DE)"}
    assert cell.get_groups("test_cell") == []
    enable = named(cell.get_groups("pin"), "DE").get_groups("timing")
    setup = [group for group in enable if attributes(group)["timing_type"] == "setup_rising"]
    assert len(setup) == 1 and attributes(setup[0])["when"] == "!D&Q|D&!Q"


def test_scan_records_write_the_same_after_a_json_round_trip(context, scan_records):
    """Measurement files hold the record as JSON, which turns the attribute pairs into lists."""
    again = json.loads(json.dumps(scan_records))
    assert (library_text(LIBRARY, context.corner, context.info, again, COMMAND)
            == library_text(LIBRARY, context.corner, context.info, scan_records, COMMAND))


def test_plain_flop_has_no_test_cell(record, library):
    assert "test_cell" not in record
    assert cell_group(library).get_groups("test_cell") == []


def test_opensta_reads_the_scan_and_enable_flops(scan_library_file):
    output, problems = sta_read(scan_library_file, SCAN_ROLES)
    print(output)
    assert problems == [], output
    assert "%s test_cell read" % SCAN_CELL in output
    assert "%s test_cell none" % ENABLE_CELL in output
    roles = dict(re.findall(r"(?m)^%s port (\S+) (\S+)$" % SCAN_CELL, output))
    assert {pin: roles.get(pin) for pin in ("CLK", "D", "SCD", "SCE", "Q")} == {
        "CLK": "none", "D": "none", "SCD": "input", "SCE": "enable", "Q": "output"}


@pytest.mark.parametrize("before, after, warning", [
    ("signal_type : test_scan_in;", "signal_type : test_scan_bogus;", "unknown signal_type test_scan_bogus"),
    ('when : "!D&Q|D&!Q";', 'when : "!D&QX|D&!QX";', "when references unknown port QX"),
], ids=["signal_type", "when"])
def test_opensta_warns_on_a_changed_scan_or_enable_library(scan_library_file, tmp_path, before, after, warning):
    """The libraries above with one attribute broken, so the checks for no warning can fail."""
    written = scan_library_file.read_text()
    assert before in written
    changed = tmp_path / "aftclock_tt.lib"
    changed.write_text(written.replace(before, after))
    output, problems = sta_read(changed, SCAN_ROLES)
    print("liberty: OpenSTA on %s: %s" % (after, problems))
    assert problems and all(warning in line for line in problems), output


# Garbled records

def refuse(context, record, match, tmp_path):
    """The writer must raise, and no library may appear."""
    target = tmp_path / "garbled.lib"
    with pytest.raises(Exception, match=match):
        write_library(context, [record], target)
    assert not target.exists()
    assert list(tmp_path.iterdir()) == []


def arc_of(record, timing_type):
    found = [arc for arc in record["arcs"] if arc["timing_type"] == timing_type]
    assert len(found) == 1
    return found[0]


def check_of(record, timing_type):
    found = [check for check in record["checks"] if check["timing_type"] == timing_type]
    assert len(found) == 1
    return found[0]


def test_missing_delay_table_fails(context, record, tmp_path):
    garbled = copy.deepcopy(record)
    del arc_of(garbled, "rising_edge")["cell_rise"]
    refuse(context, garbled, "cell_rise", tmp_path)


def test_missing_constraint_table_fails(context, record, tmp_path):
    garbled = copy.deepcopy(record)
    del check_of(garbled, "setup_rising")["fall_constraint"]
    refuse(context, garbled, "fall_constraint", tmp_path)


def test_delay_table_with_a_missing_row_fails(context, record, tmp_path):
    garbled = copy.deepcopy(record)
    arc_of(garbled, "rising_edge")["cell_fall"].pop()
    refuse(context, garbled, "cell_fall", tmp_path)


def test_delay_table_with_a_short_row_fails(context, record, tmp_path):
    garbled = copy.deepcopy(record)
    arc_of(garbled, "clear")["fall_transition"][2].pop()
    refuse(context, garbled, "fall_transition", tmp_path)


def test_width_table_of_the_wrong_length_fails(context, record, tmp_path):
    garbled = copy.deepcopy(record)
    width = [check for check in garbled["checks"] if check["timing_type"] == "min_pulse_width"][0]
    width["rise_constraint"] = width["rise_constraint"][:-1]
    refuse(context, garbled, "rise_constraint", tmp_path)


def test_missing_capacitance_fails(context, record, tmp_path):
    garbled = copy.deepcopy(record)
    del garbled["pins"][0]["rise_capacitance"]
    refuse(context, garbled, "rise_capacitance", tmp_path)


def test_record_without_pin_capacitance_fails(context, results):
    with pytest.raises(CharacterizeError, match="0 pin capacitance results"):
        cell_record(context, [r for r in results if r["kind"] != "pincap"])


def test_record_without_a_pin_fails(context, results):
    garbled = copy.deepcopy(results)
    del garbled[0]["pins"]["D"]
    with pytest.raises(CharacterizeError, match="no capacitance measured for D"):
        cell_record(context, garbled)


# Atomic write

def test_write_atomic_replaces_the_file(tmp_path):
    target = tmp_path / "lib" / "aftclock_tt.lib"
    write_atomic(target, "first\n")
    write_atomic(target, "second\n")
    assert target.read_text() == "second\n"
    assert [path.name for path in target.parent.iterdir()] == ["aftclock_tt.lib"]


def test_failed_write_leaves_no_partial_file(tmp_path):
    target = tmp_path / "aftclock_tt.lib"
    target.write_text("old library\n")

    # an unencodable character after a long run of text fails part-way through the write
    broken = "cell () {}\n" * 100000 + "\udc80"
    with pytest.raises(UnicodeEncodeError):
        write_atomic(target, broken)
    assert target.read_text() == "old library\n"
    assert [path.name for path in tmp_path.iterdir()] == ["aftclock_tt.lib"]


def test_failed_replace_leaves_no_partial_file(tmp_path, monkeypatch):
    target = tmp_path / "aftclock_tt.lib"

    def refuse_replace(source, destination):
        raise OSError("replace refused")

    monkeypatch.setattr("aft_clock.files.os.replace", refuse_replace)
    with pytest.raises(OSError, match="replace refused"):
        write_atomic(target, "library\n")
    assert list(tmp_path.iterdir()) == []


# Boolean expressions

A, B, C, D = sympy.symbols("A B C D")


def same_logic(logic, written):
    """Parse the Liberty text back with sympy and compare truth tables."""
    parsed = sympy.sympify(written.replace("!", "~"), locals={str(s): s for s in (A, B, C, D)},
                           convert_xor=False)
    return sympy.simplify_logic(sympy.Xor(logic, parsed)) == sympy.false


def test_symbol_and_constants():
    assert expression(A) == "A"
    assert expression(sympy.true) == "1"
    assert expression(sympy.false) == "0"
    assert expression(A, {"A": "IQ"}) == "IQ"


def test_not_of_a_symbol_and_of_a_group():
    assert expression(~A) == "!A"
    assert expression(sympy.Not(A & B, evaluate=False)) == "!(A&B)"


@pytest.mark.parametrize("logic, written", [
    (sympy.And(A, sympy.Or(B, C)), "A&(B|C)"),
    (sympy.Or(sympy.And(A, B), C), "(A&B)|C"),
    (sympy.Xor(A, sympy.And(B, ~C)), "A^(B&!C)"),
    (sympy.And(~A, sympy.Xor(B, C)), "(B^C)&!A"),
])
def test_nested_operators(logic, written):
    assert expression(logic) == written
    assert same_logic(logic, written)


@pytest.mark.parametrize("first, second", [
    (A, sympy.Or(B, C)),
    (~D, sympy.And(A, B)),
    (sympy.Xor(A, B), sympy.Or(C, ~D)),
    (sympy.Or(A, sympy.And(B, C)), ~D),
])
def test_unequal_operands_in_both_orders(first, second):
    for kind in (sympy.And, sympy.Or, sympy.Xor):
        one = expression(kind(first, second, evaluate=False))
        other = expression(kind(second, first, evaluate=False))
        assert one == other
        assert same_logic(kind(first, second), one)


def test_deep_nesting_keeps_its_meaning():
    logic = sympy.Or(sympy.And(A, ~sympy.Xor(B, C, evaluate=False)), sympy.And(~A, D), evaluate=False)
    assert same_logic(logic, expression(logic))


def test_no_liberty_form_fails():
    with pytest.raises(ValueError, match="no Liberty form"):
        expression(sympy.Implies(A, B))


def test_sequential_groups_of_dfrtp(context):
    groups = sequential_groups(context.cell)
    assert groups == [{"kind": "ff", "variable1": "IQ", "variable2": "IQ_N",
                       "attributes": [("clocked_on", "CLK"), ("next_state", "D"), ("clear", "!RESET_B")],
                       "output": "Q", "complement": None}]


def test_set_and_reset_without_dominance_stop_the_writer():
    from aft_clock.equations.reader import parse_text
    cell = parse_text("NAME = nokit_dfbb; INORDER = CLK D R S; OUTORDER = Q;\nEQUATION\n"
                      "Q = FLIPFLOP(DATA = D, CLOCK = CLK, SET = S, RESET = R);\nENDEQUATION;\n")
    with pytest.raises(ValueError, match="nokit_dfbb: Q has a set and a reset but no SET_RESET_ACTIVE"):
        sequential_groups(cell)
