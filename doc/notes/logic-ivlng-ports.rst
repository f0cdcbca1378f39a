Logic: d_cosim ports wider than 32 bits
=======================================

The first co-simulation wrapper had one 39-bit input port and one 60-bit output port (62 bits
since the pump code and the frequency counter select were added). Under
ngspice's Icarus shim (``ivlng``) the logic saw the first reference edge and then stopped, and the
outputs came out on the wrong nodes, so the DAC read 224 instead of the preset 512.

The shim passes each port through a single 32-bit VPI vector word, so a port wider than 32 bits
is cut short. We split each list over two ports (``in_0_31``, ``in_32_38``, ``out_0_31``,
``out_32_61``). The shim concatenates ports in declaration order, so the XSPICE instance still has
one input list and one output list, and ``tests/rtl/cosim_smoke.sp`` checks the start-up timing
and the DAC preset through ngspice.
