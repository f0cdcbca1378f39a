Blocks and interfaces
=====================

Every analog block is one hand-written SPICE subcircuit in ``cells/``, named after the block, and
``top/pll_core.spice`` wires them together. The logic (``rtl/``) sits outside the core and talks to
it through the digital nets listed below. This page is the contract between the blocks, so a change
of port, polarity or level starts here.

Conventions
-----------

* Ports are listed signals first, then ``vdd vss``. Buses are expanded as ``name0`` (LSB) to
  ``nameK``.
* Digital levels are 0 and vdd (1.8 V nominal, 1.71 to 1.89 V over corners). Every block buffers its
  own clock and control inputs, so an input pin loads its driver with at most about 10 fF.
* Devices come from sky130_fd_pr only: ``nfet_01v8``, ``pfet_01v8``, ``nfet_01v8_lvt`` (W of
  0.42 um or more), ``pfet_01v8_lvt``, ``pfet_01v8_hvt``, ``res_high_po_*``, ``res_xhigh_po_*`` and
  ``cap_mim_m3_1``. No behavioural source, controlled source, ideal switch or XSPICE element appears
  in a cell.
* Every MOSFET carries its junctions. For one finger of width W (um) we use
  ``ad=as=0.29*W`` (um\ :sup:`2`) and ``pd=ps=2*(W+0.29)`` (um), and wider devices are built with
  ``m=`` or ``nf=`` with the areas scaled to match.
* Wire loads are estimated and written as plain capacitors to vss named ``cw_<net>``, at about
  0.1 fF/um of expected route (0.5 fF at least on an inner net). Nets between blocks get theirs in
  ``top/pll_core.spice``.
* Sizes are explained by short comments beside the devices.

Bias and oscillator
-------------------

.. list-table::
   :header-rows: 1

   * - Block
     - Ports
     - Function
   * - bias
     - ``pd ib_dac ib_cp ib_iro vdd vss``
     - Constant-gm reference with start-up. Each ``ib_*`` sources 20 uA from vdd into the
       consumer's NMOS diode (0.4 to 1.0 V). ``pd`` = 1 turns every output off. Its resistor is
       the same kit type as the ring's R.
   * - idac
     - ``u0..u30 d0..d4 ib pd out vdd vss``
     - Ten-bit current DAC. ``u0..u30`` is the thermometer code of the five MSBs
       (``u[i]`` = 1 when msb > i), ``d0..d4`` the binary LSBs, so code = 32 msb + lsb.
       ``out`` sinks the floor current plus code LSBs from the ring's ``md`` node.
       ``ib`` takes 20 uA from bias.
   * - ring
     - ``md vctrl b0..b4 en out vdd vss``
     - ``md`` is the diode-connected PMOS Md that the DAC pulls on. The proportional resistor R
       runs from ``md`` to ``vctrl``, which gates the PMOS tail of the three-stage current-starved
       ring. ``b0..b4`` selects the band (0 slowest, 31 fastest). ``en`` = 0 stops the ring with
       ``out`` low. ``out`` is the ring restored to rails, driving the prescaler and outbuf.
   * - outbuf
     - ``in out vdd vss``
     - Tapered inverter chain from the ring's ``out`` to ``clk_out`` with its 0.5 pF load.

Higher DAC code means more ring current and a higher frequency. Pump current drawn out of
``vctrl`` lowers the tail's gate and raises the frequency.

Proportional path
-----------------

.. list-table::
   :header-rows: 1

   * - Block
     - Ports
     - Function
   * - pfd
     - ``ref fb en up upb dn dnb vdd vss``
     - Tri-state PFD. A rising ``ref`` sets ``up``, a rising ``fb`` sets ``dn``, and both reset
       about 150 ps after the later one. ``en`` = 0 holds both in reset. ``upb`` and ``dnb`` are
       the complements, aligned with ``up`` and ``dn``.
   * - cpump
     - ``up upb dn dnb force i0..i4 ib out vdd vss``
     - Cascoded current-steering pump. Icp = 2.5 uA times the code on ``i0..i4`` (0 is off, 16
       gives the nominal 40 uA). ``up`` sinks Icp from ``out``, ``dn`` sources Icp into it, and
       ``force`` = 1 holds the up current on. ``ib`` takes 20.8 uA at 27 °C from bias, a mix of
       its two branches that rises about 45 % from -40 to 125 °C, so Kp keeps its ratio over
       temperature where the ring's gain at a held code falls.

A feedback edge that lags the reference gives ``up``, which lowers ``vctrl`` and speeds the ring.

Divider
-------

