Loop bench: where the CPU time goes
===================================

The first transistor lock run took 46 to 55 CPU-minutes a corner, about 75 CPU-seconds a
reference cycle, and a clean clone timed out at fast. Before cutting anything we profiled its deck
as committed (ca6ae0c) at the typical corner, schematic, N = 24, band 28 and code 603, from the
supply ramp through 12 compared cycles. Each profiling run stops at every reference edge and
reads ngspice's own counters (``rusage all``), so every cycle gets its CPU time, time points and
Newton iterations. The machine was shared with other runs, so identical cycles took between 62
and 73 s. The iteration counts do not depend on the load, and we compare by them.

Where the time goes
-------------------

.. list-table:: Committed deck, typical, one reference cycle
   :header-rows: 1

   * - Part of the run
     - Accepted time points
     - Rejected
     - Newton iterations
     - CPU (median)
   * - ring running
     - 1,261
     - 68
     - 5,943
     - 68 s
   * - ring off, bias up, reference running
     - 1,215
     - 0
     - 3,668
     - 44 s
   * - supply ramp to the first reference edge (70 ns)
     - 4,267
     - 5
     - 12,001
     - 125 s

The maximum step of a fiftieth of an output period alone asks for 1,200 points a reference cycle,
so the time step control adds only 61 accepted and 68 rejected points, and the cost is set by the
iterations at each point (4.7 with the ring running, 3.0 without). A cycle with the ring off still costs 62 % of a
running one, because the maximum step holds there too.

Sampling ngspice with ``perf`` through a running cycle splits the time by code. The transistor
model evaluation takes about 80 % (with the exponentials and logarithms of libm), the KLU
factor and solve about 14 %, the time step control 3 %, and the XSPICE bridges, d_cosim and
Icarus together 0.2 %. So the run costs Newton iterations times transistors. The IRO-TDC holds
655 of the core's 1,425 transistors, and a run without it cost 5.6 ms an iteration against
10.9 ms with it, both at trtol 1.

Settings against accuracy
-------------------------

Each setting below was run on the committed deck and compared with it. The ring's frequency is
taken from the output edges between 135 and 165 ns, where the PFD is still held in reset. The
phase error is compared cycle by cycle over the compared cycles before the integral path starts.
For the effect of the step rule itself we ran the deck with the logic replaced by fixed levels at
50, 100 and 200 steps an output cycle, because the logic costs nothing beyond its trtol (below).

.. list-table:: Settings, typical, per reference cycle with the ring running
   :header-rows: 1

   * - Run
     - Newton iterations
     - CPU (median)
     - Ring frequency
     - Phase error, largest change
   * - committed deck (trap, trtol 7, reltol 1e-3, 50 steps)
     - 5,943
     - 68 s
     - reference
     - reference
   * - logic replaced by fixed levels, no XSPICE
     - 5,926
     - 68 s
     - -0.2 ppm
     - 2.8 ps (first cycle)
   * - trtol 1, as XSPICE sets it
     - 9,412
     - 103 s
     - +53 ppm
     - 5.1 ps
   * - reltol 2e-3
     - 5,582
     - 62 s
     - -8 ppm
     - 1.5 ps
   * - abstol 1e-10
     - 5,966
     - 63 s
     - -0.2 ppm
     - 0.4 ps
   * - device bypass
     - 5,968
     - 53 s
     - -7,390 ppm
     - 584 ps
   * - gear
     - 6,787
     - 66 s
     - -1,170 ppm
     - 101 ps
   * - fixed levels, 100 steps an output cycle
     - 9,615
     - 95 s
     - +364 ppm
     - 31 ps
   * - fixed levels, 200 steps an output cycle
     - 15,983
     - 159 s
     - +462 ppm
     - 38 ps

XSPICE drops trtol to 1 as soon as a bridge is in the deck, which costs 58 % more iterations,
and the committed deck already sets it back to 7 with ``xtrtol``. Device bypass saves a quarter
of the time but runs the ring 0.74 % slow, and gear damps the ring by 0.12 %, so neither is used.
A looser abstol helps only the cycles with the ring off. We take reltol 2e-3, which saves 6 %
for 8 ppm and 1.5 ps.

At 50 steps the ring runs 462 ppm slower than at 200 steps (100 steps are still 98 ppm slow), as
the kit notes say, and with only
the proportional path acting the phase error then sits 38 ps high, which is that frequency error
times the reference period over Kp. The integral path takes up a constant frequency error, so the
step rule stays, and a code handed to the loop must be measured at the loop's own step.

Start from an operating point
-----------------------------

The committed run ramps the supply and lets the bias start itself. When the ring is enabled at
110 ns the bias and the DAC node are still settling. Over 100 to 109 ns vctrl stood at 1.110 V
against 1.0997 V settled, and the ring then ran at 1.184 GHz over 115 to 125 ns and 1.195 GHz
over 150 to 165 ns, where the same code from an operating point gives 1.2047 and 1.2007 GHz. The
committed lock runs therefore released the PFD on a ring about 4,900 ppm off its preset and
still moving, which is part of why their judged window had not settled.

The operating point of the whole core now converges to the right state (true gmin stepping
after the dynamic one failed, md at 1.12 V and the bias currents flowing) in about 4,500
iterations, some 45 s. After it the DAC node settles to 1 mV within 10 ns of the code's write.

What the bench does now
-----------------------

No block, load or the step rule was cut. The loop deck starts from an operating point with the
bias held on, so the logic's power-down in reset does not restart it. While the logic takes its
preset writes the reference runs with a 2.5 ns period, which the logic only counts. The ring then
runs 12 ns at its preset codes before the counter restarts. The deck keeps ``xtrtol`` 7 and
takes reltol 2e-3.

A cycle with the ring running remains about 60 s on an idle machine, so a lock run and a
separate step run cannot both fit in 30 CPU-minutes. The bench therefore takes the lock and the
step from one transient. The 20 judged cycles in lock are also the step's baseline, and the 10
cycles after the step close the run, so no cycles are spent on a second start. The fref/32 line
of the chop needs a whole sequence of 32 cycles and is read from the long acquisition run.

The first run in this form at typical took 4,588 CPU-seconds on a machine shared with other
runs: 504 s for the block fits, the ring's run near 1.2 GHz and the model, 602 s for the
hand-over, and 3,482 s for the transient of 30 compared cycles (about 116 s a cycle under that
load). It is well over the 30 CPU-minutes a corner that the loop was given.
