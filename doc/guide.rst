aft-clock user guide
====================

aft-clock turns a cell's equation file and the kit's transistor netlist into Liberty. It reads
the behaviour, generates the constraint conditions, runs ngspice benches in the states that those
conditions name, and writes the library. This guide covers the equation file, the conditions,
the benches and their pass criterion, and the files that a run leaves. ``README.md`` gives the
set-up.

Equation files
--------------

An equation file follows VMS: A VHDL Modeling System, section 2.1 (Fig. 2 and Fig. 3).
Statements end with ``;`` and ``#`` starts a comment. The file for dfrtp_4 reads::

    NAME = sky130_fd_sc_hd__dfrtp_4;
    INORDER = CLK D RESET_B;
    OUTORDER = Q;
    EQUATION
    Q = FLIPFLOP(DATA = D, CLOCK = CLK, RESET = !RESET_B);
    ENDEQUATION;

The operators, from the highest precedence to the lowest, are listed below. Operators of one
level associate to the left.

========================  =========
Operator                  Meaning
========================  =========
``!``                     NOT
``^``, ``!=``, ``==``     XOR, XOR, XNOR
``*``, ``&``              AND
``+``, ``|``              OR
========================  =========

``FLIPFLOP`` takes ``DATA``, ``CLOCK``, ``SET``, ``RESET``, ``SET_RESET_ACTIVE`` and
``COMPLEMENT``, and ``LATCH`` takes ``ENABLE`` in place of ``CLOCK``. A field names one signal,
which may be inverted with ``!``, so ``CLOCK = !CLK`` is a falling-edge clock. Logic in front of
a sequential element goes into ``TEMP`` signals, as in the mux-scan flop::

    TEMP = M;
    M = (D * !SCE) + (SCD * SCE);
    Q = FLIPFLOP(DATA = M, CLOCK = CLK);

The equation file has no scan field, so aft-clock recognises a mux-scan flop from its logic. A
cell with one flip-flop is a scan flop when its next state, with the asynchronous inputs inactive,
is a 2:1 mux of two different input pins selected by a third input pin. The pin that the mux
passes while the select is 1 is the scan input, and the select is the scan enable. The library
then gives the cell a ``test_cell`` group, which holds the flip-flop with the scan enable inactive
(``next_state : "D"`` for sdfxtp_1) and marks the pins with their ``signal_type``.

==========================  ==========================================
Pin                         ``signal_type``
==========================  ==========================================
Scan input                  ``test_scan_in``
Scan enable                 ``test_scan_enable``
Output of the flip-flop     ``test_scan_out``
Complement output           ``test_scan_out_inverted``
==========================  ==========================================

The enable flop edfxtp_1 is no scan flop, because one leg of its mux is the stored value. A mux
reads the same with its select inverted and its legs swapped, so the logic cannot show an
active-low scan enable. Such a cell would be written with its data pin as the scan input, and
``test_scan_enable_inverted`` is never written.

``SET_RESET_ACTIVE`` gives the output and its complement while both asynchronous inputs are
active (``10`` means set dominates). A single digit gives the output alone. Every error names
the file, line and column and stops the run. An undeclared signal, a signal driven twice, a
combinational loop and a clock that depends on its own element's output are errors.

You can print the conditions that aft-clock generates for a cell::

    .venv/bin/aft-clock conditions cells/sky130_fd_sc_hd__sdfxtp_1.eqn

Constraint conditions
---------------------

A check of pin P against the clock of an element with next-state function N is needed only where
P can change the stored value, so its condition is the Boolean difference of N by P with the
asynchronous inputs inactive. Recovery and removal apply when the captured value differs from
the forced one, and pulse widths apply when the other asynchronous input is inactive. A clock
pulse width applies where a pulse can change the stored value, which is N XOR the stored value
with the stored value free. That is ``DE`` for edfxtp_1, because with DE low its mux feeds the
stored value back and a short pulse changes nothing, and always true for the other release cells.
Each condition is written three ways.

==================  =========================  ===========================
View                dfrtp_4 D setup            Form
==================  =========================  ===========================
Liberty ``when``    ``RESET_B``                pins, ``!`` ``&`` ``|``
Liberty sdf_cond    ``cond_setup_D``           the Verilog model's wire
Verilog             ``cond_setup_D``           a wire driven by ``RESET_B``
==================  =========================  ===========================

