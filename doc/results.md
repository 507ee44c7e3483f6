# Results

The figures below come from one CI run of commit 0e69ef1 on a clean clone, started with
`HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`. That run characterised dfrtp_4 afresh with
`aft-clock characterize --corner tt cells/sky130_fd_sc_hd__dfrtp_4.eqn`, ran the tests, the
review cases and `signoff run signoff/aftclock.toml`, and wrote `build/report/tt.md`, which holds
every table.

## Run

| figure | value |
|---|---|
| cores | 2 |
| whole CI run | 329 s |
| characterisation | 211 s |
| ngspice processes | 13 (and 3 for the review cases) |
| transients | 1141 |
| ngspice CPU seconds | 406 |
| sign-off verdict | SIGNOFF OPEN (only rows of `signoff/pending` fail) |

## ngspice use by bench

| bench | processes | transients | CPU seconds |
|---|---|---|---|
| constraint bisection | 6 | 716 | 237 |
| pulse-width bisection | 3 | 128 | 53 |
| direct sweep | 3 | 294 | 110 |
| pin capacitance | 1 | 3 | 6 |

The direct sweep of RESET_B to Q covers four side states (CLK and D), so it holds 196 of the
294 direct transients.

## Against sign-off and the kit

| check | result |
|---|---|
| `signoff` arcs (grid and between points, 5% or 2 ps) | 24 of 24 items pass |
| `signoff` reference, plain class median | 20.14% (bound 25%, admission 24%) |
| constraints against the kit, median | 36.3% (not judged by `signoff`) |
| `signoff` logic, liberty, rebuilt | pass (liberty open only on pending rows) |
| review cases (`studies/review_cases.toml`) | 6 of 6 states settle at their new level |

dfrtp_4 stays on its plain netlist, because the plain class median is under 24%, so no extracted
netlist was characterised.

## Selected values of dfrtp_4

| table | 10 ps related, 10 ps constrained | 1.5 ns related, 1.5 ns constrained |
|---|---|---|
| D setup, rising | 37.9 ps | 117.0 ps |
| D setup, falling | 81.3 ps | 471.5 ps |
| D hold, rising | -19.2 ps | -108.5 ps |
| D hold, falling | -39.6 ps | -399.4 ps |
| RESET_B recovery | -100.4 ps | 326.0 ps |
| RESET_B removal | 176.7 ps | 673.9 ps |
| CLK high and low width at 10 ps | 118.8 ps and 125.4 ps | 2500 ps (full ramp) |
| RESET_B low width at 10 ps | 249.6 ps | 2500 ps (full ramp) |