.. list-table::
   :header-rows: 1

   * - Block
     - Ports
     - Function
   * - prescaler
     - ``in mc out vdd vss``
     - TSPC divider, by 2 with ``mc`` = 0 and by 3 with ``mc`` = 1.
   * - counter
     - ``clk n0..n4 rst fb mid mc vdd vss``
     - Static programmable counter on the prescaler output. ``n`` is N (12 to 24, even). ``fb``
       rises once every N ring cycles, and ``mid`` rises N/2 ring cycles after ``fb``. Both leave
       through identical retiming flip-flops clocked by the same edge. ``rst`` = 1 holds the
       counter with ``fb`` and ``mid`` low and ``mc`` = 0.
   * - freq_counter
     - ``in iro sel gate clear c0..c11 vdd vss``
     - Twelve-bit ripple counter of rising edges on ``in`` (the prescaler output), or on ``iro``
       (the IRO's ``p0``) with ``sel`` = 1, while ``gate`` = 1. The gate stops the first stage.
       ``clear`` = 1 resets it. The IRO count serves the calibration's TDC-gain count, which the
       wrap counters are too short for.

IRO-TDC
-------

.. list-table::
   :header-rows: 1

   * - Block
     - Ports
     - Function
   * - iro_ctrl
     - ``ref mid order fwd en enb vdd vss``
     - A rising ``ref`` sets ``en`` to ``order``, a rising ``mid`` sets it to the complement.
       ``fwd`` = 1 holds ``en`` high. ``enb`` is the complement of ``en`` through a matched path.
   * - iro
     - ``en enb run ib p0..p8 vdd vss``
     - Nine-stage bidirectional ring of opposing tri-state drivers with shared enable devices.
       ``en`` = 1 runs forward, where stage j+1 follows the complement of stage j (and p0 follows
       p8). ``en`` = 0 runs backward. ``run`` = 0 stops it. ``ib`` takes 20 uA from bias.
   * - sampler
     - ``ref p0..p8 q0..q8 vdd vss``
     - One flip-flop a tap, clocked by the rising ``ref``.
   * - wrap_counter
     - ``ref p0 p4 wf0..wf7 wb0..wb7 vdd vss``
     - Two eight-stage Johnson counters. ``wf`` advances on each rising ``p0`` while ``p4`` is
       low (a forward wrap), ``wb`` on each falling ``p0`` while ``p4`` is low (a backward wrap).
       A flip-flop takes ``p4`` on each ``p0`` edge, and the counters are clocked from a delayed
       ``p0``. Pulsed latches read both counts one count delay after the rising ``ref``.

With ``s[j] = p[j] xor (j odd)``, the taps form an 18-state Johnson sequence, and the fine phase
is ``s0 ? popcount(s) - 1 : 17 - popcount(s)``, which rises by one a stage delay in forward
motion. It wraps from 17 to 0 on the rising ``p0`` that advances ``wf``, so the unwrapped phase in
LSB is 18 (F - B) + fine, taken modulo 288 with F and B the Johnson counts (0 to 15).
In the thesis's mode (``order`` = 1) the code of one reference period is
4 K f_iro (Tin - Ts/2) LSB with K = 9, so one LSB is 1/(36 f_iro), about 28 ps at 1 GHz.

Logic interface
---------------

The logic runs on the rising reference edge, but it captures the sampler and wrap counter
outputs on the falling edge, half a period after the sample, so that no clock-tree delay can race
them. ``pfd_en`` changes on the falling reference edge, half a period away from both PFD inputs.
In the transistor loop every logic input passes an adc_bridge with thresholds at 0.3 and 0.7 of
the supply and 5 fF of load, so a net left mid-rail reaches the logic as unknown.

.. list-table::
   :header-rows: 1

   * - Net
     - Dir (logic)
     - Function
   * - ``q0..q8``, ``wf0..wf7``, ``wb0..wb7``
     - in
     - TDC state
   * - ``c0..c11``
     - in
     - frequency count
   * - ``u0..u30``, ``d0..d4``
     - out
     - DAC code
   * - ``b0..b4``
     - out
     - band
   * - ``i0..i4``
     - out
     - pump current
   * - ``n0..n4``
     - out
     - N
   * - ``pfd_en``, ``force``
     - out
     - PFD enable, forced pump
   * - ``order``, ``fwd``, ``iro_run``
     - out
     - IRO direction order, forced forward, run
   * - ``fc_sel``
     - out
     - frequency counter input: prescaler (0) or IRO (1)
   * - ``ring_en``, ``cnt_rst``, ``fc_gate``, ``fc_clear``, ``pd``
     - out
     - ring enable, counter reset, frequency counter gate and clear, bias and DAC power-down
