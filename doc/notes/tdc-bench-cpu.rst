IRO-TDC bench: the chopped run did not fit its CPU budget
=========================================================

The first chopped run took about 8 CPU-minutes a mismatch sample: the whole TDC with its divider
for nine reference periods (two offsets, a hold of 2 and one spare period), after a separate
start-up run of the divider. Twenty samples would have taken 160 CPU-minutes.

We profiled a 26 ns piece of the run at typical with ``rusage all`` (schematic):

.. list-table::
   :header-rows: 1

   * - Case
     - Time points
     - Transient CPU
   * - pulse source for the 1.2 GHz clock, device bypass on
     - 1056
     - 79 s
   * - the same, device bypass off
     - 1045
     - 98 s
   * - sine source for the clock
     - 499
     - 49 s

Reading and expanding the netlist took 11 s on this machine, with or without mismatch, and
``abstol``/``vntol`` ten times looser changed nothing. Each corner of a pulse source is a
breakpoint at which ngspice cuts its step and starts again, and the clock had almost five a
nanosecond. The clock is now a sine (its delay stepped by 2 ns ramps for the offset changes)
squared by two kit inverters, so the divider still sees CMOS edges from a real driver.

The run was also shortened without losing a direction pair. The controller and the wrap counter
are preset so that the first reference edge reverses an IRO that has run the other way, so the
first period counts, and the offset changes without an order swap. Five periods give one valid
code in each order at each offset (order 1 at A and B, the masked swap, order 0 at B and A), where
nine gave the same before.

A mismatch sample at typical now takes 209 to 302 CPU-seconds, the higher figures with every core
of the machine busy, against 461 s for the old run of nine periods. That is still above 3
CPU-minutes. What is left is device evaluation, at about 38 s a reference period. Nothing was cut
to get here: every block, load and direction pair is in the run.

The corners differ a lot. The chopped run took about 5 minutes at slow and 22 minutes at fast,
where the faster edges at -40 C shorten the time step. The whole run without mismatch (chopped
run, sampler and counter checks, and at typical the sweep) took 18 CPU-minutes at typical and
23 at fast.
