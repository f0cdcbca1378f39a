Design review
=============

The plan was reviewed before any circuit was drawn. Concrete cases were worked through it by
hand and with small discrete-time models, using only the requirements and the plan. A second
reading of both added the cases R1 to R6. Each finding below states the failing case, how severe
it is, what we changed, and the test or run that covers it. "Not yet run" names the part that
will run it.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 26 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - F1
     - blocker
     - The IRO's two directions run on different drivers, so a 1 % frequency difference moves
       the TDC zero by 50 ps (ε Ts/4). With the kit's mismatch on the planned drivers, 20 samples
       under 80 ps would pass only about 2 % of the time.
     - Chopping: the logic swaps the IRO's direction order and negates the codes of swapped
       periods, so the driver mismatch cancels over each pair of orders. The thesis controller
       (order held at 1) stays as a mode.
     - The tdc bench's chop job and the first chopped lock runs found a code error of about
       29 LSB in the first period after every order swap (see the design note on the swap error), so the
       lock run in sign-off runs with chop off until it is mended. Not yet run: the tdc bench
       with 20 mismatch samples, chopped and unchopped. The decode and negation are covered by
       the logic's unit tests (tests/rtl).
   * - F2
     - blocker
     - Bands 9 % apart with a DAC reaching 11 % overlap by only 18 %, and a binary MIM bank
       spaces bands unevenly, leaving gaps near 1.24 and 1.40 GHz.
     - 32 bands with no step above 7 % at any corner and a DAC span of at least 12 % in every
       band.
     - The ring bench in sign-off (range_low, range_high, band_overlap at every corner). The
       crossings outside CI are not yet run.
   * - F3
     - blocker
     - A band search at mid-code only brackets the target, so about 40 % of targets land in a
       band that cannot reach them and the loop never locks.
     - Count the neighbouring band and keep the nearest; step a band when the computed code lies
       within 64 codes of an end; cal_fail only when no band reaches.
     - Not yet run: the logic bench with targets 3, 5 and 8 % above a mid-code and in a gap.
       The band search is not built yet.
   * - F4
     - blocker
     - With no way to switch the PFD off, the pump pulls the ring during counts (the DAC gain
       reads 4.4 times low), and on wake UP stays on for a period and the loop slips.
     - The PFD's ``en`` holds it in reset, and the logic releases it on the falling reference
       edge ahead of the first aligned pair. The pump's forced-up mode serves only the Kp count.
     - The PFD bench (``en`` = 0 holds both outputs low) and the lock run, which releases the
       PFD this way. Not yet run: the logic bench's calibration and wake cases and the model's
       relock row.
   * - F5
     - blocker
     - For odd N/2 the counter uses the divide-by-3 modulus during counts, so search and
       calibration aim 10 to 17 % high at N = 14, 18 and 22.
     - ``rst`` holds the counter with ``mc`` at divide-by-2 while the frequency counter runs.
     - The divider bench (reset holds ``mc`` low). Not yet run: the logic bench and the model's
       cold lock at N = 14 and 22.
   * - F6
     - blocker
     - Kp was computed, not measured (±25 %, plus 17 % from the diode's 1/gm), and Ki came from
       a 10-count difference, so bandwidth fell to 1.44 MHz or peaking rose to 2.3 dB.
     - Kp measured by a count with the pump forced up, the DAC gain from codes 0 and 1023 over
       64 periods, Kp centred at 0.21 with the zero at a seventh of the crossover.
     - Not yet run: the model's bandwidth and peaking rows over N and corners with ±1 count in
       each calibration count. The gains of the first loop are derived on the loop gains page.
   * - F7
     - major
     - In integer-N lock the IRO's increment is zero every period, the dead zone's own case, so
       the integral path stops anywhere inside half the zone.
     - Enable devices shared by all IRO stages to keep the skew small, and the order held for
       several periods so that sub-LSB errors accumulate (see R2).
     - Not yet run: the tdc bench's dead-zone sweep at typical (tdc.dead_zone_ps). Its
       zero-offset job at typical stopped on a sampler output left at 0.94 V, because the TSPC
       flip-flops do not regenerate a tap that moves at the sampling instant.
   * - F8
     - major
     - The spur target contradicted its own formula: at Kp 0.25, 55 to 75 ps of offset and 5 %
       pump mismatch over 300 ps the spur reaches -33 to -31.4 dBc.
     - 150 ps reset overlap, pump mismatch at most 3 %, offset at most 45 ps, Kp measured.
     - The lock run prints spur_dbc at every corner. The row waits for the extracted IRO at the
       slow corner, and the run with the up current 5 % high is not yet run.
   * - F9
     - major
     - A bisection for the TDC zero costs about 150 reference periods a sample, 720 CPU minutes
       for 20 samples.
     - Two offsets outside the dead zone, chopped, give the zero in about 40 periods; the full
       sweep runs once at typical.
     - Not yet run: the tdc bench and its CPU time in the datasheet.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 26 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - major
     - Calibrated at -40 °C, the die heats to 125 °C. The band stays, the DAC spans about ±6 %
       from mid-code, and the ring's current follows the constant-gm bias, so the accumulator
       reaches its end stop and each further 1 % of drift costs about 0.95 ns of phase error.
     - Open. A compensated bias (a beta-multiplier current summed with a threshold-referenced
       one) and a wider DAC bring the drift to about 4 %, but their first lock run at typical
       missed the phase row, so they are not in the cells yet.
     - The drift bench holds band and code from one temperature and supply end to the other.
       With the present bias it needs codes -637 to 1691 at typical (outside 0 to 1023), and
       with the candidate 411 to 659. It joins sign-off with the bias that passes it.
   * - R2
     - major
     - Chopping every period moves the IRO phase by +δ and then -δ, so the error never
       accumulates. A δ that crosses no tap reads zero for ever, the shaping becomes 1 + z⁻¹,
       and the static error can reach 105 ps.
     - The order is held for CHOP_HOLD periods (16) before it is swapped, so within each run of
       equal order the IRO accumulates the error with first-order shaping.
     - tests/rtl (order held and swapped, codes negated). The chopped transistor runs show the
       swap error of F1, so the lock run is unchopped for now. Not yet run: the tdc bench's
       dead-zone sweep with the ripple budgeted.
   * - R3
     - major
     - With a 1 % difference between the IRO directions the single codes of a locked loop run
       +3, -3, +2, -3, so a lock rule of 32 codes within 2 LSB never fires.
     - Lock and loss of lock are to be judged on the sum of codes over a whole chop sequence,
       with thresholds scaled to match.
     - Not yet run: lock detection is not built. The rule is in the logic's description.
   * - R4
     - major
     - After an odd number of standby periods the IRO's direction and the logic's negation can
       disagree, which makes the integral feedback positive.
     - The reference edge sets the IRO's direction from the logic's own order bit every period,
       so no direction state survives standby or a missing mid edge.
     - tests/rtl (negation follows the order bit applied to each period). Not yet run: the
       logic bench's standby case.
   * - R5
     - major
     - N written in standby, or standby during the first gain count, wakes the loop on invalid
       codes, and nothing starts a calibration.
     - A calibration-valid flag, cleared by reset, a restart or any write of N, and a cold start
       on wake when it is clear.
     - Not yet run: the sequencer and standby are not built.
   * - R6
     - major
     - A loop with Kp of 0.105 against the model's 0.21 differs by only 13 % rms over 50
       cycles, inside the 20 % agreement limit, while its bandwidth is 1 MHz.
     - The comparison uses the first ten cycles after the step, and the bench also fails when
       the proportional gains fitted to the two responses differ by more than 20 %.
     - Not yet run: the model and its comparison with the lock run are not built.
