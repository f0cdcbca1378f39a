Pump: slow current after a code change
======================================

The code bits used to switch the gates of each group between p0 (or nr) and a rail, and the
reference branch carried only the selected groups. A step from code 0 to 16 then connected
about 2 pF of pmos gates, parked at vdd, to p0, which only its 40 uA could pull down, and it
collapsed nr and vcn on the way. The forced current took 134 ns to come within 2 % of its final
value, and 98 ns for 16 to 15 (code deck at typical, schematic). The Kp count and the first
cycles after the PFD is released would both have run on the wrong current.

Every group now runs all the time from a fixed reference branch of 32 units, and its code bit
steers the current either to ps or ns through a transmission gate or to a rail through a small
switch. No bias node moves when the code changes. The same steps now settle in 3.5 and 1.3 ns at
typical and in 4.4 and 1.6 ns at slow, with Icp and the up/dn mismatch as before (code and DC
decks, schematic). The cost is the supply current of the parked groups and of the larger reference,
about 115 uA more at code 16.
