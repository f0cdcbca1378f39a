Ring: switched tail leg gave the wrong ratio
============================================

An early band plan switched a second tail leg, as wide as the first, with b4. The current rose by
1.43 at the slow corner and by 1.70 at the fast corner instead of 2, because the tail (Md 10/0.5 um
at 170 uA) ran with about 0.5 V of overdrive and fell into triode once vr rose with the extra
current. Md and the tail are now wide enough for about 0.25 V of overdrive. We dropped the switched
leg all the same: the step at the b4 transition would rest on the ring's current exponent, which
runs from 0.58 to 0.63 over the corners, and on the MIM corner, and it had little room below 7 %.
The bands are a plain binary MIM bank, whose steps depend only on capacitor ratios.
