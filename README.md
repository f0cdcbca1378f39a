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

RESULTS_TABLE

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
