Wrap counter: count bits with unequal loads
===========================================

After the read-skew fix, the tdc bench through signoff at typical (schematic, 20 mismatch samples)
still read codes a turn off in samples 5, 9, 12, 13 and 14. We reran sample 5 alone with the CI
run's corner header (seed 5) and its deck, saving the counter's inner nodes, and it repeated the CI
figures exactly. Its reading at the last reference edge was one turn low. A forward wrap crossed
``p0`` 15 ps after the reference edge, about 40 ps before the sampler's instant, so the taps showed
it, but the snapshot did not. That wrap took the count from 0 to 1, which raises bit 0. ``fj0``
crossed mid-supply 500 ps after ``p0`` and took about 250 ps to rise, so when ``snap_n`` fell the
snapshot master had only come down to 0.83 V, and it fell back.

Bit 0 was slow because the majority gate of stage 5 took it twice, on top of the next stage, the
snapshot flip-flop and the bit's own inverter. The gate area that each count bit drove was:

.. list-table::
   :header-rows: 1

   * - Bits
     - Gate area
   * - 0
     - 0.945 um2
   * - 4 and 5
     - 0.756 um2
   * - 1, 2, 3 and 6
     - 0.567 um2
   * - 7
     - 0.378 um2

In that run bit 0 rose 500 to 515 ps after an ordinary ``p0`` edge, the other bits 443 to 470 ps
after it. A rising bit is taken only if it arrives before ``snap_n`` falls, so a heavy bit misses
wraps just before the sampling instant and a light bit takes wraps just after it. Every wrap within
200 ps of the sampling instant in the 20 CI samples fits this. The taps of ``p0`` were taken
55 to 60 ps after the reference crossing. A wrap at +15 ps was missed (bit 0 rising, sample 5), and
so was one at +55 ps (bit 5 falling, sample 9). Wraps at +75 ps (bit 1 rising, sample 13) and
+99 ps (bit 7 rising, sample 12) were taken although the taps did not show them. Sample 14 is
different. A forward wrap was lost inside the period, where the IRO turned back 193 ps after it and
cut the ``p0`` pulse short. The backward count took the return, so the error stayed.

Fix
---

The majority gate now takes the inverted bits, which only the bit's own inverter and the slave's
feedback load. A majority of inverted inputs is the inverted majority, so the gate's own output
inverter is gone. Bits 4 and 7 have no next stage (stage 5 takes the majority and stage 0 the
inverted bit 7), so each carries a dummy inverter input. Every count bit now drives 0.567 um2, and
a test in the bench's tests checks that they are equal. The cell has 808 devices instead of 804,
and no delay was added.

Runs
----

The first step (the majority on inverted bits and the dummy on bit 4, but bit 7 still light) kept
the device count and order, so each sample draws the same mismatch as in the CI run. In sample 5 it
brought the forward bit 0 to 461 to 473 ps after an ordinary ``p0`` edge (from 500 to 514 ps),
while bit 7 still rose first (443 to 454 ps). The tdc bench, run alone with the CI run's header
for each sample (schematic, typical), gave:

.. list-table::
   :header-rows: 1

   * - Mismatch sample
     - ``turn_slips`` before
     - ``tdc.phase_error_ps`` before
     - ``turn_slips`` first step
     - ``tdc.phase_error_ps`` first step
   * - 5
     - 1
     - 362.9
     - 2
     - 88.0
   * - 9
     - 1
     - 54.6
     - 0
     - 20.8
   * - 12
     - 1
     - 24.0
     - 0
     - 1.7
   * - 13
     - 1
     - 17.3
     - 0
     - 3.0
   * - 14
     - 2
     - 75.5
     - 0
     - 11.2
   * - 1
     - 0
     - 25.9
     - 0
     - 0.8
   * - 2
     - 0
     - 4.1
     - 0
     - 1.0

Both slips of sample 5 in the first step were wraps 71 ps after the reference edge that the counts
took and the taps did not, once with bit 7 rising and once with bit 5 rising, so rising bits still
reach the snapshot too early there. The IRO's own phase steps also moved by up to 1.3 LSB against
the CI run, although only the counter's inner wiring had changed. The bench's time step (about
46 ps in the median) is coarse beside the races in question, which is worth bearing in mind when
comparing single samples.

