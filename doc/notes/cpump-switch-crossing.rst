Pump: charge lost at the switch crossing
========================================

With the steering switches of the first pump (an nmos pair for up, a pmos pair for dn, each at
out and dump), the charge bench left -0.93 fC in vctrl each cycle at zero phase error at code 16,
which is 23 ps of phase at 40 uA. It moved with vctrl (-0.68 fC at 0.98 V, -0.84 fC at 1.18 V)
and stood at -0.27 fC with the pump off.

The nmos pair sits at about 1.05 V, so with its body at vss its threshold is near 0.6 V and its
gates have barely 0.15 V to spare at 1.8 V. At the crossing of up and upb both halves were off,
ns fell by about 70 mV, and it was refilled from out after the rising edge but from dump after
the falling one. The pmos pair did the same at the other end of the range.

We first moved the switches below the cascodes, where their gates have more than 1 V of drive.
That was worse (-6.7 fC): each cascode turns off once its switch opens, and the charge on its
wide source node drains into out in weak inversion over several nanoseconds.

The switches are now transmission gates at out and dump. Every PFD output drives one
low-skewed inverter for the pmos gates and one high-skewed inverter for the nmos gates, so the
path that turns on is on before the other turns off, and each PFD output carries the same load,
which made the gate dummies unnecessary. The nmos and pmos halves have equal gate area (4 by
0.35 um), so their gate kicks on out cancel within each edge. At code 16 the residue is now
+0.04 fC at 1.09 V, +0.37 fC at 1.18 V and -0.39 fC at the slow corner (charge bench, schematic).
