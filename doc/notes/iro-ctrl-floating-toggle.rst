IRO controller: the mid toggle floated without mid
==================================================

The first frequency run gave 1.02 GHz forward and 1.06 GHz backward at typical, although the
ring is symmetric. With ``fwd`` = 1 or without ``mid``, the TSPC toggle that holds ``m`` is never
clocked, and its output stage leaves ``m`` floating. It drifted to mid-rail, so ``en`` toggled
during the forward half and ``enb`` stayed at 1.67 V against a half-on pull-down. Both the toggle
output ``m`` and the reference flip-flop output ``r`` now have a weak keeper (0.42/1 um) on the
inverters that were already there. The ring then runs at 1.058 GHz in both directions.
