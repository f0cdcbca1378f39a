Model fit: pump currents read in a transient had not settled
============================================================

The first pump fit stepped the code and the up and down inputs every 4 ns in one transient and
averaged the current into vctrl over the last 1.6 ns of each step. Codes 1, 2 and 4 read about
25 nA where the pump gives 10 uA a code, and the currents came out of order. The code legs and
the large mirror gates settle over several nanoseconds after each change, so a short step reads
the transient, not the current.

The pump's current at a code is a DC figure, so the fit now takes an operating point for each
code and side (``alter`` of the input levels, then ``op``) with vctrl held at 0.9 V. The 18
points cost about 3 s of CPU at typical.
