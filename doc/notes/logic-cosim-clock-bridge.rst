Logic: two rising edges for each reference edge in ngspice
==========================================================

With the reference and ``rst_n`` passed through adc_bridges at 0.3 and 0.7 of the supply, the
smoke deck's start-up events came at about half their times: ``pd`` fell at 50 ns instead of
70 ns, and the first order swap came 170 ns after the counter release instead of 340 ns. Every
counter in the logic was advancing twice a reference period.

Between its two thresholds the bridge gives an unknown level, so each reference edge reaches
Icarus as 0 to x to 1. Verilog counts both 0 to x and x to 1 as rising edges, so every
``posedge`` process ran twice.

The wrapper's clock now follows only known levels of the bridged reference and keeps its last
level while the input is unknown. The TDC and counter inputs still reach the logic as unknown
when they hang between the thresholds. The smoke deck checks the start-up times through those
bridges.
