Design review
=============

This table keeps every case raised against the design, with its severity, what was done and
the test or run that covers it. Findings 1 to 11 are those of "Design review of the first plan".
Cases R1 to R6 come from a second reading of the plan and the specification, and cases P1 to P10
were found while building the first cell. "Not built yet" names the part that will carry the fix
and the row of ``signoff/pending`` that holds it open.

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
       expected outcome and the scan finds the other end. The latch classes are not built yet.
     - dfrtp_4 removal (holds) and setup, hold, recovery, pulse width (changes) in every CI run;
       ``tests/test_bisect.py``. Latch benches: pending row of dlxtp_1.
   * - 2
     - Pulse-width and verifier states change nothing (dfrtp_4 CLK width with D = 0 stored 0).
     - high
     - Fixed for the benches. Every state adds a sensitising stored value that the edge or pulse
       must change, never written into ``when``. The verifier is not built yet.
     - ``tests/test_states.py`` on dfrtp_4, sdfxtp_1, edfxtp_1 and dfbbp_1. Verifier:
       ``spec:check:conditions``.
   * - 3
     - An internal node recorded at one load misses the bound at other loads.
     - high
     - Not built yet. The output arcs come from the direct sweep.
     - ``spec:surrogate:output_arcs``
   * - 4
     - Constraint bisection does not fit CI.
     - high
     - Fixed. The nine points of one table run in one ngspice process, later points start from a
       bracket around their neighbour, and bisection stops at 0.5 ps. The 13 benches of dfrtp_4
       took 406 ngspice CPU seconds in the CI run of doc/results.md.
     - CI time and core count printed by ``.ci/run``; the report's ngspice table.
   * - 5
     - Asynchronous and clock-gate arcs have no single input stage.
     - medium
     - Not built yet (surrogate).
     - ``spec:surrogate:output_arcs``
   * - 6
     - No non-sequential check between set and reset.
     - medium
     - Conditions built: dfbbp_1 gets ``non_seq_setup_rising`` and ``non_seq_hold_rising`` on both
       pins. Their bench is not built yet.
     - ``tests/test_conditions.py``; bench: pending row of dfbbp_1.
   * - 7
     - A fixed bracket and window fail at the ss corner.
     - medium
     - Fixed. The scan starts at a tenth of the slower full ramp and doubles for at most 14
       steps, the window follows the edges, and the grid comes from the corner's own Liberty.
     - ``tests/test_bisect.py`` (boundaries beyond 4 ns); ss itself: ``aftclock:liberty:ss/present``.
   * - 8
     - The dominance fault cannot fail the dominance check.
     - medium
     - Not built yet. The writer already maps ``SET_RESET_ACTIVE`` to ``clear_preset_var1`` and
       ``clear_preset_var2``.
     - ``spec:check:dominance``, ``spec:fault:inverted_dominance``
   * - 9
     - The kit medians leave no room for the surrogate's bias.
     - medium
     - Fixed for the plain class. ``aft-clock report`` fails when the plain class median from
       ``signoff`` exceeds 24%. dfrtp_4 plain measured 20.1%, so it stays plain. The bias gate
       comes with the surrogate.
     - ``tests/test_report.py``; every CI run. Bias: ``spec:study:unseen_points``.
   * - 10
     - The simulations-saved figure is unmeasured and mixes units.
     - medium
     - Partly built. The report gives ngspice processes, transients and CPU seconds by bench
       kind. The comparison with the surrogate is not built yet.
     - ``build/report/tt.md``; ``spec:surrogate:simulation_count``
   * - 11
     - A scalar Python solver misses the 100x speed target.
     - low
     - Not built yet.
     - ``spec:surrogate:output_arcs``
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
     - Not built yet: no cell takes constraints from committed files, because CI characterises
       dfrtp_4 afresh. Every result already records the hash of its deck, included files and
       bench code.
     - Pending rows of dfbbp_1, sdfxtp_1, edfxtp_1 and dlclkp_4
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
       slave node crosses 50% between Vi's 20% and 80% points. Holding it slows Q by 8.9 to 13%
       and widens the transition by up to 118% with CLK high at 1.5 ns. Not built yet.
     - ``spec:surrogate:output_arcs``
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
     - dfrtp_4 D rising setup is 44 ps at a 1.5 ns clock ramp and 11 ps at 0.5 ns, while the
       kit's falls with the clock ramp.
     - low
     - Still open. The trials at 1.5 ns show a clean pass-fail boundary, and the cause is not
       known.
     - ``build/report/tt.md`` (trial log in the measurement file)
   * - P10
     - With any ``[[spec]]`` row in the configuration, ``signoff`` stops failing the ss and ff
       present items although those corners have no library.
     - medium
     - No fix in the project. The review cases run as the project's own check,
       ``aft-clock cases``, rather than as ``signoff`` spec rows.
     - ``make check``; pending row ``spec:review_cases`` (tool).
