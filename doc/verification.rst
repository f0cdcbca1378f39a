Verification
============

Every figure of the specification is printed by a bench and judged by ``signoff run
signoff/comiro.toml``, which runs each bench at the typical, slow and fast corners. The benches
that exist today are below, followed by the rules for those still to come. What is not built is
listed in ``signoff/pending``.

Benches in sign-off
-------------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Blocks
     - What it shows
   * - ``ring`` (``benches/ring.py``)
     - bias, idac, ring, outbuf on transistors
     - lowest and highest frequency over all bands, and the smallest overlap of neighbouring
       bands as a share of the DAC span
   * - ``loop`` (``benches/loop.py``)
     - every block on transistors, the logic in Icarus through d_cosim
     - presets band and code from the ring at its corner, runs open loop to find the first
       feedback edge, then closes the loop with that edge 1 ns late and prints the frequency
       error, phase error, power and spur over the last 20 reference cycles
   * - ``logic`` (``benches/logic.py``)
     - the logic in Icarus
     - reset test, no output unknown after reset

The lock run starts from a supply ramp, not from an operating point, because the DC solution
of the whole core can land where the ring's poly resistor has a negative voltage coefficient.
It is bounded by a count of reference cycles, never by seconds. Its maximum time step is a
fiftieth of an output period, so a frequency error of 100 ppm is well resolved.

Block benches outside sign-off
------------------------------

``benches/*.sp`` are plain ngspice decks for single blocks (PFD timing, pump currents and
charge, divider timing and mismatch). ``benches/tdc.py`` runs the four IRO-TDC blocks together
and prints the IRO frequency in both directions, code against offset with and without chopping,
the LSB and the codes at zero offset. ``benches/behavioural_loop.py`` closes the loop on
behavioural twins of the blocks and was used to choose the loop gains.

Rules for the benches still to come
-----------------------------------

- Model agreement is judged over the first ten reference cycles after the phase step, where the
  loop gain shapes the response. Over a long window a loop with half the planned Kp still agrees
  within the limit. The bench also fails when the proportional gains fitted to the two
  responses differ by more than 20 %.
- The tdc bench finds the zero from two offsets outside the dead zone, chopped, for each of 20
  mismatch samples with fixed seeds, and adds half the measured dead zone to the static phase
  error.
- The drift bench (``benches/drift.py``) presets band and code for 1.2 GHz and 600 MHz at the
  corner, then finds the DAC code that holds each at the other temperature end and at both
  supply ends with the band held. Every such code must lie within 0 to 1023. With the present
  bias it needs -637 to 1691 at typical, so it joins sign-off together with a compensated bias.
  Standby and a held loop at the other temperature come with the model.
