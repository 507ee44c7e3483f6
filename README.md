# aft-clock

aft-clock characterises sky130 sequential cells. You describe a cell's behaviour in a small
equation file in the style of VMS: A VHDL Modeling System (section 2.1), and aft-clock generates
the constraint conditions, drives ngspice benches on the kit's transistor netlist into the states
that those conditions name, and writes a Liberty library that OpenSTA and Yosys read.
Every number in the library comes from the project's own ngspice runs.

The library holds `sky130_fd_sc_hd__dfrtp_4`, `sky130_fd_sc_hd__dfbbp_1`, the mux-scan flop
`sky130_fd_sc_hd__sdfxtp_1`, the enable flop `sky130_fd_sc_hd__edfxtp_1`, the transparent latch
`sky130_fd_sc_hd__dlxtp_1` and the integrated clock gate `sky130_fd_sc_hd__dlclkp_4` at the tt
corner, each characterised from its Magic-extracted netlist. The CLK to Q arcs of dfrtp_4 and
sdfxtp_1, all four arcs of dlxtp_1 (D to Q while GATE is high, and GATE to Q) and dlclkp_4's
CLK to GCLK come from a current-source surrogate, which a few DC sweeps, AC capacitances and
recorded transients fit and the project's own solver integrates. dfrtp_4's RESET_B to Q arc,
every arc of dfbbp_1 and edfxtp_1's CLK to Q come from a direct ngspice sweep of their side states,
split into one arc per group of agreeing states. The setup, hold, recovery, removal,
non-sequential and pulse-width tables come from bisection. dfrtp_4's constraint tables are
bisected in every CI run. Those of the other five cells come from the committed measurement
files in `liberty/meas/tt/`, which keeps them out of CI's time. CI fills every deck of
those files again and compares each record's fingerprint, condition, states and values with
today's. sdfxtp_1 carries a `test_cell` group that names SCD, SCE and Q as its scan input, scan
enable and scan output.
Some groups miss the kit comparison and are left out of the library, as `liberty/left_out.toml`
and `signoff/pending` list.
A library team can replace a generated setup, hold or pulse-width table with its own figure through an
override file `cells/CELL.tim` (the guide's "Override files"), which no release cell ships and which the
library header and the report list as not measured by aft-clock.

## Groups left out of the library

A timing group that misses an accuracy gate is not written, so a timer has no check for it.
The library's header lists every such group with its row of `signoff/pending`, and
`liberty/left_out.toml` gives the reason. You must treat the missing check as unknown, not as
met.

| left out | what OpenSTA does |
|---|---|
| dfbbp_1 `setup_rising` of D against CLK | D's max path ends at the flop as unconstrained, and no warning is given |
| dfbbp_1 `recovery_rising` of SET_B against CLK | SET_B has no max path; only its removal check is timed |
| dlxtp_1 `hold_falling` of D against GATE | D's min path ends at the latch as unconstrained, so a hold violation at the latch is not reported |
| dlclkp_4 `setup_rising` and `hold_rising` of GATE against CLK | GATE is no clock-gating check end point, and both its max and min paths end there as unconstrained |
| dlclkp_4 `min_pulse_width` of CLK | no pulse-width check on CLK at the clock gate |
| sdfxtp_1 `setup_rising` of D, SCD and SCE against CLK | no max path ends at D, SCD or SCE ("No paths found") |
| sdfxtp_1 `hold_rising` of SCE against CLK | no min path ends at SCE, so a hold violation on the scan enable is not reported |
| edfxtp_1 `setup_rising` and `hold_rising` of D, `setup_rising` of DE against CLK | D has neither a max nor a min path, and DE no max path |
| edfxtp_1 `min_pulse_width` of CLK | no pulse-width check on CLK at the flop |

OpenSTA 3.1.0 gave these results on small designs read with the library of `make lib`
(`report_checks -path_delay max -to r/D` found no path, `-unconstrained` showed the path with
"Path is unconstrained", and `check_setup -verbose -unconstrained_endpoints` printed nothing).
For dlxtp_1, a dfrtp_4 driving D with both cells on one clock gave the same for
`report_checks -path_delay min -to l/D`, while the max path to the latch was timed with time
borrowing against the written setup. A dfrtp_4 driving GATE of dlclkp_4 gave "No paths found"
for `report_checks -to g/GATE` at max and at min, and "Path is unconstrained" with
`-unconstrained`. For sdfxtp_1 and edfxtp_1, each driven on every data pin by a dfrtp_4 on the
same clock, `report_checks -to` gave "No paths found" for every left-out group, while the hold of
sdfxtp_1's D and SCD and of edfxtp_1's DE was timed, and `report_check_types -min_pulse_width`
listed sdfxtp_1's CLK and not edfxtp_1's. Until these groups return, sign off a design that uses
dfbbp_1 with your own margin on D setup and SET_B recovery, one that uses dlxtp_1 with your own
margin on D hold, one that uses dlclkp_4 with your own clock-gating checks on GATE, and one that
uses sdfxtp_1 or edfxtp_1 with your own margins on the groups above, or use other cells.

## Setting up and running

You need the tools below on the PATH and the sky130A kit under `$PDK_ROOT` (default `/opt/pdk`).

| tool | used for |
|---|---|
| ngspice | every measurement |
| sta (OpenSTA) | reading the written Liberty in the tests |
| yosys | read by `signoff` |
| signoff | the project's sign-off command: `signoff extract` writes the extracted netlists, and `signoff run` simulates the written library again |
| python3 (3.11) | the package, in a virtual environment that `make` creates |

Two commands do all the set-up on a fresh machine:

    make lib      # characterises the release cells into build/lib/tt/
    make check    # the tests, the studies that exist and signoff run

`make lib` creates `.venv` and installs the package and its Python dependencies from PyPI
(numpy, scipy, sympy, lark, liberty-parser, tqdm, matplotlib and pytest). It then extracts each
release cell with `signoff extract signoff/aftclock.toml CELL`, which writes
`build/extracted/CELL.spice` through a scratch folder, so a failed extraction keeps the earlier
netlist and stops `make lib` with the cell's name, and runs

    aft-clock characterize --corner tt \
        --extracted sky130_fd_sc_hd__dfrtp_4 --extracted sky130_fd_sc_hd__dfbbp_1 \
        --extracted sky130_fd_sc_hd__sdfxtp_1 --extracted sky130_fd_sc_hd__edfxtp_1 \
        --extracted sky130_fd_sc_hd__dlxtp_1 --extracted sky130_fd_sc_hd__dlclkp_4 \
        --committed sky130_fd_sc_hd__dfbbp_1 --committed sky130_fd_sc_hd__sdfxtp_1 \
        --committed sky130_fd_sc_hd__edfxtp_1 --committed sky130_fd_sc_hd__dlxtp_1 \
        --committed sky130_fd_sc_hd__dlclkp_4 \
        cells/sky130_fd_sc_hd__dfrtp_4.eqn cells/sky130_fd_sc_hd__dfbbp_1.eqn \
        cells/sky130_fd_sc_hd__sdfxtp_1.eqn cells/sky130_fd_sc_hd__edfxtp_1.eqn \
        cells/sky130_fd_sc_hd__dlxtp_1.eqn cells/sky130_fd_sc_hd__dlclkp_4.eqn

With `--committed`, aft-clock fills every constraint and between-points deck of such a cell without
running it and stops when a record no longer matches today's inputs. `make measurements` is the
full run: it bisects those tables and their between points afresh and rewrites the measurement
file, which you then commit. Ctrl-C or SIGTERM (as `timeout` and CI cancellation send) stops
the ngspice processes that the run started and ends the run with one line and status 130 or 143.
The workers and their ngspice processes end with the run even when it is killed with SIGKILL,
and the next run removes the folder under `/tmp` that such a run leaves.

The library goes to `build/lib/tt/aftclock_tt.lib`, the measurement files to `build/meas/tt/`,
the surrogate model to `build/surrogate/CELL_tt.json`, and each ngspice run keeps its deck, its
commands and its output in a folder under `build/run/`. Set `JOBS=N` to limit the number of
ngspice processes, which defaults to the cores that the process may use. A rerun with unchanged
decks, netlists, grids and code takes its results from `build/cache/`.

`make check` runs these steps in order.

| step | what it does |
|---|---|
| `aft-clock studies signoff/pending` | fails when a built accuracy study still stands on the pending list, and names the studies not built yet |
| `make lib` | extraction and characterisation, as above |
| `aft-clock verify` | runs every generated condition in ngspice in each state that it allows and each that it excludes (the conditions of dlxtp_1 and dlclkp_4 always hold, so they have no excluded state) |
| `aft-clock dominance` | reads Q and Q_N of dfbbp_1 with SET_B and RESET_B both asserted and compares them with the equation file and the written library; the other cells have no set and reset pair, so the check has nothing to do for them |
| `pytest` | the tests |
| `aft-clock cases studies/review_cases.toml` | applies each review case's pulse at its written width in every bench state and fails unless the output settles at its new level |
| `signoff run signoff/aftclock.toml` | the sign-off, on what `make lib` wrote |
| `aft-clock unseen` | the surrogate against direct ngspice at the points of `studies/unseen/points.toml`, and a check that they hold every grid point that the sign-off simulated |
| `aft-clock constraints` | every constraint table against the kit's (median absolute difference per class), and bisection between grid points against the written table, afresh for the CI sample (dfrtp_4) and from the measurement files for the other five cells, with the setup and hold of a latch and of a clock gate as classes of their own; a kit table that the library lacks and the left-out list does not name fails, and so does a written class with no between-point figure; the bracket that each constraint job keeps at the middle of every grid interval and cell is compared with the written table, and a middle that may lie more than 10 ps from it fails |
| `aft-clock pushout` | prints a constraint table's states, the written value at one point with its state, the kit's value there and each state's trials from the relaxed one down, from a measurement file of `build/meas` |
| `aft-clock histograms` | the error of every table point against the kit per arc class, as PNG plots in `build/report/` and a markdown table |
| `aft-clock report` | writes `build/report/tt.md` |

CI runs `.ci/run`, which calls `make check`.

## Sign-off

The project's sign-off is `signoff run signoff/aftclock.toml`. It reads the library, simulates
its arcs and constraints again in ngspice, compares the tables with the kit's own, and compares the
committed sample `liberty/aftclock_tt.lib` with the library just built. It also plants the faults
of `[[fault]]` in a copy and requires each to fail. The dropped-Miller fault must fail the
unseen-point study, the inverted-dominance fault the dominance check and the dropped-reset-term
fault the condition verifier. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed stands on `signoff/pending`, which lists the cells, corners, studies and
faults that are not built yet, and the arcs written from the direct sweep with their measured
surrogate error.

## Layout

| path | contents |
|---|---|
| `aft_clock/` | the package (`equations/`, `conditions.py`, `kit.py`, `benches/`, `surrogate/`, `studies/`, `spice.py`, `liberty.py`, `cli.py`) |
| `decks/` | the SPICE deck template |
| `cells/` | equation files of the release cells, and `CELL.toml` with a cell's surrogate settings |
| `studies/` | the review cases and the unseen-point study's points |
| `signoff/` | sign-off configuration and the pending list |
| `tests/` | pytest; `tests/cases/` holds inputs written here, `tests/fixtures/` files taken from elsewhere and `tests/faults/` the planted faults |
| `doc/` | the user guide `guide.rst`, `results.md`, the design review table `design_review.rst`, and `examples/` with input waveforms for `aft-clock predict` and their generator |
| `liberty/` | the committed tt sample, made by `make lib`; `meas/` with the committed constraint measurements, made by `make measurements`; `left_out.toml` with the groups left out of the library |