The ``sdf_cond`` names the condition wire rather than the pins, because an SDF annotator
matches a conditional check by the text of its condition. The Verilog model that declares the
wires is not built yet.

Netlists
--------

A release cell is characterised from exactly the netlist that ``signoff`` simulates: Magic's
extraction of the kit's layout with C-only parasitics. ``make lib`` writes it with
``signoff extract signoff/aftclock.toml CELL`` to ``build/extracted/CELL.spice`` and passes
``--extracted CELL`` to ``aft-clock characterize``. A deck includes the netlist by a path relative
to its run folder, and every hash is taken over the content of the files that a deck names, so a
measurement made in one checkout is found again in another. A cell without a layout can still be
read plain from the kit's ``sky130_fd_sc_hd.spice`` by leaving out ``--extracted``.

Benches
-------

Every bench fills the one SPICE template ``decks/bench.sp``, which includes the kit's model
library and the netlist by path, with a title line that names the bench. Each ngspice process runs
many analyses, and aft-clock drives it through ngspice's pipe. The commands go to
``commands.txt`` in the run folder, so you can repeat a run by hand::

    cd build/run/tt/sky130_fd_sc_hd__dfrtp_4/setup_D_CLK_rise
    ngspice -p deck.sp < commands.txt

==========================  ===================================================  ============================
Bench                       Measures                                             One ngspice process holds
==========================  ===================================================  ============================
direct sweep                delay and transition of an output arc                one arc and edge, all states
constraint bisection        setup, hold, recovery, removal and non-sequential    the points of a table
pulse-width bisection       minimum pulse width                                  the points of a table
pin capacitance             charge drawn over the swing                          every input of a cell
surrogate fit session       DC sweeps, AC capacitances and recordings            one cell
review case                 a review case at its written value                   one case
condition verifier          whether a check's pin changes the stored value       one experiment of a cell
dominance                   Q and Q_N with set and reset both asserted           one cell
==========================  ===================================================  ============================

Edges are straight ramps whose 20% to 80% time is the table's transition, as the kit's header
states. A bench sets its state by earlier clock edges and input edges, never by ``.ic``, and
spaces those set-up edges by the relaxed offset of the constraint benches. Every state that a
condition allows and that differs in the captured or stored value is bisected, and the worst
value is written.

The same logic state can be reached by different input sequences, and they do not leave the
cell's internal nodes alike. A stack node that the final levels leave undriven keeps the charge
of the edges before it for tens of nanoseconds. On dfrtp_4, the nodes of the master's RESET_B
stack are charged below ground after a fast RESET_B edge but not when RESET_B is held low from
the operating point, and the removal boundary moves with that charge. A constraint bench
therefore reaches each state by every history below, and the worst history is written.

=========================  ==================================================================
History                    Set-up edges before the measured edges
=========================  ==================================================================
plain                      the stored value set by a clock pulse, the side pins moved
                           together; an asserted pin held from the operating point
side pins in each order    where two or more side pins change, each moved alone, in every
                           order that keeps the stored value at each step
asserted by an edge        recovery, removal and non-sequential checks: 0 or 1 stored, the
                           side pins moved, then the asynchronous pin asserted by an edge at
                           the grid's fastest and slowest transition (set and reset one after
                           the other, in each order)
=========================  ==================================================================

The plain history is bisected first. Every other history is then tried at that value. A history
that passes there has a boundary no later and needs no more trials, and one that fails is
bisected upward from it, so the written value is the latest boundary of every history to the
bisection's resolution. The pushout curves and the worst state of a point name a history after
its state, for example ``D=1 stored 0 captures 1 after stores 1, asserts RESET_B in 0.01 ns``.

Pin capacitance is the charge that the driving source delivers over the swing, divided by VDD,
for one rise and one fall at the grid's fourth transition (0.1225 ns). The clock is measured
while it captures new data and an asynchronous pin while it forces the stored value. A data pin
is measured with the clock inactive, in the first state of the clock arc in which the element
takes that pin, so sdfxtp_1's D is measured with SCE low and SCD with SCE high. A latch's data
pin is measured while the latch is open.

An output arc is swept in every side state of its other inputs and stored value. An
asynchronous arc is swept only while the other asynchronous input is inactive. dfbbp_1 therefore
has no arc for Q and Q_N when SET_B is released while RESET_B is still asserted, and a timer does
not time that change. States that
agree within 5% or 2 ps in delay and in transition at every grid point share one arc, which
carries the slowest state's tables. Each other group of states gets an arc of its own with
``when`` and ``sdf_cond``, so a transition is never taken from another state than its delay.
RESET_B to Q of dfrtp_4 splits this way on CLK. After the grid, the middle of every transition
interval is run at the first, middle and last load, and an interval whose linear interpolation
misses it by more than half the arc bound gains its middle as a grid point; the report lists the
points added.

