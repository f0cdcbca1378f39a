Loop gains
==========

The loop has two paths. Each pump pulse moves the ring's edges by Kp times the pulse width, and
the logic adds Ki times the TDC code to the DAC every reference cycle. We set Kp to 0.21 and put
the integral zero at a seventh of the crossover, which in normalised discrete time means that
each unit of phase error adds Kp\ :sup:`2`/7 = 0.0063 of drift per cycle. The values below were
chosen on the behavioural twins of the blocks and checked in the behavioural lock run.

Chosen gains
------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Set by
   * - Pump current Icp
     - 40 uA (``ICP`` = 4)
     - Kp = 0.21 with the ring's I_d/(gm_d R + 1) = 190 uA
   * - Proportional resistor R
     - 460 Ohm (ring twin)
     - I_d = 400 uA and gm_d = 2.4 mS at the 1.2 GHz preset
   * - DAC span
     - 15 % from code 0 to 1023, 146 ppm a code at mid-code
     - the architecture's span of at least 12 % with margin
   * - Ki
     - 1/16 DAC LSB per TDC LSB (``KI_SHIFT_A`` = 4, ``KI_SHIFT_B`` off)
     - 0.0063 of drift per cycle per unit phase error
   * - Accumulator
     - 18 bits, the top 10 to the DAC, preset to the DAC code plus one half
     - 8 fractional bits hold the shifts 0 to 8
   * - Integration start
     - ``INT_EN_CYCLE`` = 19 in the lock run
     - the proportional path takes up the start-up step alone for 16 cycles

Derivation
----------

With the tail's current proportional to the DAC current, a pump current Icp drawn from vctrl
gives Kp = (gm_d R + 1) Icp / I_d. Our twin of the ring carries I_d = 400 uA at the preset with
gm_d about 2.4 mS, so R = 460 Ohm gives I_d/(gm_d R + 1) = 190 uA and Kp = 0.21 at 40 uA. We
chose 40 uA rather than 20 or 30 uA because the pump steps by 10 uA, and at 40 uA one step moves
Kp by 25 %, which leaves the calibration room both ways. A 1 ns pulse of 40 uA out of vctrl in
the twin shifts the later edges by 210 ps, so Kp = 0.210.

One TDC LSB is 1/(36 f_iro), 27.8 ps at 1 GHz. One DAC code moves the ring by 146.5 ppm, which
over a 20 ns reference period drifts the edges by 2.93 ps. The integral gain in DAC codes per
TDC code is therefore Ki = 0.0063 x 27.8 / 2.93 = 0.060, and the shift 2\ :sup:`-4` gives
0.0625, 4 % high. In the accumulator a TDC code c adds c shifted left by 8 - 4, that is 16 c,
in units of 1/256 of a DAC code.

In the lock run the proportional path alone shrinks the phase error by a factor of 0.81 a
cycle, an effective Kp of 0.19 against 0.21 from the pulse bench. The likely cause is that each
pump pulse ends at a feedback edge that the same pulse has already pulled early, so the loop
model should take Kp from a closed-loop step rather than from the pulse bench alone.

Refitting from block figures
----------------------------

When the transistor blocks report other figures, Icp follows from the measured Kp per uA at
1.2 GHz, and Ki from the DAC step and the IRO frequency:

   Ki = (Kp\ :sup:`2` / 7) / (36 f_iro T_ref δ_DAC)

where δ_DAC is the relative frequency step of one code. The two shifts give these values of Ki
near the target.

.. list-table::
   :header-rows: 1

   * - ``KI_SHIFT_A``, ``KI_SHIFT_B``
     - Ki (DAC LSB per TDC LSB)
     - Suits a DAC step of (at Kp 0.21, 1 GHz IRO)
   * - 5, 6
     - 0.047
     - 185 ppm
   * - 4, off
     - 0.0625
     - 140 ppm
   * - 4, 7
     - 0.070
     - 125 ppm
   * - 4, 6
     - 0.078
     - 112 ppm
   * - 4, 5
     - 0.094
     - 93 ppm

Behavioural lock run
--------------------

``benches/behavioural_loop.py`` wires the twin of every block as in the core, with the logic
in d_cosim, at N = 24 and typical supply. It first runs the loop open (PFD and integrator never
enabled) to find where the feedback edge falls, then moves the reference edges from the first
compared one on, so that the feedback lags by 1 ns at the first compared pair. The pump acts
within that first period, so the first measured error is 920 ps. Frequency error and phase
error are taken over the last 20 reference cycles, and the run counts as settled from the cycle
after which the phase error stays within 20 ps.

