Charge-per-cycle bench accuracy
===============================

The first charge sweep was not smooth, with steps of up to 0.3 fC between neighbouring phase
points. The current through the sense source rang from one time step to the next under
trapezoidal integration, and the default reltol left errors of a few tenths of a femtocoulomb
in the 20 ns integral. The bench now sets xmu=0.49 and reltol=1e-5, and the sweep is smooth to
about 0.1 fC at the same run time. Separately, an early DC bench printed leakage
currents as results when its supply vector failed to load, so every bench now checks that its
currents and measurements are present and on target before printing.
