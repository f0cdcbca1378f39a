# comiro

comiro is a hybrid clock-multiplying PLL for the clock generator of a system on chip, on SKY130
at 1.8 V. It multiplies a 50 MHz reference by an even N from 12 to 24, giving 0.6 to 1.2 GHz at
a loop bandwidth near 2 MHz. The proportional path is analog: a PFD and a current-steering charge
pump drive a resistor on the control node of a three-stage current-starved ring, so every pump
pulse is a frequency kick and a phase correction. The integral path is digital: an
inverted-ring-oscillator (IRO) TDC measures the time from the reference edge to the divider's
mid-count edge, and the logic accumulates its code into the current DAC that sets the ring's
frequency. There is no loop-filter capacitor. The logic also searches the band, calibrates the
loop gains at start-up, detects lock and holds every code through standby.

```
 ref_in ─┬──────────► pfd (en) ──► cpump ──┐ Icp                     ┌─────────► outbuf ──► clk_out (0.5 pF)
         │              ▲ fb               ▼                          │
         │              │      bias ─► idac ─► Md ─R─► vctrl ─► ring (3 stages, 32 bands) ─┬─► prescaler 2/3 ─► counter ─┬─ fb
         │              └──────────────────────────────────────────────────────────────────│───────────────────────────┤ mid
         └──► iro_ctrl (chop) ◄─────────────────────────────────────────────────────────────│───────────────────────────┘
                 │ en, enb                                                                 └─► freq_counter (ring or IRO)
                 ▼
                iro ─► sampler + wrap_counter ─► comiro_ctrl (SystemVerilog, on ref) ─► DAC, band, Icp, N, chop, pfd_en
```

## Results

Every figure names its run and its source. "Schematic" is ngspice on the kit's transistors from
the hand-written netlists with estimated wire loads; "model" is the C++ loop model around the
Verilated logic, fitted at that corner by transistor benches of the same netlists. Nothing comes
from an extracted layout yet. The runs are single benches of `signoff/comiro.toml`
(`signoff sim signoff/comiro.toml BENCH --corner C`), which `signoff run` in CI repeats.

| Row (specification limit) | Typical | Slow | Fast | Run, source |
|---|---|---|---|---|
| Lowest frequency (at most 600 MHz) | 398.9 MHz | 312.4 MHz | 535.5 MHz | ring bench, schematic |
| Highest frequency (at least 1.2 GHz) | 1621 MHz | 1288 MHz | 2046 MHz | ring bench, schematic |
| Least band overlap (at least 20 %) | 81.0 % | 79.8 % | 81.4 % | ring bench, schematic |
| Cold lock, worst N (at most 10 us) | 8.27 us | 8.25 us | 8.25 us | model bench, model |
| Relock from standby (at most 1.5 us, stretch 0.8) | 0.75 us | 0.77 us | 0.75 us | model bench, model |
| Bandwidth over N (1.5 to 3 MHz) | 1.923 to 2.192 MHz | 1.997 to 2.245 MHz | 1.930 to 2.217 MHz | model bench, model |
| Peaking (at most 2 dB) | 0.93 dB | 0.84 dB | 0.91 dB | model bench, model |
| Bandwidth calibrated at one temperature end, run at the other (1.5 to 3 MHz, project rows) | 1.786 to 2.357 MHz | 1.808 to 2.475 MHz | 1.813 to 2.445 MHz | drifted bench, model with transistor drift ratios |
| Lock, frequency and phase error (100 ppm, 80 ps) | withheld: the window drifted 1.51 ps a cycle (47 ppm, 32.5 ps) | withheld: 1.16 ps a cycle (46 ppm, 6.4 ps) | 60 ppm, 6.7 ps (window drift 0.40 ps a cycle) | loop bench, schematic |
| Model agreement after a 100 ps step (at most 20 %) | withheld: 27.6 % (fitted Kp 0.322 against 0.354) | withheld: 12.2 % (Kp 0.248 against 0.336) | 5.7 % (Kp 0.298 against 0.307) | loop bench, schematic and model |
| Power at 1.2 GHz (at most 40 mW, typical) | 8.84 mW | | | loop bench, schematic, logic excluded |
| Static phase error, 20 samples (at most 80 ps) | missed: 91.4 ps in sample 19, the other 19 within 47.0 ps (a count lost on a runt of the IRO's p0) | | | tdc bench, schematic |
| Reference spur (at most -32 dBc, slow, extracted IRO) | | -43.2 dBc on the schematic, unsettled window | | loop bench; waits for the extracted IRO |
| Jitter (at most 15 ps, slow) | not estimated | | | the noise bench is not built |

The lock figures come from the loop bench on the committed cells. The bench withholds lock and
step figures from a window whose phase still drifts more than 0.4 ps a cycle. The window settled at fast, where the lock and model-agreement rows are met. The ring's
out-of-bank capacitor plates are now held through resistors and no longer creep, but at typical
and slow the whole core still runs some 3,000 to 3,700 ppm slower at the hand-over than the ring
alone and speeds up through the window, so the lock rows stand in `signoff/pending`. The model's
10 us cold lock takes about 0.01 s of CPU, against 85 to 130 CPU-seconds for each 20 ns reference
cycle of the transistor loop on a busy machine. The datasheet (`doc/datasheet.rst`) has every
figure with its run, the CPU time of each bench and the runs outside CI; `doc/model_cold_lock.png`
shows a cold lock of the model at typical and `doc/tuning_curves.png` the ring's tuning curves at
the three corners.

![ring tuning curves](doc/tuning_curves.png)

## Using it

Every analog block is a hand-written SPICE subcircuit in `cells/`, wired by `top/pll_core.spice`;
the logic is in `rtl/`, the C++ loop model in `model/`, and the benches in `benches/`. The block
contract is `doc/blocks.rst`, the logic and its registers `doc/logic.rst`, the model
`doc/model.rst`, and the design review with the test that covers each finding
`doc/design_review.rst`.

Two commands do all the set-up and the work:

| Command | What it does |
|---|---|
| `make lock` | builds the loop model with the Verilated logic and runs a cold lock at typical from reset (band search, calibration and lock at N = 24, a few seconds), plotted to `doc/model_cold_lock.png` |
| `make test` | the tests of the measurement scripts, the logic's unit and reset tests in Icarus, and the model's own tests |

Longer runs are make targets beside them: `make loop` (the transistor lock run at typical and its
plot), `make acquisition` (the transistor loop from a 1 ns phase error until settled, hours),
`make tuning`, `make crossings`, `make idac-mismatch`, `make cpump-mismatch` and `make model-params`
(the committed typical fit of the model, made again from the cells).

CI (`.ci/run`) installs what it uses, runs `make test`, then `signoff run signoff/comiro.toml`
whole, prints the CPU time of each bench and corner, and prints `signoff/pending`.

## Tools

The project needs `signoff`, the sign-off command installed on the design machine, which runs
the benches at the typical, slow and fast corners and holds each figure to the specification's
limits in `signoff/comiro.limits.toml`. Only a run whose last line reads SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`,
which names every row not yet met and every part of the specification not yet built.

Besides it: ngspice 45 with XSPICE d_cosim, Icarus Verilog, Verilator and g++ for the model,
Yosys for the logic's synthesis check, Python 3 with NumPy and matplotlib, and the SKY130 kit
under `$PDK_ROOT`.
