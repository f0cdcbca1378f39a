* comiro cpump: forced-up current after code steps 0 to 16 and 16 to 15
.options num_threads=1 method=trap xmu=0.49
.csparam vsup={vdd}

* forced up throughout, PFD in reset
vsup vdd 0 {vdd}
ven en 0 0
vforce force 0 {vdd}
iib vdd ib 20u
vrefs refs 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rref refs ref 1k
vfbs fbs 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rfb fbs fb 1k

* code 0 until 20 ns, 16 until 220 ns, then 15, each bit through 1 kOhm with 100 ps edges
vi0s i0s 0 pwl(0 0 220n 0 220.1n {vdd})
vi1s i1s 0 pwl(0 0 220n 0 220.1n {vdd})
vi2s i2s 0 pwl(0 0 220n 0 220.1n {vdd})
vi3s i3s 0 pwl(0 0 220n 0 220.1n {vdd})
vi4s i4s 0 pwl(0 0 20n 0 20.1n {vdd} 220n {vdd} 220.1n 0)
ri0 i0s i0 1k
ri1 i1s i1 1k
ri2 i2s i2 1k
ri3 i3s i3 1k
ri4 i4s i4 1k

xpfd ref fb en up upb dn dnb vdd 0 pfd
xcp up upb dn dnb force i0 i1 i2 i3 i4 ib pout vdd 0 cpump
vsense pout vctrl 0
cw_up up 0 3f
cw_upb upb 0 3f
cw_dn dn 0 3f
cw_dnb dnb 0 3f

* the stopped ring as the load, as in the charge deck
vren ren 0 0
imdr vdd mdr 150u
xmdr mdr mdr 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmdo md mdr 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xring md vctrl 0 0 0 0 0 ren ringout vdd 0 ring
cw_vctrl vctrl 0 5f
.nodeset v(md)={vdd-0.7} v(vctrl)={vdd-0.7}

.save i(vsense) v(vctrl)
.tran 20p 420n

.control
run
let start = 1
let high = 1
let low = 1
meas tran start avg i(vsense) from=5n to=19n
meas tran high avg i(vsense) from=180n to=219n
meas tran low avg i(vsense) from=380n to=419n
if start = 1 or high = 1 or low = 1
  echo "ERROR: a code-step current measure failed"
end

* settled once the current stays within 2 % of its final value, from either side
let rise_near = 0.98*high
let rise_far = 1.02*high
let fall_near = 1.02*low
let fall_far = 0.98*low
let rise = 1
let fall = 1
meas tran rise when i(vsense)=$&rise_near cross=last from=20n to=219n
meas tran fall when i(vsense)=$&fall_near cross=last from=220n to=419n
if rise = 1 or fall = 1
  echo "ERROR: a code-step settling measure failed"
end

* the far edge of the band is only timed when the current passed it, because a crossing that
* never happens would void the run
let rise_over = 20.1e-9
let fall_over = 220.1e-9
let rise_peak = 1
let fall_peak = 1
meas tran rise_peak min i(vsense) from=20n to=219n
meas tran fall_peak max i(vsense) from=220n to=419n
if rise_peak lt rise_far
  meas tran rise_over when i(vsense)=$&rise_far cross=last from=20n to=219n
end
if fall_peak gt fall_far
  meas tran fall_over when i(vsense)=$&fall_far cross=last from=220n to=419n
end
let rise = (rise gt rise_over)*rise + (rise le rise_over)*rise_over
let fall = (fall gt fall_over)*fall + (fall le fall_over)*fall_over
let code0_na = -1e9*start
let code16_ua = -1e6*high
let code15_ua = -1e6*low
let rise_ns = 1e9*(rise - 20.1e-9)
let fall_ns = 1e9*(fall - 220.1e-9)
print code0_na code16_ua code15_ua rise_ns fall_ns
.endc
.end
