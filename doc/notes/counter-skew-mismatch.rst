Counter: fb to mid skew under mismatch
======================================

With minimum-size retiming flip-flops the skew between the rising ``fb`` and ``mid`` edges was
0.2 ps without mismatch, but 20 mismatch samples at typical (``tt_mm``) gave 5.4 ps rms and up to
13.5 ps. Three sigma was then 16 ps, over the 15 ps that the static phase error budget gives to the
fb against mid retiming. Each edge passes its own master gate, slave transmission gate and slave
gate, all of minimum width, and their threshold mismatch goes straight into the skew.

The path from ``mx`` to ``fbn`` (and to ``midn``) is now three times minimum width. The same 20
samples now give 1.9 ps rms and at most 4.7 ps, and the nominal delay to ``fb`` fell from 480
to 421 ps at typical. A larger output inverter did not reduce the spread.
