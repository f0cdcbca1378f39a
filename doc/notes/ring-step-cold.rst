Ring: top band step above 7 % at slow and cold
==============================================

At the slow corner with -40 C and 1.71 V, the ring bench (schematic, STEPS = 25) measures a
largest band step of 8.65 %, between bands 30 and 31, against 6.89 % at the slow corner's own
125 C. The range and overlap rows still hold there (264 to 1343 MHz, 78 % least overlap). The
step from band 30 to 31 removes the smallest capacitor, so it is set by the bank's LSB against
the stage capacitance that remains with every capacitor out. That remainder must be smaller
when cold, but we have not found which part of it shrinks. The cold run's vctrl sits near 0.9 V
instead of 1.1 V and its DAC span is 39 % instead of 31 %. We have not fixed it. A smaller LSB
capacitor would cost the fast corner's band 0, which sits near 550 MHz against its 600 MHz limit.

With the resistive plate hold (see the note on the loop's plate creep), the same row reads 8.00 %
at slow and 6.92 % at typical (``signoff sim signoff/comiro.toml ring``, schematic), against
8.55 % and 7.06 % before. Part of each hold resistor's own capacitance sits on its plate and adds
a little fixed residue to the small capacitors, which most likely shrinks the top step. Slow still
misses.