.. list-table::
   :header-rows: 1

   * - Run (60 cycles unless stated)
     - Settled (cycle)
     - DAC codes reached
     - Frequency error (ppm)
     - Mean phase error (ps)
     - RMS phase error (ps)
     - CPU (s)
   * - Chop on, integration from cycle 19
     - 17
     - 512
     - -1.8
     - -1.7
     - 1.8
     - 148
   * - Chop on, integration from cycle 4, 110 cycles
     - 69
     - 512 to 522
     - -15.9
     - -1.9
     - 2.5
     - 287
   * - Chop off (thesis mode), integration from cycle 19
     - 17
     - 512
     - 1.9
     - -0.6
     - 0.7
     - 152
   * - Chop on, IRO directions 1 % apart
     - 17
     - 511 to 512
     - 16.7
     - 1.9
     - 3.4
     - 146
   * - Chop off, IRO directions 1 % apart
     - not within 20 ps
     - 512 to 515
     - 37.3
     - -38.1
     - 38.5
     - 148

With integration from cycle 4 the accumulator takes in the whole 1 ns step, about 10 codes,
and the slow tail of the integral zero (a time constant of about 30 cycles) stretches settling
to 69 cycles. Held until cycle 19, the integrator sees only what is left after the proportional
path, and the run settles in 17 cycles. The lock bench should use the held start
(``INT_EN_CYCLE`` = 19) so that 50 cycles are enough.

The last two rows show why the logic chops. With the IRO's forward frequency 1 % above its
backward one, the thesis mode moves the lock point towards 1 % of Ts/4, that is 50 ps (it has
reached -38 ps after 60 cycles), while the chopped loop keeps the mean within 2 ps and only adds
a ripple of 3.4 ps rms.

The commands are below. ``lock`` defaults to the held start and 60 compared cycles, and
``twins`` checks the divider ratios at N = 12, 14, 18, 22 and 24, the TDC's mean code against
36 f_iro (Tin - Ts/2) in thesis mode and chopped, and fails if any is off.

.. code-block:: sh

   python3 benches/behavioural_loop.py twins
   python3 benches/behavioural_loop.py gains
   python3 benches/behavioural_loop.py lock
   python3 benches/behavioural_loop.py lock --set INT_EN_CYCLE=4 --cycles 110

``--set NAME=VALUE`` overrides a logic preset and ``--twin block.param=value`` a twin
parameter (for example ``--twin iro.mismatch=0.01``). Each run writes ``lock.csv`` (cycle,
time_ns, phase_error_ps, dac_code) in its work folder, which is ``/tmp/comiro_behavioural``
unless ``--workdir`` is given. The logic is compiled per run with Icarus, as given at the top of
``rtl/comiro_cosim.sv``, which also lists the order of the d_cosim nodes, and
``tests/rtl/cosim_smoke.sp`` is the smallest deck that runs it in ngspice.

Transistor lock run
-------------------

The lock run on transistors uses ``ICP`` = 5 (50 uA), one step above the twin's choice, because
at 40 uA the proportional path shrank the error by only 0.81 a cycle. With 50 uA the error fell
from 942 ps to 5 ps in 12 cycles at typical. Ki stays at ``KI_SHIFT_A`` = 4, and the run holds
the order at 1 (chop off) for the reason given in the design note on the swap error. The
integral path starts at ``INT_EN_CYCLE`` = 19 as above.

Twin parameters
---------------

The twins in ``benches/behavioural/`` have the subcircuit names and ports of the cells. Their
logic levels and thresholds come from the ``supply`` parameter, which must be set to the
corner's supply, and are measured from ground. These parameters carry the figures that the
block benches measure.

.. list-table::
   :header-rows: 1

   * - Twin
     - Parameter
     - Default
     - Meaning
   * - ring
     - ``fcentre``, ``bcentre``, ``bandstep``
     - 1.2 GHz, 16, 1.042
     - frequency of band ``bcentre`` at the tail current ``iref``, ratio between bands
   * - ring
     - ``betad``, ``vtp``, ``ratio``, ``iref``
     - 6.53 mA/V\ :sup:`2`, 0.45 V, 4, 1.6 mA
     - Md's square law, tail to Md ratio
   * - ring
     - ``rprop``, ``cmd``, ``cvctrl``
     - 460 Ohm, 0.3 pF, 0.7 pF
     - R and the capacitance on md and vctrl
   * - ring
     - ``alpha``
     - 1
     - frequency goes as the tail current to this power
   * - idac
     - ``ifloor``, ``ilsb``
     - 370 uA, 58.65 nA
     - floor and code step, for 400 uA at code 512 and a 15 % span
   * - cpump
     - ``iunit``, ``kup``, ``kdn``
     - 10 uA, 1, 1
     - current a code, and scale factors for up/down mismatch
   * - pfd
     - ``treset``
     - 150 ps
     - reset overlap
   * - iro
     - ``firo``, ``mismatch``
     - 1 GHz, 0
     - mean frequency, and forward minus backward over the mean
   * - outbuf
     - ``delay``
     - 80 ps
     - delay from ring to clk_out
   * - sampler, wrap_counter
     - ``tq``
     - 30 ps
     - clock to output of the ref flip-flops
