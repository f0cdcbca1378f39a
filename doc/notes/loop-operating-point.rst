Lock run: a false operating point of the ring's resistor
========================================================

The first lock run of the whole core never started. Its DC solution put 14 V across the ring's
proportional resistor (vctrl at 8.3 V, md at -1.1 V) and drew 85 mA, and the transient kept that
state. The kit's poly resistor model has a voltage coefficient whose body resistance turns
negative for a few volts across a short resistor, and the gmin stepping that the full core needs
wandered into that region. Each block alone, and the ring with bias and DAC, found the right
point.

The lock run now starts from power-up: the supply ramps from 0 V in 2 ns with ``uic``, the bias
starts itself (about 100 ns), and the ring is enabled at cycle 0, 150 ns in. This is also how the
chip starts, so the bias start-up circuit is exercised in every run.
