# Results

The figures below come from one CI run of commit cbb4ff8 on a clean clone, started with
`HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`. That run extracted dfrtp_4 and dfbbp_1 with
`signoff extract`, characterised both with
`aft-clock characterize --corner tt --extracted sky130_fd_sc_hd__dfrtp_4 --extracted sky130_fd_sc_hd__dfbbp_1 --committed sky130_fd_sc_hd__dfbbp_1 cells/sky130_fd_sc_hd__dfrtp_4.eqn cells/sky130_fd_sc_hd__dfbbp_1.eqn`,
ran the condition verifier, the dominance check, the tests, the review cases,
`signoff run signoff/aftclock.toml`, the unseen-point study, the constraint study and the
histograms, and wrote `build/report/tt.md`, which holds every table. dfbbp_1's constraint tables
and its between-point bisections came from `liberty/meas/tt/sky130_fd_sc_hd__dfbbp_1.json`, whose
32 records all matched the inputs of the commit. That file holds the results of one run of
`make measurements` (`--record sky130_fd_sc_hd__dfbbp_1`) on the same code with 8 ngspice
processes at a time.

## Run

| figure | value |
|---|---|
| cores | 2 |
| whole CI run | 2011 s |
| characterisation | 1126 s |
| tests | 1252 passed |
| condition verifier | 19 conditions, 80 states, 188 transients, 0 failures |
| sign-off verdict | SIGNOFF OPEN (only rows of `signoff/pending` fail) |

The same commit passed CI on 8 cores in 1031 s.

## ngspice use by bench

| bench | processes | transients | CPU seconds |
|---|---|---|---|
| dfrtp_4 constraint bisection (5 by 5 tables) | 6 | 1922 | 743 |
| dfrtp_4 pulse-width bisection | 3 | 521 | 208 |
| direct sweeps (dfrtp_4 RESET_B to Q and the 8 arcs of dfbbp_1) | 9 | 1766 | 1093 |
| reference sweep of dfrtp_4 CLK to Q rising (49 points) | 1 | 49 | 29 |
| surrogate fit session of dfrtp_4 | 1 | 22 | 81 |
| pin capacitance | 2 | 7 | 17 |
| dfbbp_1 constraint and pulse-width tables, from the committed file | (16) | (8370) | (4539) |
| dfbbp_1 between-point bisections, from the committed file | (16) | (1319) | (860) |

The committed file's figures are those of the run that made it, with 8 processes sharing 8
cores, and cost nothing in CI. The verifier took 189 ngspice CPU seconds, and the constraint
study's 364 transients between grid points of dfrtp_4 took 160.

## Against sign-off and the kit

| check | result |
|---|---|
| `signoff` arcs (grid and between points, 5% or 2 ps) | 81 of 81 items pass |
| `signoff` reference, extracted class median | 5.67% (bound 10%) |
| `signoff` logic, liberty, rebuilt | pass (liberty open only on pending rows) |
| `signoff` faults | 3 of 3 caught (see below) |
| review cases (`studies/review_cases.toml`) | every state settles at its new level |

`signoff` does not simulate the non-sequential checks. The committed non-sequential setup of
SET_B against RESET_B at 10 ps edges (the table below) was compared with a hand-written deck that
releases the pins at five skews: Q ends at VDD at -20 and -4 ps from the value and at 0 V at
+4, +20 and +200 ps (`tests/test_non_sequential.py`).

## dfbbp_1

| figure | value |
|---|---|
| Q and Q_N with SET_B and RESET_B both low (8 states) | 1.800 V and 0.000 V in every state |
| `SET_RESET_ACTIVE` in the equation file | 10 |
| `clear_preset_var1`, `clear_preset_var2` in the written library | H, L |
| verifier, dfbbp_1 | 13 conditions, 64 states, 136 transients, 0 failures |
| verifier, dfrtp_4 | 6 conditions, 16 states, 52 transients, 0 failures |

| fault | caught by |
|---|---|
| `inverted_dominance` (writer swaps H and L) | `aft-clock dominance` ("dominance disagrees"); `signoff` logic passes it |
| `dropped_reset_term` (conditions lose the reset-inactive term) | `aft-clock verify` (a patched copy run by hand gave 8 failures, 4 per cell) |
| `dropped_miller` | the unseen-point study |

Constraint tables against the kit's, median and worst absolute difference.

| class | dfbbp_1 median | dfbbp_1 worst | dfrtp_4 median | dfrtp_4 worst |
|---|---|---|---|---|
| setup | left out (30.4 ps) | left out (104.7 ps) | 16.4 ps | 64.4 ps |
| hold | 22.5 ps | 73.2 ps | 10.7 ps | 39.5 ps |
| recovery | 14.1 ps (RESET_B only) | 47.0 ps | 11.1 ps | 46.5 ps |
| removal | 7.5 ps | 38.6 ps | 13.0 ps | 45.9 ps |
| pulse width | 11.1 ps (8 floored left out) | 52.8 ps | 22.8 ps (6 floored left out) | 23.7 ps |
| non-sequential setup | 16.3 ps | 48.3 ps | | |
| non-sequential hold | 16.2 ps | 48.2 ps | | |

