"""Surrogate stage finder tests"""

import re
import time
from pathlib import Path

import pytest

from aft_clock.spice import Session
from aft_clock.surrogate import SurrogateError
from aft_clock.surrogate.stages import (
    SUPPLIES, StageError, channel_groups, find_stages, load_subckt, parse_devices, subckt_of, with_ports)

FIXTURES = Path(__file__).parent / "fixtures"
MODELS = Path("/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice")
DFRTP = "sky130_fd_sc_hd__dfrtp_4"
DFBBP = "sky130_fd_sc_hd__dfbbp_1"
DLCLKP = "sky130_fd_sc_hd__dlclkp_4"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"
VDD = 1.8


def extracted(cell):
    return load_subckt(FIXTURES / f"{cell}.extracted.spice", cell)


def stages_of(cell, output, related_pin):
    print(f"finding stages of {cell} {related_pin} to {output}")
    text, ports = extracted(cell)
    return find_stages(text, ports, output, related_pin)


def names(group):
    return sorted(device.name for device in group.devices)


# Made-up netlists

def inverter(name, a, y):
    return [f"X{name}p {y} {a} VPWR VPB {PFET} w=0.64 l=0.15",
            f"X{name}n {y} {a} VGND VNB {NFET} w=0.42 l=0.15"]


def nand(name, a, b, y):
    return [f"X{name}pa {y} {a} VPWR VPB {PFET} w=0.42 l=0.15",
            f"X{name}pb {y} {b} VPWR VPB {PFET} w=0.42 l=0.15",
            f"X{name}na {y} {a} {name}_s VNB {NFET} w=0.42 l=0.15",
            f"X{name}nb {name}_s {b} VGND VNB {NFET} w=0.42 l=0.15"]


def chain(name, a, y, length):
    """Inverters in series from a to y."""
    lines = []
    nets = [a] + [f"{name}_{k}" for k in range(1, length)] + [y]
    for k in range(length):
        lines += inverter(f"{name}{k}", nets[k], nets[k + 1])
    return lines


def subckt(name, pins, lines):
    ports = pins + ["VGND", "VNB", "VPB", "VPWR", "Y"]
    text = f".subckt {name} {' '.join(ports)}\n" + "".join(line + "\n" for line in lines) + ".ends\n"
    return text, ports


def output_end(vd):
    """Driver inverter from vd to vi and output inverter from vi to Y."""
    return inverter("drv", vd, "vi") + inverter("out", "vi", "Y")


def two_vd(steps_a, steps_b):
    """CK reaches the two inputs a and b of the driver NAND through the given inverter counts."""
    lines = inverter("ck", "CK", "n1") + chain("pa", "n1", "a", steps_a) + chain("pb", "n1", "b", steps_b)
    lines += nand("drv", "a", "b", "vi") + inverter("out", "vi", "Y")
    return subckt("two_vd", ["CK"], lines)


def two_inputs(steps_m, steps_k):
    """P gates two inverters, whose outputs m and k reach the NAND in front of vd."""
    lines = inverter("im", "P", "m") + inverter("ik", "P", "k")
    lines += chain("cm", "m", "m_end", steps_m) if steps_m else []
    lines += chain("ck", "k", "k_end", steps_k) if steps_k else []
    lines += nand("vdg", "m_end" if steps_m else "m", "k_end" if steps_k else "k", "vd")
    return subckt("two_inputs", ["P"], lines + output_end("vd"))


def two_outputs(steps_1, steps_2):
    """P drives n1, and a pass device gated by E joins n1 to n2; both reach the NAND in front of vd."""
    lines = inverter("ip", "P", "n1") + [f"Xpass n1 E n2 VNB {NFET} w=0.42 l=0.15"]
    lines += chain("c1", "n1", "x", steps_1) + chain("c2", "n2", "y", steps_2)
    lines += nand("vdg", "x", "y", "vd")
    return subckt("two_outputs", ["P", "E"], lines + output_end("vd"))


