Loop: twin edges that moved with the time step
==============================================

In the first behavioural loop the feedback edge moved by up to 25 ps from one reference period
to the next when the maximum time step was changed from 20 to 40 ps, and the first phase error
and the DAC trajectory changed with it.

There were three causes. Thresholds written as ``v(x) > vth ? ... : ...`` switch at the first
time point after the crossing, so the ring's start and the counter's reset release were
quantised to the step. We had also set ``xtrtol=7`` for speed, and with that loose truncation
check the RC input buffers of the twins no longer placed edges to better than a few
picoseconds. Last, latch masters with a 2 ps time constant that only listen during a short
clock window rang under trap integration when a step was ten times their time constant, and
froze at a wrong value.

Every input that sets a time now passes a smooth threshold and a small RC, the loop keeps the
truncation tolerance that XSPICE chooses (``trtol`` 1) with ``reltol`` 2e-3, windowed masters
have a 5 ps time constant, and the step is held to 20 ps. Divider periods now agree within
0.4 ps at steps from 20 to 100 ps.
