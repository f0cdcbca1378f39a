Frequency counter: the first stage does not toggle at 1.5 GHz when slow
=======================================================================

The frequency counter's new IRO input was first checked at 1.5 GHz at every corner. At slow
(ss, 1.71 V, 125 C) the input reached the first stage's clock pair cleanly, but the first bit,
a static master-slave toggle of minimum devices, toggled once in 30 edges, and the count read 2.
At typical it counted 30 of 30.

The IRO runs at about 0.82 GHz at slow, so the counter never sees 1.5 GHz there. The bench's
counter job now counts a quarter above the IRO's forward frequency measured in the same run at
that corner (1.5 GHz at fast), and the prescaler's 600 MHz with ``sel`` low. The first stage is
unchanged.
