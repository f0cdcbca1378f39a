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
     - 452.2 MHz
     - 404.6 MHz
     - 536.3 MHz
     - ring bench, schematic
   * - Highest frequency (at least 1200 MHz)
     - 1699 MHz
     - 1365 MHz
     - 2129 MHz
     - ring bench, schematic
   * - Least band overlap (at least 20 %)
     - 73.4 %
     - 77.9 %
     - 69.9 %
     - ring bench, schematic
   * - Cold lock, worst N (at most 10 us)
     - 7.65 us (N 20)
     - 7.67 us (N 16)
     - 7.67 us (N 16)
     - model bench, model
   * - Relock from standby, worst N (at most 1.5 us, stretch 0.8)
     - 0.67 us
     - 0.67 us
     - 0.71 us
     - model bench, model
   * - Bandwidth over N with ±1 count (1.5 to 3 MHz)
     - 1.815 to 2.048 MHz
     - 1.935 to 2.053 MHz
     - 1.771 to 2.025 MHz
     - model bench, model
   * - Peaking (at most 2 dB)
     - 1.01 dB
     - 0.90 dB
     - 1.07 dB
     - model bench, model
   * - Static phase error, 20 mismatch samples (at most 80 ps)
     - 39.6 ps worst
     -
     -
     - tdc bench, schematic
   * - Lock, frequency and phase error (100 ppm, 80 ps)
     - not judged: integrator moving
     - not judged: integrator moving
     - not judged: integrator moving
     - loop bench in CI, schematic
   * - Model agreement after a 100 ps step (at most 20 %)
     - not judged
     - not judged
     - not judged
     - loop bench in CI, schematic and model
   * - Power at 1.2 GHz (at most 40 mW at typical)
     - 9.32 mW
     -
     -
     - loop bench, schematic, logic excluded
   * - Jitter (at most 15 ps at slow)
     -
     - not yet estimated
     -
     - the noise bench is not built

Oscillator
----------

Run: the ring bench (``signoff sim signoff/comiro.toml ring --corner C -j 1``, with its ``at``
conditions), schematic. The bench runs every band at codes 0 and 1023, each as a run of its own
from its operating point, and times the ring from 40 ns after its start over eight periods at a
sixteenth of a period a step. It prints the least overlap of adjacent bands as a share of the
narrower one and the largest step between adjacent bands' mid-codes.

.. list-table::
   :header-rows: 1

   * - Condition
     - Lowest
     - Highest
     - Least overlap
     - Largest band step
     - Least DAC span
     - Ring current
     - CPU
   * - typical
     - 452.2 MHz
     - 1699 MHz
     - 73.4 %
     - 5.67 %
     - 18.8 %
     - 1.10 to 1.53 mA
     - 288 s
   * - typical, -40 °C, 1.71 V
     - 457.1 MHz
     - 1686 MHz
     - 76.9 %
     - 5.57 %
     - 21.1 %
     - 0.95 to 1.34 mA
     - 385 s
   * - typical, 125 °C, 1.71 V
     - 465.2 MHz
     - 1567 MHz
     - 76.6 %
     - 4.36 %
     - 17.3 %
     - 1.19 to 1.62 mA
     - 215 s
   * - slow (125 °C, 1.71 V)
     - 404.6 MHz
     - 1365 MHz
     - 77.9 %
     - 4.63 %
     - 18.1 %
     - 0.97 to 1.34 mA
     - 227 s
   * - slow, -40 °C, 1.71 V (crossing)
     - 398.8 MHz
     - 1424 MHz
     - 78.6 %
     - 6.03 %
     - 23.2 %
     - 0.78 to 1.11 mA
     - 257 s
   * - fast (-40 °C, 1.89 V)
     - 536.3 MHz
     - 2129 MHz
     - 69.9 %
     - 6.01 %
     - 19.0 %
     - 1.31 to 1.83 mA
     - 848 s
   * - fast, -40 °C, 1.71 V
     - 538.2 MHz
     - 1989 MHz
     - 74.7 %
     - 5.32 %
     - 19.3 %
     - 1.19 to 1.65 mA
     - 568 s
   * - fast, 125 °C, 1.71 V (crossing)
     - 553.4 MHz
     - 1819 MHz
     - 75.8 %
     - 4.32 %
     - 16.1 %
     - 1.52 to 2.04 mA
     - 231 s

