"""Kit reader tests."""

import os
import re
from pathlib import Path

import pytest

import aft_clock.kit as kit_module
from aft_clock.kit import CORNERS, Kit, KitError

CELL = "sky130_fd_sc_hd__dfrtp_4"
CASES = Path(__file__).parent / "cases"
MINI_LIBERTY = (CASES / "mini_dff.lib").read_text()

MINI_LEF = """VERSION 5.7 ;
MACRO mini_dff
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.360 BY 2.720 ;
  PIN CLK
    DIRECTION INPUT ;
  END CLK
END mini_dff
END LIBRARY
"""

MINI_SPICE = """* mini library
.subckt mini_dff CLK D VGND VNB VPB VPWR Q
X0 Q D VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
"""

MINI_MODELS = ".lib tt\n.endl tt\n"


def make_kit(root, liberty=MINI_LIBERTY, lef=MINI_LEF, spice=MINI_SPICE, models=MINI_MODELS):
    library = root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
    files = {
        library / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib": liberty,
        library / "lef" / "sky130_fd_sc_hd.lef": lef,
        library / "spice" / "sky130_fd_sc_hd.spice": spice,
        root / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice": models,
    }
    for path, text in files.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        if text is not None:
            path.write_text(text)
    return Kit(pdk_root=root)


def edit(text, old, new, occurrence=1):
    assert text.count(old) >= occurrence, f"test input lacks {old!r}"
    parts = text.split(old)
    return old.join(parts[:occurrence]) + new + old.join(parts[occurrence:])


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture(scope="module")
def info(kit):
    return kit.cell(CELL, "tt")


# Kit grid at tt

def test_corner_table(kit):
    corner = kit.corner("tt")
    assert (corner.name, corner.process, corner.vdd, corner.temp, corner.table) == (
        "tt", "tt", 1.8, 25.0, "tt_025C_1v80")
    assert corner.liberty.name == "sky130_fd_sc_hd__tt_025C_1v80.lib"
    assert corner.liberty.is_file()
    assert kit.model_library.name == "sky130.lib.spice"
    assert kit.model_library.is_file()
    assert set(CORNERS) == {"tt", "ss", "ff"}


def test_tt_grid(info):
    assert len(info.transitions) == 7
    assert info.transitions[0] == pytest.approx(0.01)
    assert info.transitions[-1] == pytest.approx(1.5)
    assert info.transitions == sorted(info.transitions)
    assert list(info.loads) == ["Q"]
    assert len(info.loads["Q"]) == 7
    assert info.loads["Q"][0] == pytest.approx(0.0005)
    assert info.loads["Q"][-1] == pytest.approx(0.551157)
    assert info.constraint_transitions == pytest.approx([0.01, 0.5, 1.5])


def test_thresholds(info):
    for edge in ("rise", "fall"):
        assert info.thresholds[f"input_threshold_pct_{edge}"] == 50.0
        assert info.thresholds[f"output_threshold_pct_{edge}"] == 50.0
        assert info.thresholds[f"slew_lower_threshold_pct_{edge}"] == 20.0
        assert info.thresholds[f"slew_upper_threshold_pct_{edge}"] == 80.0
    assert info.thresholds["slew_derate_from_library"] == 1.0
    assert len(info.thresholds) == 9


def test_units(info):
    assert info.units == {
        "time_unit": (1.0, "ns"),
        "voltage_unit": (1.0, "V"),
        "current_unit": (1.0, "mA"),
        "leakage_power_unit": (1.0, "nW"),
        "pulling_resistance_unit": (1.0, "kohm"),
        "capacitive_load_unit": (1.0, "pf"),
    }


