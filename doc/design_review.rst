Design review
=============

This table keeps every case raised against the design, with its severity, what was done and
the test or run that covers it. Findings 1 to 14 are those of "Design review of the first plan"
and its second part, "Review of the netlist change after the first cell". Cases R1 to R6 come
from a second reading of the plan and the specification, cases P1 to P23 were found while
building and repairing the first cell, cases S1 to S8 while building the surrogate, cases C1
and C2 while building the constraint study, cases D1 to D12 while adding dfbbp_1, cases E1 to
E14 from the second review of the built project and its repairs, cases L1 to L7 while adding
the latch dlxtp_1, cases G1 to G7 while adding the clock gate dlclkp_4, cases T1 to T6
from the third review of the built project, cases M1 to M7 while adding the scan flop
sdfxtp_1 and the enable flop edfxtp_1, cases O1 to O3 while adding the override file, and
cases H1 to H5 from repairs of the constraint benches' set-up sequences, of the state of the
pin-capacitance bench, of the guide's account of asynchronous arcs and of the check between grid
points, and from the 2-core CI run that followed the first three. "Not
built yet" names the part that will carry the fix and the row of ``signoff/pending`` that holds
it open. "The CI run" is the run that doc/results.md describes.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 34 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - One pushout criterion gives no value where the correct outcome is no output change
       (dfrtp_4 removal with D = 1).
     - high
     - Fixed. The criterion follows the outcome class (the output changes after the reference
       edge, or the output and the output stage's gate hold). The relaxed end must show the
       expected outcome and the scan finds the other end. Latch setup and hold have outcome classes
       of their own (rows L1 and L2).
     - dfrtp_4 removal (holds) and setup, hold, recovery, pulse width (changes) in every CI run;
       ``tests/test_bisect.py``. Latch benches: pending row of dlxtp_1.
   * - 2
     - Pulse-width and verifier states change nothing (dfrtp_4 CLK width with D = 0 stored 0).
     - high
     - Fixed. Every state adds a sensitising stored value that the edge or pulse must change,
       never written into ``when``. The verifier tries both stored values for data and clock
       checks, and its runs settled at a rail in every state of dfrtp_4 and dfbbp_1.
     - ``tests/test_states.py`` on dfrtp_4, sdfxtp_1, edfxtp_1 and dfbbp_1; ``make verify``
       (19 conditions, 80 states) in every CI run.
   * - 3
     - An internal node recorded at one load misses the bound at other loads.
     - high
     - Fixed. Vi is solved from the driver's current table and coupled to the output through
       Cm, and Vd, one stage back, is recorded at the reference load (53.4 fF). The session also
       records Vd at the smallest and largest loads and keeps those waveforms in the model.
     - ``studies/unseen``: worst clock-arc point 0.67% in the CI run; the dropped-Miller fault.
   * - 4
     - Constraint bisection does not fit CI.
     - high
     - Fixed. The nine points of one table run in one ngspice process, later points start from a
       bracket around their neighbour, and bisection stops at 0.5 ps. The 9 constraint and
       pulse-width benches of dfrtp_4 took 951 ngspice CPU seconds in the CI run.
     - CI time and core count printed by ``.ci/run``; the report's ngspice table.
   * - 5
     - Asynchronous and clock-gate arcs have no single input stage.
     - medium
     - Fixed in the stage finder. Vd is the driver stage's gate net nearest the related pin in
       stages, and a tie is an error that names the nets. On dfbbp_1, RESET_B reaches Q_N's driver
       through the inverter that drives a_942_21, so Vd is internal there although the arc is
       asynchronous. The exponential-tail and driving-cell studies are not built yet.
     - ``tests/test_stages.py`` on dfrtp_4, dfbbp_1 and dlclkp_4; ``spec:study:exponential_tail``,
       ``spec:study:driving_cell``.
   * - 6
     - No non-sequential check between set and reset.
     - medium
     - Fixed. dfbbp_1 gets ``non_seq_setup_rising`` and ``non_seq_hold_rising`` on both pins,
       bisected on the release skew with both pins asserted first, CLK and D at every level, and
       the pin released last deciding the stored value. doc/results.md gives the value at 10 ps
       edges and the hand-written deck that checks it.
     - ``tests/test_non_sequential.py`` (a hand-written deck at five skews around the committed
       value); the committed tables under ``aft-clock constraints``.
   * - 7
     - A fixed bracket and window fail at the ss corner.
     - medium
     - Fixed. The scan starts at a tenth of the slower full ramp and doubles for at most 14
       steps, the window follows the edges, and the grid comes from the corner's own Liberty.
     - ``tests/test_bisect.py`` (boundaries beyond 4 ns); ss itself: ``aftclock:liberty:ss/present``.
   * - 8
     - The dominance fault cannot fail the dominance check.
     - medium
     - Fixed. ``aft-clock dominance`` reads Q and Q_N with both pins asserted in ngspice and
       compares them with the equation's ``SET_RESET_ACTIVE`` and with ``clear_preset_var1`` and
       ``clear_preset_var2`` in the written library. The Verilog model is not built yet, so it is
       not compared.
     - ``tests/test_dominance.py``; ``make dominance`` in every CI run; the
       ``inverted_dominance`` fault.
   * - 9
     - The kit medians leave no room for the surrogate's bias.
     - medium
     - Fixed. The unseen-point study gates the signed median error per arc class at 1%. The 24%
       admission of plain cells is retired, because every release cell is extracted, and the
       report no longer judges a figure that ``signoff`` judges.
     - ``studies/unseen`` in every CI run; ``tests/test_unseen.py``.
   * - 10
     - The simulations-saved figure is unmeasured and mixes units.
     - medium
     - Fixed. The report gives both flows in ngspice analyses by kind and in CPU seconds. The
       surrogate side counts its fit session and the study's qualifying runs. The direct side is
       the measured sweep of dfrtp_4 CLK to Q rising (49 grid points), scaled by the number of
       tables, and the report says so.
     - ``tests/test_count.py`` (hand counts); ``build/report/tt.md``.
   * - 11
     - A scalar Python solver misses the 100x speed target.
     - low
     - Fixed in structure. Every point of a table is solved on one time axis with batched 2 by 2
       Newton steps and a shared table evaluation. The speed against ngspice is measured in every
       CI run and given in doc/results.md. It is short of the 100x target (63 times in the CI run),
       so ``spec:surrogate:solver_speed`` stands.
     - ``tests/test_solver.py`` (speed test); ``build/report/tt.md``.
   * - R1
     - A constraint is timed in one state but written for every state its condition allows
       (sdfxtp_1 SCE setup, condition D ^ SCD).
     - high
     - Fixed. Every satisfying assignment is a candidate, the first of each (captured, stored)
       pair is bisected and the worst is written. Measured on sdfxtp_1 at 10 ps and 10 ps: SCE
       rising setup 77.5 ps capturing 1 (the first assignment) against 177.1 ps capturing 0.
     - ``tests/test_states.py``; dfrtp_4 CLK widths in both captured values in CI; cases
       ``clock_high_pulse`` and ``clock_low_pulse`` of ``studies/review_cases.toml``.
   * - R2
     - A reset pulse passes the delay criterion while Q reverts after the pulse.
     - high
     - Held in simulation: with CLK low, widths of 215 to 240.3 ps keep the RESET_B to Q delay
       within 10%, and 239.7 to 240.3 ps also reach 90%, yet Q returns to 1 (10 ps edges, 5 fF).
       Fixed: the output must still hold its new level when the window ends, and both clock
       levels are bisected. Floored points leave the constraint study's median, which is not
       built yet.
     - Case ``reset_pulse`` of ``studies/review_cases.toml`` (both clock levels);
       ``spec:study:constraints``.
   * - R3
     - ``sdf_cond`` does not match the Verilog ``&&&`` condition, so SDF constraints are not
       annotated.
     - high
     - Fixed on the Liberty side: ``sdf_cond`` holds the condition wire's name
       (``cond_setup_D``). The Verilog model and the annotation test are not built yet.
     - ``tests/test_liberty.py``; ``spec:view:verilog``
   * - R4
     - Committed constraint values can outlive the bench or condition that made them.
     - medium
     - Fixed for dfbbp_1, whose tables come from ``liberty/meas/tt``. Every record holds a
       fingerprint of its filled deck and included files, the bench code, the condition and
       equation code, the equation file, the ngspice start-up settings and the kit's grids and
       thresholds, and a hash of its own result. ``make lib`` fills each deck without running it,
       plans each check as it would now, and stops on a differing part, ``when``, state list,
       value hash or grid (E1).
     - ``tests/test_measurements.py`` (an edited template, an edited netlist and the five probes
       of E1, each in a copy, fail); every CI run.
   * - R5
     - The plan lets a missed accuracy gate be doubled.
     - medium
     - Fixed in the project: a bound is the specification's, ``models.wider`` is never set, and
       an arc that misses stays out of the library on a ``spec:arc`` row.
     - ``signoff/aftclock.toml``; ``doc/guide.rst``
   * - R6
     - The surrogate holds the storage node fixed during the reset arc that flips it.
     - high
     - Held in simulation: in all 18 cases (CLK low and high, 10 ps to 1.5 ns, 5 fF to 550 fF) the
       slave node crosses 50% between Vi's 20% and 80% points. The two-node model of RESET_B to Q
       misses by up to 38% on transition in the unseen-point study, so the arc is written from the
       direct sweep of both side-state groups. The model with the storage loop inside is not built.
     - ``studies/unseen``; ``spec:surrogate:sky130_fd_sc_hd__dfrtp_4/RESET_B_Q_fall``.
   * - P1
     - ngspice 45 evaluates devices on two OpenMP threads, and ``OMP_NUM_THREADS=1`` does not
       stop it, so every run used two cores.
     - medium
     - Fixed: each run folder's ``.spiceinit`` sets ``num_threads=1``. ``make lib`` went from
       795 s to 61 s on 8 cores, with equal tables.
     - Every CI run (elapsed time printed).
   * - P2
     - Three full ramps cover only 50 ps at the 10 ps point, and dfrtp_4 removal there is 177 ps,
       so the scan would find no change.
     - medium
     - Fixed with the doubling scan of finding 7.
     - ``tests/test_bisect.py``; dfrtp_4 removal in CI.
   * - P3
     - The neighbour bracket of a pulse width tried widths below the full-ramp floor.
     - medium
     - Fixed: the bracket never goes below the floor.
     - ``tests/test_bisect.py``
   * - P4
     - A data check whose new level keeps the stored value (edfxtp_1 DE falling) had no state.
     - medium
     - Fixed: such a state's correct outcome is that the output holds.
     - ``tests/test_states.py``
   * - P5
     - A pulse exactly at its floor failed the overlap check by rounding.
     - low
     - Fixed: edges within 1 fs touch.
     - ``tests/test_stimulus.py``
   * - P6
     - An unknown ngspice command passed silently.
     - medium
     - Fixed: "no such command" is a failure.
     - ``tests/test_spice.py``
   * - P7
     - The Liberty writer wrote a library with a missing or misshapen table.
     - medium
     - Fixed: every record is checked before anything is written.
     - ``tests/test_liberty.py``
   * - P8
     - A crossing could be reported before the time asked for, and a transition was lost when
       the 20% and 50% crossings shared one time step.
     - medium
     - Fixed in the measurement code.
     - ``tests/test_measure.py``
   * - P9
     - The plain netlist's clock path is fast. Between a 10 ps and a 1.5 ns clock transition the
       kit's CLK to Q rise grows from 357 to 611 ps and the plain netlist's only from 223 to 341
       ps, and every constraint table shifts by about that difference (figures of the review run
       of commit 5f0ed92).
     - high
     - Fixed by characterising every release cell from its Magic-extracted netlist. The extracted
       dfrtp_4 gives 370.7 to 594.5 ps over the same transitions at 0.5 fF in the CI run.
     - ``signoff`` reference (extracted median 5.67% over dfrtp_4 and dfbbp_1 in the CI run).
   * - P10
     - With any ``[[spec]]`` row in the configuration, ``signoff`` stops failing the ss and ff
       present items although those corners have no library.
     - medium
     - No fix in the project. The review cases run as the project's own check,
       ``aft-clock cases``, rather than as ``signoff`` spec rows.
     - ``make check``; pending row ``spec:review_cases`` (tool).
   * - P11
     - The plain netlist misses the 50 ps plain constraint bound in recovery (188.6 ps), removal
       (175.1 ps) and pulse width (78.5 ps).
     - high
     - Fixed. ``make lib`` runs ``signoff extract`` for each release cell and stops with the cell's
       name when it fails, and the deck includes the netlist by a path relative to its run folder.
       The extracted dfrtp_4 differs from the kit by 16.4 ps (setup), 10.9 ps (hold), 11.1 ps
       (recovery), 13.4 ps (removal) and 22.8 ps (pulse width) at the median.
     - Every CI run; ``tests/test_spice.py`` (a deck run from its own folder).
   * - P12
     - ``direct.worst`` wrote the slowest state's delay with that state's transition. On RESET_B to
       Q at 1.5 ns and 0.5 fF the CLK-high transition is 64 ps and the CLK-low one 83 ps.
     - high
     - Fixed. Side states that agree within 5% or 2 ps in delay and transition share an arc, and
       each group gets its own with ``when`` and ``sdf_cond``; RESET_B to Q splits on CLK. An
       interval whose middle misses linear interpolation by half the arc bound gains its middle
       as a grid point (0.863 and 1.075 ns on RESET_B to Q).
     - ``tests/test_direct.py`` (groups, 5% and 2 ps edges); ``signoff`` arcs on both groups.
   * - P13
     - No test imported the constraint bench's judge, planner or table runner.
     - high
     - Fixed with tests on made-up waveforms. Each of four planted mutations (data edge on the
       wrong side, 999% pushout, least state kept, every removal passing) fails at least two of
       them.
     - ``tests/test_constraint.py``; ``tests/test_mutations.py`` with ``tests/faults/mutation_*.patch``.
   * - P14
     - The cache key missed the grids, most loads, the thresholds, the kit Liberty, the netlist and
       the code of modules that read results.
     - high
     - Fixed. The key hashes each of these by value or content, and a deck's paths by the content
       of the files that they name.
     - ``tests/test_cache_key.py``; ``tests/test_spice.py`` (two checkouts, one hash).
   * - P15
     - Waveform columns were read by position, so swapped columns went unnoticed.
     - medium
     - Fixed. The header names must match the vectors asked for, in order.
     - ``tests/test_spice.py``
   * - P16
     - A clock, set or reset given through a TEMP signal was written and driven as the TEMP.
     - medium
     - Fixed. The element resolves each to one input pin and its polarity, and the writer,
       conditions and benches use that.
     - ``tests/test_temp_clock.py`` (dfrtn_1 through ngspice).
   * - P17
     - Two tests accepted any exception.
     - low
     - Fixed. Each matches the project's own error and message.
     - ``tests/test_cases.py``, ``tests/test_report.py``
   * - P18
     - Set-up steps 100 ps apart left sdfxtp_1's scan mux short of set-up time.
     - medium
     - Fixed. Set-up steps are placed at the constraint bench's relaxed offset.
     - ``tests/test_scan_settles.py`` (the case that stopped, run through ngspice).
   * - P19
     - ``aft-clock report`` failed on a figure that ``signoff`` judges.
     - low
     - Fixed. The report prints ``signoff``'s figures and judges none.
     - ``tests/test_report.py``
   * - P20
     - Five deck templates differed only in their title line.
     - low
     - Fixed. One template with a title field.
     - ``tests/test_spice.py``
   * - P21
     - An accuracy study's pending row could stand after the study was built.
     - medium
     - Fixed. The package lists each study with its pending key and module, and ``make check``
       fails when a built study's row stands.
     - ``tests/test_studies.py``; every CI run.
   * - P22
     - A sample that is not a number let a removal trial pass.
     - medium
     - Fixed. Every measurement refuses such a waveform.
     - ``tests/test_constraint.py``
   * - P23
     - The 90% level of the pushout criterion never decides a trial, because the output must
       also end within 10% of its new level.
     - low
     - No change. Both parts are the specification's criterion, and the 90% test still catches
       a level raised above 90%.
     - ``tests/test_constraint.py``
   * - S1
     - Nodes run past the planned 0.1 V sweep margin: the CLK inverter's output reaches 1.92 V
       at a 10 ps clock ramp, and Vd -0.095 V.
     - high
     - Fixed. The sweeps reach 0.25 V past each rail, and a solved voltage outside them is an
       error.
     - ``tests/test_solver.py`` (outside-table errors); every CI run.
   * - S2
     - Vi's own capacitance changes with Vo by more than its Miller part (about 1 fF of 11 fF with
       Vi low), so CLK to Q fall came out 18 ps slow with the recorded Vd driving the model.
     - high
     - Fixed. The output grid keeps that share as a gate table Cg(Vi, Vo) beside Cm.
     - ``studies/unseen``
   * - S3
     - Sweeps held at the levels before the clock edge have the keeper on and the master's path
       cut, the reverse of the switching state; CLK to Q fall was 4% slow.
     - high
     - Fixed. A clock arc's sweeps hold the levels at the window's end; an asynchronous arc's keep
       those before its edge.
     - ``studies/unseen``
   * - S4
     - The input stage's model put V1 5 to 18 ps late on CLK to Q fall, and the recorded Vd moved
       with it.
     - high
     - Fixed. The recordings are keyed by the model's own V1 for each fit ramp, so its error
       cancels and a fit ramp returns its recording.
     - ``tests/test_surrogate_model.py``; ``studies/unseen``
   * - S5
     - V1's transition stops following a fast input, so two recordings share one key.
     - medium
     - Fixed. Recordings within 0.2% are one, and V1 up to 1% faster than the fastest recording is
       that recording.
     - ``tests/test_surrogate_model.py``
   * - S6
     - DC sweeps started from forced levels that no state has needed gmin stepping at every
       point (50 s a sweep).
     - medium
     - Fixed. Every forced net is held at its recorded level in the arc's state; the whole
       session took 81 CPU seconds in the CI run.
     - Every CI run (session CPU seconds in the report).
   * - S7
     - ngspice's DC sweep dropped its last point to rounding of the step.
     - medium
     - Fixed. The stop lies a quarter step past the last point, and the swept values are checked.
     - Every CI run.
   * - S8
     - The settle allowance of 0.4 ns was shorter than the extracted cell's delay at small loads,
       so 6 of 49 reference transients ran twice.
     - low
     - Fixed. The allowance is 0.8 ns plus 9 ns per pF.
     - ``build/report/tt.md`` (reference transients).
   * - C1
     - On the kit's 3 by 3 constraint grid, bisection at 0.206 and 1.1 ns differs from the written
       table by up to 31 ps (recovery), 25 ps (removal) and 14 ps (setup), against a 10 ps bound.
     - high
     - Fixed. Every constraint axis holds the kit's points and the middle of each interval (5 by 5
       at tt); the worst point is then 5.5 ps.
     - ``aft-clock constraints`` in every CI run.
   * - C2
     - A pulse width follows the cell up to the full ramp of its edges and the ramp beyond, so
       linear interpolation across that kink was 130 ps off at 0.206 ns.
     - high
     - Fixed. A pulse-width table gains the middle of each interval that interpolation misses by
       more than 5 ps, three levels deep; dfrtp_4's tables gained 4 to 6 points each.
     - ``tests/test_constraint.py`` (refinement); ``aft-clock constraints``.
   * - D1
     - The settle allowance of 0.8 ns plus 9 ns per pF left dfbbp_1's Q at 1.62 V, not at its old
       level, at its largest load (168 fF) when the measured edge began.
     - high
     - Fixed. A cell gets at least 4.96 ns at its largest load, because the kit's load grid grows
       with the drive strength. dfrtp_4's allowance is unchanged.
     - Every direct sweep of dfbbp_1.
   * - D2
     - Side-state groups of an arc took the other asynchronous pin as a free level, so SET_B to
       Q on dfbbp_1 was written ``!CLK|!RESET_B`` and ``CLK|!RESET_B`` and both claimed RESET_B
       low, where no state was run.
     - medium
     - Fixed. A group's condition covers its own states and no level that no state took
       (``!CLK&RESET_B``).
     - ``tests/test_direct.py``.
   * - D3
     - dfbbp_1's D setup and SET_B recovery differ from the kit's tables by more than the 25 ps
       bound at the median. The constraint study prints both figures in every run, and their
       pending rows carry those of the CI run in doc/results.md.
     - high
     - Open. Both groups are left out of the library (``liberty/left_out.toml``) and stand on
       ``signoff/pending``. The constraint study measures them again in every run and fails once
       one meets the bound, so that it is written again.
     - ``spec:arc:sky130_fd_sc_hd__dfbbp_1/setup_rising_D``,
       ``spec:arc:sky130_fd_sc_hd__dfbbp_1/recovery_rising_SET_B``; ``tests/test_left_out.py``.
   * - D4
     - The condition verifier rejects edfxtp_1's clock pulse width, which has no condition, in
       the states with DE low, where a clock pulse leaves Q alone.
     - medium
     - Open. The specification writes a clock pulse width condition from the asynchronous pins
       alone, and the kit writes the same table with no ``when``. edfxtp_1 is not in the library
       and not in ``make verify``.
     - ``aftclock:liberty:sky130_fd_sc_hd__edfxtp_1/tt/present``.
   * - D5
     - The Liberty writer stopped with a Python type error on an element with a set and a reset
       but no ``SET_RESET_ACTIVE``.
     - low
     - Fixed. It stops with the cell's name and the missing field.
     - ``tests/test_liberty.py``.
   * - D6
     - ``aft-clock unseen --signoff`` asked for study points on every arc that ``signoff``
       simulated, including dfbbp_1's, which the surrogate does not write.
     - low
     - Fixed. Only cells with a surrogate need them.
     - ``tests/test_unseen.py``.
   * - D7
     - The verifier and the dominance check run at the fastest transition, the smallest load and
       relaxed spacing, and assert SET_B and RESET_B together, never one after the other.
     - low
     - None. They check the logic of conditions and dominance, and the constraint tables check
       the timing.
     - ``make verify``, ``make dominance``.
   * - D8
     - dfbbp_1 has no surrogate. Its two-node model of CLK to Q_N holds Q's inverter node fixed
       in the sweeps, so that node's Miller charge on Q_N's driver is missing. A trial with a
       settings file that was not committed put that arc past the 5% bound on transition; no
       committed command repeats it, so its figures are not given.
     - medium
     - Open. Every arc of dfbbp_1 is written from the direct sweep. A third node in the model
       would carry it.
     - ``spec:surrogate:output_arcs``.
   * - D9
     - The fit session recorded one output's arcs with the other output at the reference load
       (22.8 fF) where the direct sweep holds it at the smallest (0.5 fF), which moved dfbbp_1's Q
       delays by 1.7%. It also chose the held levels by whether Vd is the pin, which gave
       RESET_B to Q_N no edge, and keyed a level of -0.00 V as a second driver.
     - medium
     - Fixed. Every other output carries the smallest load, the arc's timing type chooses the
       held levels, and a level is rounded before it keys a driver. dfrtp_4's session commands,
       model and tables are unchanged.
     - ``tests/test_stages.py``, ``tests/test_surrogate_model.py``; the dfrtp_4 surrogate in
       every CI run.
   * - D10
     - The unseen-point study loaded every other output with its first point's load instead of
       the smallest grid load, and keyed its summaries by arc name alone, so a second cell's arc
       of the same name took the first one's figure.
     - low
     - Fixed. The study's runs load the other outputs as the sweep does, and summaries are keyed
       by cell and arc.
     - ``tests/test_unseen.py``.
   * - D11
     - ``aft-clock predict`` refused a 1.5 ns input, because the input stage solved for one point
       gave V1 263.78 ps where the table batch had recorded 263.7 ps.
     - low
     - Fixed. A V1 up to 0.1% slower than the slowest recording takes that recording.
     - ``tests/test_surrogate_model.py``.
   * - D12
     - ``signoff``'s logic check passes a tt library whose dfbbp_1 ff group holds
       ``clear_preset_var1`` L and ``clear_preset_var2`` H, although the transistors give Q high
       and Q_N low with both pins asserted, so it does not catch the inverted-dominance fault
       that the specification says it must.
     - medium
     - None in the project, because ``signoff`` is not edited. ``aft-clock dominance`` compares
       the written library with ngspice and catches the fault in the sign-off run.
     - ``spec:signoff:logic_dominance``; the ``inverted_dominance`` fault.
   * - E1
     - The committed-measurement check said "every hash matching" with the dropped-reset-term
       fault applied, with ``SET_RESET_ACTIVE = 01`` in the equation file, with
       ``set ngbehavior=hsa`` removed from the ngspice start-up settings, with a D setup value
       edited from 68.3 to 8.3 ps and with a ``when`` edited from ``D&SET_B`` to ``D``.
     - high
     - Fixed. A record's fingerprint hashes each input on its own (filled deck and includes, bench
       code, condition and equation code, equation file, start-up settings, kit grids and
       thresholds), and a value hash covers its result. The check plans each check as it would
       now and compares ``when`` and the bench states too. Every reason of every failing table is
       given.
     - ``tests/test_measurements.py``: the five probes in a copy, each part alone, the value hash,
       ``when`` and states in both directions.
   * - E2
     - Between-point figures existed for dfrtp_4 only, so dfbbp_1 and both non-sequential classes
       had none, and nothing said so.
     - medium
     - Fixed. ``make measurements`` also bisects a committed cell between grid points and records
       those results (``between_`` records) under the same fingerprint. The constraint study reads
       them after the same check, and a written class of a cell with no between-point figure
       fails. A left-out group's between points are compared with its recorded table and printed
       apart.
     - ``tests/test_constraint_coverage.py``; ``tests/test_measurements.py`` (an edited between
       record); ``aft-clock constraints`` in every CI run.
   * - E3
     - Limits survived mutation: the unseen study's 1% bias bound, the constraint study's 25 ps
       bound, the solver's halving and Newton limits and its truncation re-check, the dominance
       check's rail and drift tests, the direct sweep's refinement share and the constraint
       refinement depth.
     - medium
     - Fixed with tests just inside and just past each limit on both sides. The halving count is
       read from the error's own ``halvings`` attribute. Each mutation was applied to a copy and
       made at least one test fail.
     - ``tests/test_unseen.py``, ``tests/test_constraint_study.py``, ``tests/test_solver.py``,
       ``tests/test_dominance.py``, ``tests/test_direct.py``, ``tests/test_constraint.py``.
   * - E4
     - The unseen study classed every comparison with the last cell's model, so a second surrogate
       cell's arcs were misclassed or stopped the study with a key error.
     - medium
     - Fixed. Each comparison is classed with its own cell's model.
     - ``tests/test_unseen.py`` (two made-up cells in both orders).
   * - E5
     - The constraint study looped over its own tables, so a kit table with no counterpart in the
       library passed unseen.
     - medium
     - Fixed. Such a table fails unless ``liberty/left_out.toml`` names its group for that cell.
     - ``tests/test_constraint_coverage.py``; every CI run.
   * - E6
     - The table solved the input stage's V1 again for ramps that the family keying had already
       solved, about 30% of a table's time.
     - medium
     - Fixed. V1 is solved once per distinct ramp and reused, with equal tables. The table's
       time now includes the keying, because the keying solves its ramps. The factor against
       ngspice is measured in every CI run and stands on ``spec:surrogate:solver_speed`` until it
       reaches 100.
     - ``tests/test_predict.py`` (one solve per distinct ramp); ``build/report/tt.md``.
   * - E7
     - A failed ``signoff extract`` in ``make lib`` deleted the earlier netlist before it ran.
     - medium
     - Fixed. Extraction goes to a scratch folder and the netlist is moved into place only on
       success. The extracted text does not depend on the folder that it is written to.
     - ``tests/test_interrupt.py`` (a failing and an empty extraction with a stand-in command).
   * - E8
     - Cache entries and measurement files were written in place, and a cache entry truncated to
       200 bytes made every later run fail with a JSON message that named no file.
     - medium
     - Fixed. Both are written to a temporary file and moved into place, and an unreadable cache
       entry is taken as missing with a warning that names it.
     - ``tests/test_cache_key.py``, ``tests/test_interrupt.py``.
   * - E9
     - Ctrl-C on ``aft-clock characterize`` printed a traceback after 66 s. The terminal's SIGINT
       also reached ngspice, which then wrote a truncated waveform after "simulation interrupted",
       a text that the failure pattern missed.
     - high
     - Fixed. ngspice runs in its own process group, workers ignore SIGINT, and the parent kills
       the ngspice processes that its workers noted, by id and start time, and ends with one line
       and status 130. "simulation interrupted" is a failure. ``aft-clock verify`` does the same.
     - ``tests/test_interrupt.py``, ``tests/test_cli.py``, ``tests/test_spice.py``; a real run of
       each command interrupted by hand ended in under 0.4 s with no ngspice left.
   * - E10
     - ``aft-clock predict`` read a waveform in ns and failed far away ("V1 transitions [7.76e9]
       ps lie outside"), and an unknown state did not list the arc's states.
     - low
     - Fixed. An empty file, one sample, NaN, a time that does not increase, a garbled line and a
       time beyond 1 us each stop with the file and line. The state error lists the labels.
     - ``tests/test_predict.py``.
   * - E11
     - The library's header gave the command without ``--committed`` and listed no left-out group,
       the README did not say what a left-out group means in STA, and the guide's
       ``aft-clock liberty`` line named cells where the command takes equation files.
     - low
     - Fixed. The header writes the exact command and every left-out group with its pending row,
       the README gives what OpenSTA does without those groups, and every option has help text.
     - ``tests/test_cli.py``, ``tests/test_liberty.py``.
   * - E12
     - Figures of an uncommitted trial stood in ``spec:surrogate:output_arcs`` and rows D3 and D8,
       the non-sequential setup value appeared three times with three roundings, and
       ``test_committed_list_reads`` asserted nothing.
     - low
     - Fixed. The trial's figures are dropped, the value is given once in doc/results.md, and the
       test checks each left-out group's row.
     - ``tests/test_left_out.py``.
   * - E13
     - The unseen-point study passed with no point of a surrogate arc to judge.
     - low
     - Fixed. A study with nothing to judge fails.
     - ``tests/test_unseen.py``.
   * - E14
     - A sample that is not a number in the dominance bench's final window passed the drift test.
     - low
     - Fixed. Such a sample fails the reading.
     - ``tests/test_dominance.py``.
   * - L1
     - The flip-flop criterion timed dlxtp_1's D setup from the closing GATE edge and gave -28.8
       and -69.6 ps at 10 ps edges, against the kit's +194.9 and +37.4 ps (probe of commit
       7a0b80a).
     - high
     - Fixed. A latch's setup is timed from the D edge, so the 10% pushout applies to the
       transparent delay from D to Q, and Q must still hold the new value after GATE closes.
       Latch setup is a class of its own in the constraint study.
     - ``tests/test_latch.py``; the latch setup class of the constraint study in every CI run.
   * - L2
     - The flip-flop hold bench stopped at the relaxed offset of dlxtp_1's hold, because it
       expects the output to change.
     - high
     - Fixed. A latch's hold is an output-holds check. GATE closes with D at the old level, and D
       moves after the closing edge, or before it where the value is negative.
     - ``tests/test_latch.py``; the latch hold class of the constraint study in every CI run.
   * - L3
     - The Liberty writer had no ``combinational`` arc type, so the transparent arc D to Q could
       not be written.
     - medium
     - Fixed.
     - ``tests/test_liberty.py`` (OpenSTA and Yosys read a latch cell with its D to Q arc and
       give no warning).
   * - L4
     - The architecture's section "Finding the stages" says that D gates the driver stage of D to
       Q directly. In the extracted dlxtp_1, D reaches the storage node a_560_47 through its own
       inverter (a_299_47) and the clocked inverter, and a_560_47 drives the inverter onto Vi
       (a_713_21).
     - low
     - The stage finder treats D to Q like a clock arc, with D's inverter as the input stage and
       a_560_47 as the recorded Vd. All four arcs of dlxtp_1 come from the surrogate.
     - The unseen-point study in every CI run.
   * - L5
     - dlxtp_1's hold misses the kit comparison with the output and the output stage's gate
       judged, as the pushout table specifies. A probe that judged Q alone at the kit's 3 by 3
       points put the class median at 20.0 ps, so the difference lies in the criterion, not in
       the bench's state or timing.
     - medium
     - None in the criterion, which the specification fixes. ``hold_falling`` of D is left out of
       the library and stands on ``signoff/pending`` with its figure.
     - The constraint study measures the left-out group in every CI run.
   * - L6
     - The first latch states assumed a non-inverting data path. A latch that stores ``!D`` had no
       setup or hold state, a latch that stores ``A ^ B`` was timed with B low only, and its
       transparent arcs came out with both senses.
     - low
     - Fixed. Setup and hold keep the first state of each pair of old and new stored values, and
       a data pin that moves the output both ways is refused with its name.
     - ``tests/test_latch.py``.
   * - L7
     - The condition verifier runs no excluded state for dlxtp_1, because its three conditions
       always hold.
     - low
     - None needed. The verifier prints the count of allowed and excluded states and names the
       conditions that always hold.
     - ``make verify`` in every CI run.
   * - G1
     - dlclkp_4 stopped with "output L of sky130_fd_sc_hd__dlclkp_4 has no device between it and a
       supply", because L is a TEMP signal and no net of the netlist (probe of commit 7a0b80a).
     - high
     - Fixed. A latch that drives a TEMP signal is a clock-gate bench kind, whose benches load and
       judge the one output that reads the latch (GCLK) and its output stage's gate.
     - ``tests/test_clock_gate.py``; the dlclkp_4 benches in every CI run.
   * - G2
     - The verifier would have stopped at "the bench does not drive a load on L", and a data
       experiment would have read GCLK while CLK was low, where GCLK shows nothing of the latch.
     - high
     - Fixed. The verifier observes GCLK, and a clock gate's data experiment closes the latch
       before the reading.
     - ``make verify`` in every CI run.
   * - G3
     - The CLK pulse width would have been written with ``related_output_pin`` L.
     - medium
     - Fixed. It names the observed output, GCLK.
     - ``tests/test_liberty.py``.
   * - G4
     - The writer had no clock-gate attributes.
     - medium
     - Fixed. The latch form of the architecture's table with ``clock_gating_integrated_cell``
       and the three pin roles, which OpenSTA and Yosys read with no warning.
     - ``tests/test_liberty.py`` (OpenSTA reports GATE as a clock-gating check end point).
   * - G5
     - A CLK edge that sets up a clock-gate state moves GCLK too. At 0.508 pF GCLK had not
       settled within the 1 ns spacing of set-up edges, and the direct sweep stopped with GCLK at
       0.193 V before the measured edge.
     - medium
     - Fixed. A clock gate's set-up edges wait for the settling time at the grid's largest load.
     - The CLK to GCLK direct sweep and recordings in every CI run.
   * - G6
     - dlclkp_4's clock-gating setup, clock-gating hold and CLK low pulse width miss the kit
       comparison, at medians of 55.9, 27.5 and 104.3 ps against the 25 ps bound. For the blocked edge of the setup (GATE
       falling), a probe that judged GCLK alone, without the NAND output, still differed from the
       kit by 48 ps at the median of its table. The pulse width's state, latch at 0 with GATE at
       1 as the architecture's state table gives, makes the pulse write the latch, which takes
       longer than passing a pulse through a latch that already holds 1.
     - medium
     - None in the criteria or states, which the specification fixes. The three groups are left
       out and stand on ``signoff/pending`` with their figures.
     - The constraint study measures the left-out groups in every CI run.
   * - G7
     - The histograms class CLK to GCLK with dlxtp_1's D to Q as "data to output", because the
       sign-off reference csv carries the timing type and not the element kind.
     - low
     - None yet. The surrogate's bias gate and the unseen-point study judge the arc on its own.
     - Not covered.
   * - T1
     - Two edits of the constraint planning in ``characterize.py`` passed the committed
       measurement check of dfbbp_1: the judged storage node moved from Q's output-stage gate
       to Q_N's (``a_2136_47`` to ``a_1429_21``), and pulse-width refinement switched off. The
       fingerprint's code list left out the planning code and the stage finder, which the cache
       key held.
     - high
     - Fixed. Constraint planning lives in ``aft_clock/planning.py``, whose plan of a job (the
       check and edge, ``when``, states, grids, judged output and storage node, load, fast
       slew, refinement, planner and timeline, outcome class and criteria) enters the
       fingerprint whole, so a stale record names the field. One table of modules
       (``CONSTRAINT_CODE`` and the bench kind's) gives the code hash of both the cache key and
       the fingerprint, and a test fails when a module of the package is in neither a job's
       code nor the list of modules that run no job. dfbbp_1 and dlclkp_4 were recorded again.
     - ``tests/test_measurements.py`` (both edits in a copy), ``tests/test_planning.py`` (each
       plan attribute, criterion and job field), ``tests/test_cache_key.py``.
   * - T2
     - The results of ``setup_rising_D_CLK_rise`` and ``hold_rising_D_CLK_fall`` swapped with
       their value hashes passed the check.
     - high
     - Fixed. Each result's job kind, check number, pin, related pin, timing type and edge are
       compared with the table it is filed under.
     - ``tests/test_measurements.py`` (the swap in a copy, and each field in turn).
   * - T3
     - SIGTERM on ``aft-clock characterize --jobs 2`` ended the parent in 0.14 s with no
       message and left its workers and their ngspice processes running. A run killed with
       SIGKILL left its ``/tmp/aft-clock-run.*`` folder.
     - high
     - Fixed. SIGTERM stops the run's ngspice processes by their ids as Ctrl-C does, prints one
       line and exits with 143. Workers and ngspice ask the kernel to kill them when their
       parent ends. Each run notes its owner, and the next run removes folders whose owner no
       longer runs. A folder with no owner note is kept, so a folder of an older version stays.
     - ``tests/test_interrupt.py`` (real runs ended by SIGTERM, by ``timeout`` and by SIGKILL,
       each checking that no process of the run is left).
   * - T4
     - A cache entry holding ``{}`` stopped ``characterize`` with ``'kind'``, naming no file.
     - medium
     - Fixed. An entry without the five fields of every result counts as missing, with the
       warning that a truncated entry gets, and its job runs again.
     - ``tests/test_cache_key.py`` (``{}`` and each field missing in turn).
   * - T5
     - A waveform in millivolts reached the solver and failed with no file, line or unit, and
       a waveform that stopped at 60% of VDD was solved without a word.
     - medium
     - Fixed. A voltage more than the tables' margin (0.25 V) past a rail is refused with the
       file, line and unit. A warning names the file when the last sample lies more than 2% of
       VDD from both rails.
     - ``tests/test_predict.py`` (mV, each margin just inside and just past, 1.9% and 2.1%).
   * - T6
     - ``FLOOR_PS`` could be 0.0 or 0.6 ps and the bisection resolution any value with every
       test passing. ``surrogate_grid``, the plain or extracted bound of the constraint study and
       two solver messages had no test of their own. Writing those tests found that an empty
       netlist name was taken as extracted, and that ``surrogate_grid`` wrote a prediction that
       is not a number, or empty tables for an empty grid, without error.
     - low
     - Fixed. Tests with literal values just inside and just past 0.5 ps for both limits, 25 and
       50 ps for the bounds, and the solver's literal messages. The three faults found now stop
       with an error.
     - ``tests/test_constraint_study.py``, ``tests/test_constraint.py``,
       ``tests/test_surrogate_grid.py``, ``tests/test_solver.py``.
   * - M1
     - The verifier rejected edfxtp_1's clock pulse width in the states D=0 DE=0 and D=1 DE=0,
       where the mux feeds the stored value back and a pulse of any width changes nothing.
     - high
     - Fixed. A clock pulse width applies where N XOR the stored value can be 1 with the stored
       value free, which gives ``when : "DE"`` and ``sdf_cond`` ``DE == 1'b1`` for edfxtp_1 and
       leaves every other release cell unchanged.
     - ``tests/test_conditions.py`` (edfxtp_1, and a made-up toggle flop whose condition is T);
       the verifier on every condition of both cells in CI.
   * - M2
     - Eight constraint groups of sdfxtp_1 and edfxtp_1 miss the kit comparison (setup of D, SCD
       and SCE and hold of SCE of sdfxtp_1, setup and hold of D, setup of DE and the clock pulse
       widths of edfxtp_1), with medians from 26.6 to 68.6 ps against the 25 ps bound.
     - medium
     - No bench fault found. Each table's state is the sensitised one that its condition names,
       the relaxed trial gives the expected outcome, the pushout curve rises smoothly through the
       10% point, and a hand-written five-skew deck gives 348.5 ps where the bisection gives
       348.3 ps for edfxtp_1's DE setup at 10 ps edges. At 10 ps edges the kit lies between the
       kit's plain netlist and the extracted one in six of the eight groups (edfxtp_1's D setup
       falling: 169.2 ps plain, 243.7 ps kit, 313.8 ps extracted), because the extracted mux and
       master nodes switch more slowly. With a 1.5 ns clock both netlists stay above the kit
       (sdfxtp_1's D setup rising: 73.7 and 52.7 against 5.9 ps). The groups are left out and
       stand on ``signoff/pending`` with their figures.
     - The constraint study measures the left-out groups in every CI run;
       ``tests/test_scan_enable_benches.py`` (the five-skew deck); ``aft-clock pushout``.
   * - M3
     - The writer had no ``test_cell`` group, so a DFT tool could not see sdfxtp_1 as a scan flop.
     - medium
     - Fixed. A flip-flop whose next state is a 2:1 mux of two input pins chosen by a third is
       written with a ``test_cell`` that names the scan input, the scan enable and the scan
       output. An active-low scan enable cannot be told from the logic alone, because a mux with
       its select inverted and its legs swapped is the same function, so such a cell would be
       written with an active-high enable. No release cell has one.
     - ``tests/test_scan_cell.py``, whose ``test_active_low_scan_enable_is_marked_inverted`` is an
       expected failure (strict) for the active-low enable; ``tests/test_liberty.py`` (OpenSTA
       reads the scan roles with no warning).
   * - M4
     - edfxtp_1's two-node surrogate holds the keeper node ``a_791_264`` fixed while the slave
       node flips, so its CLK to Q rise never crosses 50% and its fall starts outside the tables.
     - medium
     - None yet. Both arcs come from the direct sweep and stand on ``signoff/pending``. The
       storage loop is the same fault as dfrtp_4's RESET_B to Q.
     - The direct sweep in every CI run; ``spec:surrogate:output_arcs``.
   * - M5
     - With six cells, a 2-core CI run was projected past the 45 minutes at which the
       architecture moves dlxtp_1's constraints out of CI.
     - medium
     - dlxtp_1's constraint tables come from a committed measurement file, and dfrtp_4 alone is
       the CI sample.
     - The CI run in doc/results.md.
   * - M6
     - The bisection log held no relaxed trial, so a pushout curve could not be read back against
       its reference delay.
     - low
     - Fixed. The relaxed trial is logged first, and ``aft-clock pushout`` prints a table's
       states, its value at a point with its state, the kit's value and each state's trials.
     - ``tests/test_pushout.py``.
   * - M7
     - The 2-core CI run of d477715 stopped at its last step, because the report required a
       reference sweep of every cell with a fit session, and sdfxtp_1 and edfxtp_1 name no count
       arc.
     - medium
     - Fixed. A cell without a count arc is named in the report as not counted, and a reference
       sweep without a fit session is an error.
     - ``tests/test_count.py``; the CI run of the next commit.
   * - O1
     - The constraint study reads the written library, so a table replaced by an override file
       would be compared with the kit as if aft-clock had measured it.
     - low
     - None yet. No release cell ships an override file, and a test fails if ``cells/`` holds one.
       The library's header and the report name every replaced table with the value it replaced.
     - ``tests/test_overrides.py``.
   * - O2
     - The override file's edges other than (01) and (10) and its ``forcetoX`` lists have no
       view to go to, because the Verilog model is not built yet.
     - low
     - They are read and kept with each line. An override with another edge stops the library
       writer with its line, because only (01) and (10) select a Liberty table.
     - ``tests/test_overrides.py``; ``spec:view:verilog``.
   * - O3
     - The override reader repeats the equation reader's syntax-error helpers (position, expected
       terminals, message), with its own terminal names.
     - low
     - None yet. Sharing them means editing the equation reader, which the fingerprint of every
       committed measurement file holds, so it waits for the next re-recording of those files.
       The error class is shared already (``OverrideError`` is an ``EquationError``).
     - ``tests/test_overrides.py`` and ``tests/test_equations.py`` (positions of both readers).
   * - H1
     - Each state was bisected after one set-up sequence, so dfrtp_4's removal was written 20 ps
       early after a fast RESET_B edge.
     - high
     - Fixed. Every history is bisected, and the worst is written.
     - ``tests/test_histories.py``; the CI run.
   * - H2
     - sdfxtp_1's D capacitance was measured with the scan mux passing SCD: 1.29 fF written,
       1.80 fF with D selected.
     - medium
     - Fixed. A data pin is measured where the element takes it.
     - ``tests/test_pincap.py``; the CI run.
   * - H3
     - The guide said every output arc is swept in every side state, but dfbbp_1 has no arc for
       SET_B released while RESET_B is asserted.
     - low
     - Fixed in the guide, which now says what the library holds.
     - None; a change to the documents.
   * - H4
     - CI on 2 cores took 4168 s, past the 60-minute budget, because the histories doubled
       dfrtp_4's bisection time.
     - high
     - None yet. More output arcs from the surrogate would cut the direct sweeps' 1494 CPU s.
     - The 2-core run in doc/results.md.
   * - H5
     - dfrtp_4's removal lay 14.6 ps and edfxtp_1's DE hold 11.0 ps above bisection, at middles
       that the study did not sample.
     - high
     - Fixed. Every interval and cell middle is bracketed, and a miss adds grid points.
     - ``tests/test_between_middles.py``; ``make measurements``.
