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
the forced one, and pulse widths apply when the other asynchronous input is inactive. Each
condition is written three ways.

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

Benches
-------

Every bench is a SPICE template in ``decks/`` that includes the kit's model library and netlist
by path. Each ngspice process runs many transients, and aft-clock drives it through ngspice's
pipe. The commands go to ``commands.txt`` in the run folder, so you can repeat a run by hand::

    cd build/run/tt/sky130_fd_sc_hd__dfrtp_4/setup_D_CLK_rise
    ngspice -p deck.sp < commands.txt

============  ===================================================  ==========================
Template      Measures                                             One ngspice process holds
============  ===================================================  ==========================
direct.sp     delay and transition of an output arc                one arc and edge, all states
constraint.sp setup, hold, recovery and removal by bisection       the nine points of a table
pulse.sp      minimum pulse width by bisection                     the three points of a table
pincap.sp     pin capacitance from the charge drawn over the swing every input of a cell
case.sp       a review case at its written value                   one case
============  ===================================================  ==========================

Edges are straight ramps whose 20% to 80% time is the table's transition, as the kit's header
states. A bench sets its state by earlier clock edges or an asynchronous pulse, never by
``.ic``. Every state that a condition allows and that differs in the captured or stored value
is bisected, and the worst value is written. An output arc with no ``when`` is swept in every
side state, and the slowest state's delay is written with that state's transition.

Pass criterion
--------------

A check passes or fails by the correct outcome of its class.

=========================  ================================  ==================================
Outcome                    Checks                            Passes while
=========================  ================================  ==================================
output changes             setup, hold, recovery, pulse      delay within 10% of its relaxed
                           widths                            value, output past 90% of its new
                                                             level and still there at the end
output holds               removal, enable checks whose      output and output-stage gate move
                           data must not pass                less than 10% of the swing
=========================  ================================  ==================================

The relaxed offset leaves 1 ns between the edges. A table's first point scans outward from zero
in steps that start at a tenth of the slower full ramp and double, for at most 14 steps. Later
points start one step either side of their neighbour's value. Bisection then halves the bracket
to 0.5 ps and writes the passing end. A minimum pulse width is never less than the full ramp of
its edges. A scan that finds no change, a relaxed end with the wrong outcome, a failed ngspice
run or a missing measurement stops the run with the deck's path.

Accuracy gates
--------------

The bounds are the specification's and are never widened. ``signoff`` checks the tables against
fresh ngspice runs (5% or 2 ps) and against the kit (25% median for plain netlists). Because the
surrogate may add up to 1% of bias, ``aft-clock report`` fails when the plain class median
exceeds 24%, and a cell that would push it over must be read from its extracted netlist. An arc
that misses its bound is left out of the library and listed in ``signoff/pending``.

Files of a run
--------------

========================================  ==============================================
Path                                      Contents
========================================  ==============================================
``build/lib/tt/aftclock_tt.lib``          the library
``build/meas/tt/CELL.json``               tables per state, bisection trials, ngspice use
``build/run/tt/CELL/BENCH/``              deck, commands and ngspice output of one run
``build/cache/``                          results by hash of deck, includes and bench code
``build/report/tt.md``                    tables, ngspice use and the kit medians
``build/signoff/aftclock/report.json``    the sign-off verdict and figures
========================================  ==============================================

``aft-clock cases studies/review_cases.toml`` applies each listed pulse at its written width in
every bench state and fails unless the output settles within 10% of the swing of its new level.

``aft-clock liberty --corner tt CELLS`` rewrites the library from the measurement files without
running ngspice.
