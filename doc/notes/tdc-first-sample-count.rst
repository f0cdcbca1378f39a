IRO-TDC bench: the first periods read two turns off
===================================================

With the first period counted, the chopped run at typical read steps of +32 and -32 LSB in the
first two periods, where the IRO's phase (followed edge by edge on the taps) moved by -4.1 and
+4.1 LSB. The second sample alone was wrong: its fine phase agreed with the taps, but its
backward count was one short, and the next period's count was one long.

The wrap counter has no reset. From the bench's zero initial state (``uic``) its Johnson counters
start in illegal states and find their count sequence only within 13 counts, so the first
increments are not one a wrap. In a running loop this is long over before a code is used.

The bench now starts both Johnson counters at count 0 with ``.ic`` on their latches, as a counter
that has run for a while would be. With that the five periods read -4, 4, -28 (the masked swap),
-2 and 3 LSB against phase steps of -4.3, 4.0, 2.2 and -3.8 LSB in the valid periods.
