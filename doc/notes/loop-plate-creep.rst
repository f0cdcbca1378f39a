Loop bench: the ring still speeds up through the judged window at slow
======================================================================

With the DAC and band lines at their presets from the operating point, the loop bench at slow
(``signoff sim signoff/comiro.toml loop --corner slow``, schematic, band 31, code 674, six
settling cycles) started within 0.3 ps of the model's phase error and answered the 100 ps step
as the model does (fitted Kp 0.306 against 0.303, rms difference 3.3 % of the step). Its judged
window still moved. The phase error ran from -10.2 to -43.7 ps over the 20 cycles at a nearly
constant DAC code (674), a drift of 0.98 ps a cycle.

The cause was in the ring's band bank. While a capacitor is out, its bottom plate was held only
by the source follower ``xh``, which conducts at the bottom of the plate's swing and nowhere else.
The plate's level therefore settled by peak rectification, over hundreds of ns, and the junction
capacitance of the off switch ``xs`` followed it. Band 31 has all five capacitors out, which is
why slow, whose 1.2 GHz lies on band 31, showed it most.

Each out-of-bank plate is now held at vdd through a ``res_high_po`` resistor of 4 ns over its
capacitance, switched to vdd by one pfet a bit, so the plate settles linearly with one short time
constant. The resistor is 30 times the capacitor's reactance at 1.2 GHz or more, so the capacitor
stays out. The follower stays as a fast pull-up after a band change and is off in
steady state, because the plate's lowest point now sits near 1.2 V at slow, some 0.2 V above
where the follower alone had left it.

The ring alone at slow, band 31 and code 670 (``python3 benches/ring.py creep 31 670 --corner slow``,
schematic, the period averaged over each 20 ns window) gave:

====================  ======================  ==========================  ======================
Plate hold            Period, 40 to 60 ns     Period, 280 to 300 ns       Change
====================  ======================  ==========================  ======================
follower only         836.361 ps              835.658 ps                  -841 ppm
resistive             835.312 ps              835.328 ps                  +19 ppm
====================  ======================  ==========================  ======================

With the follower alone the period still fell by 45 ppm in the last window. With the resistive
hold the windows from 60 ns on scatter within 11 ppm (835.319 to 835.328 ps) and show no trend.
A step from band 30 to 31 at 100 ns (``creep 31 670 30``) read 36 ppm off in the window from 20 to
40 ns after the step and lay within that scatter from 40 ns on. Band 31 keeps its period, because
the plates' higher level (1.71 V against about 1.55 V) and the resistors' own capacitance about
cancel. The plates now swing up to vdd + 0.57 V, which the off switches see between drain and
gate (2.46 V at fast in a ring run with the pump on vctrl, band 31 and code 670). With the
follower alone they reached 2.12 V at slow in the same kind of run and were still rising.

The ring bench and the drift bench ran on the new bank at slow, typical and fast (``signoff sim``,
schematic). Every range and overlap row holds, and the largest band step at -40 C with 1.71 V is
8.00 % at slow and 6.92 % at typical. The drift margin is -62.2, 95.2 and -10.9 codes at slow,
typical and fast, against -68.1, 97.4 and -8.2 before. In the loop bench on the new bank (``signoff
sim``, schematic) the slow window no longer runs down steadily. Its phase error wanders between
-14 and +21 ps while the DAC dithers between two codes, and its slope over the 20 judged cycles is
1.16 ps a cycle, still over the 0.4 of the lock_drift row (doc/notes/loop-handover-offset.rst).
