Frequency counter: one count off at the edges of the gate
=========================================================

The tdc bench's counter job at typical (schematic) read 25 IRO edges in a 20 ns gate at
1260 MHz and counted the bench's expected figure as 26, so it reported one error. The source's
rising edges fell 67 ps after the gate opened and 92 ps before it closed. Both are inside the
counter's own input path (the tap inverter, the buffer and the select gate) and the latch on the
gate, so the counter may take or leave either edge.

At slow the counter read 21 edges at 1019 MHz where 20 rising edges lay inside the gate. The
edge 198 ps before the gate opened reached the counter's first stage after the gate did, because
the IRO input's path (tap inverter, buffer, route and select gate) is about 250 ps longer than
the gate's there.

The counter is right in both cases. The bench now expects a range: the edges more than 350 ps
inside the gate at least, and the edges up to 350 ps outside it at most, and an error is a count
outside that range. A count off by two, a factor of 2 or a gate that does not stop the first
stage is still caught.