Pass criterion
--------------

A check passes or fails by the correct outcome of its class.

=========================  ================================  ==================================
Outcome                    Checks                            Passes while
=========================  ================================  ==================================
output changes             flip-flop setup and hold,         delay after the reference edge
                           recovery, pulse widths            within 10% of its relaxed value,
                                                             output past 90% of its new level
                                                             and still there at the end
output changes after the   latch setup against the closing   delay after the data edge within
data edge                  edge                              10% of its relaxed value, output
                                                             past 90% of its new level and
                                                             still there at the end
output holds               removal, latch hold, enable       output and output-stage gate move
                           checks whose data must not pass   less than 10% of the swing
pin released last wins     non-sequential setup and hold     output and output-stage gate end
                           of set against reset              within 10% of the swing of the
                                                             level that the last pin forces
=========================  ================================  ==================================

A non-sequential check starts with set and reset both asserted and releases them with a skew.
The setup of SET_B against RESET_B is the least skew by which SET_B must be released first for
RESET_B, released last, to leave Q at 0. The hold is the least skew by which SET_B must be
released after RESET_B for SET_B to win. Each point is bisected with CLK and D at every level,
and the worst state is written.

To see why a table has the value it has, print its pushout curve from a measurement file that
a characterisation wrote::

    .venv/bin/aft-clock pushout build/meas/tt/sky130_fd_sc_hd__edfxtp_1.json setup_rising_D_CLK_fall \
        --at 0.01 0.01

The command gives the states that the table was bisected in, the written value at the point and
the state it came from, the kit's value there, and for each state the relaxed trial followed by
every trial from the largest offset down, with its outcome and its delay over the relaxed one. For
a check whose output must hold, the figure is the largest move of the held nodes as a share of the
swing. The committed files under ``liberty/meas`` keep no trials, so run ``make measurements``
first. Points and their default, the first point of the table, are in ns.

Latch benches
~~~~~~~~~~~~~

A latch (dlxtp_1) is a bench kind of its own. A latch bench starts with the enable active, so
the operating point stores the data through the open latch, and the enable closes once before
any measured edge. A latch with side pins would also start from the levels that store the old
value and move them one at a time, in each order. The checks and arcs of a latch are listed below.

==================================  ==========================================================
Group                               Bench
==================================  ==========================================================
D to Q, ``combinational``           GATE high, D swept, stored value the old one
GATE to Q, ``rising_edge``          latch closed holding the old value, D at the new one,
                                    GATE opened
D ``setup_falling``                 GATE high from the start, D moved to the new level before
                                    the closing edge, timed from the D edge
D ``hold_falling``                  GATE high from the start, D moved after the closing edge
                                    (before it where the value is negative), Q must hold
GATE ``min_pulse_width`` high       latch closed holding the old value, a GATE pulse must let
                                    the new value through
==================================  ==========================================================

Setup is timed from the data edge because the correct outcome is that the data passes, so the
pushout applies to the transparent delay from D to Q. The kit's hold values are negative, which
means that D may move shortly before GATE closes and still be held off. The dominance check has
nothing to do for a latch without both a set and a reset.

Clock-gate benches
~~~~~~~~~~~~~~~~~~

The integrated clock gate (dlclkp_4) is a latch on GATE, open while CLK is low, whose output is
the TEMP signal L, and GCLK is ``CLK * L``. L is no net of the netlist, so the clock-gate benches
load and judge GCLK and its output stage's gate, the NAND output. GCLK follows CLK, so every delay
of a clock-gate check is timed from a CLK edge. A set-up edge of CLK also moves GCLK, so set-up
edges wait for GCLK to settle at the largest load of the grid.

==================================  ==========================================================
Group                               Bench
==================================  ==========================================================
CLK to GCLK, ``combinational``      GATE latched high, CLK rises or falls
GATE ``setup_rising``, rise         latch at 0, GATE rises before CLK rises, GCLK must rise
                                    within 10% of its relaxed delay
GATE ``setup_rising``, fall         latch at 1, GATE falls before CLK rises, the pulse is
                                    blocked and GCLK must hold low
