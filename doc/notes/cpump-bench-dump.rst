Pump: the DC bench read leakage as current
==========================================

The first DC bench held one pump at up and another at dn. In each, dump gets one of the two
currents with nothing to return it, so the follower runs out of its 20 uA and dump goes to a
rail. At the fast-hot crossing the dump-side switch then leaked about 1 uA into ns, and the up
current read 2.4 % low at 0.55 V, which no pump in the loop ever sees.

The bench now reads the up current from a pump in forced-up mode, where the dn current is parked
in vss, and the difference of the two currents from a pump with up and dn both on, as in the
reset overlap. Dump stays on out in both.
