TDC cells: duplicate instance names
===================================

The first drafts of ``iro_ctrl``, ``sampler`` and ``wrap_counter`` did not load in ngspice, which
stops with "device already exists, bail out". The TSPC generator gave the clocked pull-up and the
clocked foot of the second stage the same name, and the C2MOS stages of the counters used one name
for each PMOS and NMOS pair. The generators now add a suffix for the device type (``_2f`` for the
foot, ``p`` or ``n`` after the C2MOS names). Each subcircuit is checked for repeated names before a
run, and the connections are unchanged.