GATE ``hold_rising``, rise          latch at 0, GATE rises after CLK rises, GCLK must hold low
GATE ``hold_rising``, fall          latch at 1, GATE falls after CLK rises, GCLK must rise
CLK ``min_pulse_width`` low         latch at 0 with GATE at 1, the low pulse must let the 1
                                    through, timed from the rising edge that ends the pulse
==================================  ==========================================================

The library writes the ``latch`` group with ``enable : "!CLK"``, GCLK's function ``CLK&IQ`` and
``clock_gating_integrated_cell : "latch_posedge"``, with ``clock_gate_clock_pin``,
``clock_gate_enable_pin`` and ``clock_gate_out_pin`` on CLK, GATE and GCLK. The kit writes a
``statetable`` with an internal pin instead, which OpenSTA 3.1.0 reads with warning 1110. The
latch form reads with no warning in OpenSTA and Yosys. With setup and hold tables on GATE,
OpenSTA times GATE as a clock-gating check end point (``tests/test_liberty.py``). While those
groups are left out of the library, as the README lists, OpenSTA does not time GATE at all.

Table grid
~~~~~~~~~~

A constraint table starts from the kit's three transitions on each axis and the middle of each
interval (0.01, 0.255, 0.5, 1.0 and 1.5 ns at tt), because the kit's three points alone leave up to
31 ps between points. After the grid, aft-clock checks the table at the middle of every interval
of both axes, with the other axis on each grid point, and at the middle of every cell, against
the table interpolated linearly in each index as OpenSTA does. Every state and history is run
9.5 ps above the interpolated value, where all of them must pass, and 9.5 ps below it, where
one must fail. That is the 10 ps bound between points less the bisection resolution. A middle
outside this bracket joins the table. The middle of an interval adds its transition to that
axis, and the middle of a cell adds both of its transitions unless a row or column through it
joins from an interval. The new grid points are bisected, and the middles of the new intervals
and cells are checked in turn, at most three levels deep. A middle that still misses at the
last level is bisected. The measurement file keeps the bracket of every middle of the final
grid, and the constraint study compares it with the written table.

A pulse-width table is bisected at the middle of each interval, and a middle that linear
interpolation misses by more than 5 ps joins the table, at most three levels deep, because the
full-ramp floor puts a kink between the points. The middles of the deepest level are bisected
too, and the measurement file keeps the bisected middle of every interval. The report lists the
points added to either axis.

The relaxed offset leaves 1 ns between the edges. A table's first point scans outward from zero
in steps that start at a tenth of the slower full ramp and double, for at most 14 steps. Later
points start one step either side of their neighbour's value. Bisection then halves the bracket
to 0.5 ps and writes the passing end. A minimum pulse width is never less than the full ramp of
its edges. A scan that finds no change, a relaxed end with the wrong outcome, a failed ngspice
run or a missing measurement stops the run with the deck's path.

Committed constraint measurements
---------------------------------