With both dummies, the tdc bench through signoff at typical (``signoff sim`` with ``--corner
typical``, schematic, signoff's 20 mismatch samples, one chopped run each) gave these values of
``tdc.phase_error_ps`` and ``turn_slips``. The cell now has four more devices, so each sample draws
its mismatch afresh, and the two columns are not the same circuits.

.. list-table::
   :header-rows: 1

   * - Mismatch sample
     - CI run, cell before
     - This cell
   * - 1
     - 25.9 ps, 0
     - 13.5 ps, 0
   * - 2
     - 4.1 ps, 0
     - 1.3 ps, 0
   * - 3
     - 8.8 ps, 0
     - 9.3 ps, 0
   * - 4
     - 14.3 ps, 0
     - 27.6 ps, 0
   * - 5
     - 362.9 ps, 1
     - 11.0 ps, 0
   * - 6
     - 24.6 ps, 0
     - 21.1 ps, 1
   * - 7
     - 25.1 ps, 0
     - 36.3 ps, 0
   * - 8
     - 9.6 ps, 0
     - 8.5 ps, 0
   * - 9
     - 54.6 ps, 1
     - 18.8 ps, 0
   * - 10
     - 2.6 ps, 0
     - 0.8 ps, 0
   * - 11
     - 25.9 ps, 0
     - 18.0 ps, 0
   * - 12
     - 24.0 ps, 1
     - 16.1 ps, 0
   * - 13
     - 17.3 ps, 1
     - 1.7 ps, 0
   * - 14
     - 75.5 ps, 2
     - 15.3 ps, 0
   * - 15
     - 5.9 ps, 0
     - 3.6 ps, 0
   * - 16
     - 3.1 ps, 0
     - 15.9 ps, 0
   * - 17
     - 9.4 ps, 0
     - 1.7 ps, 0
   * - 18
     - 13.4 ps, 0
     - 2.1 ps, 0
   * - 19
     - 5.8 ps, 0
     - 91.4 ps, 2
   * - 20
     - 46.0 ps, 0
     - 47.0 ps, 0

Eighteen samples read no slip. Sample 6 read one, a backward wrap 69 ps after the reference
crossing, about 12 ps after the taps' instant, which the counts took (bit 5 falling). It passes at
21.1 ps. Sample 19 fails the limit of 80 ps with 91.4 ps. It lost a forward count inside the period
before edge 4, and the loss stayed in the last two readings. There the IRO turned back 245 ps after
a forward wrap, and ``p0`` rose only to 1.43 V before it fell again, the same kind of event as in
sample 14 of the CI run. A rerun of that sample's deck with the inner nodes saved shows where the
count went. The tap inverters restored the pulse to full swing, but it narrowed on the way, and
the forward gate, which drives its driver and eight counter stages, pulled ``f_clk_n`` low for only
about 150 ps, so ``f_clk`` peaked at 1.36 V and no count bit moved. The backward count saw the
long low phase that followed and took the return crossing in full.

The run without mismatch at typical in the same ``signoff sim`` gave a phase error of 34.5 ps, no
mid-rail sampler output, an aperture skew of 5.5 ps, an LSB of 44.1 ps and a dead zone of 0 ps, with
one slip. That slip was a backward wrap 64.5 ps after the reference crossing, which the taps showed
and the counts did not (bit 5 falling). The CI run of the earlier cell had read 6.2 ps, an LSB of
30.7 ps and a dead zone of 10.7 ps. The LSB and the dead zone come from the IRO's own phase, which
this change does not touch, and its phase steps in the sweep moved by up to 1.5 LSB against that
run, so most of that difference is the bench's time step rather than the cell. The chopped run
alone without mismatch gave 0.5 ps at slow (one word with a bubble, as before) and 1.6 ps at fast,
both with no slip.

A wrap-counter bench alone (the sampler and the counter, taps from sources through copies of the
tap buffer, the reference swept across a wrap) was also tried, but it placed the count's boundary
some 30 ps before the taps' one, where the whole TDC shows rising bits late, so it was not used to
set the snapshot delay. The snapshot delay and the skew of its two clocks are unchanged.

The loss inside a period after a short ``p0`` pulse is not fixed. Either both counts must take
such a pulse or neither must. One way is to pass ``p0`` through a glitch filter (a C-element of
``p0`` and a copy delayed by more than the narrowest pulse that the counter clocks pass in full)
ahead of both counters, with ``p4`` and the snapshot clock delayed to match. That costs about 50
devices and a longer snapshot delay, and it has not been tried.
