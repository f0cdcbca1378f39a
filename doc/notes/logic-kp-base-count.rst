Logic: Kp read low when the DAC bows
====================================

The first calibration took the count with the pump forced up over 16 periods and compared it
with 8N, the count of a ring at exactly N fref. In the band_step case of the controller
testbench, where the DAC's curve bows so that mid-code lies 3 % below the straight line through
codes 0 and 1023, the pump code came out 19 instead of 16, a Kp read 16 % low.

The code for N fref comes from that straight line, so with a bowed DAC the ring at the computed
code ran 2.7 % slow, and the forced-up count rose from a lower base than 8N.

The calibration now counts 16 periods at the computed code without the pump first and takes Kp
as the rise over that count. This costs 19 reference cycles. The same case now sets code 16 and
Ki within 7 % of the core's value.
