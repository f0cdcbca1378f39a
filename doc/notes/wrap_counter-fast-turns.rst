Wrap counter: codes one turn off at fast
========================================

The chopped run of the tdc bench at fast (schematic, no mismatch) read the steps -25, 1, -8
(the masked swap), -1 and -11 LSB, where the IRO's phase, followed on the taps, moved by -7.3,
1.1, -0.8 and 6.7 LSB in the valid periods. Two of the four valid codes are one turn (18 LSB) off
in opposite directions, so the group mean of the code happens to agree with the phase (-7.0
against -7.03 LSB), but single codes do not. The logic's race filter does not take them, because
the fine-only steps (7 LSB) are larger than its limit of 4.

The snapshot clock's 21 inverters were set at typical so that the counts and the sampler take
the same instant. At fast the IRO turns in 0.82 ns and the two instants move apart by a different
share of it, which was the likely cause. The bench's zero at fast, from the IRO's phase, was
9.9 ps. After the skew of the read clocks was matched (backward gate, snapshot drivers and 17
snapshot stages), the chopped run at fast read every code within one LSB of the IRO's phase and
gave a zero of 19.7 ps from the codes and 8.1 ps from the IRO's phase.