Range, overlap and band step hold at every corner and at both temperature ends with 1.71 V
(project rows range_low_temp, range_high_temp, band_overlap_temp and band_step_temp). The band
capacitors are gates of regular-Vt nfets behind an lvt switch, with a MIM beside the two high
bits, so the bank's charge tracks the stages' own gate load over temperature and process, and
nothing floats while a capacitor is out (doc/notes/ring-gate-capacitor-bank.rst). The rows with
shifted passives are in the crossings section. The tuning curves, from the same settled runs, are
in ``doc/tuning_curves.png``.

Run: the creep bench (``signoff sim signoff/comiro.toml creep --corner C -j 1``, schematic), the
ring started on band 31 at code 670 with every band capacitor out. The period moves by 0.9, 1.1
and 3.8 ppm from 40 to 280 ns after the start at typical, slow and fast (project row ring_creep,
at most 50 ppm either way; 72, 65 and 75 CPU-s).

The DAC's binary section is fed from the next unary unit, so it is monotonic by construction.
Run: ``python3 benches/idac_mismatch.py --samples 20`` (as ``make idac-mismatch``, seeds 1 to 20,
typical, schematic, 81 CPU-s). The major-transition steps lie between 1.07 and 1.91 LSB, and no
step is negative in any sample. The DAC's unit is 1.11 uA on a floor of 80 units (89 uA), so code
1023 adds 40 % to the floor, and one code moves the ring by at most 276 ppm at the codes the loop
holds (drift bench, below).

Temperature drift
-----------------

Run: ``signoff sim signoff/comiro.toml drift --corner typical,slow,fast -j 2``, schematic. Band
and code are calibrated for 600 MHz and 1.2 GHz at the corner's temperature, and the bench then
finds the code that holds the frequency at -40 and 125 °C from the worst code the logic accepts.
Every ring is timed from 40 ns after its start, one band and code a run. The DAC takes 3.81 units
of the bias's beta multiplier and 4.19 of its threshold reference, so its current rises about
15 % from -40 to 125 °C, and the pump takes 6.25 and 1.75 units, rising about 40 %.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - Least distance to a DAC end after drift (project row drift_margin, at least 64 codes)
     - 86.9 codes
     - 188.0 codes
     - 72.2 codes
   * - Largest drift
     - +148 codes
     - -112 codes
     - -163 codes
   * - Largest frequency drift at a held code
     - -2.42 %
     - +2.19 %
     - +3.57 %
   * - Largest ppm of one DAC code at a held code (at most 300)
     - 276 ppm
     - 274 ppm
     - 236 ppm
   * - Kp, 125 °C over -40 °C, 1.2 GHz and 600 MHz
     - 0.94, 1.07
     - 0.88, 1.11
     - 1.02, 1.04
   * - DAC gain, 125 °C over -40 °C, 1.2 GHz
     - 0.83
     - 0.83
     - 0.90
   * - IRO frequency, 125 °C over -40 °C
     - 1.09
     - 1.14
     - 1.05
   * - CPU
     - 386 s
     - 180 s
     - 357 s

The least margins sit at opposite ends: at fast 600 MHz on band 0 runs fast when hot, and at
typical 1.2 GHz on band 26 runs slow when hot. The bench's own time step moves these figures by
10 to 20 codes (doc/notes/drift-settled-timing.rst), so the fast corner's 8 codes over the row are
within that scatter. The band bank's tracking and the mix are described in
doc/notes/drift-low-bands.rst and doc/notes/bias-temperature-drift.rst.

The model bench calibrates at one temperature end and runs at the other from the drift ratios
measured at the corner; its figures are in the loop model section.

Crossings
---------

