Pump: code groups drawn as single wide devices
==============================================

The first netlist of the new pump built each binary group of legs as one device of 2^k times the
unit width. Icp then read 13.5 % high at code 1 and 0.4 % low at code 16, and a 16-unit pmos
mirror of one 75 um device gave 15 % less current than sixteen 4.7 um units at the same gate
voltage. The kit's models are binned by width, so a wide device is a different model from the
unit, and the narrow-width terms differ even inside a bin.

Every group now uses the unit geometry with ``m`` equal to its unit count. ``mult`` is given
the same value, because the kit's mismatch term divides by the square root of ``l*w*mult``, and
with ``m`` alone a group of sixteen units would draw the mismatch of one. Icp is now 2.467 uA a
code from code 1 to 31 at typical, with steps between 2.466 and 2.468 uA (DC bench, schematic).
