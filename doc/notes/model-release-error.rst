Loop model: the first compared edge after the PFD's release lags by the counter's start
=======================================================================================

At the end of a cold start the logic restarts the counter on a reference edge and enables the
PFD on the falling edge after it. In the model, the first fb edge that the PFD compares lags
its reference edge by 2.0 to 3.2 ns at typical, 2.3 to 3.5 ns at slow and 0.5 to 1.4 ns at
fast, depending on N, so the proportional path starts from a phase step of up to a sixth of a
period.

The counter sends its first fb on the second prescaled rising edge after its release (about
four ring cycles) plus its 0.42 ns output delay, both measured by the divider fit at typical,
and the ring's phase at the release adds up to a ring cycle more. The restart therefore does
not place the first fb on the next reference edge.

The model runs this as it is. The same restart follows every wake, where the proportional path
has to take up this step, and the relock takes 0.75 to 0.77 us worst over N at the three
corners with the present cells (0.8 us is the stretch row). Releasing the counter that many ring cycles before the
reference edge, or enabling the PFD one fb edge later and letting the accumulator's hold cover
it, would remove most of it.