# Devices

def test_parse_devices_of_the_extracted_dfrtp():
    print("parsing the extracted dfrtp_4")
    text, ports = extracted(DFRTP)
    devices = parse_devices(text)
    assert ports == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert len(devices) == 34
    assert sum(device.polarity == "n" for device in devices) == 17
    first = devices[0]
    assert (first.name, first.drain, first.gate, first.source, first.bulk, first.model) == (
        "X0", "a_805_47", "a_761_289", "a_639_47", "VNB", NFET)
    assert first.polarity == "n"
    assert first.width == pytest.approx(0.42) and first.length == pytest.approx(0.15)
    by_name = {device.name: device for device in devices}
    assert by_name["X1"].model == "sky130_fd_pr__special_nfet_01v8" and by_name["X1"].polarity == "n"
    assert by_name["X6"].polarity == "p" and by_name["X6"].width == pytest.approx(1.0)


def test_parse_devices_of_the_kit_spelling():
    print("parsing the kit's dfrtp_4")
    text, ports = load_subckt(FIXTURES / f"{DFRTP}.kit.spice", DFRTP)
    devices = parse_devices(text)
    assert ports == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert len(devices) == 34
    by_name = {device.name: device for device in devices}
    assert by_name["X0"].drain == "a_1270_413#" and by_name["X0"].gate == "a_1283_21#"
    assert by_name["X0"].width == pytest.approx(0.42) and by_name["X0"].length == pytest.approx(0.15)
    assert by_name["X5"].width == pytest.approx(1.0)
    assert by_name["X7"].width == pytest.approx(0.36)


def test_capacitors_are_skipped_and_continuations_joined():
    text = (".subckt cont A VGND VNB VPB VPWR Y\n"
            f"X0 Y A VGND VNB {NFET}\n+ w=0.42 l=0.15\n"
            f"X1 Y A VPWR VPB {PFET} w=0.64 l=0.15\n"
            "Cw0 A VGND 1.2e-17\n"
            ".ends cont\n")
    devices = parse_devices(text)
    assert [device.name for device in devices] == ["X0", "X1"]
    assert devices[0].width == pytest.approx(0.42)


@pytest.mark.parametrize("line, message", [
    ("X5 VGND RESET_B a_805_47 VNB", "device line has 5 fields"),
    (f"X5 VGND RESET_B a_805_47 VNB {NFET} w=0.4z l=0.15", "garbled number '0.4z'"),
    (f"X5 VGND RESET_B a_805_47 VNB {NFET} w=0.42 0.15", "garbled parameter '0.15'"),
    (f"X5 VGND RESET_B a_805_47 VNB {NFET} w=0.42", "device X5 has no l"),
    ("X5 VGND RESET_B a_805_47 VNB sky130_fd_pr__diode_pw2nd_05v5 area=1", "unknown element X5"),
    ("R5 VGND a_805_47 1k", "unknown element R5"),
    (".param w=1", r"unknown element \.param"),
    ("Cw5 VGND 1e-17", "capacitor line has 3 fields"),
])
def test_garbled_device_line_fails(line, message):
    print(f"parsing {line!r}")
    text, _ = extracted(DFRTP)
    text = text.replace(text.splitlines()[6], line)
    with pytest.raises(StageError, match=message) as caught:
        parse_devices(text)
    assert line in str(caught.value)


def test_duplicate_device_fails():
    text = subckt("twice", ["A"], inverter("a", "A", "Y") + inverter("a", "A", "Y"))[0]
    with pytest.raises(StageError, match="device Xap is defined twice"):
        parse_devices(text)


def test_empty_subckt_fails():
    with pytest.raises(StageError, match="subcircuit empty holds no transistors"):
        parse_devices(".subckt empty A VGND VPWR Y\nCw0 A Y 1e-17\n.ends\n")