Each block's shortest bench ran once at the four crossings of process, temperature and passives
(``make crossings``, schematic, one ngspice a run): slow transistors at -40 °C and fast
transistors at 125 °C, both at 1.71 V, and slow transistors with low passives and fast
transistors with high passives at the corners' own supply and temperature.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, -40 °C, 1.71 V
     - ff, 125 °C, 1.71 V
     - ss, low passives
     - ff, high passives
   * - Lowest frequency (at most 600 MHz)
     - 398.8 MHz
     - 553.4 MHz
     - 590.9 MHz
     - 411.7 MHz
   * - Highest frequency (at least 1200 MHz)
     - 1424 MHz
     - 1819 MHz
     - 1683 MHz
     - 1755 MHz
   * - Least band overlap (at least 20 %)
     - 78.6 %
     - 75.8 %
     - 82.7 %
     - 66.4 %
   * - Largest band step (at most 7 %)
     - 6.03 %
     - 4.32 %
     - 3.38 %
     - 7.09 % (missed, bands 23 to 24)
   * - Drift margin (at least 64 codes)
     - 125.0 codes
     - 229.2 codes
     - missed: no band holds 600 MHz within the accepted codes
     - -217.5 codes (missed)
   * - Up/down mismatch of the pump, codes 7 to 24 (pump alone, ideal 20 uA into ``ib``)
     - 1.36 %
     - 1.03 %
     - 1.53 %
     - 1.07 %
   * - PFD reset overlap (plan: 150 ps)
     - 223 ps
     - 162 ps
     - 205 ps
     - 132 ps
   * - Divider at every N, failures
     - 0
     - 0
     -
     -
   * - CPU of the ring, drift, pump and divider runs
     - 266, 232, 177, 338 s
     - 308, 361, 157, 385 s
     - 302, 86, 155 s
     - 753, 366, 185 s

The two crossings with shifted passives miss. With slow transistors and low passives band 0
reaches 594 MHz at code 0 and 637 MHz at code 235, the lowest code the logic accepts, so 600 MHz
lies in no band's accepted window. With fast transistors and high passives 1.2 GHz is calibrated
on band 26 at -40 °C, and at 125 °C the ring runs 5.0 to 6.6 % slower at the same code, past the
DAC's end. The ring's current rises only 16 to 17 % from cold to hot there, against 27 % at fast
and 125 °C with nominal passives, which points at the bias mix's dependence on the resistor
corner (not confirmed). The band step of 7.09 % with high passives comes from the two high bits'
MIM, which moves with the cap corner while the gate capacitance does not. The analysis is in
doc/notes/crossings-runs.rst, and the crossings stay in the pending list.

Proportional path
-----------------

Run: ``python3 benches/cpump_bench.py --corner C``, schematic, one ngspice at a time.

The table is the pump alone, with an ideal 20 uA into ``ib``. In the core, ``ib`` is the bias
block's ``ib_cp``, which rises about 45 % from -40 to 125 °C and moves with process, and Icp
follows it, so the currents and the mismatch in the table do not hold over temperature there.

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

