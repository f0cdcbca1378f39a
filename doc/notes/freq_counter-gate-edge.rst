Frequency counter: an extra count when the gate opened
======================================================

The first frequency counter clocked its first bit from ``in`` and ``gate`` through one NAND gate.
A 100 ns gate on a 600 MHz input read 61 instead of 60 at typical, because the gate rose while
``in`` was high, and the NAND output fell just as it would on a rising ``in``. On average such a
counter reads half a count high.

``gate`` now passes a latch that is open while ``in`` is high, and the first bit's clock is
``in`` or the latched complement of ``gate``, so it stays high while the gate is shut. The gate
can then only change while the clock is already high, and every count comes from a rising ``in``.
The same window now reads 60.
