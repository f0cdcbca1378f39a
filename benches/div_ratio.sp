* comiro divider: ratio over N, hold in reset, fb and mid delays from the ring edge
.options num_threads=1 method=trap
.csparam vsup={vdd}

vsup vdd 0 {vdd}
vss vss 0 0

* ring stand-in, edges through 1 kOhm and two kit inverters; the control section sets the period
vring ring_ideal 0 pulse(0 {vdd} 0.2n 100p 100p 317p 833p)
rring ring_ideal ring_r 1k
xpr1 ring_b ring_r vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnr1 ring_b ring_r vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpr2 ring ring_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnr2 ring ring_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* logic outputs through 1 kOhm
vn0 n0_drive 0 0
vn1 n1_drive 0 0
vn2 n2_drive 0 0
vn3 n3_drive 0 0
vn4 n4_drive 0 0
vrst rst_drive 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
rn0 n0_drive n0 1k
rn1 n1_drive n1 1k
rn2 n2_drive n2 1k
rn3 n3_drive n3 1k
rn4 n4_drive n4 1k
rrst rst_drive cnt_rst 1k

* divider with its loads as in the core: freq_counter on prescaled, the pfd on fb and
* iro_ctrl on mid, the last two quiet with ref low
xprescaler ring mc prescaled vdd vss prescaler
xcounter prescaled n0 n1 n2 n3 n4 cnt_rst fb mid mc vdd vss counter
xfreq_counter prescaled vss vss vss vdd c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 vdd vss freq_counter
xpfd vss fb vss up upb dn dnb vdd vss pfd
xiro_ctrl vss mid vss vss en enb vdd vss iro_ctrl
cw_ringout ring vss 8f
cw_prescaled prescaled vss 8f
cw_mc mc vss 2f
cw_fb fb vss 10f
cw_mid mid vss 10f

.save v(ring) v(prescaled) v(fb) v(mid) v(mc)

.control
* ring frequency and N of each run: both ends of the range and an odd N/2 at N x 50 MHz, then
* 1.5 GHz at an odd and an even N/2
compose freqs values 0.6e9 0.7e9 1.2e9 1.5e9 1.5e9
compose ratios values 12 14 24 14 24
let vh = vsup/2
let bad = 0
let point = 0
while point < length(freqs)
  let f = freqs[point]
  let n = ratios[point]
  let per = 1/f
  let edge = 100p
  if per/6 lt edge
    let edge = per/6
  end
  let high = per/2 - edge
  let trel = 0.2n + 5.5*per + 0.25n
  let trel_end = trel + 100p
  let tstop = trel + (6 + 1.55*n)*per
  alter @vring[pulse] = [ 0 $&vsup 0.2n $&edge $&edge $&high $&per ]
  alter @vrst[pwl] = [ 0 $&vsup $&trel $&vsup $&trel_end 0 ]
  let bit = vsup*(floor(n/2) - 2*floor(n/4))
  alter vn1 dc = $&bit
  let bit = vsup*(floor(n/4) - 2*floor(n/8))
  alter vn2 dc = $&bit
  let bit = vsup*(floor(n/8) - 2*floor(n/16))
  alter vn3 dc = $&bit
  let bit = vsup*floor(n/16)
  alter vn4 dc = $&bit
  let tmax = per/50
  tran 1p $&tstop 0 $&tmax

  * a failed measure keeps its sentinel of -1
  let fb_reset = -1
  let mid_reset = -1
  let mc_reset = -1
  let t_pre1 = -1
  let t_pre2 = -1
  let t_ring1 = -1
  let t_fb1 = -1
  let t_fb2 = -1
  let t_mid = -1
  let t_fb_fall = -1
  let t_pre_fb = -1
  let t_pre_mid = -1
  let t_ring_fb = -1
  let t_ring_mid = -1
  meas tran fb_reset max v(fb) from=2n to=$&trel
  meas tran mid_reset max v(mid) from=2n to=$&trel
  meas tran mc_reset max v(mc) from=2n to=$&trel
  let tpre = trel - 4.5*per
  meas tran t_pre1 when v(prescaled)=$&vh rise=1 td=$&tpre
  meas tran t_pre2 when v(prescaled)=$&vh rise=2 td=$&tpre
  meas tran t_ring1 when v(ring)=$&vh rise=1 td=$&trel
  meas tran t_fb1 when v(fb)=$&vh rise=1
  meas tran t_fb2 when v(fb)=$&vh rise=2
  meas tran t_mid when v(mid)=$&vh rise=1 td=$&t_fb2
  meas tran t_fb_fall when v(fb)=$&vh fall=1 td=$&t_fb2

  * each edge is traced back to the prescaler edge and then the ring edge that caused it
  let window = t_fb2 - 1.9*per
  meas tran t_pre_fb when v(prescaled)=$&vh rise=1 td=$&window
  let window = t_mid - 1.9*per
  meas tran t_pre_mid when v(prescaled)=$&vh rise=1 td=$&window
  let window = t_pre_fb - 0.95*per
  meas tran t_ring_fb when v(ring)=$&vh rise=1 td=$&window
  let window = t_pre_mid - 0.95*per
  meas tran t_ring_mid when v(ring)=$&vh rise=1 td=$&window

  let missing = (fb_reset lt -0.5) + (mid_reset lt -0.5) + (mc_reset lt -0.5) + (t_pre1 lt 0) + (t_pre2 lt 0) + (t_ring1 lt 0) + (t_fb1 lt 0) + (t_fb2 lt 0) + (t_mid lt 0) + (t_fb_fall lt 0) + (t_pre_fb lt 0) + (t_pre_mid lt 0) + (t_ring_fb lt 0) + (t_ring_mid lt 0)
  if missing gt 0
    let bad = bad + 1
    echo "ERROR: a divider measure failed at f = $&f, N = $&n"
  else
    let period = (t_fb2 - t_fb1)/per
    let half = (t_mid - t_fb2)/per
    let reset_div = (t_pre2 - t_pre1)/per
    let delay_fb = 1e12*(t_fb2 - t_ring_fb)
    let delay_mid = 1e12*(t_mid - t_ring_mid)
    let first = floor((t_fb1 - t_fb2 + t_ring_fb - t_ring1)/per + 0.5) + 1
    let width = 1e9*(t_fb_fall - t_fb2)
    echo "div_row $&f $&n $&period $&half $&reset_div $&fb_reset $&mid_reset $&mc_reset $&first $&width $&delay_fb $&delay_mid"
  end
  destroy all
  let point = point + 1
end
.endc
.end
