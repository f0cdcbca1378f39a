IRO-TDC: a code error at every order swap
=========================================

The first chopped lock runs on transistors (typical and slow, order swapped every 16 cycles) read
a code of +30 to +46 LSB at each swap, in periods whose neighbours read 0 to 4, and the tdc
bench's chop job showed about 29 LSB in the first period of each new order, whichever way the
swap went. The lock run then ran with chop off.

What was seen
-------------

In an ordinary period the reference edge reverses the IRO and the mid edge reverses it back.
The stretch between the sample and the reversal at the start of the period is repaid by the same
stretch at its end, so it cancels. At a swap the reference edge finds the IRO already running the
way the new order wants, so the period collects one such stretch with no partner, and the code
of that period is high by 36 f_iro (t_rev - t_s), where t_rev is when the IRO actually turns and
t_s is when the sampler takes the taps.

The earlier estimate took t_rev as the controller's output edge, about 500 ps after the
reference, and found only 16 LSB. The chopped run of the tdc bench at typical (schematic) shows
where the rest comes from. Measured at the pins from the reference edge:

.. list-table::
   :header-rows: 1

   * - Event
     - Delay from the reference edge
   * - sampler takes the taps (t_s)
     - 68 ps
   * - ``iro_en`` at the IRO, rising and falling
     - 589 ps and 508 ps
   * - IRO phase turns (t_rev, from the tap edges)
     - 828 to 855 ps

The IRO needs another 250 to 330 ps after its ``en`` pin moves. About 100 ps of that is its own
enable buffer, which drives the shared enable devices, and the rest is the ring turning round:
the stage in transition finishes or falls back, and the taps follow through their buffers. With
t_rev - t_s = 770 ps and f_iro = 1.012 GHz, 36 f_iro (t_rev - t_s) is 28 LSB, which is the
error seen in the chopped run's swap periods (26 and 34 LSB codes against about -2 and +6 in the
valid periods of the same order) and in the first lock runs.

Fix
---

The logic masks the first period after every swap from the integrator and the lock sums, and
scales Ki by 16/15. The IRO's phase still moves on through the masked period, and every later
code is a difference of two samples, so nothing of the swap reaches a valid code. The tdc bench
decodes its codes the same way (``chop_codes``) and prints the masked period's excess over the
valid codes at the same offset as ``swap_error_b_lsb``.

With the controller rebuilt around sense-amplifier flops, ``iro_en`` follows the reference in 435
and 484 ps (rising and falling) at typical, and the chopped run reads a swap error of 25 LSB
(schematic, typical, five periods).

The error scales with t_rev, so it is larger at slow and smaller at fast, and a faster controller
would shrink it without removing it. Masking is the fix we keep.
