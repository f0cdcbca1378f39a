IDAC: slow settling after a code step
=====================================

A step from code 0 to 512 first overshot by 3.5 % in frequency and then crept back over some
50 ns. The cells that turned on had been off with their mirror devices in triode, so their channel
charge moved onto the shared gate line ``ib``, whose 1.8 pF or so recovers through the 20 uA
reference with a time constant of roughly 12 ns. Each cell now has a PMOS (``xr``, ``xq``) that steers its current
into vdd while it is off, so its mirror device stays saturated. The same step now settles to 0.2 %
within about 14 ns, most of it the 2 ns vctrl time constant.
