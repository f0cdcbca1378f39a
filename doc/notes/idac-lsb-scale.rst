IDAC: binary section too large
==============================

The first full sweep of all 1024 codes was not monotonic. At every carry into a unary cell (31 to
32, 63 to 64, ...) the current fell, by 1.0 to 2.3 LSB over the corners, so the 31 LSB of the
binary section carried about 33.5 LSB of current at the typical corner. The binary cells sit at out (about
1.2 V) while their reference diode ``xlref`` sits at its own gate voltage, about half a volt lower, and the PMOS
mirror that feeds it sees a similar drain difference, which together make the binary cells run
about 8 % high. The diode is now 35 units instead of 32, which gives DNL of -0.42 to +0.81 LSB and
a monotonic sweep at all three corners.
