IRO taps: edges in pairs at slow
================================

The chopped run of the tdc bench at slow (schematic, no mismatch) stopped on a sampled tap word
with a bubble (``q`` = 010101000) in its last sample. Around that sampling instant the taps
crossed mid-supply in pairs, ``p6`` 15 ps before ``p5`` and ``p8`` 16 ps before ``p7``, where an
even spread would put 68 ps between neighbours at 815 MHz. Two taps that close can be taken in
either order by samplers whose instants differ by a few picoseconds, and the word then holds a
bubble. The tap buffers' threshold moving away from the middle of the ring's swing at 125 C is
the likely cause (the same pairing was seen at typical before the tap buffer's PMOS was made
weak), but it has not been confirmed.

The logic decodes the fine phase from the number of ones, so a bubble moves a code by one step
at most. The bench stopped because it decoded more strictly than the logic. It now decodes every
word as the logic does and prints the number of words with a bubble or an illegal count as
``tdc.bubbles``. The tap buffer has not been changed.
