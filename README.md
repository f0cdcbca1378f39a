# comiro

comiro is a hybrid clock-multiplying PLL for the clock generator of a system on chip, on SKY130
at 1.8 V. It multiplies a 50 MHz reference by an even N from 12 to 24, giving 0.6 to 1.2 GHz.
The proportional path is analog: a PFD and a current-steering charge pump drive a resistor on the
control node of a three-stage current-starved ring, so every pump pulse is a frequency kick and
a phase correction. The integral path is digital: an inverted-ring-oscillator (IRO) TDC measures
the time from the reference edge to the divider's mid-count edge, and the logic accumulates its
code into the current DAC that sets the ring's frequency. There is no loop-filter capacitor.

```
 ref_in ─┬──────────► pfd (en) ──► cpump ──┐ Icp                     ┌─────────► outbuf ──► clk_out (0.5 pF)
         │              ▲ fb               ▼                          │
         │              │      bias ─► idac ─► Md ─R─► vctrl ─► ring (3 stages, 32 bands) ─┬─► prescaler 2/3 ─► counter ─┬─ fb
         │              └──────────────────────────────────────────────────────────────────│───────────────────────────┤ mid
         └──► iro_ctrl (order) ◄────────────────────────────────────────────────────────────│───────────────────────────┘
                 │ en, enb                                                                 └─► freq_counter
                 ▼
                iro ─► sampler + wrap_counter ─► comiro_ctrl (SystemVerilog, on ref) ─► DAC, band, Icp, N, order, pfd_en
```

## Results

Every figure below is from ngspice on the kit's transistors, simulated from the hand-written
netlists with estimated wire loads ("schematic"). None comes from the loop model or an extracted
layout yet. The lock runs are `signoff sim signoff/comiro.toml loop` at each corner, and the
range runs `signoff sim signoff/comiro.toml ring`; `signoff run` in CI repeats both.

| Row (specification limit) | Typical | Slow | Fast | Run, source |
|---|---|---|---|---|
| Lowest frequency (at most 600 MHz) | 459 MHz | 400 MHz | 566 MHz | ring bench, transistors |
| Highest frequency (at least 1.2 GHz) | 1473 MHz | 1273 MHz | 1755 MHz | ring bench, transistors |
| Least band overlap (at least 20 %) | 67.7 % | 61.7 % | 70.5 % | ring bench, transistors |
| Lock, frequency error (at most 100 ppm) | 60 ppm | 18 ppm | 154 ppm, missed | loop bench, transistors |
| Lock, mean phase error (at most 80 ps) | 41 ps | 192 ps, missed | 75 ps | loop bench, transistors |
| Power at 1.2 GHz (at most 40 mW, typical) | 8.3 mW | | | loop bench, transistors, logic excluded |
| Reference spur (at most -32 dBc, slow, extracted IRO) | | -24.2 dBc, missed | | loop bench, transistors, IRO not extracted |
| IRO-TDC LSB | 27.6 ps | | | tdc bench thesis-mode sweep, transistors |

The lock runs start from preset band and code with a 1 ns phase error and run 40 compared
cycles with chop off; the rows are judged over the last 20. They take 51, 46 and 55 minutes of
CPU at typical, slow and fast. Cold lock, relock, bandwidth, peaking, jitter, static phase error
under mismatch and the model's agreement wait for the loop model, the noise bench and the tdc
bench's mismatch run, and stand in `signoff/pending` with every other open item. The datasheet
(`doc/datasheet.rst`) has the details, and `doc/lock_typical.png` shows the typical lock run.

## Using it

Every analog block is a hand-written SPICE subcircuit in `cells/`, wired by `top/pll_core.spice`;
the logic is in `rtl/`, the benches in `benches/`. The block contract is `doc/blocks.rst`, the
loop gains are derived in `doc/loop_gains.rst`, and the design review and its coverage are in
`doc/design_review.rst`.

Two commands do all the set-up and the work:

| Command | What it does |
|---|---|
| `make loop` | the transistor lock run at the typical corner (`signoff sim signoff/comiro.toml loop --corner typical`) and its plot, `doc/lock_typical.png` |
| `make test` | the tests of the measurement scripts and the logic's unit and reset tests in Icarus |

CI (`.ci/run`) installs what it uses, runs `make test`, then `signoff run signoff/comiro.toml`
whole, and prints `signoff/pending`.

## Tools

The project needs `signoff`, the sign-off command installed on the design machine, which runs
the benches at the typical, slow and fast corners and holds each figure to the specification's
limits in `signoff/comiro.limits.toml`. Only a run whose last line reads SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`,
which names every row not yet met and every part of the specification not yet built.

Besides it: ngspice 45 with XSPICE d_cosim, Icarus Verilog, Python 3 with NumPy (and matplotlib
for the plot), and the SKY130 kit under `$PDK_ROOT`.