Run: the tdc bench (``signoff sim signoff/comiro.toml tdc --corner C -j 1``, with the 20 mismatch
samples and signoff's seeds at typical and ``--samples 0`` at slow and fast), schematic. The TDC
runs chopped with a hold of 2: two offsets, a masked swap, and both orders, from a clean 1.2 GHz
clock through two kit inverters. The decoder folds each period's step around the direction offset
near lock, so a count a turn off near the sampling instant does not reach a code
(doc/notes/tdc-fold-decode.rst).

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
     - 8.9 ps
     - -3.5 ps
     - 5.9 ps
   * - Zero from the integer codes (``tdc.phase_error_ps`` without mismatch)
     - 6.2 ps
     - 2.6 ps
     - 2.9 ps
   * - LSB, from the sweep (stretch row, typical only)
     - 24.2 ps
     -
     -
   * - Dead zone, from the sweep (stretch row, typical only)
     - 0 ps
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
   * - Readings a turn off (``turn_slips``), codes a turn off (``code_slips``)
     - 0, 0
     - 0, 0
     - 0, 0
   * - Code error of the first period after a swap (masked)
     - 26.2 LSB
     - 27.5 LSB
     - 22.6 LSB
   * - CPU
     - 667 s
     - 157 s
     - 843 s

The sweep's zero at typical lies 40 ps from the chopped zero (-31.4 against 8.9 ps). No row
gates it, and the sweep's own time step is as large as the LSB.

Over the 20 mismatch samples at typical the direction mismatch runs from -2.7 to +5.6 %, and
the zero from the integer codes, which is what the logic integrates, lies within 39.6 ps (sample
17), so static_phase_error is met. No sample read a code a turn off, and turn slips of the counts
(up to 2 a sample) stayed out of the codes. Each sample took 127 to 180 CPU-s, 2,987 CPU-s in all.
The runt cases run at every corner and two reversals placed 185 and 194 ps after a wrap at
typical, with no slip.

With the loop's own chop hold of 16 (``python3 benches/tdc.py --corner C --hold 16 --only main``,
outside CI), the phase error was 2.15 ps at slow with no code slip (620 CPU-s) and 8.56 ps at fast
(4,171 CPU-s) with two codes a turn off. The bench's offsets come out 69 ps early at fast, so
offset A lay 8 LSB from the direction offset, past the fold's reach, where the counts decide and
race a wrap at the sampling instant; the two codes cancel, so the zero does not move. With both
offsets inside the fold (``--offset 30``) no code slipped (4,451 CPU-s). The fix, a snapshot that
tracks the counts' delay or a second pair of counts half a turn from the wrap, is not built
(doc/notes/tdc-fold-reach-fast.rst and the pending list).

The controller's reference-to-enable and mid-to-enable delays match within 6 ps at typical, 9 ps
at slow and 7 ps at fast.

Loop model
----------

The model bench fits the blocks at the corner, then runs the Verilated logic at every even N from
12 to 24: cold lock from reset, relock from standby, and bandwidth and peaking with one count
added to and taken from each of the five calibration counts. It also calibrates at one
temperature end and runs at the other, from the drift ratios that the drift bench's fixtures
measure at the corner. Runs: ``signoff sim signoff/comiro.toml model --corner C -j 1``, model
fitted to the schematic blocks.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - Cold lock, worst N (at most 10 us)
     - 7.65 us (N 20)
     - 7.67 us (N 16)
     - 7.67 us (N 16)
   * - Relock, worst N (at most 1.5 us, stretch 0.8 us)
     - 0.67 us (N 20)
     - 0.67 us (N 24)
     - 0.71 us (N 24)
   * - First compared edge after a cold start or wake, worst N
     - 0.87 output periods (N 16)
     - 0.91 output periods (N 12)
     - 0.90 output periods (N 14)
   * - Bandwidth (1.5 to 3 MHz)
     - 1.815 to 2.048 MHz
     - 1.935 to 2.053 MHz
     - 1.771 to 2.025 MHz
   * - Peaking (at most 2 dB)
     - 1.01 dB
     - 0.90 dB
     - 1.07 dB
   * - Bandwidth, calibrated at one temperature end and run at the other (project rows)
     - 1.715 to 2.184 MHz
     - 1.731 to 2.300 MHz
     - 1.731 to 2.071 MHz
   * - Peaking, the same (project row, at most 2 dB)
     - 1.15 dB
     - 1.06 dB
     - 1.13 dB
   * - Phase drift over the judged window, cold lock
     - -0.016 ps/cycle
     - -0.017 ps/cycle
     - -0.017 ps/cycle
   * - CPU of the bench (fits and every model run)
     - 724 s
     - 507 s
     - 969 s

The counter is released early by its fitted start latency, so the first compared feedback edge
lands within an output period of its reference edge at every corner and N. The divider fit now
releases the counter half-way between two prescaled edges where an edge lies near the release,
and reads the counter's two edges of start latency at every corner
(doc/notes/counter-first-fb-fit.rst). A 10 us cold lock takes under 0.01 s of CPU in the model,
against 70 to 130 CPU-s for each reference cycle (20 ns) of the transistor loop.

Logic
-----

