"""Scan flop set-up steps at the relaxed offset"""

import subprocess
import time
from pathlib import Path

from aft_clock.benches.direct import sweep
from aft_clock.characterize import Context

ROOT = Path(__file__).resolve().parents[1]
CELL = "sky130_fd_sc_hd__sdfxtp_1"


def test_scan_flop_first_direct_point_settles(tmp_path):
    """The case that stopped `aft-clock characterize --extracted sky130_fd_sc_hd__sdfxtp_1`:
    Q fall at a 10 ps clock and 0.5 fF with D=0 SCD=0 SCE=0, stored 1, captures 0. The scan
    mux needs more set-up time than a 100 ps gap gave it."""
    started = time.time()
    print("scan: signoff extract of %s" % CELL)
    subprocess.run(["signoff", "extract", "signoff/aftclock.toml", CELL, "--to", str(tmp_path / "extracted"),
                    "--out", str(tmp_path / "logs")], cwd=ROOT, check=True, capture_output=True)
    netlist = tmp_path / "extracted" / (CELL + ".spice")
    context = Context(ROOT / "cells" / (CELL + ".eqn"), "tt", str(netlist))
    arc = context.arc("CLK_Q_fall")
    arc.states = [state for state in arc.states if state.levels == {"D": 0, "SCD": 0, "SCE": 0}]
    assert [state.label() for state in arc.states] == ["D=0 SCD=0 SCE=0 stored 1 captures 0"]
    results, grid, added, usage = sweep(context.bench, context.cell, context.element, arc, [context.transitions[0]],
                                        [context.loads("Q")[0]], tmp_path / "run", context.fast, refine=False)
    delay, transition = results[0]["delay"][0][0], results[0]["transition"][0][0]
    print("scan: Q fall %.1f ps, transition %.1f ps, in %.1f s" % (delay * 1e12, transition * 1e12,
                                                                   time.time() - started))
    assert 50e-12 < delay < 2e-9 and 5e-12 < transition < 1e-9
