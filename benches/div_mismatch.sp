* comiro divider: fb to mid skew of one mismatch sample, N = 24 at 1.2 GHz
.options num_threads=1 method=trap
.csparam vsup={vdd}

vsup vdd 0 {vdd}
vss vss 0 0

* ring stand-in at 1.2 GHz, edges through 1 kOhm and two kit inverters
vring ring_ideal 0 pulse(0 {vdd} 0.2n 100p 100p 317p 833p)
rring ring_ideal ring_r 1k
xpr1 ring_b ring_r vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnr1 ring_b ring_r vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpr2 ring ring_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnr2 ring ring_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* logic outputs through 1 kOhm, N = 24, released after three ring cycles
vn0 n0_drive 0 0
vn1 n1_drive 0 0
vn2 n2_drive 0 0
vn3 n3_drive 0 {vdd}
vn4 n4_drive 0 {vdd}
vrst rst_drive 0 pwl(0 {vdd} 3.4n {vdd} 3.5n 0)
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

.save v(fb) v(mid)
.tran 1p 60n 0 16p

.control
run
let vh = vsup/2
let t_fb = -1
let t_mid = -1
meas tran t_fb when v(fb)=$&vh rise=2
meas tran t_mid when v(mid)=$&vh rise=1 td=$&t_fb
if t_fb lt 0 or t_mid lt 0
  echo "ERROR: a divider measure failed"
end
let skew_ps = 1e12*(t_mid - t_fb - 12/1.2e9)
print skew_ps
.endc
.end
