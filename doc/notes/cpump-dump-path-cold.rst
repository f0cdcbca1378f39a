Pump: charge of a whole pulse at slow and cold
==============================================

At the slow-cold crossing (ss, -40 C, 1.71 V) the charge bench read +56 fC a cycle at zero phase
error, about 1.4 ns of Icp, while the DC currents and their matching were as good as at the
corners. vctrl sits near 0.87 V there.

While up is idle its current comes from dump through the force switch in series, which was a
lone pmos with its gate at vss. With dump at 0.87 V and a cold ss threshold near 0.7 V that
switch was almost off, so ns sat at 0.28 V instead of near dump. Every up pulse then charged ns
back up to out, and the charge came from vctrl.

The force switches in the dump paths are now transmission gates with a 16 um pmos and an 8 um
nmos, against 4 um for each half of a steering switch. The idle path then drops about as much as
the path to out, and ns and ps move little when a pulse starts. That brought the slow-cold
residue to -0.14 fC at code 16. With the later changes to the code groups and the follower it
reads +0.38 fC (charge deck at the slow_cold crossing, schematic).
