Wrap counter: one sample two turns off under mismatch
=====================================================

In the sixth mismatch sample of the tdc bench at typical (schematic) the chopped run read the
steps -8, 0, 3, -41 and 0 LSB, where the IRO's phase, followed on the taps, moved by -8.2, -0.3,
about -33 (the masked swap period), -5.3 and -0.7 LSB. The sample at the end of the swap period
read 36 LSB high, two turns, and the sample after it was right again, so one snapshot of the two
Johnson counts disagreed with the taps by two turns. The swap period itself is
masked, but the period after it is valid, and the logic would take a code of -41 there.

The cause is not found yet. A wrap next to the IRO's turn at the reference edge (a forward wrap
and a backward wrap within a few hundred picoseconds) caught between the forward and the backward
snapshot is a candidate. The bench's figure of the zero uses the IRO's phase and is not moved by
it, but ``tdc.zero_code_ps`` of that sample reads -77 ps.
