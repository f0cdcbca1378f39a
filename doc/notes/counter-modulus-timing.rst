Counter: the modulus came too late at the slow corner
=====================================================

With N = 14 at 1.5 GHz in the slow corner (ss, 1.71 V, 125 C) the divider gave 12 ring cycles
instead of 14, because the prescaler never divided by 3. It samples ``mc`` two ring cycles after
the ring edge that starts its cycle, which is 1.33 ns here, and the first counter built ``mc``
from the state with a three-input NOR, an inverter and a gate with a three-high PMOS stack. The
edge reached the prescaler 1.56 ns after the ring edge: 0.38 ns through the prescaler, 0.15 ns
in the counter's clock buffer, 0.59 ns through a flip-flop and the state decode, and 0.44 ns to
form ``mc`` and invert it again in the prescaler.

``mc`` now comes straight from a flip-flop that decodes state 2 one cycle ahead, and the
prescaler drives ``out`` from one inverter. At the slow corner the divider now gives the right
N up to a 2.5 GHz ring, where the counter itself runs at 1.25 GHz.
