# Results

The figures below come from one CI run of commit 1b0c608 on a clean clone, started with
`HOME=$(mktemp -d) CI=true bash .ci/run` on 8 cores while the machine ran nothing else. That
run extracted the six release cells with `signoff extract`, characterised them with the command
that the README gives, ran the condition verifier, the dominance check, the tests, the review
cases, `signoff run signoff/aftclock.toml`, the unseen-point study, the constraint study, the
histograms and `aft-clock report`, and passed after 1645 s. The constraint tables and
between-point bisections of every cell but dfrtp_4 came from their files in `liberty/meas/tt/`,
whose 100 records all matched the inputs of the commit. Those files hold the results of one run
of `make measurements` on the same constraint code with 8 ngspice processes at a time, which took
5085 s.

## Run

| figure | value |
|---|---|
| cores | 8 |
| whole CI run | 1645 s |
| characterisation | 607 s |
| tests | 1857 passed, 1 listed miss |
| condition verifier | 37 conditions, 136 states (78 allowed, 58 excluded), 372 transients, 0 failures |
| sign-off verdict | SIGNOFF OPEN (only rows of `signoff/pending` fail), faults 3 of 3 caught |

The same CI on 2 cores (`taskset -c 0,1`, commit d948c24, which changes only this file and two
tests) passed every step in 4168 s, past the architecture's 60-minute budget. Its
characterisation took 2052 s, the tests 478 s and the verifier 218 s. The 2-core run of d477715
took 3368 s to a failed report step. Most of the rise is CI's dfrtp_4 constraint bisection, whose
histories doubled its ngspice CPU time (833 to 1560 s). The 2-core run was not repeated for
1b0c608, whose checks at the middles of every grid interval and cell raise that bisection to
1647 CPU s and 4737 transients.

## ngspice use by bench

| bench | processes | transients | CPU seconds |
|---|---|---|---|
| constraint bisection, dfrtp_4 (5 by 5 tables and their middles) | 6 | 4737 | 1647 |
| pulse-width bisection, dfrtp_4 | 3 | 571 | 195 |
| direct sweeps (dfrtp_4 RESET_B to Q, the 8 arcs of dfbbp_1 and the 2 of edfxtp_1) | 11 | 1900 | 863 |
| reference sweeps of the three count arcs (49 points each) | 3 | 147 | 80 |
| surrogate fit sessions of five cells | 5 | 138 | 248 |
| pin capacitance | 6 | 18 | 40 |
| constraint and pulse-width tables of five cells, from the committed files | (50) | (64647) | (28546) |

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
| hold | 10.7 / 39.5 ps | 22.5 / 73.2 ps | 16.8 / 97.3 ps (D and SCD; SCE left out, 31.2 / 103.5 ps) | 23.6 / 110.4 ps (DE; D left out, 33.5 / 123.5 ps) | | |
| latch setup | | | | | 19.1 / 62.6 ps | |
| latch hold | | | | | left out (44.8 / 122.4 ps) | |
| clock-gating setup | | | | | | left out (55.9 / 326.9 ps) |
| clock-gating hold | | | | | | left out (27.5 / 91.8 ps) |
| recovery | 11.9 / 46.4 ps | 14.1 / 47.0 ps (RESET_B only) | | | | |
| removal | 12.3 / 31.7 ps | 12.7 / 46.3 ps | | | | |
| pulse width | 22.8 / 23.7 ps | 11.1 / 52.8 ps | 15.0 / 22.8 ps | left out (68.6 / 74.5 ps) | 0.9 / 0.9 ps | left out (104.3 ps) |
| non-sequential setup | | 12.3 / 41.6 ps | | | | |
| non-sequential hold | | 12.2 / 41.6 ps | | | | |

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

Each constraint table is checked at the middle of every interval of both axes and of every cell
while it is measured, as the guide's section on the table grid describes, and grows where the
table misses there. The study compares the kept bracket of every middle with the written table,
interpolated as OpenSTA does. It also bisects each table at 0.206 and 1.1 ns. dfrtp_4 is measured
and bisected afresh in every run, and the brackets and bisections of the other cells come from
their committed files.

| class | middles | widest bracket | worst bisected point at 0.206 or 1.1 ns |
|---|---|---|---|
| setup | 125 | 9.5 ps | +3.8 ps (dfrtp_4 D, falling) |
| hold | 618 | 9.5 ps | -4.2 ps (sdfxtp_1 D, falling) |
| latch setup | 125 | 9.5 ps | -3.3 ps (dlxtp_1 D) |
| recovery | 112 | 9.5 ps | +5.3 ps (dfrtp_4 RESET_B) |
| removal | 181 | 9.5 ps | -4.4 ps (dfrtp_4 RESET_B) |
| pulse width | 72 | 8.8 ps (dfrtp_4 CLK high, bisected) | +4.6 ps (dfbbp_1 CLK low) |
| non-sequential setup | 138 | 9.5 ps | -2.4 ps (dfbbp_1 SET_B) |
| non-sequential hold | 138 | 9.5 ps | -2.3 ps (dfbbp_1 RESET_B) |

A two-dimensional middle is bracketed, not bisected, so its figure is the bracket's half-width
of 9.5 ps in every class, and no middle was still outside it at the last level. A pulse-width
middle is bisected. All figures lie within the 10 ps bound. The check added points to 22 tables.
0.1325 ns joined the related axis of the setup tables of dfrtp_4 (D, rising), dfbbp_1 (D),
edfxtp_1 (D, and DE rising), sdfxtp_1 (D, SCD and SCE, rising, and SCE, falling), dlxtp_1 (D,
rising) and dlclkp_4 (GATE, rising), and of dfbbp_1's recovery on SET_B and non-sequential
checks on SET_B. 0.1325 ns joined the constrained axis of dfrtp_4's removal, dfbbp_1's
non-sequential checks on RESET_B and sdfxtp_1's SCE hold, rising. 0.75 ns joined one or both axes
of edfxtp_1's DE setup, falling, and its DE hold, and of sdfxtp_1's SCE setup and hold, rising.
1.25 ns joined the constrained axis of dfbbp_1's SET_B recovery and edfxtp_1's DE hold, falling.
Left-out groups are checked in the same way against their recorded tables and not gated; none of
their 1556 middles lies outside 10 ps.

## Surrogate

The worst point of each arc below is that of the CI run of d477715. The surrogate's code and
settings have not changed since, and this run's study gave the same worst point of all
(dlclkp_4 CLK to GCLK fall, +2.61%) and the same signed medians, but it keeps no worst point per
arc.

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
| dfrtp_4 | 86.8 | 51.5 | 0.59 | 64 times |
| dlxtp_1 | 58.9 | 68.7 | 1.17 | 37 times |
| dlclkp_4 | 33.7 | 73.7 | 2.19 | 118 times |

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
| hold | 90 | -8.98 ps | 50.30 ps | +110.41 ps |
| latch setup | 18 | -13.98 ps | 50.14 ps | -62.60 ps |
| recovery | 18 | +1.73 ps | 40.26 ps | -47.03 ps |
| removal | 27 | +3.19 ps | 27.56 ps | +46.32 ps |
| pulse width (20 floored left out) | 10 | +11.10 ps | 26.64 ps | +52.75 ps |
| non-sequential setup | 18 | -1.50 ps | 37.86 ps | +41.59 ps |
| non-sequential hold | 18 | -1.58 ps | 37.63 ps | +41.57 ps |

The latch hold and both clock-gating classes have no written points, because their groups are
left out. The kit medians of `signoff` reference are the gate for delays, and they pass.