def test_subckt_without_ends_fails():
    text = subckt("open", ["A"], inverter("a", "A", "Y"))[0].replace(".ends\n", "")
    with pytest.raises(StageError, match="subcircuit open has no .ends"):
        parse_devices(text)
    with pytest.raises(StageError, match="subckt open in the netlist .line 1. has no .ends"):
        subckt_of(text, "open")


def test_missing_file_fails(tmp_path):
    with pytest.raises(StageError, match="nokit.spice for subcircuit .* does not exist"):
        load_subckt(tmp_path / "nokit.spice", DFRTP)


def test_missing_subckt_fails():
    with pytest.raises(StageError, match="subckt sky130_fd_sc_hd__dfrtp_1 is not in the netlist"):
        load_subckt(FIXTURES / f"{DFRTP}.extracted.spice", "sky130_fd_sc_hd__dfrtp_1")


def test_twice_defined_subckt_fails():
    text = (FIXTURES / f"{DFRTP}.kit.spice").read_text()
    with pytest.raises(StageError, match="defined 2 times"):
        subckt_of(text + text, DFRTP)


def test_stage_error_is_a_surrogate_error():
    assert issubclass(StageError, SurrogateError)


# Channel-connected groups

def test_channel_groups_of_dfrtp():
    print("grouping the extracted dfrtp_4")
    text, _ = extracted(DFRTP)
    devices = parse_devices(text)
    groups = channel_groups(devices)
    assert sorted(name for group in groups for name in names(group)) == sorted(d.name for d in devices)
    assert not any(net in SUPPLIES for group in groups for net in group.nets + group.gates)
    by_output = {group.nets: group for group in groups}
    assert names(by_output[("a_27_47",)]) == ["X31", "X7"]
    assert by_output[("a_27_47",)].gates == ("CLK",)
    assert by_output[("a_1283_21", "a_1462_47")].gates == ("RESET_B", "a_1108_47")
    assert len(groups) == 6


# Stages of the kit cells

def test_dfrtp_clk_to_q():
    stages = stages_of(DFRTP, "Q", "CLK")
    assert stages.vi == "a_1283_21"
    assert names(stages.output_stage) == ["X10", "X12", "X21", "X25", "X26", "X33", "X6", "X9"]
    assert names(stages.driver_stage) == ["X15", "X2", "X20", "X24"]
    assert stages.driver_stage.gates == ("RESET_B", "a_1108_47")
    assert stages.vd == "a_1108_47" and not stages.vd_is_pin
    assert stages.side_inputs == ("RESET_B",)
    assert names(stages.input_stage) == ["X31", "X7"]
    assert stages.v1 == "a_27_47"


def test_dfrtp_reset_to_q():
    stages = stages_of(DFRTP, "Q", "RESET_B")
    assert stages.vi == "a_1283_21"
    assert stages.vd == "RESET_B" and stages.vd_is_pin
    assert stages.side_inputs == ("a_1108_47",)
    assert stages.input_stage is None and stages.v1 is None


def test_dfrtp_kit_spelling():
    print("finding stages of the kit's dfrtp_4")
    text, ports = load_subckt(FIXTURES / f"{DFRTP}.kit.spice", DFRTP)
    clock = find_stages(text, ports, "Q", "CLK")
    assert clock.vi == "a_1283_21#"
    assert names(clock.driver_stage) == ["X12", "X26", "X27", "X32"]
    assert clock.vd == "a_1108_47#" and clock.side_inputs == ("RESET_B",)
    assert names(clock.input_stage) == ["X22", "X24"] and clock.v1 == "a_27_47#"
    reset = find_stages(text, ports, "Q", "RESET_B")
    assert reset.vd == "RESET_B" and reset.vd_is_pin and reset.side_inputs == ("a_1108_47#",)
    assert reset.input_stage is None


