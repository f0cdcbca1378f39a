Drift: the low bands drift out of the DAC at slow and fast
==========================================================

The drift bench (schematic) holds the margin row at typical (98 codes, largest drift 137 codes)
but misses it at both process corners, always at 600 MHz on a low band:

* slow: 600 MHz sits on band 17 at 125 C. Held at -40 C the ring runs 11.7 % slow and needs 341
  codes more, so a calibration at the accepted code 788 would need code 1094 (margin -71 codes).
* fast: 600 MHz sits on band 0 at -40 C. Held at 125 C the ring runs 8.7 % fast and needs 245
  codes less, so the accepted code 235 would need code -10 (margin -10 codes).

At 1.2 GHz the same runs drift by 94 codes or less. The low bands drift most because they run
on the least current for their capacitance. To reach the fast corner's 600 MHz bottom and the
slow corner's 1.2 GHz top with steps under 7 %, the DAC floor was lowered to 77 uA (0.77 mA in
the ring). The likely cause is that the lower bands then run with the ring's supply vr close to
the thresholds, where the delay depends strongly on temperature. We have not probed vr to
confirm it. A mix of the bias outputs cannot cover both ends, because the top bands drift the
other way.

We have not fixed it. The candidates are a wider band bank, so that the floor can rise again,
or a ring supply that keeps more overdrive at the bottom bands.

Second attempt, kept out of these cells
---------------------------------------

Probing the ring showed that the cause is not the overdrive. At a held code ``vr`` is the same on
every band (1.05 to 1.06 V at slow at both temperature ends). The stages' own gate capacitance
follows vr - Vt and shrinks when cold, and the top bands are loaded mostly by the stages, the low
bands mostly by MIM, so frequency per unit of ring current rose 20 % from 125 to -40 C on band 31
and only 8.5 % on band 17 at slow. We then made each band capacitor 60 % MIM and 40 % gate
capacitance of lvt nfets, narrowed the stage devices to win back the range, and doubled the DAC's
span. In the drift bench (schematic) the margin became 124.9 codes at typical, 126.5 at slow and
51.8 at fast, where the fast ring's frequency flattens against current when hot. The band step at
slow and -40 C fell to 6.57 %, and every range row held. The DAC's step in ppm doubles with the
span, which changes the integral path's gain, and the loop, model and drifted benches have not
run on it, so these cells keep the first design until they have.
