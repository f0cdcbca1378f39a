Pump: shared cascodes pushed the legs into triode
=================================================

A version with one cascode for all groups of a side kept the matching, because the reference
branch and the outputs carry the same current through equal devices, but the cascode's gate
voltage could only suit one code. At code 31 the legs sat 0.15 V from their source, below
saturation, and the up/dn mismatch over 0.55 to 1.3 V reached 4.7 % at typical, with the up
current falling off below 0.8 V.

Each group now has its own cascode of the unit geometry, so every unit carries 2.5 uA through the
same two devices whatever the code. The cascode gates come from diodes of the same cascode unit
run at 12 and 16 times its current, which keeps the legs 0.03 to 0.1 V above saturation at every
corner and crossing. The systematic mismatch over the judged range is now within 1.3 % at codes 12
to 24 (DC bench at typical and slow, schematic).
