Model fit: a slow tail of the ring after a band change
======================================================

With the compensated bias and the wider DAC, the ring's period still creeps by about 0.1 %
through the 8 ns window that the fit times after a band change (866.0 to 867.0 ps at band 27,
typical), with vctrl flat to 0.3 mV. The settling fit put its time constant at the top of its grid
(20 ns) and the ring fit stopped with "periods still move". In other windows the periods only
scatter by 0.15 % from the 22 steps a cycle, and the exponential fit followed that scatter.

The fit now takes a window whose settling explains less than half of its spread as settled, at its
mean. A slow tail that moves the period by less than 0.4 % across the window is read from its
last three periods. Both leave the fitted band frequencies up to about 0.2 % off, which the
calibration absorbs in the model, and the loop bench takes its preset code from a ring run rather
than from the fit.
