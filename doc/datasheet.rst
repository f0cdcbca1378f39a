comiro datasheet
================

comiro is a hybrid clock-multiplying PLL on SKY130 at 1.8 V. It multiplies a 50 MHz reference by
an even N from 12 to 24. The proportional path is a PFD and charge pump into a resistor on the
ring's control node, and the integral path is an IRO-TDC whose code the logic accumulates into the
ring's current DAC. The logic searches the band, calibrates the loop gains, detects lock and keeps
every code through standby.

Each figure below names the run that made it and its source. "Schematic" means ngspice on the
kit's transistors from the hand-written netlists with estimated wire loads. "Model" means the C++
loop model with the Verilated logic, fitted at that corner by transistor benches of the same
netlists. Nothing here comes from an extracted layout yet. Runs named ``signoff sim ... BENCH``
are single benches of ``signoff/comiro.toml`` at one corner, which ``signoff run`` in CI repeats.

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

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Dir
     - Function
   * - ``ref_in``
     - in
     - 50 MHz reference
   * - ``rst_n``
     - in
     - asynchronous reset, released synchronously
   * - ``clk_out``
     - out
     - 0.6 to 1.2 GHz, loaded with 0.5 pF
   * - ``lock``
     - out
     - lock detector, from sums of TDC codes over whole chop sequences
   * - ``standby``
     - in
     - stops ring, divider and IRO and keeps every code
   * - ``reg_addr[3:0]``, ``reg_wdata[15:0]``, ``reg_we``, ``reg_rdata[15:0]``
     - in, out
     - register block on the reference clock (the logic description has the map)
   * - ``vdd``, ``vss``
     - supply
     - 1.8 V ±5 %

Summary
-------

.. list-table::
   :header-rows: 1

   * - Row (specification limit)
     - Typical
     - Slow
     - Fast
     - Source
   * - Lowest frequency (at most 600 MHz)
     - 399.4 MHz
     - 312.5 MHz
     - 535.4 MHz
     - ring bench, schematic
   * - Highest frequency (at least 1200 MHz)
     - 1615 MHz
     - 1289 MHz
     - 2043 MHz
     - ring bench, schematic
   * - Least band overlap (at least 20 %)
     - 81.2 %
     - 78.7 %
     - 83.4 %
     - ring bench, schematic
   * - Cold lock, worst N (at most 10 us)
     - 8.17 us (N 22)
     - 8.23 us (N 22)
     - 8.23 us (N 24)
     - model bench, model
   * - Relock from standby, worst N (at most 1.5 us, stretch 0.8)
     - 0.75 us
     - 0.79 us
     - 0.73 us
     - model bench, model
   * - Bandwidth over N with ±1 count (1.5 to 3 MHz)
     - 1.918 to 2.165 MHz
     - 1.986 to 2.254 MHz
     - 1.835 to 2.201 MHz
     - model bench, model
   * - Peaking (at most 2 dB)
     - 0.91 dB
     - 0.86 dB
     - 1.11 dB
     - model bench, model
   * - Static phase error, 20 mismatch samples (at most 80 ps)
     - see the IRO-TDC section
     -
     -
     - tdc bench, schematic
   * - Lock, phase error, power, model agreement, spur
     - see the lock section
     -
     -
     - loop and step benches, schematic
   * - Jitter (at most 15 ps at slow)
     - not yet estimated
     -
     -
     - the noise bench is not built

Oscillator
----------

Run: the ring bench in the CI run of the committed cells (``signoff sim signoff/comiro.toml ring
--corner C`` with its ``at`` conditions), schematic. The bench sweeps every band at codes 0 and
1023 and prints the least overlap of adjacent bands as a share of the narrower one. The ring
currents and the two rows with shifted passives come from the block benches of the crossings, run
before the pump's bias mix changed.

