# Results

The figures below come from one CI run of commit 17ed0ec on a clean clone, started with
`HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`. That run extracted dfrtp_4 with `signoff extract`,
characterised it afresh with
`aft-clock characterize --corner tt --extracted sky130_fd_sc_hd__dfrtp_4 cells/sky130_fd_sc_hd__dfrtp_4.eqn`,
ran the tests, the review cases, `signoff run signoff/aftclock.toml`, the unseen-point study, the
constraint study and the histograms, and wrote `build/report/tt.md`, which holds every table.
A later commit changed only documents and moved the subcircuit reader of the stage finder into
the kit reader; the CI run that followed it is named in the closing notes, not here.

## Run

| figure | value |
|---|---|
| cores | 2 |
| whole CI run | 579 s |
| characterisation | 339 s |
| tests | 876 passed |
| ngspice processes of the characterisation | 13 |
| transients of the characterisation | 2855 |
| ngspice CPU seconds of the characterisation | 664 |
| sign-off verdict | SIGNOFF OPEN (only rows of `signoff/pending` fail) |

## ngspice use by bench

| bench | processes | transients | CPU seconds |
|---|---|---|---|
| constraint bisection (5 by 5 tables) | 6 | 1922 | 411 |
| pulse-width bisection | 3 | 521 | 109 |
| direct sweep of RESET_B to Q (4 side states) | 1 | 338 | 83 |
| reference sweep of CLK to Q rising (49 points) | 1 | 49 | 14 |
| surrogate fit session (4 DC sweeps, 392 AC analyses) | 1 | 22 | 42 |
| pin capacitance | 1 | 3 | 5 |

The unseen-point study ran 10 more transients for the surrogate's arcs (9.7 CPU seconds) and
the constraint study 364 transients between grid points (95 CPU seconds).

## Against sign-off and the kit

| check | result |
|---|---|
| `signoff` arcs (grid and between points, 5% or 2 ps) | 28 of 28 items pass |
| `signoff` reference, extracted class median | 2.82% (bound 10%) |
| `signoff` logic, liberty, rebuilt | pass (liberty open only on pending rows) |
| `signoff` faults (dropped Miller capacitance) | caught by the unseen-point study |
| review cases (`studies/review_cases.toml`) | 6 of 6 states settle at their new level |

## Surrogate

CLK to Q rising and falling come from the surrogate. RESET_B to Q comes from the direct sweep of
its two side-state groups (CLK low and CLK high), because its two-node model holds the slave node
that RESET_B flips.

| figure | value |
|---|---|
| unseen-point study, worst point of the surrogate's arcs | -0.67% (CLK to Q rise transition at 37 ps, 10.4 fF) |
| signed median, clock to output delay | -0.19% (bound 1%) |
| signed median, clock to output transition | -0.33% (bound 1%) |
| two-node model of RESET_B to Q, worst point | +38.3% (transition, CLK high, 1.3 ns, 10.4 fF) |
| ngspice CPU seconds, surrogate (session and qualifying runs) | 51.3 |
| ngspice CPU seconds, direct sweep of the same 2 tables (reference scaled by 2) | 28.9 |
| CPU seconds, direct over surrogate | 0.56 |
| analyses of every kind, direct over surrogate | 0.23 (98 transients against 4 DC, 392 AC and 32 transients) |
| solver time of the CLK to Q rise table | 0.222 CPU seconds, 65 times less than ngspice's 49 transients |

## Constraints

Median and worst absolute difference from the kit's tables at the kit's grid points, and the
worst difference between grid points, where the written table interpolated as OpenSTA does is
compared with bisection at 0.206 and 1.1 ns.

| class | median against the kit | worst against the kit | worst between points |
|---|---|---|---|
| setup | 16.4 ps | 64.4 ps | +4.6 ps |
| hold | 10.7 ps | 39.5 ps | -3.4 ps |
| recovery | 11.1 ps | 46.5 ps | +5.5 ps |
| removal | 13.0 ps | 45.9 ps | +5.2 ps |
| pulse width (6 points floored in both left out) | 22.8 ps | 23.7 ps | +0.8 ps |

The bounds are 25 ps against the kit for an extracted netlist and 10 ps between points. Every
2-D constraint table holds 0.01, 0.255, 0.5, 1.0 and 1.5 ns on each axis. The pulse-width tables
gained 0.0713, 0.1019, 0.1325 and 0.255 ns (CLK high), 0.0713, 0.1325, 0.1938 and 0.255 ns (CLK
low), and 0.1325, 0.255, 0.3775, 0.4081 and 0.4388 ns (RESET_B low), each with 1.0 ns. RESET_B to
Q gained 0.863 and 1.075 ns on its transition axis.

## Error against the kit per arc class

From `aft-clock histograms`; delay and transition errors are (own - kit) / kit, constraint
errors own - kit.

| class | points | median | 90th percentile of the absolute error | worst |
|---|---|---|---|---|
| clock to output delay | 98 | +2.39% | 7.35% | +8.37% |
| clock to output transition | 98 | -0.18% | 10.21% | +11.70% |
| asynchronous to output delay | 126 | +0.40% | 3.77% | -5.76% |
| asynchronous to output transition | 126 | -0.99% | 12.45% | -39.03% |
| setup | 18 | +16.37 ps | 43.19 ps | +64.41 ps |
| hold | 18 | -10.69 ps | 35.63 ps | -39.52 ps |
| recovery | 9 | +11.06 ps | 35.84 ps | +46.48 ps |
| removal | 9 | -13.03 ps | 39.33 ps | -45.90 ps |
| pulse width | 3 | +22.79 ps | 23.55 ps | +23.74 ps |

The worst asynchronous transition is RESET_B to Q with CLK high at a 1.5 ns input and 16.6 fF,
70.3 ps against the kit's 115.4 ps. At slow inputs with CLK high the extracted cell's transition
dips: the direct sweep gives 64 ps with CLK high and 83 ps with CLK low at 1.5 ns and 0.5 fF.

## Selected values of dfrtp_4

| table | 10 ps related, 10 ps constrained | 1.5 ns related, 1.5 ns constrained |
|---|---|---|
| CLK to Q rise at 0.5 fF | 370.7 ps | 594.5 ps |
| D setup, rising | 72.1 ps | 150.5 ps |
| D setup, falling | 108.8 ps | 472.9 ps |
| D hold, rising | -37.9 ps | -115.0 ps |
| D hold, falling | -29.6 ps | -340.3 ps |
| RESET_B recovery | -206.7 ps | 23.1 ps |
| RESET_B removal | 298.8 ps | 899.4 ps |