The bound is 25 ps for an extracted netlist. D setup (median 30.4 ps) and SET_B recovery (median
52.3 ps, worst 81.6 ps) miss it, so they are left out of the library and stand on
`signoff/pending`.

| table of dfbbp_1 | 10 ps related, 10 ps constrained | 1.5 ns related, 1.5 ns constrained |
|---|---|---|
| CLK to Q rise at 0.5 fF | 502.0 ps | 715.6 ps |
| CLK to Q_N rise at 0.5 fF | 348.2 ps | 567.5 ps |
| D hold, rising | -49.2 ps | -132.5 ps |
| RESET_B recovery | 56.2 ps | 53.9 ps |
| SET_B removal | 120.8 ps | 214.5 ps |
| SET_B non-sequential setup against RESET_B | 131.25 ps | 368.3 ps |
| RESET_B non-sequential setup against SET_B | -107.9 ps | -296.5 ps |

## Surrogate

dfrtp_4's CLK to Q rising and falling come from the surrogate. RESET_B to Q and every arc of
dfbbp_1 come from the direct sweep.

| figure | value |
|---|---|
| unseen-point study, worst point of the surrogate's arcs | -0.67% (CLK to Q rise transition at 37 ps, 10.4 fF) |
| signed median, clock to output delay | -0.19% (bound 1%) |
| signed median, clock to output transition | -0.33% (bound 1%) |
| two-node model of RESET_B to Q, worst point | +38.3% (transition, CLK high, 1.3 ns, 10.4 fF) |
| ngspice CPU seconds, surrogate (session and qualifying runs) | 97.1 |
| ngspice CPU seconds, direct sweep of the same 2 tables (reference scaled by 2) | 57.6 |
| CPU seconds, direct over surrogate | 0.59 |
| solver time of the CLK to Q rise table, keying of the recordings included | 0.460 CPU seconds, 63 times less than ngspice's 49 transients |

The factor of the CI run on 8 cores was 78 (0.472 CPU seconds). Both are short of the 100 that
the specification asks, so `spec:surrogate:solver_speed` stands.

## Constraints between grid points

The written table, interpolated as OpenSTA does, is compared with bisection at 0.206 and 1.1 ns.
The CI sample, dfrtp_4, is bisected afresh in every run, and dfbbp_1's bisections come from its
committed file. The figures are the worst interpolated value less the bisected one.

| class | dfrtp_4 | dfbbp_1 |
|---|---|---|
| setup | +4.6 ps | left out |
| hold | -3.4 ps | -3.7 ps |
| recovery | +5.5 ps | -2.8 ps (RESET_B only) |
| removal | +5.2 ps | +2.8 ps |
| pulse width | +0.8 ps | +4.6 ps |
| non-sequential setup | | +4.2 ps |
| non-sequential hold | | +4.1 ps |

The bound is 10 ps. The left-out groups of dfbbp_1 are compared with their recorded tables and
not gated (12 points, worst +8.7 ps on SET_B recovery).

## Error against the kit per arc class

From `aft-clock histograms`; delay and transition errors are (own - kit) / kit, constraint
errors own - kit. Both cells are binned together.

| class | points | median | 90th percentile of the absolute error | worst |
|---|---|---|---|---|
| clock to output delay | 294 | +2.36% | 8.19% | +15.89% |
| clock to output transition | 294 | +6.33% | 18.10% | +19.58% |
| asynchronous to output delay | 448 | -0.81% | 10.28% | -15.36% |
| asynchronous to output transition | 448 | +0.06% | 19.25% | -42.29% |
| setup | 18 | +16.37 ps | 43.19 ps | +64.41 ps |
| hold | 36 | -13.39 ps | 43.51 ps | -73.21 ps |
| recovery | 18 | +1.30 ps | 40.30 ps | -47.03 ps |
| removal | 27 | -7.16 ps | 35.27 ps | -45.90 ps |
| pulse width (14 floored left out) | 7 | +14.38 ps | 35.34 ps | +52.75 ps |
| non-sequential setup | 18 | -6.44 ps | 43.14 ps | -48.25 ps |
| non-sequential hold | 18 | -6.37 ps | 43.04 ps | -48.17 ps |

The worst clock-to-output and asynchronous figures are dfbbp_1's. Its SET_B to Q_N fall
transition with CLK high lies 42.3% below the kit's at one point; the kit medians of `signoff`
reference are the gate, and they pass.