.. list-table::
   :header-rows: 1

   * - Condition
     - Lowest
     - Highest
     - Least overlap
     - Largest band step
     - Ring current
     - CPU
   * - typical
     - 399.4 MHz
     - 1615 MHz
     - 81.2 %
     - 6.14 %
     - 0.97 to 1.59 mA
     - 110 s
   * - typical, -40 °C, 1.71 V
     - 360.3 MHz
     - 1605 MHz
     - 80.9 %
     - 7.06 % (over 7 %)
     - 
     - 195 s
   * - typical, 125 °C, 1.71 V
     - 415.5 MHz
     - 1485 MHz
     - 81.6 %
     - 5.44 %
     - 
     - 122 s
   * - slow
     - 312.5 MHz
     - 1289 MHz
     - 78.7 %
     - 6.73 %
     - 0.84 to 1.40 mA
     - 105 s
   * - slow, -40 °C, 1.71 V (crossing)
     - 262.9 MHz
     - 1340 MHz
     - 78.7 %
     - 8.55 % (over 7 %)
     - 0.69 to 1.18 mA
     - 196 s
   * - slow, 125 °C, 1.71 V
     - 312.5 MHz
     - 1289 MHz
     - 78.7 %
     - 6.73 %
     - 
     - 153 s
   * - fast
     - 535.4 MHz
     - 2043 MHz
     - 83.4 %
     - 5.56 %
     - up to 1.91 mA
     - 261 s
   * - fast, -40 °C, 1.71 V
     - 499.5 MHz
     - 1903 MHz
     - 83.6 %
     - 5.62 %
     - 
     - 297 s
   * - fast, 125 °C, 1.71 V (crossing)
     - 560.0 MHz
     - 1731 MHz
     - 84.1 %
     - 4.50 %
     - 
     - 119 s
   * - ss with low passives (crossing)
     - 492.0 MHz
     - 1574 MHz
     - 84.1 %
     - 4.66 %
     -
     - 141 s
   * - ff with high passives, -40 °C (crossing)
     - 348.3 MHz
     - 1683 MHz
     - 75.9 %
     - 8.25 % (over 7 %)
     -
     - 419 s

The range and overlap hold at every corner and crossing. The largest band step exceeds the
plan's 7 % when cold, by a little at typical and most with slow transistors or high passives,
where the top bands' capacitance is a larger share of the stage load (project row band_step_temp,
pending). The tuning curves are in
``doc/tuning_curves.png``.

The DAC's binary section is fed from the next unary unit, so it is monotonic by construction.
Run: ``make idac-mismatch`` (20 samples, seeds 1 to 20, typical, schematic, 4 CPU-minutes). The
major-transition steps lie between 1.07 and 1.90 LSB, and no step is negative in any sample.

Temperature drift
-----------------

Run: ``signoff sim signoff/comiro.toml drift --corner C``, schematic. Band and code are calibrated
for 600 MHz and 1.2 GHz at the corner's temperature, and the bench then finds the code that holds
the frequency at -40 and 125 °C from the worst code the logic accepts. The ring runs from the
temperature-compensated bias output. The pump takes its own mix of the same two branches, which
rises about 45 % from -40 to 125 °C and makes up for the ring's gain at a held code.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - Least distance to a DAC end after drift (project row, at least 64 codes)
     - 97.4 codes
     - -68.1 codes (missed)
     - -8.2 codes (missed)
   * - Largest drift
     - -137 codes (4.9 %)
     - +341 codes (-11.7 %)
     - -245 codes (8.7 %)
   * - Kp, 125 °C over -40 °C, 1.2 GHz and 600 MHz
     - 0.91, 1.08
     - 0.89, 1.08
     - 0.95, 1.10
   * - DAC gain, 125 °C over -40 °C
     - 0.81
     - 0.81
     - 0.83
   * - IRO frequency, 125 °C over -40 °C
     - 1.09
     - 1.14
     - 1.05
   * - CPU
     - 214 s
     - 104 s
     - 162 s

