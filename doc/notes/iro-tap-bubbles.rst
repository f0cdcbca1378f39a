IRO taps: bubbles in the sampled thermometer
============================================

The first thesis-mode run at typical had a bubble in 5 of 12 sampled tap words. Three causes
added up, and each was larger than half the 52 ps between neighbouring tap edges.

* The TSPC sampler took a rising tap up to 70 ps later than a falling one, because its first
  stage pulls ``x`` down through one NMOS even after the clock has risen. Neighbouring taps
  always move in opposite directions. The first-stage NMOS is now cut by a late copy of the
  inverted clock, which brings the difference to about 30 ps.
* The tap buffers switched above the middle of the ring swing (0.1 to 1.44 V), so rising and
  falling taps came in pairs. A weak PMOS (0.6/0.84 um) puts the threshold near the middle.
* The wrap counter loads ``p0`` and ``p4`` with extra inverter inputs, and ``p0`` lagged by
  40 to 50 ps. The sampler now puts the same gate load on every other tap, and the wrap counter
  loads ``p0`` and ``p4`` alike, with two minimum inverter inputs each.
