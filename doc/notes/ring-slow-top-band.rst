Ring: top band short at the slow corner
=======================================

With the compensated bias in place, the ring bench at the slow corner (schematic) reached only
1113 MHz at band 31 and code 1023, against 1200 MHz needed, while the fast corner's band 0 at
code 0 sat at 586 MHz, just inside its 600 MHz limit. The compensated bias itself reads 13 % low
at slow and 21 % high at fast, because both of its branches follow 1/R and ``res_high_po`` moves
by +12 % and -13 % over the corners. That widens the ring's spread over process.

A larger tail ratio did not help, because the floor had to fall with it to keep band 0 low, and
at slow the top band gains only about f ~ I^0.45 from more current. We removed the fixed 54 fF
MIM load of each stage, which lifts the top band far more than the bottom one, but the largest
band step at slow then rose to 7.4 %. The band capacitors are now 16.4 fF times 2^i (from 18),
and the DAC is wider: the reference diode is 12 units instead of 16 (1.67 uA a unit) and the
floor 46 units (77 uA), so code 1023 adds 70 % to the floor current and spans about 30 % of the
frequency. An LSB is then about 300 ppm, against 176 ppm before.

The ring bench at slow (schematic) now gives 313 to 1292 MHz, 78 % least overlap and a largest
step of 6.89 %. The top band keeps only 8 % above 1200 MHz, and the largest step has little room
below 7 %. The lower floor costs drift at the bottom bands, and the step exceeds 7 % when cold
(both have notes of their own).