At slow and fast the low bands drift beyond the margin. The DAC floor had to come down to reach
both ends of the range, so the low bands run on little current, and the top bands drift the other
way, so no mix of the two bias currents mends both. With the pump on the DAC's own mix, Kp fell
to 0.72 of its cold value at 1.2 GHz, because the ring tail's gm/I falls with temperature. The
rows above come from the CI run of the committed cells, with the pump's own mix
(doc/notes/drift-kp-temperature.rst), except the largest drift, which is from the run before it.

Run: ``signoff sim signoff/comiro.toml drifted --corner C``, model with the drift ratios measured
at that corner. Calibrated at one temperature end and run at the other, the bandwidth spans
1.757 to 2.384 MHz with 0.98 dB of peaking at typical (685 CPU-s), 1.784 to 2.481 MHz with
0.99 dB at slow and 1.671 to 2.436 MHz with 1.18 dB at fast, inside the 1.5 to 3 MHz of the
specification's bandwidth rows (project rows ``drift_bandwidth_min``, ``drift_bandwidth_max`` and
``drift_peaking``). With the pump on the DAC's mix the same run gave 1.429 to 3.09 MHz at typical.

Proportional path
-----------------

Run: ``python3 benches/cpump_bench.py --corner C``, schematic, one ngspice at a time.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
     - ss, -40 °C
     - ff, 125 °C, 1.71 V
   * - Icp at code 16
     - 39.47 uA
     - 39.48 uA
     - 39.52 uA
     - 38.69 uA
     - 39.67 uA
   * - Icp step at code 16
     - 2.47 uA
     - 2.47 uA
     - 2.47 uA
     - 2.42 uA
     - 2.48 uA
   * - Up/down mismatch, codes 12 to 24
     - 1.13 %
     - 1.53 %
     - 1.07 %
     - 1.36 %
     - 1.03 %
   * - Charge at zero phase error
     - 0.12 fC
     - -0.11 fC
     - 0.54 fC
     - 0.38 fC
     - 1.13 fC
   * - Gain over 100 to 1000 ps of phase error
     - 0.871
     - 0.893
     - 0.849
     - 0.870
     - 0.849
   * - Code 0 to 16 settling, 2 %
     - 3.5 ns
     - 4.4 ns
     - 3.0 ns
     - 5.6 ns
     - 4.1 ns
   * - PFD reset overlap
     - 164 ps
     - 205 ps
     - 132 ps
     - 223 ps
     - 162 ps

The PFD has no dead zone at any corner (the charge is monotonic in the phase error everywhere),
and ``en`` = 0 holds both outputs low. The reset overlap is above the plan's 150 ps at typical
and slow; shortening it raised the small-offset gain, so it was left. Mismatch run:
``make cpump-mismatch`` (20 samples, seeds 1 to 20, typical, schematic, 290 CPU-s). Every sample
is within 3 %; at code 16 the mean is -0.61 % and the standard deviation 1.23 %, worst sample
2.08 %.

IRO-TDC
-------

Run: the tdc bench in the CI run of the committed cells (``python3 benches/tdc.py`` at each
corner with signoff's headers, and the 20 mismatch samples with signoff's seeds at typical),
schematic. The TDC runs chopped with a hold of 2: two offsets, a masked swap, and both orders,
from a clean 1.2 GHz clock through two kit inverters.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - IRO frequency, both directions
     - 1008 MHz
     - 815 MHz
     - 1221 MHz
   * - Zero from the IRO's unquantised phase
     - 2.4 ps
     - 33.8 ps
     - 8.7 ps
   * - Zero from the integer codes
     - 6.2 ps
     - 38.4 ps
     - 19.6 ps
   * - LSB, from the sweep
     - 30.7 ps
     -
     -
   * - Dead zone, from the sweep
     - 10.7 ps
     -
     -
   * - Two-point zero against the sweep's zero
     - 1.5 ps
     -
     -
   * - Sampler aperture skew
     - 5.5 ps
     - 13.5 ps
     - 11.2 ps
   * - Sampler outputs left mid-rail after a tap at the sampling instant
     - 0
     - 0
     - 0
   * - Readings half a turn or more off the IRO's phase (``turn_slips``)
     - 0
     - 0
     - 0
   * - Code error of the first period after a swap (masked)
     - 25 LSB
     - 32 LSB
     - 24.5 LSB
   * - CPU
     - 1043 s
     - 273 s
     - 1198 s

