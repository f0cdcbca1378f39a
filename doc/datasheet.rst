comiro datasheet
================

comiro is a hybrid clock-multiplying PLL on SKY130 at 1.8 V. It multiplies a 50 MHz reference by
an even N from 12 to 24. The proportional path is a PFD and charge pump into a resistor on the
ring's control node, and the integral path is an IRO-TDC whose code the logic accumulates into the
ring's current DAC. This sheet gives what has been measured so far, each figure with the run that
made it. Every figure below comes from ngspice on the kit's transistors, simulated from the
hand-written netlists with estimated wire loads and no extracted layout ("schematic"). Nothing
here comes from the loop model, which is not built yet.

Conditions
----------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Passives
   * - typical
     - tt
     - 1.8 V
     - 27 °C
     - nominal
   * - slow
     - ss
     - 1.71 V
     - 125 °C
     - high
   * - fast
     - ff
     - 1.89 V
     - -40 °C
     - low

Pins of the core
----------------

.. list-table::
   :header-rows: 1

   * - Pin
     - Dir
     - Function
   * - ``ref_in``
     - in
     - 50 MHz reference
   * - ``clk_out``
     - out
     - output clock, loaded with 0.5 pF
   * - ``vdd``, ``vss``
     - supply
     - 1.8 V ±5 %

The core's digital pins to the logic are listed in the block contract. The user pins of the
finished IP (lock, standby, register block) come with the sequencer and are not built yet.

Oscillator range
----------------

Run: ``signoff sim signoff/comiro.toml ring``, all three corners, schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lowest frequency (band 0, code 0)
     - Highest frequency (band 31, code 1023)
     - Least band overlap
   * - typical
     - 459 MHz
     - 1473 MHz
     - 67.7 %
   * - slow
     - 400 MHz
     - 1273 MHz
     - 61.7 %
   * - fast
     - 566 MHz
     - 1755 MHz
     - 70.5 %

The ring bench takes about 3 minutes of CPU a corner.

Lock at 1.2 GHz
---------------

Run: ``signoff sim signoff/comiro.toml loop``, every block on transistors and the logic in
Icarus through d_cosim, N = 24, from preset band and code with a 1 ns phase error, 40 compared
reference cycles. Figures are over the last 20 cycles. Schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
     - Limit
   * - Preset band, code (ring bench at the corner)
     - 28, 603
     - 31, 568
     - 24, 456
     -
   * - Frequency error, last 20 cycles
     - 60 ppm
     - 18 ppm
     - 154 ppm (missed)
     - 100 ppm
   * - Mean phase error, last 20 cycles
     - 41 ps
     - 192 ps (missed)
     - 75 ps
     - 80 ps
   * - Supply power, 0.5 pF load
     - 8.3 mW
     - 7.5 mW
     - 9.3 mW
     - 40 mW at typical
   * - Reference spur
     - -32.6 dBc
     - -24.2 dBc (missed)
     - -40.0 dBc
     - -32 dBc at slow, extracted IRO
   * - CPU time of the run
     - 51 min
     - 46 min
     - 55 min
     -

The run holds the order at 1 (chop off), because the chopped runs met a code error at every
order swap (see the design note on it). The power leaves out the logic, which runs in Icarus.
At slow the unchopped TDC reads zero about 95 ps early, and the integral path was still pulling
in the preset's 1270 ppm when the run ended. At fast the integral path was still moving over the
last 20 cycles. The spur is taken from the same unsettled runs.

IRO-TDC
-------

Run: ``python3 benches/tdc.py`` (frequency job at all corners, thesis-mode sweep at typical), the
four TDC blocks on transistors with a 20 uA bias source. Schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - IRO frequency, forward and backward
     - 1.010 GHz, equal within 0.01 %
     - 0.819 GHz
     - 1.215 GHz
   * - IRO supply current, both directions
     - 520 uA
     - 399 uA
     - 670 uA
   * - LSB from the thesis-mode sweep (-1 to +1 ns)
     - 27.6 ps
     - not run
     - not run
   * - Zero of the thesis-mode sweep
     - -27.6 ps
     - not run
     - not run
   * - Wrap errors in the sweep (11 periods)
     - 0
     - not run
     - not run

The dead zone has not been measured by a sweep around the zero, and the static phase error under
mismatch waits for the tdc bench with 20 samples. Each 12-period TDC run takes about 4 to 5
minutes of CPU.

Not yet given
-------------

The jitter budget (ring, pump and TDC noise through the model's transfer functions), bandwidth,
peaking, cold lock and relock times come from the loop model and the noise bench, which are not
built yet. The area waits for the IRO's layout. These rows stand in ``signoff/pending``.

Transistors
-----------

.. list-table::
   :header-rows: 1

   * - Block
     - Devices
   * - bias
     - 15
   * - idac
     - 116
   * - ring
     - 58
   * - outbuf
     - 8
   * - pfd
     - 48
   * - cpump
     - 45
   * - prescaler
     - 32
   * - counter
     - 226
   * - freq_counter
     - 222
   * - iro_ctrl
     - 68
   * - iro
     - 111
   * - sampler
     - 138
   * - wrap_counter
     - 338
   * - total
     - 1425
