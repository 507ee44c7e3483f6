# aft-clock

aft-clock characterises sky130 sequential cells. You describe a cell's behaviour in a small
equation file in the style of VMS: A VHDL Modeling System (section 2.1), and aft-clock generates
the constraint conditions, drives ngspice benches on the kit's transistor netlist into the states
that those conditions name, and writes a Liberty library that OpenSTA and Yosys read.
Every number in the library comes from the project's own ngspice runs.

The first cell is `sky130_fd_sc_hd__dfrtp_4` at the tt corner. Its output arcs come from a direct
ngspice sweep over the kit's grid, and its setup, hold, recovery, removal and pulse-width tables
come from bisection.

## Setting up and running

You need the tools below on the PATH and the sky130A kit under `$PDK_ROOT` (default `/opt/pdk`).

| tool | used for |
|---|---|
| ngspice | every measurement |
| sta (OpenSTA) | reading the written Liberty in the tests |
| yosys | read by `signoff` |
| signoff | the project's sign-off command, which simulates the written library again |
| python3 (3.11) | the package, in a virtual environment that `make` creates |

Two commands do all the set-up on a fresh machine:

    make lib      # characterises the release cells into build/lib/tt/
    make check    # the tests, the studies that exist and signoff run

`make lib` creates `.venv`, installs the package and its Python dependencies from PyPI (numpy,
scipy, sympy, lark, liberty-parser, tqdm, matplotlib and pytest), and runs

    aft-clock characterize --corner tt cells/sky130_fd_sc_hd__dfrtp_4.eqn

The library goes to `build/lib/tt/aftclock_tt.lib`, the measurement files to `build/meas/tt/`, and
each ngspice run keeps its deck, its commands and its output in a folder under `build/run/`. Set
`JOBS=N` to limit the number of ngspice processes, which defaults to the cores that the process
may use. A rerun with unchanged decks takes its results from `build/cache/`.

`make check` runs pytest, then the review cases of `studies/review_cases.toml` (`aft-clock cases`
applies each pulse at its written width in every bench state and fails unless the output settles
at its new level), then `signoff run signoff/aftclock.toml` on what `make lib` wrote, then
`aft-clock report`, which writes `build/report/tt.md`. CI runs `.ci/run`, which calls `make check`.

## Sign-off

The project's sign-off is `signoff run signoff/aftclock.toml`. It reads the library, simulates
its arcs and constraints again in ngspice, compares the tables with the kit's own, and compares the
committed sample `liberty/aftclock_tt.lib` with the library just built. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on
`signoff/pending`, which lists the cells, corners, studies and faults that are not built yet.

## Layout

| path | contents |
|---|---|
| `aft_clock/` | the package (`equations/`, `conditions.py`, `kit.py`, `benches/`, `spice.py`, `liberty.py`, `cli.py`) |
| `decks/` | SPICE deck templates |
| `cells/` | equation files of the release cells |
| `signoff/` | sign-off configuration and the pending list |
| `tests/` | pytest; `tests/cases/` holds inputs written here |
| `doc/` | the user guide `guide.rst`, `results.md` and the design review table `design_review.rst` |
| `liberty/` | the committed tt sample, made by `make lib` |
