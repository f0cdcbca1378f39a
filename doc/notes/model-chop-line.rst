Loop model: a 1 ps line at fref/32 with or without a direction mismatch
=======================================================================

The logic bench case with the IRO's forward frequency 1.5 % above its backward one checks that
the phase error's fref/32 line stays under 1 ps rms over the last 512 of 1,800 cycles. With the
committed typical parameters it reads 0.54 ps and passes. With two earlier fits of the same
cells at typical it read 1.26 and 1.06 ps and failed.

The line is not the direction offset, which the estimator removes. In windows of 512 cycles
from 15 us to 66 us the line reads 0.16 to 0.73 ps with the mismatch and 0.2 to 0.9 ps
without it, and the phase error wanders by 1.5 to 2.2 ps rms either way. The integral path's
limit cycle (one DAC code is about 3 ps of drift a period) beats with the chop sequence of 32
periods, whose first period after each swap is masked, and the line comes and goes with the
beat. The model has no noise, so its limit cycle is a clean pattern that a chip may dither
apart, but nothing here shows that.

The check stays as written. Its margin is small and depends on the fit, so a change of the
cells or the gains can make the case fail again. The line has to come down in the logic's
integral path (for example a dither of the DAC's LSB, or a finer DAC step), not in the check.
