Pump: dump follower too weak for one-sided pulses
=================================================

While only one side of the pump is on, dump takes the whole idle current of the other side,
40 uA at code 16 and up to 77.5 uA at code 31. The follower's 20 uA tail could not hold that, so
dump drifted by about 30 mV a nanosecond during a long pulse. The other side's current source
then met out at that offset when its own pulse began, and part of the charge came back. The
charge bench gave a gain of 0.858 between 100 and 1000 ps of phase error and 0.207 fC at zero
phase error (typical, schematic).

The follower now runs at 80 uA with an input pair of twice the width and loads four times as
wide, so it can sink or source the largest idle current. That brought the wide gain to 0.871 and
the zero-phase charge to 0.123 fC at the same corner. The gain near zero is 1.006 and is not
affected. We have not found the rest of the wide-gain loss. The probe run shows the up current
at about 34 uA during a 1 ns pulse against 39.5 uA in DC, with vctrl falling about 28 mV a
nanosecond, and the follower's input capacitance on out is one suspect.

The zero-phase charge still grows towards fast and hot, to 0.54 fC at fast and 1.13 fC at the
fast-hot crossing (13 and 28 ps of Icp at code 16), against -0.11 fC at slow and 0.38 fC at
slow-cold (charge deck, schematic).
