Pump: leakage of the parked groups at fast and hot
==================================================

With every group running, the groups that a code leaves out are parked, and at first they were
parked on the rails (the dn groups on vss, the up groups on vdd). The off transmission gates
towards ps and ns then had zero gate-source voltage. At the fast-hot crossing (ff, 125 C,
1.71 V) their leakage took about 0.6 uA from the up/dn balance, and the mismatch reached
+3.18 % at code 12 and 0.55 V, against 1.1 % at typical.

The parked groups now land on a diode instead (pk for the dn groups, nk for the up groups), so
the source of every off switch sits well past its gate. Our first diodes were regular-vt
devices, which put pk near 0.8 V at slow. With that source voltage and its body effect, the nmos
park switches hardly conducted at slow, so the parked dn legs fell into triode. Each time a group
was selected again, its gate charge pulled p0 down, and p0 took about 40 ns to recover (43 ns to
settle within 2 % after a code step). Both diodes are now wide lvt devices. The worst mismatch at
fast-hot is 1.03 % and the code step at slow settles in 4.4 ns (DC and code decks, schematic).
