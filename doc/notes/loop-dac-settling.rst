Loop bench: the DAC was still settling when the hand-over timed the ring
========================================================================

The hand-over run timed the whole core at its preset band and code right after the counter's
restart, and every loop run then started from the code that run gave. But d_cosim drives
nothing at the operating point, so the deck's operating point had every DAC and band line low
(code 0, band 0). The lines then stepped to the logic's reset code 512 and, about 12 ns before
the restart, to the preset (690 at slow, 22 unary cells above 0).

The DAC does not settle from such a step for some 150 ns. In a run of the whole core at slow
(schematic, band 31, code 669, PFD parked), the splitter's common source ``lp`` fell from 0.931
to 0.763 V over the first 80 ns and then crept back, its gate bias ``vb`` moved from 1.594 to
1.509 V and back to 1.531 V at 152 ns, and ``md`` was still falling by about 0.1 mV every 10 ns at
the end. Each millivolt on ``md`` moves the ring by some 0.36 %, so the ring's period fell from
839.5 ps at 40 ns to 835.7 ps at 152 ns. We take the slow part to be ``vb``, which sits on some
2.8 pF of long, weakly inverted devices (an estimate from their areas). A separate run of the ring
with its bias and DAC stepped from code 512 to 690 showed the same tail, and raising the DAC's
reference current four times did not shorten it, so the gate line ``ib`` is not the cause.

This accounts for most of the gap that the earlier runs put down to the core (the whole core
2,717 ppm slow at typical and 6,229 ppm slow at slow in the hand-over). The hand-over had timed
the ring at its slowest and moved the code up to match, so the loop started fast and its
integral path walked the code back down inside the judged window.

The loop deck now gives the DAC and band lines their preset levels at the operating point, with a
hold that lets go at 5 ns once the logic's wrapper drives the same presets (the wrapper keeps them
until the controller runs the ring on them). In the same core run with the lines held, ``md``,
``lp`` and ``vb`` stayed within 0.1 mV of their operating point and the ring settled within 30 ns
of its start, at 834.68 ps (within 0.03 ps from 50 to 95 ns). That is still 1,614 ppm below
1.2 GHz where the ring's own run near 1.2 GHz read +381 ppm at the same code, so about 2,000 ppm
of the gap is real. We have not traced it. The hand-over now times the ring from 15 ns after the
counter's restart to just past the first feedback edge.

In the product the integral path moves the DAC one code at a time, which switches at most one
unary cell, and the calibration counts over 64 reference periods, so the slow tail matters after
large code steps only.