Run: ``signoff sim signoff/comiro.toml logic``. The self-checking Verilator bench around the
model ran 15 cases with no failure, and the Icarus reset test left no output and none of 245
variables unknown (33 CPU-s). The cases are listed in the logic description. The logic
synthesises to 9867 sky130_fd_sc_hd cells, 75,940 um\ :sup:`2`, with 746 flip-flops, each reset
or set, and no latch (``make synth-logic``, Yosys); it has not been through the OpenROAD flow.

Lock at 1.2 GHz
---------------

Run: the loop bench (``signoff sim signoff/comiro.toml loop --corner C -j 1``), every block on
transistors and the logic in Icarus through d_cosim, N = 24, chopped with the loop's hold of 16,
schematic. The bench fits the blocks, measures the TDC's zero on a transistor run of the TDC blocks
and divider, and runs the model's cold lock at N = 24 for Icp and Ki and its settling run from the
preset codes. It presets band and code from two ring runs timed from 40 ns after their start,
times the whole core with the PFD parked (the hand-over), and then starts two transistor runs from
the model's settled state side by side: the lock run, 20 judged cycles, and the step run, the same
with the reference 100 ps earlier from the fifth compared cycle. Lock and step figures are judged
only when the integral accumulator's trend over the 20 cycles is at most a quarter code (project
row lock_integrator), and are printed as ``unsettled_*`` otherwise.
The figures below come from the clean-clone CI run (``signoff run signoff/comiro.toml``, every
bench sharing the 8 cores).


.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
     - Limit
   * - Icp and Ki from the model's calibration
     - 9, 23/512
     - 8, 16/256
     - 9, 18/512
     -
   * - TDC zero (transistors) and the model's settled phase error
     - 7.15 ps, 7.70 ps
     - 30.23 ps, 34.89 ps
     - 4.83 ps, 5.76 ps
     -
   * - Preset band and code, whole core at the start code (hand-over)
     - 25, 499.6, -11 ppm
     - 30, 402.2, -273 ppm
     - 21, 506.6, +125 ppm
     -
   * - First compared error against its intended start
     - 0.40 ps
     - 0.08 ps
     - 0.21 ps
     - 5 ps (project row loop_start)
   * - Accumulator's trend over the 20 judged cycles
     - -0.72 code
     - +0.88 code
     - -0.92 code
     - 0.25 code (project row lock_integrator)
   * - Phase slope over the 20 judged cycles
     - -0.40 ps a cycle
     - -3.34 ps a cycle
     - -0.79 ps a cycle
     - 0.4 ps (project row lock_drift)
   * - Frequency error, 20 cycles
     - 29.3 ppm (not judged)
     - 80.5 ppm (not judged)
     - 23.2 ppm (not judged)
     - 100 ppm
   * - Mean phase error, 20 cycles
     - 11.6 ps (not judged)
     - 34.8 ps (not judged)
     - 21.1 ps (not judged)
     - 80 ps
   * - DAC codes in the judged window
     - 498 to 499
     - 399 to 401
     - 505 to 507
     -
   * - Output cycles per reference cycle
     - 24 in every cycle
     - 24 in every cycle
     - 24 in every cycle
     - 24
   * - Supply power, 0.5 pF load, logic excluded
     - 9.32 mW
     - 7.92 mW
     - 11.12 mW
     - 40 mW at typical
   * - Spur (schematic IRO) and the chop's fref/2 line
     - -51.6 dBc, -65.3 dBc
     - -38.8 dBc, -44.7 dBc
     - -57.4 dBc, -56.6 dBc
     - -32 dBc at slow, extracted IRO
   * - Proportional gain fitted to the step over 10 cycles, transistors and model
     - 0.150, 0.225 (not judged)
     - 0.147, 0.227 (not judged)
     - 0.174, 0.200 (not judged)
     - 20 % apart (project row model_kp)
   * - Step response against the model, rms over 10 cycles
     - 16.8 % (not judged)
     - 15.8 % (not judged)
     - 5.7 % (not judged)
     - 20 %
   * - CPU: preparation (of it the TDC zero), hand-over, lock run, step run
     - 669 (290), 247, 1714, 1214 s
     - 613 (268), 218, 1526, 1045 s
     - 914 (378), 488, 2502, 1790 s
     -
   * - CPU of the bench
     - 3843 s
     - 3403 s
     - 5694 s
     -

