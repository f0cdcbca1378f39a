Loop model: the calibrated DAC code misses the lock code by 20 to 42 codes
==========================================================================

Cold locks of the model reached 100 ppm 8.3 to 8.7 us after reset at typical and 9.4 us at slow,
against 5.8 us in the plan's budget. The calibration ends at 6.4 us at every N, and the
accumulator is then preset to the computed code, which lay 20 to 28 codes above the code the loop
settles at (typical, over N) and 30 to 42 codes at slow. The integrator took 2 to 3 us to walk
there.

The logic computes the code for N fref by a straight line through the counts at codes 0 and
1023, and the ring's frequency bows against the code. The fit gives f/f(512) = 1 + h1 x + h2 x^2
+ h3 x^3 with h1 = 0.083 and h2 = -0.004 at band 16 and -0.007 at band 31, so near mid-code the
straight line overestimates the code by about h2 (1 - x^2) / (h1 / 512), some 25 to 40 codes.

We left the line alone and made the integrator take the error out faster. For the first 16
integrating cycles after a calibration (not after a wake or a start from presets) the logic
raises Ki by 4. The loop's bandwidth is measured long after that window, so the bandwidth rows
see the calibrated Ki. The model's worst cold lock over N is now 8.0 us at typical, 8.2 us at
slow and 8.2 us at fast.
