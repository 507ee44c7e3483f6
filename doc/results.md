# Results

The figures below come from one CI run of commit d477715 on a clean clone, started with
`HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`, while the machine's other cores ran a
helper's Python tests and no ngspice for most of the run. That run extracted the six release
cells with `signoff extract`, characterised them with the command that the README gives,
ran the condition verifier, the dominance check, the tests, the review cases,
`signoff run signoff/aftclock.toml`, the unseen-point study, the constraint study and the
histograms. Its last step, `aft-clock report`, stopped because sdfxtp_1 and edfxtp_1 name no
count arc, so the run ended with status 2 after 3368 s. The report was then written from the same
build folder with the repaired report code of the next commit, which names such a cell as not
counted. The constraint tables and between-point bisections of every cell but dfrtp_4 came from
their files in `liberty/meas/tt/`, whose 100 records all matched the inputs of the commit. Those
files hold the results of one run of `make measurements` on the same code with 6 ngspice
processes at a time.

## Run

| figure | value |
|---|---|
| cores | 2 |
| whole CI run, to the failed report step | 3368 s |
| characterisation | 1563 s |
| tests | 1716 passed, 1 listed miss |
| condition verifier | 37 conditions, 136 states (78 allowed, 58 excluded), 372 transients, 0 failures |
| sign-off verdict | SIGNOFF OPEN (only rows of `signoff/pending` fail), faults 3 of 3 caught |

The CI run of c682aee (four cells, dlxtp_1's constraints bisected in CI) took 2468 s on 2 cores.
The run of 225ede2 took 3054 s on 2 cores while the other 6 cores ran `make measurements`, so
that time cannot be compared.

## ngspice use by bench

| bench | processes | transients | CPU seconds |
|---|---|---|---|
| constraint bisection, dfrtp_4 (5 by 5 tables) | 6 | 1922 | 833 |
| pulse-width bisection, dfrtp_4 | 3 | 521 | 215 |
| direct sweeps (dfrtp_4 RESET_B to Q, the 8 arcs of dfbbp_1 and the 2 of edfxtp_1) | 11 | 1900 | 1303 |
| reference sweeps of the three count arcs (49 points each) | 3 | 147 | 109 |
| surrogate fit sessions of five cells | 5 | 138 | 413 |
| pin capacitance | 6 | 18 | 61 |
| constraint and pulse-width tables of five cells, from the committed files | (50) | (20791) | (9759) |

The committed files' figures are those of the run that made them and cost nothing in CI.

## Against sign-off and the kit

| check | result |
|---|---|
| `signoff` arcs (grid and between points, 5% or 2 ps) | 143 of 143 items pass |
| `signoff` reference, extracted class median | 5.48% (bound 10%) |
| `signoff` logic, liberty, rebuilt | pass (liberty open only on pending rows) |
| `signoff` faults | 3 of 3 caught |
| review cases (`studies/review_cases.toml`) | every state settles at its new level |

The median absolute error of each cell's delay and transition points in `signoff`'s reference
csv is 2.82% for dfrtp_4, 6.88% for dfbbp_1, 4.43% for sdfxtp_1, 6.81% for edfxtp_1, 6.02% for
dlxtp_1 and 4.29% for dlclkp_4.

## Constraints against the kit

Median and worst absolute difference from the kit's tables. The bound is 25 ps for an extracted
netlist, and a group that misses it is left out of the library and stands on `signoff/pending`.

| class | dfrtp_4 | dfbbp_1 | sdfxtp_1 | edfxtp_1 | dlxtp_1 | dlclkp_4 |
|---|---|---|---|---|---|---|
| setup | 16.4 / 64.4 ps | left out (D 30.4 / 104.7 ps) | left out (D 34.3 / 69.6, SCD 26.6 / 69.2, SCE 28.8 / 126.8 ps) | left out (D 49.9 / 166.8, DE 54.1 / 113.6 ps) | | |
| hold | 10.7 / 39.5 ps | 22.5 / 73.2 ps | 16.8 / 97.3 ps (D and SCD; SCE left out, 31.2 / 103.5 ps) | 23.6 / 97.7 ps (DE; D left out, 33.5 / 123.5 ps) | | |
| latch setup | | | | | 19.1 / 62.6 ps | |
| latch hold | | | | | left out (44.8 / 122.4 ps) | |
| clock-gating setup | | | | | | left out (55.9 / 326.9 ps) |
| clock-gating hold | | | | | | left out (27.5 / 91.8 ps) |
| recovery | 11.1 / 46.5 ps | 14.1 / 47.0 ps (RESET_B only) | | | | |
| removal | 13.0 / 45.9 ps | 7.5 / 38.6 ps | | | | |
| pulse width | 22.8 / 23.7 ps | 11.1 / 52.8 ps | 15.0 / 22.8 ps | left out (68.6 / 74.5 ps) | 0.9 / 0.9 ps | left out (104.3 ps) |
| non-sequential setup | | 16.3 / 48.3 ps | | | | |
| non-sequential hold | | 16.2 / 48.2 ps | | | | |

Pulse-width points at the full-ramp floor in both libraries are not counted. For the groups of
sdfxtp_1 and edfxtp_1 that miss, the benches chose the sensitised states that their conditions
name, and the pushout curves (`aft-clock pushout`) rise smoothly through the 10% point. The
same bisection on the kit's plain netlist puts the kit between the two netlists at 10 ps edges
in six of the eight groups, so the extracted mux and master nodes are slower than the netlist
behind the kit's tables (design review M2).

| table at 10 ps related and 10 ps constrained edges | kit's plain netlist | extracted | kit |
|---|---|---|---|
| sdfxtp_1 D setup, rising | 66.7 ps | 135.4 ps | 98.4 ps |
| sdfxtp_1 SCD setup, falling | 177.9 ps | 270.4 ps | 258.3 ps |
| sdfxtp_1 SCE setup, rising (capturing 0) | 176.7 ps | 279.2 ps | 259.6 ps |
| sdfxtp_1 SCE hold, falling | -80.8 ps | -99.6 ps | -144.5 ps |
| edfxtp_1 D setup, falling | 169.2 ps | 313.8 ps | 243.7 ps |
| edfxtp_1 D hold, falling | -106.7 ps | -200.4 ps | -166.5 ps |
| edfxtp_1 DE setup, rising | 192.5 ps | 348.3 ps | 281.5 ps |
| edfxtp_1 CLK pulse width, high and low | 199.6 and 159.6 ps | 302.9 and 332.5 ps | 377.4 and 269.7 ps |

The plain-netlist values were bisected outside CI with the same benches. With a 1.5 ns clock
both netlists stay above the kit for sdfxtp_1's D setup, rising (73.7 ps plain, 52.7 ps
extracted, 5.9 ps in the kit). A hand-written deck that raises DE at five leads over CLK puts
edfxtp_1's DE setup at 348.5 ps (`tests/test_scan_enable_benches.py`).

