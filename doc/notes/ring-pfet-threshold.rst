Ring: regular PMOS too weak for the tail
========================================

The first ring used ``pfet_01v8`` for the tail and the inverters. With the tail 60/0.5 um and its
gate 1.2 V below vdd it gave only 0.21 mA, and the ring crawled at under 0.4 GHz with 100 fF loads.
The kit's ``pfet_01v8`` has a threshold near 0.95 V at L = 0.3 um and above (0.70 V only at the
minimum 0.15 um), so 1.2 V of gate drive leaves it barely on. Md, the tail and the ring's PMOS
devices are now ``pfet_01v8_lvt`` (threshold 0.35 to 0.47 V for L of 0.35 to 1 um), which puts vctrl at 1.0 to
1.2 V and the ring current at 1.2 to 1.6 mA.
