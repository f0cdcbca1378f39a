Frequency counter: dynamic stages lost the count when hot
=========================================================

The first frequency counter was a ripple of negative-edge TSPC toggles, eleven transistors a bit.
At the slow corner (ss, 1.71 V, 125 C) it counted 60 edges correctly, but 450 ns after the gate
closed the upper bits began to flip on their own, and a 1.28 us window at 800 MHz read 0 instead
of 1024. Each TSPC stage leaves one node floating in each clock phase, and the upper bits sit in
one phase for hundreds of nanoseconds, both while counting and while the logic reads them.

Every bit is now a static master-slave toggle with clocked feedback inverters, clocked by the
storage node and the output of the bit below, so nothing floats. The cell grew from 146 to 222
transistors, and at the slow corner it now counts 80 edges and holds them for 2 us.
