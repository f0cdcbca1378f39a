Loop bench: the ring runs slow in the core
==========================================

The ring's own run near 1.2 GHz (``fit.ring_code_near``) and the same band and code in the whole
core, with the PFD held in reset, disagree by more than the loop can pull in during its judged
window. At typical, schematic, the ``loop`` bench read:

.. list-table::
   :header-rows: 1

   * - Cells
     - Band, code
     - Ring run alone
     - Whole core
     - Handed-over code
   * - before the ring change
     - 28, 584
     - -20 ppm
     - -1,354 ppm
     - 593.5
   * - after the ring change
     - 28, 472
     - +95 ppm
     - -3,365 ppm
     - 484.2

The cause has not been traced. Every loop run now starts from the hand-over's code in the core,
plus the code offset that the model's settling run shows between its settled code and the code
for N fref with no pump current. A loop started from the ring run's code would spend its judged
window pulling in that error through the integral path, as the earlier lock runs did at slow.

In the CI run of the committed cells the gap grew to -2,717 ppm at typical and -6,229 ppm at
slow, and even from the handed-over code the judged windows drifted 3.2 and 13.6 ps a cycle. The
step responses there were far weaker than the model's (fitted Kp 0.10 and 0.03 against 0.35 and
0.30), so the whole core's ring and pump do not behave as the block fits say. Likely suspects are
the supply and bias coupling of the core's other blocks into vctrl and the DAC current, which the
ring run alone does not see; a run of the core with the IRO and divider stopped would separate
them. Until then the loop bench withholds its lock figures.

Most of the gap was the bench's own start (doc/notes/loop-dac-settling.rst). With the DAC and band
lines at their preset levels from the operating point, the whole core at slow ran 1,614 ppm below
1.2 GHz at band 31 and code 669, where the ring's own run read +381 ppm, so about 2,000 ppm remain.
