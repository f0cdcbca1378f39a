PFD: overlap of 207 ps with the new pump
========================================

With the new pump the reset overlap measured 207 ps at typical, 256 ps at slow and 167 ps at fast,
against the 150 ps that the spur budget assumes. The pump's mismatch acts over the whole overlap,
so 256 ps at slow would take most of that budget even at 2 % mismatch.

Wider pull-ups in the reset gate shortened it (4 um: 149 ps at typical), but the gain of the
pulse width difference near zero rose from 1.08 to 1.27, because the reset then came faster when
one input had fallen a few picoseconds before the other. A gain that high near lock would put
the proportional gain there well above the value the calibration measures with forced current.

The pump's inputs now load each output with two small inverters instead of about 40 fF of switch
gates, so the output drivers are half their former size, the reset pull-downs of x are 3 um
and the reset pull-ups 2.5 um. The overlap is 166 ps at typical with a small-offset gain of 1.08
to 1.11, as before (PFD bench at typical, schematic).
