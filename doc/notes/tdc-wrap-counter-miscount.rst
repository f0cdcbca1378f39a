Wrap counter: turns counted twice or lost
=========================================

The first wrap counter froze ``p0`` at the sampling instant, held ``p4`` in a latch and fed the
counters from delay lines outside a snapshot window. In the thesis-mode run at typical its codes
jumped by 18 LSB in 4 of 11 periods and kept the jump, and in the first transistor lock run the
integral path took steps of 36 to 45 LSB every few cycles and drove the DAC code from 603 to 618
while the feedback edge led by 185 ps. Switching the counters' ``p0`` between the frozen and the
live copy made edges of its own, and a wrap near either switch was counted twice or not at all.

The second version took ``p0`` and ``p4`` straight from the taps and held ``p4`` in a latch through
each ``p0`` phase. It read the thesis-mode sweep without an error, but at zero offset it still
gained a turn in one period of eleven. A reversal had cut the low phase of ``p0`` to 260 ps, with
``p4`` high throughout, and the latch was still opening when ``p0`` rose again, so it held a low
``p4`` and the forward counter counted a wrap that never happened.

Now a flip-flop takes ``p4`` on each ``p0`` edge, and the counter clocks follow ``p0`` through four
more inverters, so the qualifier has settled before a clock can rise however short the ``p0``
phase was. Pulsed latches read the counts one count delay after the sampler takes the taps. A
wrap inside the mismatch of those two delays reads one turn off for a single period and is right
at the next edge, which the integral path sees as +18 and -18 LSB in two cycles. With the snapshot
closing two inverters early the thesis-mode run showed 2 such reads in 11 periods. With six to
ten delay stages it showed none, and we use eight. Over six periods at zero offset the difference
of the two counts stayed constant.