## Constraints between grid points

The written table, interpolated as OpenSTA does, is compared with bisection at 0.206 and 1.1 ns.
dfrtp_4 is bisected afresh in every run, and the bisections of the other cells come from their
committed files. The worst point per class is within 10 ps: setup +4.6 ps, latch setup +4.1 ps,
hold -4.2 ps (sdfxtp_1 D), recovery +5.5 ps, removal +5.2 ps, pulse width +4.6 ps,
non-sequential setup +4.2 ps and hold +4.1 ps. Left-out groups are compared with their recorded
tables and not gated.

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
| sdfxtp_1 CLK to Q rise | -0.28% (transition, 37 ps, 6.2 fF) |
| sdfxtp_1 CLK to Q fall | -1.53% (transition, 37 ps, 6.2 fF) |

The signed medians are -0.10% (delay) and -0.05% (transition) for clock to output and -0.08%
and +0.00% for data to output, against the 1% bound. dfrtp_4's RESET_B to Q comes from the
direct sweep, and its two-node model misses by up to +38.3%. edfxtp_1's CLK to Q arcs come from
the direct sweep too, because their two-node model gives no answer at all (design review M4).

| cell | surrogate CPU s (session and qualifying runs) | direct CPU s (reference scaled) | direct over surrogate | solver against ngspice |
|---|---|---|---|---|
| dfrtp_4 | 120.6 | 68.7 | 0.57 | 48 times |
| dlxtp_1 | 86.5 | 95.4 | 1.10 | 30 times |
| dlclkp_4 | 46.9 | 102.1 | 2.18 | 79 times |

sdfxtp_1 and edfxtp_1 name no count arc, so they are not counted. The cost ratio must reach 5 and
the solver factor 100 on every cell, so `spec:surrogate:cost` and `spec:surrogate:solver_speed`
stand.

## Error against the kit per arc class

From `aft-clock histograms`; delay and transition errors are (own - kit) / kit, constraint
errors own - kit. All cells are binned together, and left-out groups are not binned.

| class | points | median | 90th percentile of the absolute error | worst |
|---|---|---|---|---|
| clock to output delay | 588 | +3.44% | 8.91% | +17.72% |
| clock to output transition | 588 | +7.09% | 15.92% | +21.30% |
| asynchronous to output delay | 448 | -0.81% | 10.28% | -15.36% |
| asynchronous to output transition | 448 | +0.06% | 19.25% | -42.29% |
| data to output delay (dlxtp_1 D to Q, dlclkp_4 CLK to GCLK) | 203 | +1.41% | 8.91% | +12.47% |
| data to output transition | 203 | -0.51% | 13.58% | +14.28% |
| setup | 18 | +16.37 ps | 43.19 ps | +64.41 ps |
| hold | 90 | -9.65 ps | 50.18 ps | +97.67 ps |
| latch setup | 18 | -13.98 ps | 50.14 ps | -62.60 ps |
| recovery | 18 | +1.30 ps | 40.30 ps | -47.03 ps |
| removal | 27 | -7.16 ps | 35.27 ps | -45.90 ps |
| pulse width (20 floored left out) | 10 | +11.10 ps | 26.64 ps | +52.75 ps |
| non-sequential setup | 18 | -6.44 ps | 43.14 ps | -48.25 ps |
| non-sequential hold | 18 | -6.37 ps | 43.04 ps | -48.17 ps |

The latch hold and both clock-gating classes have no written points, because their groups are
left out. The kit medians of `signoff` reference are the gate for delays, and they pass.
