* comiro divider at typical: ratio over N, reset, fb and mid delays, frequency count

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/prescaler.spice
.include ../cells/counter.spice
.include ../cells/freq_counter.spice
.options num_threads=1 method=trap
.temp 27

* supply, set again from the control section
vdd vdd 0 1.8
vss vss 0 0

* ring stand-in, ideal edges through 1 kOhm and two kit inverters
vring ring_ideal 0 pulse(0 1.8 0.2n 100p 100p 317p 833p)
rring ring_ideal ring_r 1k
xpr1 ring_b ring_r vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnr1 ring_b ring_r vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpr2 ring ring_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnr2 ring ring_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* logic outputs through 1 kOhm
vn0 n0_ideal 0 0
vn1 n1_ideal 0 0
vn2 n2_ideal 0 0
vn3 n3_ideal 0 0
vn4 n4_ideal 0 0
vrst rst_ideal 0 pwl(0 1.8 1n 1.8 1.1n 0)
vgate gate_ideal 0 0
vclear clear_ideal 0 pwl(0 1.8 5n 1.8 5.1n 0)
rn0 n0_ideal n0 1k
rn1 n1_ideal n1 1k
rn2 n2_ideal n2 1k
rn3 n3_ideal n3 1k
rn4 n4_ideal n4 1k
rrst rst_ideal cnt_rst 1k
rgate gate_ideal fc_gate 1k
rclear clear_ideal fc_clear 1k

* divider, wired and loaded as in the core
xprescaler ring mc prescaled vdd vss prescaler
xcounter prescaled n0 n1 n2 n3 n4 cnt_rst fb mid mc vdd vss counter
xfreq_counter prescaled fc_gate fc_clear c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 vdd vss freq_counter
cw_ringout ring vss 8f
cw_prescaled prescaled vss 8f
cw_mc mc vss 2f
cw_fb fb vss 10f
cw_mid mid vss 10f

* pfd and iro_ctrl input stand-ins
xpf fb_in fb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnf fb_in fb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpm mid_in mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnm mid_in mid vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.save v(ring) v(prescaled) v(fb) v(mid) v(mc) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10) v(c11)

.control
let supply = 1.8
set ring_list = ( 1.2e9 1.6e9 )
set n_list = ( 12 14 16 18 20 22 24 )
let count_ring = 1.2e9
let hold = 200n

let vh = supply / 2
let fails = 0
alter vdd dc = $&supply

* divide ratio, reset and delays
echo
echo "f_GHz N | fb-fb fb-mid mid-fb (ring cycles) | first fb after ring edge | max in reset fb mid mc (V) | fb high (ns) | ring to fb, to mid, skew (ps)"
foreach f $ring_list
  foreach n $n_list
    let per = 1 / $f
    let high = per / 2 - 100p
    let trel = 0.2n + 5.5 * per + 0.25n
    let trel_end = trel + 100p
    let tstop = trel + (6 + 1.55 * $n) * per
    alter @vring[pulse] = [ 0 $&supply 0.2n 100p 100p $&high $&per ]
    alter @vrst[pwl] = [ 0 $&supply $&trel $&supply $&trel_end 0 ]
    let bit = supply * (floor($n / 2) - 2 * floor($n / 4))
    alter vn1 dc = $&bit
    let bit = supply * (floor($n / 4) - 2 * floor($n / 8))
    alter vn2 dc = $&bit
    let bit = supply * (floor($n / 8) - 2 * floor($n / 16))
    alter vn3 dc = $&bit
    let bit = supply * floor($n / 16)
    alter vn4 dc = $&bit
    tran 2p $&tstop 0 10p

    * failed measures keep the sentinel
    let fb_reset = -1
    let mid_reset = -1
    let mc_reset = -1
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
    meas tran t_ring1 when v(ring)=$&vh rise=1 td=$&trel
    meas tran t_fb1 when v(fb)=$&vh rise=1
    meas tran t_fb2 when v(fb)=$&vh rise=2
    meas tran t_mid when v(mid)=$&vh rise=1 td=$&t_fb2
    meas tran t_fb_fall when v(fb)=$&vh fall=1 td=$&t_fb2

    * each edge goes back to the prescaler edge and then the ring edge that caused it
    let window = t_fb2 - 1.9 * per
    meas tran t_pre_fb when v(prescaled)=$&vh rise=1 td=$&window
    let window = t_mid - 1.9 * per
    meas tran t_pre_mid when v(prescaled)=$&vh rise=1 td=$&window
    let window = t_pre_fb - 0.95 * per
    meas tran t_ring_fb when v(ring)=$&vh rise=1 td=$&window
    let window = t_pre_mid - 0.95 * per
    meas tran t_ring_mid when v(ring)=$&vh rise=1 td=$&window

    let period = (t_fb2 - t_fb1) / per
    let half = (t_mid - t_fb2) / per
    let rest = $n - half
    let delay_fb = t_fb2 - t_ring_fb
    let delay_mid = t_mid - t_ring_mid
    let skew = delay_mid - delay_fb
    let first = floor((t_fb1 - delay_fb - t_ring1) / per + 0.5) + 1
    let width = t_fb_fall - t_fb2
    let missing = (fb_reset lt -0.5) + (mid_reset lt -0.5) + (mc_reset lt -0.5) + (t_ring1 lt 0) + (t_fb1 lt 0) + (t_fb2 lt 0) + (t_mid lt 0) + (t_fb_fall lt 0) + (t_ring_fb lt 0) + (t_ring_mid lt 0)
    let wrong = (abs(period - $n) gt 0.02) + (abs(half - $n / 2) gt 0.02) + (fb_reset gt 0.1 * supply) + (mid_reset gt 0.1 * supply) + (mc_reset gt 0.1 * supply) + (width lt 1n) + (abs(skew) gt 15p)
    let fails = fails + missing + wrong

    let f_ghz = $f / 1e9
    let period = floor(period * 100 + 0.5) / 100
    let half = floor(half * 100 + 0.5) / 100
    let rest = floor(rest * 100 + 0.5) / 100
    let fb_reset = floor(fb_reset * 1000 + 0.5) / 1000
    let mid_reset = floor(mid_reset * 1000 + 0.5) / 1000
    let mc_reset = floor(mc_reset * 1000 + 0.5) / 1000
    let width = floor(width * 1e11 + 0.5) / 100
    let delay_fb = floor(delay_fb * 1e13 + 0.5) / 10
    let delay_mid = floor(delay_mid * 1e13 + 0.5) / 10
    let skew = floor(skew * 1e13 + 0.5) / 10
    if missing gt 0
      echo "$&f_ghz $n | a measure failed"
    else
      echo "$&f_ghz $n | $&period $&half $&rest | $&first | $&fb_reset $&mid_reset $&mc_reset | $&width | $&delay_fb $&delay_mid $&skew"
    end
    if wrong gt 0
      echo "  $&wrong checks failed"
    end
    destroy all
  end
