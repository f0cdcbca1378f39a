Short reset overlap raising the gain near zero
==============================================

A version with about 150 ps of overlap at typical had no dead zone, but the charge slope within
100 ps of zero was up to 35 % above the pump current. The lagging output had not settled when
the reset arrived, and the series pull-up in the reset gate reset faster when one input had
fallen long before. We slowed the reset loop to give about 200 ps of overlap at typical and
split the series pull-up into two halves with the inputs in opposite order. The slope fitted
over 100 ps either side of zero is now within 8 % of the pump current at every corner.
