Logic
=====

The controller ``comiro_ctrl`` runs on the 50 MHz reference. After reset it brings up the bias,
finds the band, calibrates the DAC, pump and TDC gains with the loop held open, presets the
integral accumulator and closes the loop on an aligned pair of reference and feedback edges.
In lock it chops the IRO, removes the IRO's direction offset, integrates the TDC code into the
DAC and watches the code sums for lock. Every flip-flop is reset by ``rst_n``, and the whole
block is written for sky130_fd_sc_hd.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Dir
     - Function
   * - ``clk``
     - in
     - reference clock
   * - ``rst_n``
     - in
     - asynchronous reset, released through a two-stage synchroniser
   * - ``standby``
     - in
     - stop the loop and keep every code (synchronised inside)
   * - ``reg_addr[3:0]``, ``reg_wdata[15:0]``, ``reg_we``
     - in
     - register write, taken on the rising ``clk`` edge when ``reg_we`` = 1
   * - ``reg_rdata[15:0]``
     - out
     - register read, combinational from ``reg_addr``
   * - ``lock``
     - out
     - lock detector
   * - ``q[8:0]``, ``wf[7:0]``, ``wb[7:0]``
     - in
     - sampler taps and wrap counts, captured on the falling ``clk`` edge
   * - ``c[11:0]``
     - in
     - frequency counter, captured on the falling edge after its gate closes
   * - ``u[30:0]``, ``d[4:0]``
     - out
     - DAC code, thermometer MSBs (``u[i]`` = 1 when msb > i) and binary LSBs
   * - ``band[4:0]``, ``icp[4:0]``, ``n[4:0]``
     - out
     - ring band, pump current (2.5 uA a code), divide ratio N
   * - ``pfd_en``, ``pump_force``
     - out
     - PFD enable (0 holds it in reset), pump forced up
   * - ``order``, ``fwd``, ``iro_run``
     - out
     - IRO direction at the reference edge, forced forward, run
   * - ``ring_en``, ``cnt_rst``, ``pd``
     - out
     - ring enable, counter reset (holds ``mc`` at divide-by-2), bias and DAC power-down
   * - ``fc_gate``, ``fc_clear``, ``fc_sel``
     - out
     - frequency counter gate, clear, and input select (0 prescaler, 1 the IRO's ``p0``)

``pfd_en``, ``order`` and ``fwd`` change on the falling reference edge, half a period away from
the edges at which the PFD and ``iro_ctrl`` act. Every other output changes just after the
rising edge.

Registers
---------

There are 16 registers of 16 bits. A write takes effect at the rising edge that takes it, and
bits not listed read as 0 and ignore writes. The controller leaves reset at the second rising
edge after ``rst_n`` rises, so the first write it can take is the one presented for the third.

.. list-table::
   :header-rows: 1

   * - Addr
     - Name
     - Access
     - Bits
     - Reset
     - Meaning
   * - 0
     - ``N``
     - rw
     - [4:0] N, [10:8] lead cycles, [15:11] lead delay
     - 0x5318
     - divide ratio, even, 12 to 24 (odd values are rounded down, others clamped), and the
       counter's start latency (see Start and release). A write of N sets the lead too, so the
       two are written together
   * - 1
     - ``CONTROL``
     - rw
     - [0] enable, [1] chop, [2] estimator, [3] lead, [4] band override, [5] DAC override,
       [6] Icp override, [7] Ki override, [8] restart, [9] run from presets
     - 0x000F
     - [8] and [9] are commands: writing 1 acts once and they read 0. With [3] clear the
       counter is released without its lead
   * - 2
     - ``HOLD``
     - rw
     - [5:0] chop hold, [13:8] integrator hold
     - 0x1010
     - periods of each order (2 to 63, smaller values are taken as 2), cycles the
       accumulator is held after every release of the loop (0 to 63)
   * - 3
     - ``BAND_ICP``
     - rw
     - [4:0] band, [12:8] Icp code
     - 0x1010
     - band and pump current (about 2.5 uA a code at typical, following the bias over
       temperature) of the loop
   * - 4
     - ``DAC``
     - rw
     - [15:6] DAC code, [5:0] accumulator fraction
     - 0x8020
     - a write sets the preset the accumulator is loaded from (code 512 plus half a code at
       reset), a read returns accumulator bits 17 to 2
   * - 5
     - ``KI``
     - rw
     - [4:0] mantissa m, [11:8] shift s
     - 0x0810
     - Ki = m 2\ :sup:`-s` DAC LSB per TDC LSB (1/16 at reset)
   * - 6
     - ``OFFSET``
     - rw
     - [15:0] signed
     - 0
     - direction offset estimate in 1/256 TDC LSB. A write loads the estimator and a read
       returns its present value
   * - 7
     - ``KP_TARGET``
     - rw
     - [9:0]
     - 215
     - target Kp times 1024 (0.21)
   * - 8
     - ``LOCK``
     - rw
     - [7:0] lock threshold, [15:8] loss threshold
     - 0x0810
     - mean code over a chop sequence in 1/16 LSB, single code in LSB
   * - 9
     - ``MARGIN``
     - rw
     - [9:0]
     - 171
     - D_max, the largest temperature drift in DAC codes
   * - 10
     - ``STATUS``
     - ro
     - [0] lock, [1] cal_fail, [2] cal_valid, [3] rail, [4] standby, [5] manual,
       [6] integrating, [11:8] state
     -
     - see the state list
   * - 11
     - ``CODE``
     - ro
     - [15:6] DAC code, [4:0] band
     -
     - the codes on the outputs now
   * - 12
     - ``DAC_SPAN``
     - ro
     - [11:0]
     -
     - count at DAC code 1023 minus count at code 0, 64 periods
   * - 13
     - ``KP_COUNT``
     - ro
     - [11:0]
     -
     - rise of the count with the pump forced up at the computed code, in counts over 32
       periods (twice the forced count over 16 periods less the base count over 32)
   * - 14
     - ``IRO_FWD``
     - ro
     - [11:0]
     -
     - count of the IRO's ``p0`` running forward, 16 periods
   * - 15
     - ``IRO_BWD``
     - ro
     - [11:0]
     -
     - count of the IRO's ``p0`` running backward, 16 periods

``BAND_ICP``, ``DAC`` and ``KI`` hold the codes the loop runs with, and the accumulator is loaded
from the ``DAC`` preset when the loop starts. The calibration writes its results into them,
except into a field whose override bit is set, and a write from the port changes them at once.
Like ``OFFSET``, ``DAC`` reads back the live value, so a settled accumulator read from it can be
written back as a preset. A write to any of the three, or a write that sets an override bit, clears
cal_valid. With the band override set the cold start skips the search and calibrates at the
given band. With the DAC override set the accumulator sits at the ``DAC`` value and the
integral path is open.

States
------

.. list-table::
   :header-rows: 1

   * - Code
     - State
     - Outputs and what ends it
   * - 0
     - ``OFF``
     - ``pd`` = 1 and everything stopped, left when enable is set
   * - 1
     - ``BIAS``
     - bias on, ring off, for the bias start-up time
   * - 2
     - ``SEARCH``
     - ring on at DAC code 512, counter held, PFD off, and five binary steps and one neighbour
       count of 8 periods each against 4N
   * - 3
     - ``CAL_DAC``
     - counts of 64 periods at DAC codes 0 and 1023, then the code for N fref. When that code
       lies within 64 + D_max of an end, a band step with one count of 32 periods at code 0
   * - 4
     - ``CAL_IRO``
     - counts of the IRO's ``p0`` over 16 periods forward and backward, with the ring at the
       computed code
   * - 5
     - ``CAL_KP``
     - a count of 32 periods at the computed code with the pump off and one of 16 periods with
       ``pump_force`` = 1, then Icp, Ki, the code's trim and the offset preset
   * - 6
     - ``START``
     - accumulator preset and counter held, then the counter released and slipped by its lead
       with the PFD in reset, until the falling edge before the first aligned pair
   * - 7
     - ``RUN``
     - loop closed, integrator on after the hold, lock detection
   * - 8
     - ``STANDBY``
     - ring, divider and IRO stopped, PFD in reset, bias, codes and accumulator kept
   * - 9
     - ``FAIL``
     - cal_fail = 1, loop open with the ring at DAC code 512 and the PFD in reset

The state is in ``STATUS[11:8]``. The standby pin takes any state but ``OFF`` to ``STANDBY``,
and a clear enable bit takes every state to ``OFF``.

Start-up and calibration
------------------------

After reset the enable bit is set, so the controller powers the bias up, waits ``BIAS_CYCLES``
(16, a module parameter) for it, and runs the cold start. Every count is made the same way: the
codes are set, the frequency counter is cleared for ``SETTLE_CYCLES`` (2) while the ring
settles, the gate opens for exactly P reference periods, and the count is read on the falling
edge after the gate closes. The PFD is held in reset and the counter held throughout, so the
prescaler divides by two and a ring at N fref gives (N/2) P counts.

The band search starts at band 16 and keeps each bit whose count over 8 periods does not exceed
4N. After the five steps it counts the other band of the final pair. When both counts lie on
the same side of 4N we keep the band nearer the target in frequency (the higher one below it,
the lower one above it), because the counts can be equal there. When they straddle 4N the
nearer count wins. At N = 12 a count is 48 and one count is 2 %, as large as the step between
the lowest bands at the fast corner, so a rule on the counts alone can end one band off.

The DAC is then counted over 64 periods at codes 0 and 1023. With c0 and c1023 the two counts and
a target of 32N, the code for N fref is

   code = round(1023 (32N - c0) / (c1023 - c0))

We accept a code between 64 + D_max and 959 - D_max (235 to 788 with the reset value of 171), so
the temperature drift after calibration still leaves 64 codes to either end. A code outside that
window, or a target outside c0 to c1023, steps the band once towards the target. The new band is
counted once, over 32 periods at code 0, and its count at code 1023 is taken as the previous
band's scaled by the ratio of the two counts at code 0. A band step changes only the ring's
capacitance, so both ends of the DAC move by the same ratio, and the step costs about 0.7 us
instead of the 2.7 us of two full counts. If the new band's code lies outside its window too, we
keep whichever of the two bands has its code nearer mid-code, provided that code is at least 64
from an end, and otherwise the calibration fails. There is never a second step, because the
counts' own error of a few codes could send the search back and forth between two bands one
window apart, and each step would cost another 0.7 us (see the note on the band accept rule).
With the band override set there is no search and no step.

The ring then sits at the computed code while the IRO's ``p0`` is counted for 16 periods forward
(``fwd`` = 1) and 16 periods backward (``order`` = 0, counter held, so no mid edge reverses it).
Last, a count of 32 periods at the computed code gives the base count cb, and one of 16 periods
with the pump forced up at code 16 the forced count cf. From these the controller sets

   Icp code = round(16 Kp_target cb / (2 cf - cb))

   Ki = Kp_target\ :sup:`2` 256 1023 N / (63 (IRO_FWD + IRO_BWD) (c1023 - c0))

   offset preset = 144 (IRO_FWD - IRO_BWD) in 1/256 LSB

The Ki relation is the one in Loop gains (Refitting from block figures), Kp\ :sup:`2`/7 of drift
per unit phase error, with one TDC LSB of 1/(36 f_iro) and one DAC code of
(c1023 - c0)/(1023 32N) of N fref. Ki is rounded into a mantissa of 16 to 31 and a shift. As an example, at N = 24 with c1023 - c0 = 115, IRO counts of 320 each
and Kp_target = 0.21, Ki comes out as 0.0598 and is written as 31/2\ :sup:`9` = 0.0605.

We count the base rather than take it as 16N because the code comes from a straight line through
codes 0 and 1023. A DAC that bows by 3 % leaves the ring 2.7 % slow at the computed code, which
would read Kp 16 % low (see the note on the Kp count).

The same base count then trims the code. With E = cb - 16N and c the computed code, the three
counts (c0, c1023 and 2 cb) define a parabola, and one Newton step on it gives

   trim = 2046 E c (1023 - c) / (span c (1023 - c) + 2046 E (1023 - 2c))

taken from c when E > 0 and added when E < 0, with a slope under a quarter of the line's
replaced by the line's. The logic divides twice, first the bow term 2046 E (1023 - 2c) /
(c (1023 - c)) and then 2046 E by the span plus that term, both while the pump is counted. At
typical the bow leaves the computed code some 40 codes (1.2 %) high, and the trim takes the error
to within one count of cb, 0.26 % at N = 24 and 0.52 % at N = 12. The trim is there for the
release, which runs for up to five periods with the PFD held (see the note on the release
trim). The base is counted over 32 periods rather than 16 for the same reason, which costs 16
reference cycles.

The results go into ``BAND_ICP``, ``DAC`` (the trimmed code) and ``KI`` (except fields with their
override set), the offset preset into the estimator, cal_valid is set and the loop is started as
described under Start and release. The calibration fails, with cal_fail set and the loop left open (ring on at
the last band and DAC code 512, PFD in reset), when:

.. list-table::
   :header-rows: 1

   * - Check
     - Window
   * - DAC span c1023 - c0
     - N to 16N counts (3 % to 50 % of N fref)
   * - target code
     - as above, after at most one band step
   * - each IRO count
     - 160 to 800 (0.5 to 2.5 GHz)
   * - IRO direction mismatch
     - 16 abs(IRO_FWD - IRO_BWD) at most IRO_FWD + IRO_BWD
   * - Ki
     - 2\ :sup:`-11` or more, so that the shift fits in 4 bits
   * - Icp code
     - 4 to 31

In the behavioural testbench (``tests/rtl/tb_core.sv``, a model, case cold) the cold start
enters ``RUN`` 334 to 337 cycles after ``rst_n`` rises, and lock is declared at cycle 371 to 405
(7.4 to 8.1 us) at N = 12, 14, 22 and 24.

Start and release
-----------------

The counter sends its first fb some L output cycles after it leaves reset: up to two cycles to
the prescaled edge that clears its release flip-flop (one on average), two more to the next one,
which launches fb, plus the logic's clock to output, the ring's start delay and the fb delay.
At typical L is about 3.5 cycles at N = 12 and 3.9 at N = 24. A counter released on a reference
edge therefore puts its first compared edge 2 to 6 ns late, a sixth of a period, which the
proportional path then has to take up.

We release the counter early instead, by slipping it. The lead, in whole output cycles, is

   lead = LEAD_CYCLES + round(N LEAD_DELAY / 256)

from ``N[10:8]`` and ``N[15:11]`` (3 and 10 at reset, the typical fit: 2 first_fb - 1 cycles, and
the delays in 1/256 of a reference period). A half period of the counter run with n1 flipped
lasts N/2 - 1 output cycles for odd N/2 and N/2 + 1 for even N/2. For odd N/2 the counter leaves
reset on a rising edge and lead halves are shortened. For even N/2 it leaves reset on the
falling edge and N/2 - lead halves are lengthened, so that fb rather than mid ends up on the
rising edges. n1 is flipped while the counter is held and flipped back on the reference edge at
which the last slipped half ends, H half periods after the rising release edge (H = lead for odd
N/2, N/2 - lead + 2 for even). ``pfd_en`` rises on the falling edge before the first rising edge
at or after that one, and that rising edge is the first compared pair.

.. list-table::
   :header-rows: 1

   * - N
     - lead (reset)
     - counter released on
     - slipped halves
     - first compared edge, periods after the release edge
   * - 12
     - 3
     - falling edge
     - 3 lengthened
     - 3
   * - 14, 18, 22
     - 4
     - rising edge
     - 4 shortened
     - 2
   * - 16
     - 4
     - falling edge
     - 4 lengthened
     - 3
   * - 20
     - 4
     - falling edge
     - 6 lengthened
     - 4
   * - 24
     - 4
     - falling edge
     - 8 lengthened
     - 5

The counter takes n1 when it enters its last state, two or three output cycles before the
terminal count, so putting n1 back on the edge where the slipped half ends leaves more than an
output cycle on either side. n[4:2] never change, because the counter takes them at the terminal
count itself, which the slip places on a reference edge.

With the lead the ring is stopped while ``START`` waits and restarts with the counter, as after a
wake, so that the latency leaves only the prescaler's phase open. The first compared fb then
misses its edge by at most half an output cycle for the prescaler's phase and half a cycle for
the rounding of the lead, plus what the ring's frequency error adds over the slip, up to five
periods with the PFD held. That last part is why the calibration trims its code (see the note on
the release trim). In the model
the first compared edge lands within 0.99 output periods at typical and slow and 1.06 at fast,
worst over N (see the note on the release error).

In ``START`` the accumulator is loaded from ``DAC`` (code and fraction) and the IRO starts.
``START_CYCLES`` (4) after entering it the counter is released, and ``RUN`` begins on the rising
edge before the falling edge that raises ``pfd_en``. The chop sequence restarts at that edge.
With ``CONTROL[3]`` clear the ring keeps running, the counter is released on a rising edge with
no slip, and ``pfd_en`` rises on the falling edge after it. The transistor loop bench starts that
way, because it places its reference against the first fb itself.

The accumulator hold (``HOLD[13:8]``) counts from the start of ``RUN``, after a calibration as well
as after a wake or a start from presets. After a calibration the trimmed code can still miss the
lock code by one base count (about 9 codes at N = 24 and 18 at N = 12), and only the integral
path removes that error. For the first ``BOOST_CYCLES`` (16) integrating cycles after a
calibration the integrator therefore runs with Ki raised by 2\ :sup:`BOOST_SHIFT` (4). A wake
and a start from presets run at the written Ki from the start.

Integral path
-------------

The sampler and wrap counter outputs change just after the rising reference edge. The decoder
takes them on the falling edge, half a period later, so that no clock-tree delay in the logic
can race them, and while the IRO is stopped it keeps the last sample. At the next rising edge it
turns the taps into a fine phase of 0 to 17 LSB and the two Johnson counts into whole turns,
18 (F - B) + fine modulo 288, and the step of the period is the change since the previous sample,
wrapped into -144 to 143. A step that is exactly 18 LSB off its fine-only value after a small
step is taken as a wrap read in the wrong period and corrected, as before.

The code of the period from edge k to k + 1 is registered at edge k + 2 and reaches the
accumulator, and the DAC lines, at edge k + 3. The accumulator has 18 bits and the top 10 drive
the DAC (31 thermometer lines and 5 binary). Each usable code c, with the offset estimate o
removed, adds

   (256 c - s o) m S / 2\ :sup:`(shift + 10)`

in 1/256 of a DAC code, rounded to nearest, where s is +1 in order-1 runs and -1 in order-0
runs, m and shift come from ``KI`` and S = round(1024 h/(h - 1)) makes up for the masked period of
each run (1092 for the hold of 16, so 16/15 to 0.03 %). With chop off S is 1024 and o is not
used. The sum saturates at 0 and 2\ :sup:`18` - 1, and a DAC code of 0 or 1023 held for 16
cycles while integrating raises the rail flag.

While integrating, the DAC does not take the top ten bits alone. A first-order noise shaper adds
the carry of its error register plus the accumulator's low eight bits, so an accumulator at
code k plus f/256 drives code k + 1 in exactly f of every 256 cycles, spread as evenly as the
pattern allows. With the wider DAC span one code moves the ring by about 270 ppm at typical,
and a code step held for good made the 8-period frequency windows of the model read up to
250 ppm for four windows after each step of the limit cycle, so some loops never stayed within
100 ppm. With
the shaper the windows stay within about 26 ppm in lock (model, typical, N = 12). The shaper is
cleared whenever the loop is not integrating and never acts on a forced code. After a calibration the rail then drops lock and
runs the cold start. In a start from presets it only sets the flag.

Chopping and the offset estimator
---------------------------------

With chop on, the order is held for ``HOLD[5:0]`` periods and then swapped, and the first run
after a release has order 1. The decoder negates the codes of order-0 periods, using the order
that ``iro_ctrl`` took at the edge that opened the period. With chop off the order stays 1, which
is the thesis's controller.

A period is usable only when the counter ran through it and through the two periods before it,
and the order did not change at its start. That leaves out exactly the periods whose start edge
did not reverse the IRO: the first of every run and the first after a release. They read about
29 LSB high on transistors (see the note on the chop swap), so they are kept out of the
integrator, the estimator and the lock sums. Every run then gives h - 1 codes.

A direction mismatch shifts order-1 codes by +o and order-0 codes, after negation, by -o, with
o = 9 (f_fwd - f_bwd) Ts LSB, about 1.8 LSB at 1 % and 1 GHz. Left alone this reaches the
integrator as a square wave at fref/2h. The estimator removes it. Over each whole sequence it
sums s (256 c) - o over the usable codes, which is 2 (h - 1) times the error of the estimate, and
adds that sum times 256/2\ :sup:`m` to a 24-bit register, with 2\ :sup:`m` just above
32 (h - 1) (512 for the hold of 16). The estimate thus moves by about 1/16 of its error a
sequence. It only moves on sequences that were integrated throughout, so the restart transient
after a release does not reach it. It is preset by the calibration or by a write of ``OFFSET``
and kept through standby.

In the behavioural testbench with 1.5 % mismatch (case mismatch, 1.0075 and 0.9925 GHz) the
estimate settles at 2.711 LSB against 2.700, and the accumulator then moves by 36/256 of a code
peak to peak over 128 cycles. With the estimator off the same run moves it by 749/256, about
2.9 codes.

Lock detection
--------------

Lock is judged once a sequence (two runs). When every usable code of the sequence is present
(at least 2 (h - 1)) and 16 times the magnitude of their sum is at most the lock threshold
(``LOCK[7:0]``) times their number, lock is declared. The reset threshold is 16, a mean of one
LSB (about 28 ps at 1 GHz), and the sum cancels the direction mismatch, so a loop whose single
codes read +3 and -3 still locks. Lock is lost after 4 usable codes in a row whose magnitude
exceeds ``LOCK[15:8]`` (8 LSB at reset), on a rail, and whenever the loop leaves ``RUN``.

Standby and wake
----------------

The standby pin passes a two-stage synchroniser. In ``STANDBY`` the ring, counter and IRO are
stopped and the PFD is held in reset, and the bias, every register, the accumulator and the
offset estimate are kept, and n1 is flipped ready for the slip. When the pin falls and cal_valid
is set, the ring and IRO restart on one rising edge, the counter with them or on the falling edge
after it, and the counter is slipped by its lead as after a calibration. ``RUN`` and the
accumulator hold of ``HOLD[13:8]`` cycles start with the release of the PFD. If lock has not followed 128 cycles after the wake,
the cold start runs. When cal_valid is clear the wake runs the cold start at once.

cal_valid is set when a calibration completes. It is cleared by reset, by a restart (command,
enable, rail or wake time-out), by any write of ``N``, by a write of ``BAND_ICP``, ``DAC`` or
``KI``, and by a write that sets an override bit. A calibration cut by standby never sets it, so
the codes it left behind are not used. A write of ``N`` while the loop runs or calibrates
restarts the cold start at the band search.

In the behavioural testbench (case standby) a wake with held codes locks 36 cycles after the
release.

Running from presets
--------------------

For benches the loop can start from written codes with no search or calibration. Write ``N``,
``HOLD``, ``BAND_ICP``, ``DAC`` (code and fraction), ``KI`` and ``OFFSET``, then ``CONTROL`` =
0x0207 (enable, chop, estimator and the run command, or 0x0205 with chop off). That leaves the
lead off, so the counter is released on a rising edge with the ring already running; 0x020F
starts with the lead. The controller enters ``START`` at once, or at the end of the bias wait if
it is still in it. The status then
shows manual = 1 and cal_valid = 0, so a later wake runs the cold start.

``rtl/comiro_cosim.sv`` does exactly this after reset, one write a cycle and with the lead off,
so the loop bench goes through the real register path. Its parameters are ``BAND``, ``DAC``, ``ACC_FRACTION`` (the
accumulator's 8 fraction bits, of which the register keeps the top 6), ``ICP``, ``KI_MANTISSA``,
``KI_SHIFT``, ``N``, ``CHOP``, ``CHOP_HOLD``, ``ESTIMATOR``, ``OFFSET``, ``INT_HOLD``, ``MANUAL``
(0 runs the cold start instead), ``WRITE_CYCLE``, ``BIAS_CYCLES``, ``SETTLE_CYCLES``,
``START_CYCLES`` and ``TRACE``. Number the rising reference edges from the first after ``rst_n``
rises. With the defaults the writes are taken at edges 3 to 9, ``pd`` falls at edge 3, the ring
starts at edge 3 + ``BIAS_CYCLES``, and the counter is released at edge
3 + ``BIAS_CYCLES`` + ``START_CYCLES`` (edge 23) with ``pfd_en`` half a period later. This holds
while ``WRITE_CYCLE`` + 7 is at most ``BIAS_CYCLES``.

The wrapper's node lists are given at the top of the file. Standby is tied low. The input bridges
take each reference edge through an unknown level, which Verilog would count as two rising edges,
so the wrapper's clock follows only known levels. With ``TRACE`` = 1 it writes
``logic_trace.csv`` with one row a rising edge: time_ps, cycle, code (the period's code after
negation), valid (usable), dac, acc and lock.

Verification
------------

``python3 tests/rtl/run.py`` (``make test-rtl``) builds and runs every test in Icarus and the
smoke deck in ngspice, and fails if any fails or cannot run. The controller cases drive
``comiro_ctrl`` through its registers around ``tests/rtl/tb_core.sv``, a behavioural core stepped
once a reference period: ring frequency from band and code, prescaler and IRO counts, the phase
error with the proportional path and with the counter's start latency and each half period's
modulus, and the IRO phase with both directions, the swap error and the missing reversal after a
restart. All 35 passed (20 s of CPU).

.. list-table::
   :header-rows: 1

   * - Test
     - What it checks
   * - ``tb_tdc_decode``
     - tap and Johnson decoding, wraps, the largest steps, the wrap race and a stopped IRO, with
       the TDC inputs unknown from 15 ns after each rising edge, so a capture on the rising edge
       fails it
   * - ``tb_divider``
     - 304 divisions against integer division, overflow, zero divisor
   * - ``tb_integrator``
     - Ki with the hold scale and rounding over 400 random cases, 16/15, masking, saturation,
       rail after exactly 16 cycles, DAC lines, estimator update and settling
   * - ``tb_lock``
     - lock with codes of +3 and -3, a mean of 0.94 LSB locks and 1.1 LSB does not at holds of
       4 and 16, an incomplete sequence, loss after 4 codes and not 3
   * - ``tb_comiro_ctrl`` cold, cold_n12, cold_n14, cold_n22
     - cold start to lock, the calibration arithmetic (code, trim, Icp, Ki) against the
       controller's own counts, Ki within 7 % and Icp within one code of the core's values, the
       first compared fb within an output period, 100 ppm over 64 cycles
   * - band_3, band_5, band_8, band_midway
     - targets 3, 5, 8 and 3.4 % above band 20's mid-code: the kept band's code lies in the
       accept window and the loop locks
   * - band_step, gap
     - a bowed DAC that makes the search's band need a step, and bands with a gap that give
       cal_fail
   * - kp_fail, iro_fail, dac_fail
     - a gain outside its window gives cal_fail and the loop stays open
   * - masking, masking_hold4
     - every usable code against the core's record of its period (negation, no swap error), and
       exactly h - 1 codes a run
   * - mismatch
     - 1.5 % direction mismatch: lock, estimate within 15 %, accumulator ripple under half a code
   * - standby, standby_n_write, standby_calibration, wake_timeout
     - standby outputs, the wake hold, the first compared fb after the wake within an output
       period, relock with held codes, cold start after an N write in standby, after standby
       during calibration, and 128 cycles after a wake without lock
   * - rail, n_write_running, loss, chop_off
     - recalibration on a rail, restart on an N write, loss and relock after a 2 ns step, order
       held at 1
   * - manual, manual_no_hold
     - start from presets with the lead off and holds of 16 and 0, PFD on the falling edge after
       the restart
   * - manual_lead, manual_lead_n22
     - start from presets with the lead at N = 24 and 22: ring stopped until the release, the
       counter released on the falling or the rising edge, n1 flipped while it slips and back at
       the first compared edge, the PFD enabled on a falling edge, the first compared fb within
       an output period
   * - ``tb_reset``
     - outputs and every variable of the design known at 123 checks through two resets
   * - cosim_smoke
     - ngspice with d_cosim and 0.3/0.7 bridges: presets written through the registers reach the
       pins, and the start-up times

The reset test dumps the design and reads the dump back, and every variable in a module scope
below the wrapper (273 at present, every flip-flop among them) must be known at every check. It
prints ``unknown_outputs``, ``unknown_state`` and ``state_variables`` and fails on any unknown
or when it finds no variables. The dump goes to ``+state_dump=PATH`` or to
``tb_reset_state.vcd`` in the working folder.

The logic bench (``benches/logic.py``) runs the self-checking cases of ``model/src/cases.cpp``
on the Verilated logic around the loop model at the committed typical fit, the band-edge case
of the bench itself, and the reset test. Each locking case also checks that the first compared
fb after the last release lies within an output period of its reference edge.

.. list-table::
   :header-rows: 1

   * - Case
     - What it checks
   * - cold_n12, cold_n14, cold_n22, cold_n24
     - cold start to 100 ppm within 10 us, RUN, cal_valid, lock pin, every count with the loop
       open
   * - target_3pct, target_5pct, target_8pct
     - targets above band 20's mid-code: lock, and the code within the accept window
   * - target_in_gap, cal_impossible
     - no band reaches the target, and a DAC that does not move the ring: cal_fail, loop open
   * - band_accept_both_outside
     - bands 20 and 21 one accept window apart, nominal and with each DAC count moved by one:
       at most one band step, the band with the code nearer mid-code kept whenever both codes
       fall outside their windows (4 of the 5 runs), lock within 10 us
   * - counter_slip
     - the model's counter with n1 changed before its sample and between its sample and the
       terminal count: every half period is 12 cycles plus n1 as taken on entering the last state
   * - wake_valid, n_in_standby, standby_in_calibration
     - relock with held codes within 1.5 us and no count, cold start after an N write in standby
       and after standby during a calibration
   * - iro_mismatch_1p5pct
     - 1.5 % direction mismatch: lock and the fref/32 line under 1 ps rms
   * - drift_to_rail
     - a drift beyond the DAC: rail flag, recalibration and lock again
   * - band_edge_n12 (benches/logic.py)
     - N = 12 with the target 3.0 to 3.6 % below band 0 and bands 0 and 1 2 % apart: the search
       ends at band 0 and the loop locks there

On a copy of the logic with ``MAX_BAND_STEPS`` at 3 and no rule against stepping back, the band
accept case calibrated three bands in four of its five runs and the nominal run locked after
10.15 us. On a copy that kept
the band further from mid-code it failed in the 4 runs with both codes outside. The model's
counter on a copy that took n1 at the terminal count failed the counter slip case.

The planted fault ``tests/faults/logic_wake_reset.patch`` drops the reset of the sequencer's wake
counter. Every output stays known, because the counter is cleared at each release, but the
reset test then reports ``unknown_state`` = 2 (the logic bench, run on a patched copy).

``comiro_ctrl`` is clean under ``verilator --lint-only -Wall``. The wrapper is for Icarus only.

Synthesis
---------

``TMPDIR=/tmp yosys -c flow/logic_synth.tcl`` reads the RTL with read_slang, runs
``synth -top comiro_ctrl``, maps to sky130_fd_sc_hd at tt 25 °C 1.80 V and fails on a latch or an
unmapped cell. It writes ``logic_synth_stat.txt`` in the working folder.

.. list-table::
   :header-rows: 1

   * - Figure (yosys 0.69, flow/logic_synth.tcl, tt liberty)
     - Value
   * - cells
     - 11,878
   * - flip-flops
     - 780 (40 on the falling edge), all with an asynchronous reset or set
   * - latches
     - 0
   * - area
     - 89,561 um\ :sup:`2`

About half of the area is the sequencer's calibration arithmetic (two static products for Ki,
the trim's products and the 44-bit divider) and a third the integrator's 18 by 17 bit multiply.
The trim's Newton step on the parabola costs about 1,200 cells against a trim along the line's
slope. No timing has been run.

Files
-----

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - ``rtl/comiro_pkg.sv``
     - states, register addresses, TDC decode functions, hold scale
   * - ``rtl/comiro_ctrl.sv``
     - top, synchronisers, register block, output muxes
   * - ``rtl/comiro_sequencer.sv``
     - states, counts, band search, calibration arithmetic, standby and wake
   * - ``rtl/comiro_divider.sv``
     - sequential divider of the calibration
   * - ``rtl/tdc_decode.sv``
     - falling-edge capture and phase step
   * - ``rtl/comiro_chop.sv``
     - chop order and the per-period flags
   * - ``rtl/comiro_integrator.sv``
     - estimator, accumulator, DAC lines, rail
   * - ``rtl/comiro_lock.sv``
     - lock detector
   * - ``rtl/comiro_cosim.sv``
     - the d_cosim wrapper for ngspice and Icarus
