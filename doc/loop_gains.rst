Loop gains
==========

The loop has two paths. Each pump pulse moves the ring's edges by Kp times the pulse width, and
the logic adds Ki times the TDC code to the DAC every reference cycle. We set Kp to 0.21 and put
the integral zero at a seventh of the crossover, which in normalised discrete time means that
each unit of phase error adds Kp\ :sup:`2`/7 = 0.0063 of drift per cycle. A discrete-time model
with two cycles of integral latency gives 2.04 MHz of closed-loop bandwidth and 0.9 dB of peaking
at these values, and the bandwidth stays between 1.5 and 3 MHz with Kp within ±25 %.

Neither gain is computed from device parameters. The calibration measures both at start-up and
sets the pump code and Ki from the counts, as the logic description gives under gain calibration.

Proportional path
-----------------

With the ring's tail current proportional to the DAC current through the diode Md, a pump current
Icp drawn from vctrl gives

   Kp = (gm_d R + 1) Icp / I_d

which does not depend on N to first order. The pump takes its unit current from the same
temperature-compensated bias output as the DAC, so Kp keeps its ratio when the ring's current
moves with temperature. The pump steps by 2.5 uA (code 16 is 40 uA), so one step moves Kp by
about 6 % near the setting, well inside the ±15 % that the bandwidth budget allows.

The calibration counts the prescaler output for 16 periods at the computed code, once as it is
(cb) and once with the pump forced up at code 16 (cf). The forced current lowers vctrl and speeds
the ring, and the count difference is Kp per unit of pump code:

   Icp code = round(16 Kp_target cb / (cf - cb))

Integral path
-------------

One TDC LSB is 1/(36 f_iro), about 28 ps with the IRO at 1 GHz. One DAC code moves the ring by
(c1023 - c0)/(1023 32 N) of N fref, where c0 and c1023 are the calibration's 64-period counts at
codes 0 and 1023. The integral gain in DAC codes per TDC code is therefore

   Ki = (Kp\ :sup:`2` / 7) / (36 f_iro T_ref δ_DAC)

with δ_DAC the relative frequency step of one code. The logic writes Ki as a 5-bit mantissa of 16
to 31 and a shift, so Ki is set to within 3 %. Because the first period after each swap of the
chop order is masked from the integrator, Ki is scaled by 16/15 with the loop's hold of 16.

Figures
-------

The loop model runs the calibration at every corner and every even N, with one count added to
and taken from each calibration count, and prints the resulting bandwidth and peaking. The
datasheet gives those figures with the run that made them.
