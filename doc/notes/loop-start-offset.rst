Loop bench: the transistor loop settles away from the model's phase error
=========================================================================

At typical (``loop`` bench, schematic, after the ring change) the model settled at +18 ps with
the code 1.1 below the no-pump code, and the transistor loop was started there. Its first
compared cycle read -65 ps, and it then held about -50 ps for 13 cycles while the DAC dithered
between 482 and 483. Over the last six judged cycles the DAC stepped down to 481 and the phase
error moved to -33 ps. The lock figures (76 ppm, 47 ps) are within their limits, but the drift of
1.0 ps a cycle shows that the integrator was still moving, so the run is not counted as a lock.

The transistor loop's static phase error sits about 65 ps from the model's. Until the model's
TDC and pump offsets are fitted closer, the transistor run starts away from its own settled
state. The long acquisition outside CI gives that state directly.
