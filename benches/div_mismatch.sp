* comiro divider: fb to mid skew over device mismatch at typical

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include ../cells/prescaler.spice
.include ../cells/counter.spice
.options num_threads=1 method=trap
.temp 27

vdd vdd 0 1.8
vss vss 0 0

* ring stand-in at 1.2 GHz, ideal edges through 1 kOhm and two kit inverters
vring ring_ideal 0 pulse(0 1.8 0.2n 100p 100p 317p 833p)
rring ring_ideal ring_r 1k
xpr1 ring_b ring_r vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnr1 ring_b ring_r vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpr2 ring ring_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnr2 ring ring_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* N = 14, released after three ring cycles
vn1 n1_ideal 0 1.8
vn2 n2_ideal 0 1.8
vn3 n3_ideal 0 1.8
vn4 n4_ideal 0 0
vrst rst_ideal 0 pwl(0 1.8 3.4n 1.8 3.5n 0)
rn0 vss n0 1k
rn1 n1_ideal n1 1k
rn2 n2_ideal n2 1k
rn3 n3_ideal n3 1k
rn4 n4_ideal n4 1k
rrst rst_ideal cnt_rst 1k

* divider with the core's routes; freq_counter's input stands in as 5 fF
xprescaler ring mc prescaled vdd vss prescaler
xcounter prescaled n0 n1 n2 n3 n4 cnt_rst fb mid mc vdd vss counter
cw_ringout ring vss 8f
cw_prescaled prescaled vss 13f
cw_mc mc vss 2f
cw_fb fb vss 10f
cw_mid mid vss 10f
xpf fb_in fb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnf fb_in fb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpm mid_in mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnm mid_in mid vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.save v(fb) v(mid)

.control
let samples = 20
let vh = 0.9
let per = 1 / 1.2e9
let high = per / 2 - 100p
let skews = vector(samples)
let fails = 0
let seed = 1
while seed le samples
  setseed $&seed
  reset
  alter @vring[pulse] = [ 0 1.8 0.2n 100p 100p $&high $&per ]
  tran 2p 30n 0 10p
  let t_fb = -1
  let t_mid = -1
  meas tran t_fb when v(fb)=$&vh rise=2
  meas tran t_mid when v(mid)=$&vh rise=1 td=$&t_fb
  let skew = t_mid - t_fb - 7 * per
  if (t_fb lt 0) | (t_mid lt 0)
    echo "seed $&seed: a measure failed"
    let fails = fails + 1
  else
    let skews[seed - 1] = skew
    let skew_ps = floor(skew * 1e13 + 0.5) / 10
    echo "seed $&seed: skew $&skew_ps ps"
  end
  destroy all
  let seed = seed + 1
end
let mean_ps = floor(mean(skews) * 1e13 + 0.5) / 10
let sigma_ps = floor(sqrt(mean((skews - mean(skews)) ^ 2)) * 1e13 + 0.5) / 10
let worst_ps = floor(vecmax(abs(skews)) * 1e13 + 0.5) / 10
echo
echo "fb to mid skew over $&samples samples: mean $&mean_ps ps, sigma $&sigma_ps ps, largest $&worst_ps ps"
if (fails gt 0) | (worst_ps gt 15)
  echo "div_mismatch: failed"
  quit 1
end
echo "div_mismatch: all checks passed"
quit 0
.endc

.end
