# Results

The figures below come from one CI run of commit c682aee on a clean clone, started with
`HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` while the machine's other cores ran no
ngspice. That run extracted dfrtp_4, dfbbp_1, dlxtp_1 and dlclkp_4 with `signoff extract`,
characterised them with
`aft-clock characterize --corner tt --extracted sky130_fd_sc_hd__dfrtp_4 --extracted sky130_fd_sc_hd__dfbbp_1 --extracted sky130_fd_sc_hd__dlxtp_1 --extracted sky130_fd_sc_hd__dlclkp_4 --committed sky130_fd_sc_hd__dfbbp_1 --committed sky130_fd_sc_hd__dlclkp_4 cells/sky130_fd_sc_hd__dfrtp_4.eqn cells/sky130_fd_sc_hd__dfbbp_1.eqn cells/sky130_fd_sc_hd__dlxtp_1.eqn cells/sky130_fd_sc_hd__dlclkp_4.eqn`,
ran the condition verifier, the dominance check, the tests, the review cases,
`signoff run signoff/aftclock.toml`, the unseen-point study, the constraint study and the
histograms, and wrote `build/report/tt.md`, which holds every table. The constraint tables and
between-point bisections of dfbbp_1 and dlclkp_4 came from their files in `liberty/meas/tt/`,
whose 42 records all matched the inputs of the commit. Those files hold the results of one run of
`make measurements` on the same code with 6 ngspice processes at a time.

## Run

| figure | value |
|---|---|
| cores | 2 |
| whole CI run | 2468 s |
| characterisation | 1263 s |
| tests | 1532 passed |
| condition verifier | 25 conditions, 88 states (50 allowed, 38 excluded), 212 transients, 0 failures |
| sign-off verdict | SIGNOFF OPEN (only rows of `signoff/pending` fail) |

The CI run of the previous commit, 7d473ef (three cells), took 2839 s on 2 cores while the other
6 cores ran `make measurements` and `make check`, so the two times cannot be compared.

## ngspice use by bench

| bench | processes | transients | CPU seconds |
|---|---|---|---|
| constraint bisection, dfrtp_4 and dlxtp_1 (5 by 5 tables) | 10 | 3196 | 917 |
| pulse-width bisection, dfrtp_4 and dlxtp_1 | 4 | 638 | 219 |
| direct sweeps (dfrtp_4 RESET_B to Q and the 8 arcs of dfbbp_1) | 9 | 1766 | 1002 |
| reference sweeps of the three count arcs (49 points each) | 3 | 147 | 93 |
| surrogate fit sessions of dfrtp_4, dlxtp_1 and dlclkp_4 | 3 | 60 | 145 |
| pin capacitance | 4 | 11 | 32 |
| constraint and pulse-width tables of dfbbp_1 and dlclkp_4, from the committed files | (21) | (9739) | (4621) |

The committed files' figures are those of the run that made them and cost nothing in CI. The
verifier took 169 ngspice CPU seconds, and the constraint study's 578 transients between grid
points of dfrtp_4 and dlxtp_1 took 255.

## Against sign-off and the kit

| check | result |
|---|---|
| `signoff` arcs (grid and between points, 5% or 2 ps) | 112 of 112 items pass |
| `signoff` reference, extracted class median | 5.48% (bound 10%) |
| `signoff` logic, liberty, rebuilt | pass (liberty open only on pending rows) |
| `signoff` faults | 3 of 3 caught |
| review cases (`studies/review_cases.toml`) | every state settles at its new level |

The median absolute error of each cell's delay and transition points in `signoff`'s reference
csv is 2.82% for dfrtp_4, 6.88% for dfbbp_1, 6.02% for dlxtp_1 and 4.29% for dlclkp_4.

## Constraints against the kit

Median and worst absolute difference from the kit's tables. The bound is 25 ps for an extracted
netlist, and a group that misses it is left out of the library and stands on `signoff/pending`.

| class | dfrtp_4 | dfbbp_1 | dlxtp_1 | dlclkp_4 |
|---|---|---|---|---|
| setup | 16.4 / 64.4 ps | left out (30.4 / 104.7 ps) | | |
| hold | 10.7 / 39.5 ps | 22.5 / 73.2 ps | | |
| latch setup | | | 19.1 / 62.6 ps | |
| latch hold | | | left out (44.8 / 122.4 ps) | |
| clock-gating setup | | | | left out (55.9 / 326.9 ps) |
| clock-gating hold | | | | left out (27.5 / 91.8 ps) |
| recovery | 11.1 / 46.5 ps | 14.1 / 47.0 ps (RESET_B only) | | |
| removal | 13.0 / 45.9 ps | 7.5 / 38.6 ps | | |
| pulse width | 22.8 / 23.7 ps | 11.1 / 52.8 ps | 0.9 / 0.9 ps | left out (104.3 ps) |
| non-sequential setup | | 16.3 / 48.3 ps | | |
| non-sequential hold | | 16.2 / 48.2 ps | | |

Pulse-width points at the full-ramp floor in both libraries are not counted. dlxtp_1's hold and
dlclkp_4's three groups miss with the criteria that the specification fixes. A probe that judged
Q alone put dlxtp_1's hold at 20.0 ps, and one that judged GCLK alone still put the blocked
clock-gating setup table at 48 ps (design review L5 and G6).

