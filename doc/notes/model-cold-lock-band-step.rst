Loop model: a band step during calibration pushed the cold lock past 10 us
==========================================================================

At the fast corner and N = 12 the model's cold lock took 10.5 us, against 10 us in the
specification, while every other N took 7.9 to 8.3 us. The target, 600 MHz, lay 3.6 % below
band 0's mid-code frequency, and bands 0 and 1 were only 2 % apart. The search counts prescaled
edges over 8 periods against 4N = 48, so one count is 2 % at N = 12, and bands 0 and 1 could
read the same. The search then ended at band 1, whose code for N fref lay within 64 + D_max of
code 0, and the logic stepped to band 0 and ran both DAC-gain counts again (2.9 us with their
settling).

Two changes in the sequencer fix it. When the neighbour count and the last step's count lie on
the same side of 4N, the search now keeps the band nearer the target in frequency instead of
comparing counts that can be equal. A band step that is still needed counts the new band only
at code 0, over 32 periods, and scales the previous band's count at code 1023 by the ratio of
the two code-0 counts, since a band step only changes the ring's capacitance. A step now costs
about 0.7 us.

The logic bench's ``band_edge_n12`` case rebuilds the situation from the typical fit (band 1
2 % above band 0, N fref 3.0, 3.2 and 3.6 % below band 0) and checks that the search hands band 0
to the calibration and that the loop locks within 10 us. The model at fast now gives a worst
cold lock of 7.1 us with the earlier cells and 8.2 us with the compensated bias and wider DAC.
