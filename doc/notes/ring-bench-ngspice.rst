Ring bench: two ngspice traps
=============================

``.options bypass=1`` halved the bench's run time, but at the fast corner the operating point then
converged, through gmin stepping, on a false solution with ``ib_dac`` at 0.22 V and 57 mA drawn from
the supply. The ring needed 50 ns to recover, and the sweep failed its settling check. The bench
runs without device bypass.

A measure of the form ``when v(ringout)=0.9 rise=1 td=T`` returned an edge 0.2 ns before ``td``
when the true edge fell within one time step after it, which read the slow corner's band 7 at code
1023 3 % low. The bench now counts from the second edge after ``td`` and checks that the two
halves of each measure agree within 1 %.
