"""Clock-gating setup against a hand-written skew sweep"""

import hashlib
import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from aft_clock.benches.constraint import PUSHOUT
from aft_clock.benches.flop import RELAXED
from aft_clock.kit import Kit

ROOT = Path(__file__).resolve().parents[1]
CELL = "sky130_fd_sc_hd__dlclkp_4"
FIXTURE = ROOT / "tests" / "fixtures" / (CELL + ".extracted.spice")
COMMITTED = ROOT / "liberty" / "meas" / "tt" / (CELL + ".json")
TABLE = "setup_rising_GATE_CLK_rise"
OFFSETS_PS = (-20.0, -4.0, 4.0, 20.0, 200.0)       # GATE earlier than the committed value by this


def committed_point():
    if not COMMITTED.is_file():
        pytest.fail("%s is missing; run make measurements" % COMMITTED)
    data = json.loads(COMMITTED.read_text())
    records = {item["table"]: item for item in data["records"]}
    result = records[TABLE]["result"]
    return (result["values"][0][0] * 1e-9, result["index_1"][0] * 1e-9, result["index_2"][0] * 1e-9,
            result["load_pf"], data["includes"])


def subckt_ports(text, name):
    match = re.search(r"(?im)^\.subckt\s+%s\s+(.*(?:\n\+.*)*)" % name, text)
    assert match, "no subcircuit %s" % name
    return match.group(1).replace("\n+", " ").split()


def hand_deck(kit, value, related_slew, constrained_slew, load_pf, netlist):
    """CLK rises once with the latch open before it; each copy of the cell sees GATE rise at its
    own lead over CLK, the last copy at the bench's relaxed lead, which sets the reference delay."""
    corner = kit.corner("tt")
    span = 0.6          # the kit's 20% to 80% slew thresholds
    ramp_related, ramp_constrained = related_slew / span, constrained_slew / span
    vdd = corner.vdd
    clock = 5.0e-9
    relaxed = (ramp_related + ramp_constrained) / 2 + RELAXED
    leads = [value + offset * 1e-12 for offset in OFFSETS_PS] + [relaxed]
    ports = subckt_ports(netlist.read_text(), CELL)
    lines = ["* aft-clock test: GATE rising at six leads over the CLK edge, one clock gate each",
             '.lib "%s" %s' % (kit.model_library, corner.process), '.include "%s"' % netlist,
             ".temp %g" % corner.temp, ".options reltol=1e-4",
             "vvpwr vpwr 0 %g" % vdd, "vvgnd vgnd 0 0",
             "vclk clk 0 pwl(0 0 %.6e 0 %.6e %g)" % (clock - ramp_related / 2, clock + ramp_related / 2, vdd)]
    nets = {"CLK": "clk", "VGND": "vgnd", "VNB": "vgnd", "VPB": "vpwr", "VPWR": "vpwr"}
    for k, lead in enumerate(leads):
        edge = clock - lead
        lines.append("vgate%d gate%d 0 pwl(0 0 %.6e 0 %.6e %g)" % (k, k, edge - ramp_constrained / 2,
                                                                   edge + ramp_constrained / 2, vdd))
        own = dict(nets, GATE="gate%d" % k, GCLK="gclk%d" % k)
        lines.append("x%d %s %s" % (k, " ".join(own[port] for port in ports), CELL))
        lines.append("cg%d gclk%d 0 %.6e" % (k, k, load_pf * 1e-12))
    lines += [".control", "tran 1e-12 %.6e" % (clock + 2e-9),
              "wrdata gclk.txt %s" % " ".join("v(gclk%d)" % k for k in range(len(leads))), "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", clock


def crossing(time, wave, level, after):
    above = (wave >= level) & (time >= after)
    if not above.any():
        return None
    k = int(np.argmax(above))
    return float(time[k - 1] + (level - wave[k - 1]) * (time[k] - time[k - 1]) / (wave[k] - wave[k - 1]))


def test_committed_setup_against_hand_sweep(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the PATH"
    value, related_slew, constrained_slew, load_pf, includes = committed_point()
    netlist = tmp_path / (CELL + ".spice")
    shutil.copy2(FIXTURE, netlist)
    assert includes["build/extracted/%s.spice" % CELL] == hashlib.sha256(netlist.read_bytes()).hexdigest(), \
        "the fixture is not the netlist that the committed value was measured on"

    kit = Kit()
    vdd = kit.corner("tt").vdd
    print("%s: %.2f ps; sweeping GATE's lead over CLK by hand" % (TABLE, value * 1e12))
    text, clock = hand_deck(kit, value, related_slew, constrained_slew, load_pf, netlist)
    (tmp_path / "sweep.sp").write_text(text)
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    run = subprocess.run([ngspice, "-b", "sweep.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600,
                         env=dict(os.environ, OMP_NUM_THREADS="1", HOME=str(tmp_path)))
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    rows = np.loadtxt(tmp_path / "gclk.txt")
    time = rows[:, 0]
    delays = []
    for k in range(len(OFFSETS_PS) + 1):
        found = crossing(time, rows[:, 2 * k + 1], 0.5 * vdd, clock - related_slew)
        delays.append(None if found is None else found - clock)
    reference = delays[-1]
    assert reference is not None, "GCLK did not rise at the relaxed lead"
    for offset, delay in zip(OFFSETS_PS, delays):
        shown = "no rise" if delay is None else "%.2f ps" % (delay * 1e12)
        print("    lead %+.0f ps from the value: GCLK delay %s (relaxed %.2f ps)" % (offset, shown, reference * 1e12))

    # the gated clock passes within the pushout from the committed lead on, and not before it
    for offset, delay in zip(OFFSETS_PS, delays):
        within = delay is not None and delay <= (1 + PUSHOUT) * reference
        assert within == (offset > 0), "lead %+.0f ps from the value: delay %s against %.2f ps relaxed" % (
            offset, delay, reference * 1e12)