def test_dfbbp_q_is_driven_from_q_n_node():
    stages = stages_of(DFBBP, "Q", "CLK")
    assert stages.vi == "a_2136_47"
    assert names(stages.driver_stage) == ["X28", "X9"]
    assert stages.vd == "a_1429_21" and stages.side_inputs == ()
    assert stages_of(DFBBP, "Q_N", "CLK").vi == "a_1429_21"


def test_dfbbp_clk_to_q_n():
    stages = stages_of(DFBBP, "Q_N", "CLK")
    assert stages.driver_stage.gates == ("SET_B", "a_1255_47", "a_942_21")
    assert stages.vd == "a_1255_47"
    assert stages.side_inputs == ("SET_B", "a_942_21")
    assert names(stages.input_stage) == ["X38", "X4"] and stages.v1 == "a_27_47"

    # a_942_21 comes from RESET_B alone
    text, _ = extracted(DFBBP)
    groups = channel_groups(parse_devices(text))
    assert [group.gates for group in groups if "a_942_21" in group.nets] == [("RESET_B",)]


def test_dfbbp_reset_to_q_n_takes_the_nearer_net():
    # RESET_B reaches a_942_21 through one stage and a_1255_47 through the master latch
    stages = stages_of(DFBBP, "Q_N", "RESET_B")
    assert stages.vd == "a_942_21"
    assert stages.side_inputs == ("SET_B", "a_1255_47")
    assert names(stages.input_stage) == ["X1", "X22"] and stages.v1 == "a_942_21"


def test_dfbbp_set_to_q_takes_the_stage_that_drives_vd():
    # SET_B gates the Q_N driver and the master latch, and only the first drives Vd itself
    stages = stages_of(DFBBP, "Q", "SET_B")
    assert stages.vd == "a_1429_21"
    assert stages.input_stage.nets == ("a_1429_21", "a_1545_47", "a_1663_329")
    assert stages.v1 == "a_1429_21"


def test_dlclkp_clk_gates_the_nand():
    stages = stages_of(DLCLKP, "GCLK", "CLK")
    assert stages.vi == "a_953_297"
    assert names(stages.driver_stage) == ["X2", "X23", "X3", "X9"]
    assert stages.vd == "CLK" and stages.vd_is_pin
    assert stages.side_inputs == ("a_627_153",)
    assert stages.input_stage is None and stages.v1 is None

    # CLK also gates the latch's clock inverter
    text, _ = extracted(DLCLKP)
    gated = [group for group in channel_groups(parse_devices(text)) if "CLK" in group.gates]
    assert sorted(group.nets for group in gated) == [("a_1046_47", "a_953_297"), ("a_27_47",)]


# Stages of made-up netlists

def test_output_stage_with_two_gate_nets_fails():
    lines = [f"X0 Y A VPWR VPB {PFET} w=1 l=0.15", f"X1 Y B VGND VNB {NFET} w=0.65 l=0.15"]
    text, ports = subckt("two_gates", ["A", "B"], lines)
    with pytest.raises(StageError, match="output stage of Y in two_gates has gate nets A, B"):
        find_stages(text, ports, "Y", "A")


def test_output_without_a_stage_fails():
    text, ports = subckt("no_stage", ["A"], inverter("a", "A", "w"))
    with pytest.raises(StageError, match="output Y of no_stage has no device between it and a supply"):
        find_stages(text, ports, "Y", "A")


def test_output_joined_to_an_internal_net_fails():
    lines = output_end("A") + [f"Xpass Y A z VNB {NFET} w=0.42 l=0.15"]
    text, ports = subckt("joined", ["A"], lines)
    with pytest.raises(StageError, match="through the channel of Xpass to z"):
        find_stages(text, ports, "Y", "A")


def test_vi_on_a_pin_fails():
    text, ports = subckt("buffer", ["A"], inverter("out", "A", "Y"))
    with pytest.raises(StageError, match="no channel-connected group of buffer drives Vi A"):
        find_stages(text, ports, "Y", "A")