| table | 10 ps related, 10 ps constrained | 1.5 ns related, 1.5 ns constrained |
|---|---|---|
| dlxtp_1 D setup, rising | 203.8 ps | 105.7 ps |
| dlxtp_1 D setup, falling | 33.3 ps | -10.1 ps |
| dlxtp_1 D hold, rising (left out) | -151.7 ps | 6.0 ps |
| dlclkp_4 GATE setup, rising (left out) | 143.3 ps | 327.4 ps |
| dlclkp_4 GATE setup, falling (left out) | 192.1 ps | 623.1 ps |

The committed GATE setup of dlclkp_4 at 10 ps edges was compared with a hand-written deck that
raises GATE at five leads over CLK: GCLK's delay stays within 10% of its relaxed value (116.6 ps)
from 4 ps above the value on and exceeds it from 4 ps below (126.3 and 130.4 ps,
`tests/test_clock_gate_sweep.py`).

## Constraints between grid points

The written table, interpolated as OpenSTA does, is compared with bisection at 0.206 and 1.1 ns.
The CI sample (dfrtp_4 and dlxtp_1) is bisected afresh in every run, and the bisections of dfbbp_1
and dlclkp_4 come from their committed files. The worst point per class is within 10 ps: setup
+4.6 ps, latch setup +4.1 ps, hold -3.7 ps, recovery +5.5 ps, removal +5.2 ps, pulse width +4.6
ps, non-sequential setup +4.2 ps and hold +4.1 ps. Left-out groups are compared with their
recorded tables and not gated.

## Surrogate

| arc | worst unseen or sign-off point |
|---|---|
| dfrtp_4 CLK to Q rise | -0.67% (transition, 37 ps, 10.4 fF) |
| dfrtp_4 CLK to Q fall | -0.61% (transition, 1 ns, 10.4 fF) |
| dlxtp_1 D to Q rise | -0.73% (transition, 23 ps, 3.4 fF) |
| dlxtp_1 D to Q fall | -1.29% (transition, 37 ps, 6.2 fF) |
| dlxtp_1 GATE to Q rise | -1.97% (transition, 0.65 ns, 0.5 fF) |
| dlxtp_1 GATE to Q fall | -1.33% (transition, 37 ps, 6.2 fF) |
| dlclkp_4 CLK to GCLK rise | -2.13% (delay, 37 ps, 9.9 fF) |
| dlclkp_4 CLK to GCLK fall | +2.61% (transition, 1 ns, 9.9 fF) |

The signed medians are -0.10% (delay) and -0.30% (transition) for clock to output and -0.08%
and +0.00% for data to output, against the 1% bound. dfrtp_4's RESET_B to Q comes from the
direct sweep, and its two-node model misses by up to +38.3%.

| cell | surrogate CPU s (session and qualifying runs) | direct CPU s (reference scaled) | direct over surrogate | solver against ngspice |
|---|---|---|---|---|
| dfrtp_4 | 98.1 | 53.7 | 0.55 | 37 times |
| dlxtp_1 | 75.5 | 74.3 | 0.98 | 27 times |
| dlclkp_4 | 46.5 | 94.2 | 2.03 | 125 times |

The cost ratio must reach 5 and the solver factor 100 on every cell, so `spec:surrogate:cost` and
`spec:surrogate:solver_speed` stand.

## Error against the kit per arc class

From `aft-clock histograms`; delay and transition errors are (own - kit) / kit, constraint
errors own - kit. All cells are binned together, and left-out groups are not binned.

| class | points | median | 90th percentile of the absolute error | worst |
|---|---|---|---|---|
| clock to output delay | 392 | +3.10% | 8.22% | +15.89% |
| clock to output transition | 392 | +6.56% | 15.75% | +19.58% |
| asynchronous to output delay | 448 | -0.81% | 10.28% | -15.36% |
| asynchronous to output transition | 448 | +0.06% | 19.25% | -42.29% |
| data to output delay (dlxtp_1 D to Q, dlclkp_4 CLK to GCLK) | 203 | +1.41% | 8.91% | +12.47% |
| data to output transition | 203 | -0.51% | 13.58% | +14.28% |
| setup | 18 | +16.37 ps | 43.19 ps | +64.41 ps |
| hold | 36 | -13.39 ps | 43.51 ps | -73.21 ps |
| latch setup | 18 | -13.98 ps | 50.14 ps | -62.60 ps |
| recovery | 18 | +1.30 ps | 40.30 ps | -47.03 ps |
| removal | 27 | -7.16 ps | 35.27 ps | -45.90 ps |
| pulse width (16 floored left out) | 8 | +11.10 ps | 32.44 ps | +52.75 ps |
| non-sequential setup | 18 | -6.44 ps | 43.14 ps | -48.25 ps |
| non-sequential hold | 18 | -6.37 ps | 43.04 ps | -48.17 ps |

The latch hold and both clock-gating classes have no written points, because their groups are
left out. The kit medians of `signoff` reference are the gate for delays, and they pass.
