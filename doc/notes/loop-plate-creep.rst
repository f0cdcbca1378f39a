Loop bench: the ring still speeds up through the judged window at slow
======================================================================

With the DAC and band lines at their presets from the operating point, the loop bench at slow
(``signoff sim signoff/comiro.toml loop --corner slow``, schematic, band 31, code 674, six
settling cycles) started within 0.3 ps of the model's phase error and answered the 100 ps step
as the model does (fitted Kp 0.306 against 0.303, rms difference 3.3 % of the step). Its judged
window still moved. The phase error ran from -10.2 to -43.7 ps over the 20 cycles at a nearly
constant DAC code (674), a drift of 0.98 ps a cycle.

A steady slope of some 2 ps a cycle with Kp near 0.3 means the ring's own frequency rising by
about 40 ppm every reference cycle. That is the rate at which the out-of-bank capacitors' bottom
plates creep in a run of the ring alone at the same band and a nearby code (830.83 to 830.43 ps
between 40 and 280 ns after its start). Each plate is held by a source follower (``xh``) that
only conducts at the bottom of the plate's swing, so its level settles by peak rectification
over hundreds of ns rather than with one time constant. Band 31 has all five capacitors out,
which is why slow, whose 1.2 GHz lies on band 31, shows it most.

The fix belongs in the ring: a linear hold for an out-of-bank plate, so its level settles with one
short time constant. It has not been made yet, and until then the slow corner's lock window is
not judged.