Over the 20 mismatch samples the IRO's own zero lies within 47.4 ps, and the direction mismatch
reaches 4.6 %. The zero from the integer codes, which is what the logic integrates and what
``tdc.phase_error_ps`` reports, lies within 75.5 ps in 19 samples and reads 362.9 ps in sample 5,
so the row is missed. The wrap counter still read a turn off in samples 5, 9, 12, 13 and 14 (one
or two readings each), after its backward counter was clocked like the forward one (the design
note on the wrap counter's read skew). Each sample costs 185 to 253 CPU-s.

The controller's reference-to-enable and mid-to-enable delays now match within 6 ps at typical
(435 and 429 to 431 ps rising), 9 ps at slow and 7 ps at fast, against 585 and 453 to 639 ps in
the first cell.

Loop model
----------

The model bench fits the blocks at the corner, then runs the Verilated logic at every even N from
12 to 24: cold lock from reset, relock from standby, and bandwidth and peaking with one count
added to and taken from each of the five calibration counts. Runs: ``signoff sim
signoff/comiro.toml model --corner C``; the figures below are from the CI run of the committed
cells.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - Cold lock, worst N
     - 8.17 us (N 22)
     - 8.23 us (N 22)
     - 8.23 us (N 24)
   * - Relock, worst N
     - 0.75 us (N 14)
     - 0.79 us (N 12)
     - 0.73 us (N 12)
   * - Bandwidth
     - 1.918 to 2.165 MHz
     - 1.986 to 2.254 MHz
     - 1.835 to 2.201 MHz
   * - Peaking
     - 0.91 dB
     - 0.86 dB
     - 1.11 dB
   * - Phase drift over the judged window, cold lock
     - -0.017 ps/cycle
     - -0.012 ps/cycle
     - -0.015 ps/cycle
   * - CPU of the bench (fits and every model run)
     - 274 s
     - 249 s
     - 335 s

A 10 us cold lock takes 0.006 to 0.011 s of CPU in the model, against about 60 CPU-s for each reference
cycle (20 ns) of the transistor loop, some 3,000 CPU-s a microsecond.

Logic
-----

Run: ``signoff sim signoff/comiro.toml logic``. The self-checking Verilator bench around the
model ran 15 cases with no failure, and the Icarus reset test left no output and none of 245
variables unknown (33 CPU-s). The cases are listed in the logic description. The logic
synthesises to 9867 sky130_fd_sc_hd cells, 75,940 um\ :sup:`2`, with 746 flip-flops, each reset
or set, and no latch (``make synth-logic``, Yosys); it has not been through the OpenROAD flow.

Lock at 1.2 GHz
---------------

Run: the loop bench in ``signoff run signoff/comiro.toml`` (the CI run of the committed cells),
every block on transistors and the logic in Icarus through d_cosim, N = 24, chopped with the
loop's hold of 16, schematic. The bench fits the blocks, runs the model's settling run from the
preset codes with a 1 ns phase error, and times the whole core at the preset code with the PFD
parked (the hand-over), from an operating point that already has the preset DAC and band codes.
It then runs the transistor loop from the model's settled state at the handed-over code: 4
settling cycles, 20 judged cycles in lock, a 100 ps reference step, and 10 more cycles compared
with the model's response to the same step. Lock and step figures are withheld (printed as
``unsettled_*``) while the phase drifts more than 0.4 ps a cycle over the 20 judged cycles.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
     - Limit
   * - Preset band and code (ring run), frequency there
     - 28, 454, +171 ppm
     - 31, 669, +189 ppm
     - 22, 511, -172 ppm
     -
   * - Whole core at the preset code (hand-over)
     - -1626 ppm, code 459.8
     - -1592 ppm, code 675.9
     - -969 ppm, code 514.4
     -
   * - Phase drift over the 20 judged cycles
     - 1.20 ps a cycle
     - 0.90 ps a cycle
     - 0.30 ps a cycle
     - 0.4 (project row lock_drift)
   * - Frequency error, 20 cycles
     - 91 ppm (withheld)
     - 40 ppm (withheld)
     - 29 ppm
     - 100 ppm
   * - Mean phase error, 20 cycles
     - 5.2 ps (withheld)
     - 18.6 ps (withheld)
     - 4.4 ps
     - 80 ps
   * - DAC codes in the judged window
     - 458 to 461
     - 673 to 674
     - 513 to 514
     -
   * - Output cycles per reference cycle
     - 24 in every cycle
     - 24 in every cycle
     - 24 in every cycle
     - 24
   * - Supply power, 0.5 pF load, logic excluded
     - 8.87 mW
     - 7.74 mW
     - 10.62 mW
     - 40 mW at typical
   * - Spur (schematic IRO) and the chop's fref/2 line
     - -43.5 dBc, -57.4 dBc
     - -51.1 dBc, -57.9 dBc
     - -43.3 dBc, -56.7 dBc
     - -32 dBc at slow, extracted IRO
   * - Proportional gain fitted to the step, transistors and model
     - 0.236, 0.360 (withheld)
     - 0.330, 0.330 (withheld)
     - 0.278, 0.321
     - 20 % apart (project row model_kp)
   * - Step response against the model, rms over 10 cycles
     - 40.3 % (withheld)
     - 5.9 % (withheld)
     - 9.2 %
     - 20 %
   * - CPU of the bench
     - 4141 s
     - 3669 s
     - 5513 s
     -

