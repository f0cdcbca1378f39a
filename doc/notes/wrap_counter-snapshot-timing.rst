Wrap counter: the snapshot and the sampler took different instants
===================================================================

The static wrap counter's first chopped run at typical read codes 18 LSB off in two of the four
valid periods. Counting the wraps on ``p0`` and ``p4`` between samples showed that the counts
and the sampled taps disagreed about wraps within a few hundred picoseconds of the sample.

A wrap reaches the Johnson counter's output about 0.5 to 0.56 ns after ``p0`` crosses: two tap
inverters, the delay line that lets the qualifier settle, the clock gate and driver, and the
flip-flop. The snapshot flip-flops were clocked 0.53 ns after the reference edge, so they took
the counts as they stood about 0.2 ns before the sampler's instant, and a wrap in between was in
the taps but not yet in the count. A wrap-counter bench alone (1 GHz taps, the reference swept
across a wrap) put that boundary about 175 ps before the sampler's instant with 11 stages in the
snapshot clock, and within a few tens of picoseconds of it with 17 to 19 stages. The bench's
steps were 8 to 20 ps, so this places the boundary no closer than that.

The qualifier's delay line became two inverters in place of four, and the snapshot clock passed
21 inverters (17 since the skew of its two phases was matched to the counters'). A wrap inside
the remaining window still reads one turn off for one sample, which the next sample repays. The
logic's race filter catches it when the step before was small, and the bench decodes with the
same filter.