The constraint tables of some cells take too long to bisect in every CI run, so they come from
a measurement file under ``liberty/meas/CORNER/CELL.json``. The Makefile's ``COMMITTED_CELLS``
names these cells (every release cell but dfrtp_4 at present). ``make measurements`` runs the
full characterisation with ``--record CELL`` and rewrites the file. It holds one record per constraint table, and one per
table bisected between grid points (``between_`` before the table's name), which the constraint
study compares with the written table.

Each record carries the command that made it and a fingerprint of every input that can change
its result.

==========================  ========================================================================
Part                        What it hashes
==========================  ========================================================================
``deck_hash``               the filled deck and the content of every file that it includes
``code``                    the modules that plan a constraint job, fill its deck, run its trials and
                            judge them (``planning.CONSTRAINT_CODE``, which the cache key uses too),
                            with those of the cell's own bench kind and the equation grammar
``plan``                    the job's plan, kept whole: check and edge, ``when``, states, grids,
                            judged output and storage node, load, fast slew, refinement, planner
                            and timeline, outcome class and the criteria's constants
``equation_file``           the cell's equation file
``spiceinit``               the ngspice start-up settings written into every run folder
``kit``                     the kit's transition and load grids, thresholds and supply
``includes_hash``           the included files by name and content
``values_hash``             the record's own result, values, ``when`` and states included
==========================  ========================================================================

``make lib`` passes ``--committed CELL``. aft-clock then fills every deck of the cell without
running it and plans each check as it would now. A record fails when a part of its fingerprint
differs, when its ``when`` or its bench states differ from those generated now, when its values
no longer match their hash, when its result names another check, pin, edge or timing type than
its table, or when its grid differs. A changed plan names the fields that changed. A missing record and a record of a table
that is no longer generated fail too. The run stops with every failing table and its reasons,
and names a changed included file where it can. You can run the same comparison alone::

    .venv/bin/aft-clock check-measurements --extracted sky130_fd_sc_hd__dfbbp_1 cells/sky130_fd_sc_hd__dfbbp_1.eqn

After you change a bench template, a netlist, the bench or condition code, the equation file or
the ngspice settings, run ``make measurements`` and commit the new file with the library.

Override files
--------------

A library team sometimes has a constraint figure of its own and needs it in place of the one
that aft-clock measured, without editing the Liberty by hand. An override file ``CELL.tim``
beside the cell's equation file does this. Its form is the timing file of VMS: A VHDL Modeling
System, section 2.8 (Fig. 7): the interface section of the equation file (``NAME``, ``INORDER``,
``OUTORDER`` and ``IOORDER``), then ``TSU``, ``TH``, ``MPWL`` and ``MPWH`` lines between
``CONSTRAINTS`` and ``ENDCONSTRAINTS;``. The paper's lines carry conditions and no figures, so
the project extends Fig. 7 with a figure on every line, placed before the optional ``forcetoX``.
``value 0.05`` gives one value in ns for the whole table, and ``values (...)`` gives every value
in ns, row by row. A file for dfrtp_4 reads::

    NAME = sky130_fd_sc_hd__dfrtp_4;
    INORDER = CLK D RESET_B;
    OUTORDER = Q;
    CONSTRAINTS
    # setup of a rising D, one figure for the table
    TSU on D(01) before CLK(01) when RESET_B value 0.05, forcetoX (Q);
    # low pulse width of RESET_B, which has no condition
    MPWL on RESET_B value 0.35;
    ENDCONSTRAINTS;

Each line replaces one or two tables of a generated check, as listed below.

==============================  ============================  ================================
Line                            Liberty group                 Table
==============================  ============================  ================================
``TSU on P(e) before C(r)``     ``setup_rising`` or           ``rise_constraint`` for (01),
                                ``setup_falling`` of P        ``fall_constraint`` for (10),
                                against C                     both without an edge
``TH on P(e) after C(r)``       ``hold_rising`` or            as for ``TSU``
                                ``hold_falling``
``MPWH on P``                   ``min_pulse_width`` of P      ``rise_constraint``
``MPWL on P``                   ``min_pulse_width`` of P      ``fall_constraint``
==============================  ============================  ================================

The reference edge must agree with the timing type: (01) names a ``_rising`` check and (10) a
``_falling`` one, and a line without a reference edge takes either. The reader accepts every
edge of Fig. 7, (01), (10), (0), (1), (?0), (?1), (1?) and (0?), and keeps it with the line, as
it keeps a ``forcetoX`` list, but only (01) and (10) select a table, so another edge stops the
run at the library. Recovery, removal and non-sequential checks cannot be replaced, because
``TSU`` and ``TH`` name setup and hold only.

A ``when`` takes the operators of the equation file with their precedence, so ``!`` binds
tightest and you write ``when !(SET_B & RESET_B)`` to negate a product. The condition is
compared with the generated one as a Boolean function, so ``RESET_B & 1`` matches ``RESET_B``.
A line without ``when`` matches only a check whose generated condition is always true (no
``when`` in the library), never a conditional check. ``aft-clock conditions`` prints the checks
and conditions of a cell.

A ``values`` list, such as ``values (0.31, 0.33, 0.36)`` for a pulse-width table of three
related transitions, must hold exactly as many numbers as the generated table, and the rows follow
``index_1`` (the related pin's transition) with ``index_2`` (the constrained pin's transition)
across each row. Note that a table may hold grid points that bisection added, so you should
read its grid from the report before you write its values. A pulse width must be positive.

The override is applied when the library is written, after the left-out list, by ``aft-clock
characterize`` and ``aft-clock liberty``. ``characterize`` reads ``CELL.tim`` beside the
equation files that you give it, which must then lie in one folder, and ``liberty`` reads it
from ``cells/`` in the working folder. The measurement files under ``build/meas`` and
``liberty/meas`` keep the measured tables. Each of the following stops the run with the file,
line and column.

* a syntax error: a missing pin, an unknown keyword, an edge that is not one of Fig. 7, a
  ``when`` that does not parse or a line without a figure
* an empty file, or a ``CONSTRAINTS`` block without a line
* a pin that the interface section does not declare, or an interface section that differs from
  the equation file's
* a line that names no generated check, whose message lists the cell's checks
* two lines that replace the same table
* a ``values`` list of the wrong length
* a line that replaces a group of the left-out list

The library's header names every replaced table under ``Replaced by cells/CELL.tim, not
measured by aft-clock:``, with the medians of the measured and the written table, because those
numbers are not the project's own measurements. ``aft-clock report`` lists the same tables with
their override lines, and prints the written table under the measured one. Note that the
constraint study reads the written library, so it compares a replaced table with the kit as if
aft-clock had measured it. No release cell ships an override file, and a test checks that
``cells/`` holds none.

Conditions and dominance in ngspice
-----------------------------------

``make verify`` runs ``aft-clock verify`` on every release cell. For every generated
condition it sets the side pins to each of their levels and runs the check's bench twice, with
the constrained pin acting and not acting (a data level of 0 and 1 at the clock edge, a release
before and after the edge, a pulse or none, set released before reset or after). The constrained
pin changes the stored value when the two runs end at different levels, and a data or clock
check tries both stored values. A state that the condition allows must show a change, and a state
that it excludes must not. Any other result is an error that names the cell, the check, its
``when`` and the state, and every settled reading must lie within 10% of a rail. The
conditions of dlxtp_1 and dlclkp_4 always hold, so they have no excluded state, and the verifier
says so. A clock gate's data experiment closes the latch after the data edge, because GCLK shows
the latched value only while CLK is high.

``make dominance`` runs ``aft-clock dominance`` on every cell with both a set and a reset. It
stores 0 and 1, asserts both pins together with CLK and D at each level, and reads Q and Q_N once
they have stopped moving. The readings must agree in every state and with ``SET_RESET_ACTIVE``
in the equation file and with ``clear_preset_var1`` and ``clear_preset_var2`` in the written
library. A disagreement stops the run with all three values. The Verilog model is not built
yet, so it is not compared.

The surrogate
-------------

The surrogate writes an output arc from a model of the two stages before the output. For each
arc the stage finder reads the netlist and names the output stage's gate node Vi, the driver
stage and its switching input Vd, and for a clock arc the input stage that the clock gates and
its output V1. One ngspice session per cell and corner then sweeps the currents of the output
stage I(Vi, Vo), of each driver stage Id(Vd, Vi) and of each input stage over 39 by 39 points
from 0.25 V below ground to 0.25 V above VDD, takes the transcapacitances by AC analysis at 7 by
7 bias points, and records Vd and V1 of the full cell at the fit transitions and the reference
load. A cell's settings file ``cells/CELL.toml`` names the fit transitions and the reference load
by grid index, the arc whose direct sweep is the count's reference, and each arc that is written
from the direct sweep with its reason. The model goes to ``build/surrogate/CELL_CORNER.json``.

The solver integrates the two nodes Vi and Vo with the trapezoidal rule, backward Euler on the
first step and after a breakpoint, Newton iteration on bicubic tables and a step set by the local
truncation error of the worst point. A step converges when the update is under 1 uV and the
residual under 1 nA within 20 iterations, and it is halved at most 30 times. All points of a
table are solved together. A voltage outside the tables and a step that does not converge are
errors that give the time and the voltages.

The stage finder decides the model's shape from the netlist, not from the arc's timing type. In
dlxtp_1, D reaches the storage node a_560_47 through its own inverter and the clocked inverter,
so D to Q is modelled like a clock arc, with D's inverter as the input stage and a_560_47 as the
recorded Vd. In dlclkp_4, CLK gates the NAND that drives GCLK's output stage, so CLK itself is Vd,
and the latch's node a_627_153 is the NAND's side input, held at its level.

For a clock arc, the input stage's own model gives V1 for the input waveform, and V1's 50% time
and transition select and place the recorded Vd. You can predict an arc for any input waveform,
given as lines of time in seconds and voltage in volts, with ``#`` starting a comment::

    .venv/bin/aft-clock predict build/surrogate/sky130_fd_sc_hd__dfrtp_4_tt.json CLK_Q_rise \
        doc/examples/clock_ramp.txt --load 0.01

``doc/examples/`` holds a 100 ps ramp (``clock_ramp.txt``) and an exponential tail with a 100 ps
time constant (``clock_exponential.txt``), both written by ``doc/examples/make_waveforms.py``.
Times must increase from line to line, and a time beyond 1 us is refused, because such a file is
almost always written in ns or ps. A voltage more than 0.25 V past either rail, the span of the
model's tables, is refused with its line, because such a file is almost always written in mV. A
warning names the file when its last sample lies more than 2% of VDD from both rails, because
the input then never completes its edge. A bad file stops with its name and line. ``--state`` picks a
side state by its label, and an unknown label lists those that the arc has.

Accuracy gates
--------------

The bounds are the specification's and are never widened.

=============================  ===========================================  ==========================
Gate                           Bound                                        Checked by
=============================  ===========================================  ==========================
grid and between points        5% or 2 ps against fresh ngspice             ``signoff`` arcs
kit median, extracted          10% against the kit's tables                 ``signoff`` reference
unseen points                  worst point 5% or 2 ps against direct        ``aft-clock unseen``
                               ngspice
surrogate bias                 signed median error per arc class 1%         ``aft-clock unseen``
constraints against the kit    median absolute difference per class 25 ps   ``aft-clock constraints``
                               (extracted), 50 ps (plain)
constraints between points     worst point per class 10 ps against          ``aft-clock constraints``
                               bisection at 0.206 and 1.1 ns, and against
                               the bracket at the middle of every interval
                               and cell
=============================  ===========================================  ==========================

The unseen-point study runs direct ngspice at the points of ``studies/unseen/points.toml``: for
each arc, points off the kit's grid in both axes and inside the last interval of each, and the
grid points that ``signoff`` simulated. It prints every point and fails when an arc that the
surrogate writes misses either gate. An arc written from the direct sweep must stand on
``signoff/pending`` as ``spec:surrogate:CELL/ARC`` with its measured error, and the study prints
that error. An arc or cell that misses its bound is left out of the library and listed in
``signoff/pending``.

The constraint study compares every constraint table of the library with the kit's table of
the same cell, check, pin, related pin and edge at the kit's grid points. A pulse-width point
where both libraries hold the full ramp of the edges is left out of the median and counted. For
the CI sample, each table is also bisected at 0.206 and 1.1 ns, inside the first and the last
interval of each axis, and compared with the written table interpolated linearly in each index,
as OpenSTA does. The committed cells' bisections at those points come from their measurement
files. The study also reads the bracket of every middle that a constraint job checked, and a
class fails when the table at a middle may lie more than 10 ps from the boundary, or when a
written table has no middle checked. ``aft-clock histograms`` then bins the error of every point against the kit per
arc class, from ``signoff``'s ``models/reference.tt.csv`` and the constraint study's
``build/report/constraints_tt.json``, and writes one PNG per class to ``build/report/``. The
kit's constraint values are read by the study alone and never reach a written library.

Files of a run
--------------

========================================  ==============================================
Path                                      Contents
========================================  ==============================================
``build/lib/tt/aftclock_tt.lib``          the library
``build/meas/tt/CELL.json``               tables per state, bisection trials, ngspice use
``build/run/tt/CELL/BENCH/``              deck, commands and ngspice output of one run
``build/cache/``                          results by hash of deck, includes, grids and code
``build/extracted/CELL.spice``            the extracted netlist that ``signoff extract`` wrote
``build/surrogate/CELL_tt.json``          the surrogate model
``liberty/meas/tt/CELL.json``             committed constraint tables of a cell, with hashes
``build/report/verify_tt.json``           every condition and state that the verifier ran
``build/report/dominance_tt.json``        the dominance readings and the three views
``build/report/unseen_tt.json``           the unseen-point study's figures
``build/report/constraints_tt.json``      the constraint study's points and figures
``build/report/histogram_tt_*.png``       error histograms per arc class
``build/report/tt.md``                    tables, ngspice use, the count and the kit medians
``build/signoff/aftclock/report.json``    the sign-off verdict and figures
========================================  ==============================================

``aft-clock cases studies/review_cases.toml`` applies each listed pulse at its written width in
every bench state and fails unless the output settles within 10% of the swing of its new level.

``aft-clock liberty --corner tt cells/CELL.eqn ...`` takes the cells' equation files, like
``aft-clock characterize``, and rewrites the library from the measurement files without
running ngspice.
