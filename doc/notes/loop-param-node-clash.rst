Loop deck: a parameter disconnected the supply node
===================================================

The first sign-off lock run drew no supply current at all and its feedback never toggled. The
corner header defines ``.param vdd``, and with it ngspice 45 left the core's supply port
unconnected from the top-level node ``vdd`` that fed it. The same cells in the ring bench, placed
at the top level without the ``pll_core`` wrapper, were powered. Without the ``.param vdd`` line
the loop deck ran as it should, and the first mixed runs with behavioural twins had met the same
fault, where every cell's ``vdd`` became a floating node called ``{vdd}``.

The loop deck now names its top-level supply net ``vpwr``. The core and the cells keep their
``vdd`` ports, and the header is used as signoff gives it.