def test_related_pin_that_does_not_reach_the_driver_fails():
    lines = output_end("vd") + inverter("a", "A", "vd") + inverter("b", "B", "w")
    text, ports = subckt("apart", ["A", "B"], lines)
    with pytest.raises(StageError, match="related pin B of apart does not reach the driver stage of Vi vi"):
        find_stages(text, ports, "Y", "B")


def test_related_pin_that_gates_nothing_fails():
    text, ports = subckt("idle", ["A", "B"], output_end("vd") + inverter("a", "A", "vd"))
    with pytest.raises(StageError, match="related pin B of idle gates no device"):
        find_stages(text, ports, "Y", "B")


@pytest.mark.parametrize("output, related_pin, message", [
    ("Z", "A", "output Z is not a port"),
    ("Y", "nokit", "related pin nokit is not a port"),
    ("VPWR", "A", "output VPWR of pins is a supply"),
    ("Y", "Y", "output and related pin of pins are both Y"),
])
def test_bad_pins_fail(output, related_pin, message):
    text, ports = subckt("pins", ["A"], output_end("vd") + inverter("a", "A", "vd"))
    with pytest.raises(StageError, match=message):
        find_stages(text, ports, output, related_pin)


def test_two_candidate_vd_nets_fail():
    text, ports = two_vd(1, 1)
    with pytest.raises(StageError, match="Vd of CK to Y in two_vd has 2 candidates at 2 stages: a, b"):
        find_stages(text, ports, "Y", "CK")


@pytest.mark.parametrize("steps_a, steps_b, vd, side", [(1, 2, "a", "b"), (2, 1, "b", "a")])
def test_nearer_vd_is_taken_in_either_order(steps_a, steps_b, vd, side):
    print(f"CK to a through {steps_a} inverters, to b through {steps_b}")
    text, ports = two_vd(steps_a, steps_b)
    stages = find_stages(text, ports, "Y", "CK")
    assert stages.vd == vd and stages.side_inputs == (side,)
    assert names(stages.input_stage) == ["Xckn", "Xckp"] and stages.v1 == "n1"


def test_two_candidate_input_stages_fail():
    text, ports = two_inputs(0, 0)
    message = "input stage of P to Vd vd in two_inputs has 2 candidates at 1 stages: k, m"
    with pytest.raises(StageError, match=message):
        find_stages(text, ports, "Y", "P")


@pytest.mark.parametrize("steps_m, steps_k, v1", [(0, 1, "m"), (1, 0, "k")])
def test_nearer_input_stage_is_taken_in_either_order(steps_m, steps_k, v1):
    print(f"P to vd through m with {steps_m} more inverters, through k with {steps_k}")
    text, ports = two_inputs(steps_m, steps_k)
    stages = find_stages(text, ports, "Y", "P")
    assert stages.vd == "vd" and stages.v1 == v1
    assert stages.input_stage.nets == (v1,)


def test_two_candidate_outputs_of_the_input_stage_fail():
    text, ports = two_outputs(1, 1)
    with pytest.raises(StageError, match="2 candidate outputs V1 toward Vd vd: n1, n2"):
        find_stages(text, ports, "Y", "P")


@pytest.mark.parametrize("steps_1, steps_2, v1", [(1, 2, "n1"), (2, 1, "n2")])
def test_nearer_output_of_the_input_stage_is_taken_in_either_order(steps_1, steps_2, v1):
    text, ports = two_outputs(steps_1, steps_2)
    stages = find_stages(text, ports, "Y", "P")
    assert stages.input_stage.nets == ("n1", "n2") and stages.v1 == v1


# Copy with ports

