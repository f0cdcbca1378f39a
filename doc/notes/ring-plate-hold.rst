Ring: first cuts of the resistive plate hold
============================================

We tried four things before the hold that is in the bank now. All were ring runs at slow, band 31
and code 670 with the pump on vctrl, schematic, 50 time steps a period.

Resistors of 20 ns over the capacitance made band 31 run 1.1 % slower than resistors of 10 ns.
The bit 0 resistor is then 150 um of ``res_xhigh_po``, and half of its own capacitance to the
substrate sits on the plate, in series with a 16 fF capacitor that should be out. At 5 ns (38 um
for bit 0) band 31 ran another 1.0 % faster than at 10 ns, so the resistors' load on the swing
matters less than their capacitance.

Without the follower ``xh``, a plate whose capacitor has just been switched out starts near 0 V
and swings below ground, where its switch conducts again. A step from band 30 to 31 then took some
50 ns to settle, and the ring bench's three settling periods after a band change would have read a
partly switched bank. The follower is kept for that pull-up.

With a minimum pfet as the hold switch of every bit, the node that bit 4's three resistors share
dropped by 0.14 V at the start, while the plates drew their settling current, and bit 4's plates
settled with about 15 ns, three times their resistors' 5 ns. The switches now grow with the bit
(0.42 to 3.36 um), so each stays under 5 % of its resistors, and the period then settles within
60 ns of the start (see the note on the loop's plate creep).

That hold used ``res_xhigh_po`` at 5 ns (38 um for bit 0). The drift bench refuses a netlist that
holds it, because ngspice drops its temperature coefficient. The resistors are now ``res_high_po``
at 4 ns, six times longer for the same resistance, and the long ones are split into pieces of
at most 74 um, so that only the first piece's share of the poly's capacitance sits on the plate.
