Loop bench: one reference edge too many
=======================================

The first lock run at typical after the start from an operating point failed at its end with 22
compared reference edges where 21 were expected. The divider gives its first feedback edge
about 2.5 ns after the counter's restart, so the first compared reference edge is placed that
close behind the restart edge. The bench took every reference edge later than half a period
before the first compared one, which let the restart edge in as well.

The compared edges now start midway between the restart edge and the first compared edge. The
run also goes on for 2 ns past its last compared edge, because counting the output cycles of
the last period needs output edges beyond it.
