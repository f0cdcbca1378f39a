Sampler: unequal aperture for rising and falling taps
=====================================================

The sense-amplifier flip-flop that replaced the TSPC sampler took four tries before a rising and
a falling tap were sampled at the same instant. Each try was run with the tdc bench's aperture
job at typical (the sampler alone, every tap driven through a copy of the IRO's tap buffer, the
tap's crossing swept against the clock edge).

* The first version compared each tap with a shared reference at half the supply. A rising tap
  was taken about 65 ps later than a falling one, because the input pair's current grows much
  faster above the reference than it falls below it, and the decision window was long.
* Comparing the tap with a local inverted copy removed that, but the pair's kick at the clock
  edge landed on the tap itself, which the tap buffer drives through a higher impedance than
  the local inverter drives its copy. The skew stayed near 30 ps whatever the inverter's size.
  Both inputs now come from two local inverters of their own (``pn`` and ``pp``), each with the
  same load, so the kick is common to both and the tap sees one inverter input.
* With the precharge of the pair's inner nodes left out, a node that had been pulled low in the
  last decision came back only to a threshold below the supply, so each decision leaned towards
  the previous one by more than 10 ps. The inner nodes are precharged again.
* With a weak clock driver the instant of one tap moved by up to 10 ps with the state of the
  other eight, because the tails of nine pairs resolving slowly loaded the clock. The driver is
  now 27/13 um, and the coarse and fine sweeps agree.

The input inverter was then sized (2.52/0.58 um) for equal instants. The aperture job at typical
gives a worst skew of 3.9 ps over the nine taps, with every tap taken about 68 ps after the
reference edge at the sampler's pin (schematic). The skew moves with the corner because the tap
buffer's rising edge is slower than its falling edge, so the job runs at every corner.
