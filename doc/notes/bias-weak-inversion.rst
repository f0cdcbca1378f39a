Bias: weak-inversion core went the wrong way
============================================

To make the bias current rise at the slow corner and fall at the fast corner, we tried the beta
multiplier with wide devices (40/0.5 and 320/0.5 um, then 200/1 and 1600/1 um) near weak
inversion, where the current should follow absolute temperature. Instead it fell by 5 to 10 % at
the slow corner and rose by 19 to 27 % at the fast corner, so it would have widened the ring's spread. The core stays in strong inversion with 2/2 um
devices, and ``res_xhigh_po`` as its resistor gives 9 % more current at the slow corner than at the
typical one.
