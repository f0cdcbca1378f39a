Logic
=====

The logic runs on the reference clock. Today it holds the presets of one run (band, DAC code,
pump current and N), starts the ring, divider and IRO on fixed cycles after reset, releases the
PFD, and then closes the integral path. The sequencer, band search, calibration, lock detection,
standby and register block that will replace the presets are described at the end of this page
with the rules they must follow. They are not built yet and are on the pending list.

Files
-----

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - ``rtl/comiro_pkg.sv``
     - widths, the tap and Johnson decoders
   * - ``rtl/tdc_decode.sv``
     - TDC state to a signed code per period, negated on order-0 periods
   * - ``rtl/comiro_ctrl.sv``
     - start-up timing, accumulator, DAC, band and pump codes, PFD enable, chop order
   * - ``rtl/comiro_cosim.sv``
     - the controller with its ports split for ngspice's d_cosim (Icarus holds at most 32 bits
       a port)

Integral path
-------------

The decoder turns the sampled taps into a fine phase of 0 to 17 LSB and the two Johnson counts
into whole turns, so one IRO phase is 18 (F - B) + fine, modulo 288. The code of a period is the
phase change since the previous reference edge, wrapped into -144 to 143. With the IRO running
forward during Tin and backward during Ts - Tin, the code is 36 f_iro (Tin - Ts/2), about 28 ps
a code at typical. The code arrives one reference cycle late.

The accumulator has 18 bits. The code is added after two arithmetic right shifts (``KI_SHIFT_A``
and ``KI_SHIFT_B``, where a shift above 8 turns its term off) and the top ten bits drive the DAC. The fraction
starts at one half, so the first small codes of either sign leave the DAC alone. The sum
saturates at both ends instead of wrapping. The DAC's ten bits split into 31 thermometer lines
for the top five bits and five binary lines.

The accumulator is held for 16 cycles after the PFD is released, so the proportional path takes
up a phase step before the integral path sees it, which is also what a wake from standby will do.

Chopping
--------

The two IRO directions run on different drivers, so a frequency difference between them moves
the TDC zero. With ``CHOP`` set, the logic swaps the order bit every ``CHOP_HOLD`` cycles (16)
and the decoder negates the codes of order-0 periods. The driver mismatch then cancels over a
pair of runs, and within each run of equal order the IRO still accumulates a sub-LSB error, so
the code keeps its first-order noise shaping. Swapping every period would remove that shaping
and leave a dead zone one LSB wide.

On transistors the first period after each swap reads about 29 LSB high, because that period
has no reversal at its reference edge to balance the one at its end (see the design note on the
swap error). Until the decoder or the controller handles it, the lock run runs with chop off.

The reference edge loads the order bit into ``iro_ctrl`` every period, and the decoder negates
using the order that was applied to that same period. No direction state lives in the IRO
alone, so a missing mid edge or an odd number of standby periods cannot leave the logic and the
IRO disagreeing on the sign.

Rules for the parts still to come
---------------------------------

These rules bind the sequencer, lock detector and standby logic when they are built.

- Lock and loss of lock are judged on the sum of the codes over a whole chop sequence (two runs
  of ``CHOP_HOLD`` periods), never on single codes. A 1 % difference between the IRO's
  directions gives single codes near ±3 LSB on a correctly locked loop, while their sum over
  the sequence stays near zero. The thresholds scale with the number of codes summed.
- A calibration-valid flag is set when calibration completes and cleared by reset, by a restart
  and by any write of N, whether running or in standby. Wake reuses the held band, DAC and gain
  codes only while the flag is set, and otherwise runs the cold-start sequence.
- Standby entered during a count leaves the flag clear, so the half-finished gains are never
  used.
- The band search counts the neighbouring band too and keeps the nearest, and steps a band when
  the computed code lies within 64 codes of either end.
- The counter's reset holds the prescaler at divide-by-2 while the frequency counter runs, so
  every count sees the same modulus.