Every run starts where it should, but no window settles. At typical the DAC held 499 where the
model dithers 499 with a share of 498, and the ring ran about one code faster in lock than the
model's state implies. The model's pump takes the up and down currents at DC and no charge from
the PFD's overlap pulses. At slow the step's response falls by about 0.13 a cycle on transistors
against 0.22 in the model, so the transistor loop's proportional gain is 0.6 of the model's, and
the ring needs about a code more than the model's state, which the accumulator's rise matches.
The pump-gain fit takes 1 ns pulses at band 16, while the loop runs pulses of the reset overlap's
width at its own band. At fast the gains lie 13 % apart and the step response 5.7 %, but the
accumulator still fell by 0.92 code. A run of the judged window at 200 time steps a cycle at slow
(``python3 benches/loop.py --corner slow --steps 200 --cycles 14``, outside CI, 7,171 CPU-s) gave
the same step response as at 50, so the gap is the circuit's and not the time step's. Each
dithered DAC code also puts a phase kick of 10 to 30 ps into the loop, because the DAC's switches
and splitter settle for tens of ns (doc/notes/loop-dac-toggle-wander.rst), which keeps lock_drift
out of reach at slow. The analysis is in doc/notes/loop-calibrated-start-pull.rst.

The loop deck sets ``gmin`` to 1e-10 S, which the fast corner needs to find its operating point
(doc/notes/loop-fast-operating-point.rst). ``doc/lock_typical.png`` shows a typical run's 20
cycles from ``signoff sim`` before that setting. The transistor acquisition from a 1 ns phase
error until settled (``make acquisition``) has not been run to its end.

CPU time of the benches
-----------------------

From the clean-clone CI run (``benches/cpu_table.py`` on its output), every bench and corner
sharing the machine's 8 cores. The whole run took 92 minutes and 405.8 CPU-minutes of benches,
over the 60 minutes and 200 CPU-minutes it should take, and the loop bench is over its 30 to 35
CPU-minutes a corner (``ci-time`` in the pending list). The two planted faults took 1,232 s of the
run's wall time.

.. list-table::
   :header-rows: 1

   * - Bench
     - Typical
     - Slow
     - Fast
     - In all
   * - loop: TDC zero, rest of the preparation, hand-over, lock run, step run
     - 4.8, 6.4, 4.1, 28.6, 20.2 min
     - 4.5, 5.7, 3.6, 25.4, 17.4 min
     - 6.3, 8.9, 8.1, 41.7, 29.8 min
     -
   * - loop
     - 64.0 min
     - 56.7 min
     - 94.9 min
     - 215.6 min
   * - tdc (at typical the plain run and 20 mismatch samples of 2.2 to 2.7 min)
     - 12.3 + 48.9 min
     - 3.5 min
     - 14.1 min
     - 78.8 min
   * - ring (the corner, then -40 and 125 °C with 1.71 V)
     - 4.2, 5.9, 4.0 min
     - 3.5, 4.3, 3.8 min
     - 12.1, 11.8, 5.1 min
     - 54.7 min
   * - model
     - 11.3 min
     - 8.1 min
     - 14.4 min
     - 33.8 min
   * - drift
     - 6.9 min
     - 3.9 min
     - 6.9 min
     - 17.7 min
   * - creep
     - 1.6 min
     - 1.5 min
     - 1.8 min
     - 4.9 min
   * - logic (no corner)
     - 0.3 min
     -
     -
     - 0.3 min

The loop bench's lock and step runs alone took 49 CPU-minutes at typical and 72 at fast (70 to
130 CPU-s a reference cycle), so its budget cannot be met without cutting judged work
(doc/notes/loop-lock-step-runs.rst, loop-deck-profile.rst). The ring bench runs each band and code
from its operating point and waits 40 ns before timing it, which tripled its CPU. Every bench's
time-out in the sign-off configuration is at least twice its CPU in this run.