def test_with_ports_adds_the_nets_last():
    print("copying dfrtp_4 with Vi and Vd as ports")
    text, ports = extracted(DFRTP)
    copy = with_ports(text, ["a_1283_21", "a_1108_47"], "aft_dfrtp_4_stages")
    copy_text, copy_ports = subckt_of(copy, "aft_dfrtp_4_stages")
    assert copy_ports == ports + ["a_1283_21", "a_1108_47"]
    assert parse_devices(copy_text) == parse_devices(text)
    assert copy.splitlines()[-1] == ".ends aft_dfrtp_4_stages"
    assert copy.splitlines()[1:-1] == text.splitlines()[1:-1]


def test_with_ports_keeps_a_bare_ends_and_continued_header():
    text = (".subckt cont A VGND VNB\n+ VPB VPWR Y\n"
            + "".join(line + "\n" for line in inverter("a", "A", "w") + inverter("b", "w", "Y")) + ".ends\n")
    copy = with_ports(text, ["w"], "cont_w")
    assert subckt_of(copy, "cont_w")[1] == ["A", "VGND", "VNB", "VPB", "VPWR", "Y", "w"]
    assert copy.splitlines()[-1] == ".ends"


@pytest.mark.parametrize("nets, message", [
    (["a_nokit"], "net a_nokit is not a net of"),
    (["CLK"], "net CLK is already a port"),
    (["a_27_47", "a_27_47"], "net a_27_47 is named 2 times"),
    ([], "no nets to add"),
])
def test_with_ports_of_bad_nets_fails(nets, message):
    text, _ = extracted(DFRTP)
    with pytest.raises(StageError, match=message):
        with_ports(text, nets, "aft_copy")


def test_with_ports_copy_runs_in_ngspice(tmp_path):
    text, ports = extracted(DFRTP)
    name = "aft_dfrtp_4_stages"
    (tmp_path / "copy.spice").write_text(with_ports(text, ["a_1283_21", "a_1108_47"], name))
    levels = {"CLK": 0.0, "D": 0.0, "RESET_B": VDD, "VGND": 0.0, "VNB": 0.0, "VPB": VDD, "VPWR": VDD}
    sources = "".join(f"vpin_{pin.lower()} {pin.lower()} 0 {level}\n" for pin, level in levels.items())
    deck = (f"* aft-clock stage finder check of {name}\n"
            f".lib {MODELS} tt\n"
            ".temp 25\n"
            f".include {tmp_path / 'copy.spice'}\n"
            + sources +
            "vforce vd 0 0\n"
            f"xdut {' '.join(port.lower() for port in ports)} vi vd {name}\n"
            ".end\n")

    folder = tmp_path / "run"
    started = time.time()
    print(f"operating points of {name} in {folder}")
    values = {}
    with Session(deck, folder) as session:
        for level in (0.0, VDD):
            answer = session.command([f"alter vforce dc={level}", "op", "print v(vd) v(vi) v(q)"])
            printed = dict(re.findall(r"^(v\(\w+\))\s*=\s*(\S+)", "".join(answer), re.M))
            assert set(printed) == {"v(vd)", "v(vi)", "v(q)"}, answer
            values[level] = {key: float(value) for key, value in printed.items()}
        session.close()
    print(f"operating points {values} after {time.time() - started:.1f} s")

    spiceinit = (folder / ".spiceinit").read_text().splitlines()
    assert "set ngbehavior=hsa" in spiceinit and "set num_threads=1" in spiceinit

    # Vd low makes the NAND output Vi high and Q low, and Vd high the reverse
    low, high = values[0.0], values[VDD]
    assert low["v(vd)"] == pytest.approx(0.0, abs=1e-6)
    assert low["v(vi)"] == pytest.approx(VDD, abs=0.01) and low["v(q)"] == pytest.approx(0.0, abs=0.01)
    assert high["v(vd)"] == pytest.approx(VDD, abs=1e-6)
    assert high["v(vi)"] == pytest.approx(0.0, abs=0.01) and high["v(q)"] == pytest.approx(VDD, abs=0.01)