def test_header_and_pg_pins(info):
    assert (info.nom_voltage, info.nom_temperature, info.nom_process) == (1.8, 25.0, 1.0)
    conditions = info.operating_conditions
    assert (conditions.name, conditions.voltage, conditions.temperature, conditions.process) == (
        "tt_025C_1v80", 1.8, 25.0, 1.0)
    assert info.pg_pins == {
        "VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "primary_power"}
    assert info.voltage_map["VPWR"] == 1.8
    assert info.voltage_map["VGND"] == 0.0
    assert info.pins == {"CLK": "input", "D": "input", "Q": "output", "RESET_B": "input"}


def test_area_from_lef(kit, info):
    lef = kit.lef.read_text()
    block = lef[lef.index(f"MACRO {CELL}\n"):lef.index(f"END {CELL}\n")]
    width, height = map(float, re.search(r"SIZE ([0-9.]+) BY ([0-9.]+) ;", block).groups())
    assert (info.width, info.height) == (width, height)
    assert info.area == pytest.approx(width * height, rel=1e-12)


def test_subckt(kit, info):
    assert info.ports == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert info.subckt.startswith(f".subckt {CELL} CLK D RESET_B")
    assert info.subckt.rstrip().endswith(".ends")
    assert info.subckt in kit.spice.read_text()
    assert kit.subckt(CELL) == (info.subckt, info.ports)


def test_other_corners(kit):
    for name, last_transition in (("ss", 5.0), ("ff", 1.5)):
        print(f"reading {CELL} at {name}")
        info = kit.cell(CELL, name)
        assert info.nom_voltage == CORNERS[name].vdd
        assert info.nom_temperature == CORNERS[name].temp
        assert len(info.transitions) == 7
        assert info.transitions[-1] == pytest.approx(last_transition)
        assert len(info.constraint_transitions) == 3


def test_cell_read_parses_one_cell(monkeypatch):
    sizes = []
    parse = kit_module.parse_liberty

    def recording_parse(text):
        sizes.append(len(text))
        return parse(text)

    kit_module.clear_cache()
    monkeypatch.setattr(kit_module, "parse_liberty", recording_parse)
    Kit().cell(CELL, "tt")
    Kit().cell(CELL, "tt")
    assert len(sizes) == 1
    assert sizes[0] < 200_000


def test_results_are_copies(kit):
    first = kit.cell(CELL, "tt")
    first.transitions.append(9.0)
    first.loads["Q"].clear()
    second = kit.cell(CELL, "tt")
    assert len(second.transitions) == 7
    assert len(second.loads["Q"]) == 7


# Other netlists

def test_subckt_from_other_netlist(kit, tmp_path):
    netlist = tmp_path / "extracted.spice"
    netlist.write_text(
        "* extracted\n"
        f".SUBCKT {CELL} CLK D RESET_B VGND\n"
        "+ VNB VPB VPWR Q params: scale=1\n"
        "X0 Q D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
        "C0 Q VGND 1.2f\n"
        ".ENDS\n"
        ".subckt other A\n.ends\n")
    text, ports = kit.subckt(CELL, netlist)
    assert ports == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert text.startswith(".SUBCKT") and text.endswith("C0 Q VGND 1.2f\n.ENDS\n")


def test_subckt_missing_file_or_cell(kit, tmp_path):
    missing = tmp_path / "missing.spice"
    with pytest.raises(KitError, match=f"{re.escape(str(missing))} for subckt {CELL}"):
        kit.subckt(CELL, missing)
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other A\n.ends\n")
    with pytest.raises(KitError, match=f"{CELL} is not in netlist {re.escape(str(netlist))}"):
        kit.subckt(CELL, netlist)
    netlist.write_text(f".subckt {CELL} A\nX0 A B\n")
    with pytest.raises(KitError, match="no .ends"):
        kit.subckt(CELL, netlist)
    netlist.write_text(f".subckt {CELL} A\n.ends\n.subckt {CELL} A\n.ends\n")
    with pytest.raises(KitError, match="2 times"):
        kit.subckt(CELL, netlist)


# Kit and corner errors

def test_nokit(tmp_path, monkeypatch):
    with pytest.raises(KitError, match="PDK nokit does not exist"):
        Kit(pdk="nokit")
    with pytest.raises(KitError, match="PDK root .* does not exist"):
        Kit(pdk_root=tmp_path / "nokit")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(KitError, match="PDK root .*nokit does not exist"):
        Kit()
    monkeypatch.setenv("PDK_ROOT", "")
    with pytest.raises(KitError, match="PDK_ROOT is set but empty"):
        Kit()
    monkeypatch.delenv("PDK_ROOT")
    assert Kit().root == Path("/opt/pdk")
    with pytest.raises(KitError, match="library nolib"):
        Kit(library="nolib")


def test_wrong_corner(kit):
    with pytest.raises(KitError, match="corner 'nocorner' does not exist"):
        kit.corner("nocorner")
    with pytest.raises(KitError, match="corner 'nocorner' does not exist"):
        kit.cell(CELL, "nocorner")


def test_corner_files_missing(tmp_path):
    fake = make_kit(tmp_path, models=".lib ff\n.endl ff\n")
    with pytest.raises(KitError, match="no section .lib tt"):
        fake.corner("tt")
    with pytest.raises(KitError, match="Liberty .*ss_100C_1v60.lib of corner ss does not exist"):
        fake.corner("ss")
    (fake.root / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice").unlink()
    with pytest.raises(KitError, match="device model library .* does not exist"):
        fake.model_library


def test_cell_missing(kit, tmp_path):
    with pytest.raises(KitError, match="sky130_fd_sc_hd__nocell_1 is not in Liberty"):
        kit.cell("sky130_fd_sc_hd__nocell_1", "tt")
    fake = make_kit(tmp_path / "lef", lef=MINI_LEF.replace("mini_dff", "mini_other"))
    with pytest.raises(KitError, match="mini_dff is not in LEF"):
        fake.cell("mini_dff", "tt")
    fake = make_kit(tmp_path / "spice", spice=MINI_SPICE.replace("mini_dff", "mini_other"))
    with pytest.raises(KitError, match="mini_dff is not in netlist"):
        fake.cell("mini_dff", "tt")


# Small kit

def test_mini_kit(tmp_path):
    info = make_kit(tmp_path).cell("mini_dff", "tt")
    assert info.transitions == [0.01, 0.1, 1.5]
    assert info.loads == {"Q": [0.001, 0.1]}
    assert info.constraint_transitions == [0.01, 1.5]
    assert info.area == pytest.approx(7.36 * 2.72)
    assert info.ports == ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]


def test_cache_follows_file(tmp_path):
    fake = make_kit(tmp_path)
    assert fake.cell("mini_dff", "tt").transitions[-1] == 1.5
    liberty = fake.corner("tt").liberty
    liberty.write_text(MINI_LIBERTY.replace("1.5000000000", "1.25"))
    assert fake.cell("mini_dff", "tt").transitions[-1] == 1.25


GARBLED = {
    "parse error": ([('timing_type : "rising_edge";', 'timing_type "rising_edge";')],
                    "cannot parse Liberty .* near line 125"),
    "header parse error": ([("nom_process : 1.0000000000;", "nom_process 1.0000000000;")],
                           "cannot parse Liberty .* near line 39"),
    "no slew threshold": ([("slew_upper_threshold_pct_rise : 80.000000000;\n", "")],
                          "no slew_upper_threshold_pct_rise"),
    "no time_unit": ([('time_unit : "1ns";\n', "")], "no time_unit"),
    "time unit ps": ([('"1ns"', '"1ps"')], "time_unit .* only 1 ns"),
    "load unit ff": ([('"pf"', '"ff"')], "capacitive_load_unit .* only 1 pF"),
    "unit without number": ([('"1mA"', '"mA"')], "current_unit .* not a number with a unit"),
    "threshold not a number": ([("input_threshold_pct_rise : 50.000000000", 'input_threshold_pct_rise : "half"')],
                               "input_threshold_pct_rise .* not a number"),
    "threshold at 100": ([("slew_upper_threshold_pct_fall : 80.000000000", "slew_upper_threshold_pct_fall : 100.0")],
                         "slew_upper_threshold_pct_fall .* outside 0 to 100"),
    "threshold at 0": ([("slew_lower_threshold_pct_rise : 20.000000000", "slew_lower_threshold_pct_rise : 0.0")],
                       "slew_lower_threshold_pct_rise .* outside 0 to 100"),
    "slew thresholds equal": ([("slew_lower_threshold_pct_rise : 20.000000000", "slew_lower_threshold_pct_rise : 80.0")],
                              "slew thresholds .* rise are not ordered"),
    "derate above 1": ([("slew_derate_from_library : 1.0000000000", "slew_derate_from_library : 1.0001")],
                       "slew_derate_from_library .* outside 0 to 1"),
    "derate 0": ([("slew_derate_from_library : 1.0000000000", "slew_derate_from_library : 0.0")],
                 "slew_derate_from_library .* outside 0 to 1"),
    "no nom_voltage": ([("nom_voltage : 1.8000000000;\n", "")], "no nom_voltage"),
    "nom_voltage past tolerance": ([("nom_voltage : 1.8000000000", "nom_voltage : 1.800002")],
                                   "nom_voltage 1.800002 V .* does not match corner tt"),
    "nom_temperature past tolerance": ([("nom_temperature : 25.000000000", "nom_temperature : 25.000002")],
                                       "nom_temperature 25.000002 C .* does not match corner tt"),
    "no default operating conditions": ([('default_operating_conditions : "tt_025C_1v80";\n', "")],
                                        "no default_operating_conditions"),
    "operating conditions misnamed": ([('operating_conditions ("tt_025C_1v80")', 'operating_conditions ("other")')],
                                      "0 operating_conditions groups named tt_025C_1v80"),
    "no voltage_map for VPB": ([('voltage_map("VPB", 1.8000000000);\n', "")],
                               "pg_pin VPB .* names voltage VPB, which has no voltage_map"),
    "no delay index_1": ([('index_1("0.0100000000, 0.1000000000, 1.5000000000");\n', "")],
                         "cell_fall of arc CLK to Q .* has no index_1"),
    "no delay index_2": ([('index_2("0.0010000000, 0.1000000000");\n', "")],
                         "cell_fall of arc CLK to Q .* has no index_2"),
    "no constraint index_1": ([('index_1("0.0100000000, 1.5000000000");\n                    values("0.2', 'values("0.2')],
                              "rise_constraint of arc CLK to CLK .* has no index_1"),
    "scalar delay table": ([('cell_fall ("del_1_3_2")', 'cell_fall ("scalar")')],
                           "cell_fall .* scalar table without index_1"),
    "index repeats": ([("0.0100000000, 0.1000000000, 1.5000000000", "0.0100000000, 0.0100000000, 1.5000000000")],
                      "index_1 of cell_fall .* does not increase"),
    "index bad number": ([("0.0010000000, 0.1000000000", "0.0010000000, 0.1O00000000")],
                         "index_2 of cell_fall .* bad number: '0.1O00000000'"),
    "transitions differ in first table": (
        [("0.1000000000, 1.5000000000\");\n                    index_2", "0.1000000000, 1.4000000000\");\n                    index_2")],
        r"transition indices \(index_1\) of delay tables disagree: cell_fall .* \[0.01, 0.1, 1.4\], cell_rise .* \[0.01, 0.1, 1.5\]"),
    "transitions differ in second table": (
        [("0.1000000000, 1.5000000000\");\n                    index_2", "0.1000000000, 1.4000000000\");\n                    index_2", 2)],
        r"transition indices \(index_1\) of delay tables disagree: cell_fall .* \[0.01, 0.1, 1.5\], cell_rise .* \[0.01, 0.1, 1.4\]"),
    "loads differ": ([('index_2("0.0010000000, 0.1000000000")', 'index_2("0.0010000000, 0.2000000000")', 2)],
                     r"load indices \(index_2\) of pin Q disagree"),
    "constraints differ": ([('index_1("0.0100000000, 1.5000000000");\n                    index_2',
                             'index_1("0.0200000000, 1.5000000000");\n                    index_2')],
                           r"transition indices \(index_1\) of constraint tables disagree"),
    "template variables swapped": ([('variable_1 : "input_net_transition";\n        variable_2 : "total_output_net_capacitance";',
                                     'variable_1 : "total_output_net_capacitance";\n        variable_2 : "input_net_transition";')],
                                   "template del_1_3_2 with variables"),
    "unknown template": ([('cell_rise ("del_1_3_2")', 'cell_rise ("del_9_9_9")')],
                         "template del_9_9_9, which the header does not define"),
    "no constraint tables": ([("rise_constraint", "rise_power"), ("fall_constraint", "fall_power")],
                             "mini_dff .* has no constraint tables"),
    "no direction": ([('direction : "output";\n', "")], "pin Q of cell mini_dff .* has no direction"),
    "duplicate cell": ([('cell ("mini_buf")', 'cell ("mini_dff") {\n    }\n    cell ("mini_buf")')],
                       "cell mini_dff is defined 2 times"),
}


@pytest.mark.parametrize("name", list(GARBLED))
def test_garbled_liberty(tmp_path, name):
    edits, message = GARBLED[name]
    text = MINI_LIBERTY
    for change in edits:
        text = edit(text, *change)
    fake = make_kit(tmp_path, liberty=text)
    with pytest.raises(KitError, match=message):
        fake.cell("mini_dff", "tt")


ACCEPTED = {
    "threshold just under 100": ("slew_upper_threshold_pct_fall : 80.000000000", "slew_upper_threshold_pct_fall : 99.99"),
    "slew thresholds just ordered": ("slew_lower_threshold_pct_rise : 20.000000000", "slew_lower_threshold_pct_rise : 79.99"),
    "nom_voltage inside tolerance": ("nom_voltage : 1.8000000000", "nom_voltage : 1.8000005"),
    "integer temperature": ("nom_temperature : 25.000000000", "nom_temperature : 25"),
    "load unit pF": ('"pf"', '"pF"'),
    "time unit 1.0ns": ('"1ns"', '"1.0ns"'),
}


@pytest.mark.parametrize("name", list(ACCEPTED))
def test_accepted_liberty(tmp_path, name):
    fake = make_kit(tmp_path, liberty=edit(MINI_LIBERTY, *ACCEPTED[name]))
    assert fake.cell("mini_dff", "tt").transitions == [0.01, 0.1, 1.5]


def test_cell_without_delay_tables(tmp_path):
    with pytest.raises(KitError, match="mini_buf .* has no delay tables"):
        make_kit(tmp_path).cell("mini_buf", "tt")


def test_cell_without_closing_brace(tmp_path):
    text = MINI_LIBERTY.rstrip()
    text = text[:text.rfind("}")].rstrip()
    text = text[:text.rfind("}")]
    with pytest.raises(KitError, match="cell mini_dff .* has no closing brace"):
        make_kit(tmp_path, liberty=text).cell("mini_dff", "tt")


def test_lef_without_size(tmp_path):
    fake = make_kit(tmp_path, lef=MINI_LEF.replace("  SIZE 7.360 BY 2.720 ;\n", ""))
    with pytest.raises(KitError, match="MACRO mini_dff .* has 0 SIZE statements"):
        fake.cell("mini_dff", "tt")


def test_ports_differ_from_pins(tmp_path):
    fake = make_kit(tmp_path, spice=MINI_SPICE.replace("VPWR Q", "VPWR Q Q_N"))
    with pytest.raises(KitError, match="pins of mini_dff .* differ from the ports"):
        fake.cell("mini_dff", "tt")
