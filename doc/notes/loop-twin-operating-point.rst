Loop: twin operating point lost in an exponent overflow
=======================================================

The first ring twin modelled Md and the tail as EKV square laws written with
``ln(1+exp(x))``. The operating point came out with ``md`` at -336 kV. Newton had stepped far
past the diode's knee, where ngspice limits ``exp`` and the current no longer grows, and it found
a false solution there.

The soft knee is now written as ``max(z,0)+ln(1+exp(-abs(z)))``, which never overflows and keeps
the current growing with the square of the overdrive, and ``md`` settles at 1.0 V.
