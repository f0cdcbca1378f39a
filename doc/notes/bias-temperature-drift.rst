Bias: the ring drifts out of the DAC's reach with temperature
=============================================================

With band and code held at the typical 1.2 GHz preset, the ring runs 13 % slow at -40 C and 12 %
fast at 125 C (17 % and 19 % at 600 MHz), while the DAC moves it by only 15 to 19 %. A loop
calibrated cold hits the end of the DAC once warm: the drift bench (``benches/drift.py``) at
typical needs DAC codes from -637 to 1691 to hold both targets at the other temperature and
supply ends. The constant-gm current follows 1/(mu R^2) and rises from 15 uA at -40 C to 28 uA
at 125 C. Note that ``res_xhigh_po`` shows no temperature coefficient in ngspice, because its body
is a voltage-dependent expression and the model's tc1 (about -2.5e-3/K) is dropped.

A candidate bias sums a quarter of a beta-multiplier current with three quarters of a
threshold-referenced one (Vgs/R), both on ``res_high_po``, and moves by -4 % and +3.5 % over
temperature. With the DAC floor lowered from 121 to 107 uA and its span widened to about a third,
the range rows still hold, and the drift bench in sign-off at typical needs codes 411 to 659 only.
Its first transistor lock run at typical (integral shift 5 for the larger DAC step) ended with a
mean offset of 138 ps, so the candidate is not in the cells yet and the case stays open.
