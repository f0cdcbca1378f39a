Drift: Kp falls with temperature at a held code
===============================================

With the ring and the pump on the same compensated current, Kp at the code that holds the
target still moves with temperature. The drift bench at typical (schematic, pump forced at code 16)
gives Kp at 125 C over Kp at -40 C of 0.72 at 1.2 GHz (band 28) and 0.85 at 600 MHz (band 9),
and the DAC gain moves by 0.79 and 0.97. The tail's gm/I falls as mobility falls, because its
overdrive grows at a fixed current, and the ring's frequency then answers less to the same
change of vctrl. The first-cut bias had the opposite error (the pump on constant-gm, about x1.29
from -40 to 125 C).

We left the pump on the DAC's current, as the design review asks (finding L14), so the loop model
takes these ratios for its bandwidth rows calibrated at one extreme and run at the other. A pump
current with a larger share of the beta multiplier (about 3/4) would rise about 38 % over the
range and bring the ratio near 1 at 1.2 GHz and about 1.1 at 600 MHz. That is an estimate from
the two branches' temperature curves and has not been run.