At fast the window settled, and the lock, lock_phase, model_agreement and model_kp rows are met
there. At slow the phase ran down by about 1 ps a cycle at a nearly constant DAC code, because
the ring's out-of-bank capacitor plates still creep and speed it up by some 40 ppm a cycle (the
design note on plate creep); the step there matched the model's within 5.9 %. At typical the
integrator stepped by two codes in the last cycles of the window, and the response to the step
then ran on past the model's. The hand-over now starts from an operating point at the preset
codes; before that the DAC was still settling from a step of many unary cells through the whole
run (the design note on the DAC's settling), which the earlier runs read as the whole core running
2,700 to 6,200 ppm slow. About 1,000 to 2,000 ppm of that gap remain and are not traced.
``doc/lock_typical.png`` shows an earlier run's 20 cycles at typical. The transistor acquisition
from a 1 ns phase error until settled (``make acquisition``) has not been run.

CPU time of the benches
-----------------------

From the CI run of the committed cells (``benches/cpu_table.py`` on its output), 8 cores shared by
every run. The whole run took 99 minutes and 412 CPU-minutes of benches, over the 60 minutes and
200 CPU-minutes it should take (``ci-time`` in the pending list).

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU a run
     - Runs
     - CPU in all
   * - ring (each corner and its two temperature conditions)
     - 1.8 to 5.0 min
     - 9
     - 26 min
   * - drift
     - 1.7 to 3.6 min
     - 3
     - 8 min
   * - tdc
     - 3.1 to 4.2 min a sample, 4.5 to 20.0 min a corner
     - 20 samples and 3 corners
     - 112 min
   * - model
     - 4.2 to 5.6 min
     - 3
     - 14 min
   * - drifted
     - 7.5 to 11.0 min
     - 3
     - 29 min
   * - loop
     - 61.1 (slow), 69.0 (typical), 91.9 (fast) min
     - 3
     - 222 min
   * - logic
     - 0.6 min
     - 1
     - 0.6 min

The loop bench's 61 to 92 minutes a corner are over its 30, and the transistor deck costs 85 to
130 CPU-s a reference cycle with eight runs sharing the machine. The two planted faults added
308 s of wall time.
