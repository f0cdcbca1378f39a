IRO-TDC: a code error at every order swap
=========================================

The first chopped lock runs on transistors (typical and slow, order swapped every 16 cycles) read
a code of +30 to +46 LSB at each swap, in periods whose neighbours read 0 to 4, and the integral
path drifted until the feedback edge led by 130 ps at typical and 220 ps at slow. The tdc bench's
chop job, with the order swapped every four periods, shows the same: the first period of each
new order reads about 29 LSB high, whichever way the swap goes, and every other period lies on
the line.

The cause is the timing of the sample against the reversal. The sampler takes the taps about
70 ps after the reference edge, and ``iro_ctrl`` reverses the IRO about 500 ps after it. In a
period that starts with a reversal, the IRO keeps its old direction for those 430 ps after the
sample, and the next reversal does the same at the end, so the two stretches cancel. At a swap
the reference edge does not reverse the IRO, and the period collects one such stretch with no
partner. The error depends on the controller's delay, so it moves with the corner.

The lock run now runs with chop off (``order`` held at 1) until this is mended. Two ways are
open: the decoder can leave the first period of each run of equal order out of the integral
path, or the controller can reverse the IRO before the sample rather than after it. Either
needs the chopped lock run again.
