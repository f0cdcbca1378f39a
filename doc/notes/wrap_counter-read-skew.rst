Wrap counter: backward wraps taken after the sampling instant
=============================================================

In the CI run of the tdc bench, mismatch sample 2 at typical gave a static phase error of 540 ps.
Its chopped run read the steps -12, -24, -18, -12 and -4 LSB, where the IRO's own phase moved by
-9.7 and -6.8 LSB in the first two periods. The reading at the third reference edge was one turn
low, and the one after it was right again. The IRO was running backward there with its taps at
fine phase 3, and its next wrap came 266 ps after the reference edge, about 200 ps after the
sampler's instant. The backward count took that wrap anyway. Samples 3, 4 and 6 each had one such
reading too (backward, fine phase 1, the wrap 98 to 166 ps after the edge). It fell in the first
period there, where the race filter removed it, so their figures passed.

Probing the counters showed why. A snapshot flip-flop takes a rising count bit only if the bit
arrives before ``snap_n`` falls, and a falling bit until ``snap`` rises. ``snap`` followed
``snap_n`` through a loaded driver, about 140 ps later. In the forward counter the NAND gate's
output is the early clock phase, so rising bits also arrive earlier than falling ones, by about
70 ps, and the two skews mostly cancel. The backward counter had a NOR gate with the driver after
it, so there the falling bits came first and the two skews added up. A backward wrap was taken as
late as 130 to 270 ps after the sampling instant, depending on which bit changed and on the
sample's mismatch.

The backward gate is now a NAND gate driven from ``bq`` and from ``p0`` after one more inverter,
so both counters are clocked the same way. The extra inverter makes up for ``p0``'s falling edge,
which passes the tap inverters about 40 ps faster than its rising edge. The snapshot drivers are
twice as wide, so the skew between ``snap_n`` and ``snap`` matches a counter clock's (about 90
against 70 ps), and the snapshot delay is 17 inverters instead of 21. The cell has 804 devices
instead of 810.

The race filter of the bench's decoder also started armed, as if the step before the first
period had been small. At offsets of 100 ps it is not, and with the new cell sample 7 showed the
cost: a real first step of -14 LSB with a fine-only step of +4 was taken for a race, which moved
the zero to 83 ps. The filter now starts unarmed. The bench also prints ``turn_slips``, the number
of readings that lie half a turn or more off the IRO's own phase, because the filter can hide a
slip from the codes. On the CI waveforms of the old cell it counts one slip each in samples 2, 3,
4 and 6.

With the new cell, the tdc bench at typical (schematic, one chopped run a sample) gave these
static phase errors, every one with ``turn_slips`` = 0:

.. list-table::
   :header-rows: 1

   * - Mismatch sample
     - ``tdc.phase_error_ps``
   * - 1
     - 31.3
   * - 2
     - 10.6
   * - 3
     - 21.7
   * - 4
     - 3.4
   * - 5
     - 9.2
   * - 6
     - 17.1
   * - 7
     - 29.0
   * - 8
     - 7.3
   * - 9
     - 23.4
   * - 10
     - 3.1
   * - 11
     - 14.4
   * - 12
     - 5.3
   * - 13
     - 10.8

The run without mismatch at typical (``signoff sim``, every job) gave a phase error of 14.0 ps,
no mid-rail sampler output, an LSB of 29.8 ps and a dead zone of 12.1 ps. The chopped run alone
without mismatch gave 5.6 ps at slow and 19.7 ps at fast, again with no slip, where the old cell
had read two codes a turn off at fast. Samples 14 to 20 and the loop's hold of 16 have not been run
with the new cell. Note that any change to the netlist draws the mismatch afresh, so a
sample after the change is not the same circuit as before it.

The tdc bench through signoff at typical (schematic, 20 mismatch samples with signoff's seeds,
which are not the ones of the runs above) still found turn slips with this cell: one or two in
samples 5, 9, 12, 13 and 14. Sample 5 read a zero 362.9 ps off, the other 19 samples lie within
75.5 ps, and the earlier cell had one sample out of 20 as well. So a second path remains by which a
wrap near the sampling instant is counted on the wrong side of it. It was the unequal load of the
count bits, traced in the note "Wrap counter: count bits with unequal loads".
