IRO controller: the mid edge's delay alternated from period to period
=====================================================================

The chopped run of the tdc bench at typical (schematic, N = 24) timed every edge of ``iro_en``
at the IRO's pin with the first controller, which had a TSPC toggle for ``m``, a TSPC flop for
``r`` and ``en = r xnor m``. The reference edge reached ``en`` in 589 ps (rising) and 508 ps
(falling). The mid edge did not settle to one delay per direction:

.. list-table::
   :header-rows: 1

   * - ``iro_en`` after mid
     - Periods
   * - falling
     - 449, 522, 451 and 528 ps
   * - rising
     - 642, 470, 644 and 526 ps

The toggle's output alternates between rising and falling, and the gate took ``m`` and its
complement through paths one inverter apart, so the delay depended on the toggle's state as
well as on the direction of ``en``. Successive periods of one order saw Tin differ by 70 to
170 ps. The loop model's fit also saw the mean mid delay 152 ps longer than the reference delay
(445 and 597 ps), which is the same in both chop orders, so chopping could not remove it.

Fix
---

Both flops are now the sampler's sense-amplifier flop with its static SR latch, clocked through
equal NOR gates, and both drive buffered true and complement outputs. The output gates take all
four, and every series stack is built twice with its inputs swapped, so that an edge of ``en``
sees the same devices whichever flop moved and whichever state the toggle left. In a flop of
this kind one output always moves a NAND delay before the other. A rising ``en`` follows the
first output and a falling ``en`` the second, so rise and fall still differ by that delay, but
the difference has opposite signs in the two chop orders and cancels in the chopped zero.

A controller check (the cell with the IRO and bias as its load, ``ref`` and ``mid`` through
1 kOhm, hold of 2, 12 periods, schematic) gives these delays to ``iro_en`` at the IRO's pin:

.. list-table::
   :header-rows: 1

   * - Corner
     - ref, rising ``en``
     - mid, rising ``en``
     - ref, falling ``en``
     - mid, falling ``en``
   * - typical
     - 435 ps
     - 429 to 431 ps
     - 484 ps
     - 477 to 482 ps
   * - slow
     - 563 ps
     - 554 to 556 ps
     - 646 ps
     - 636 to 642 ps
   * - fast
     - 342 ps
     - 335 to 337 ps
     - 373 ps
     - 366 to 369 ps

The few picoseconds by which mid leads come from the check's sources (``mid`` carries 10 fF of
wire and ``ref`` 20 fF). Without chopping, the rise and fall difference would leave about half of
it, 25 ps at typical, as a static error.