end

* Frequency count over 100 ns with the counter held in reset, so that the prescaler divides by
* 2. The gate moves half a ring period away from any prescaler edge, so the count is exact.
let per = 1 / count_ring
let high = per / 2 - 100p
let expected = floor(100n * count_ring / 2 + 0.5)
let t_on = 0.45n + (floor(20n / per + 0.5) + 0.5) * per
let t_off = t_on + 100n
let t_read = t_off + 10n
let t_hold = t_off + hold
let t_clear = t_hold + 10n
let t_clear_end = t_clear + 10n
let t_cleared = t_clear_end + 10n
let t_end = t_cleared + 1n
alter @vring[pulse] = [ 0 $&supply 0.2n 100p 100p $&high $&per ]
alter @vrst[pwl] = [ 0 $&supply 1 $&supply ]
let edge = t_on + 100p
let edge_end = t_off + 100p
alter @vgate[pwl] = [ 0 0 $&t_on 0 $&edge $&supply $&t_off $&supply $&edge_end 0 ]
let edge = t_clear + 100p
let edge_end = t_clear_end + 100p
alter @vclear[pwl] = [ 0 $&supply 5n $&supply 5.1n 0 $&t_clear 0 $&edge $&supply $&t_clear_end $&supply $&edge_end 0 ]
tran 2p $&t_end 0 20p
let edges_start = -1
let edges_end = -1
meas tran edges_start when v(prescaled)=$&vh rise=1 td=$&t_on
meas tran edges_end when v(prescaled)=$&vh rise=1 td=$&t_off
let edges = floor((edges_end - edges_start) / (2 * per) + 0.5)
let fails = fails + (edges_start lt 0) + (edges_end lt 0)
let counts = vector(3)
let bad_level = 0
let index = 0
foreach at $&t_read $&t_hold $&t_cleared
  let total = 0
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11
    let level = -1
    meas tran level find v(c$bit) at=$at
    let bad_level = bad_level + (level lt -0.5) + ((level gt 0.2 * supply) & (level lt 0.8 * supply))
    let total = total + (level gt vh) * 2 ^ $bit
  end
  let counts[index] = total
  let index = index + 1
end
let count_gate = counts[0]
let count_hold = counts[1]
let count_clear = counts[2]
echo
let f_mhz = count_ring / 2e6
let hold_ns = hold / 1n
echo "frequency count, 100 ns gate at $&f_mhz MHz | expected $&expected, prescaler edges $&edges | count $&count_gate, $&hold_ns ns later $&count_hold, after clear $&count_clear"
let fails = fails + bad_level + (count_gate ne expected) + (count_hold ne count_gate) + (count_clear ne 0)

echo
if fails gt 0
  echo "div_typical: $&fails failed checks"
  quit 1
end
echo "div_typical: all checks passed"
quit 0
.endc

.end
