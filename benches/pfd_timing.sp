* comiro pfd: pulse widths against small phase errors, reset overlap, edge alignment and enable
.options num_threads=1 method=trap
.csparam vsup={vdd}

* pump at code 16 as the load, its output held at mid-range
vsup vdd 0 {vdd}
vforce force 0 0
vi0 i0 0 0
vi1 i1 0 0
vi2 i2 0 0
vi3 i3 0 0
vi4 i4 0 {vdd}
iib vdd ib 20u
vout pout 0 0.9

* reference every 10 ns from 5 ns, through 1 kOhm with 100 ps edges
vrefs refs 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rref refs ref 1k

* fb: aligned in cycles 0 and 1, then late and early by the offsets listed in the control
* section (cycles 2 to 15), missing in cycles 16 and 17, aligned from cycle 18
vfbs fbs 0 pwl(0 0
+ 5.000n 0 5.100n {vdd} 10.000n {vdd} 10.100n 0
+ 15.000n 0 15.100n {vdd} 20.000n {vdd} 20.100n 0
+ 25.002n 0 25.102n {vdd} 30.002n {vdd} 30.102n 0
+ 34.998n 0 35.098n {vdd} 39.998n {vdd} 40.098n 0
+ 45.005n 0 45.105n {vdd} 50.005n {vdd} 50.105n 0
+ 54.995n 0 55.095n {vdd} 59.995n {vdd} 60.095n 0
+ 65.010n 0 65.110n {vdd} 70.010n {vdd} 70.110n 0
+ 74.990n 0 75.090n {vdd} 79.990n {vdd} 80.090n 0
+ 85.020n 0 85.120n {vdd} 90.020n {vdd} 90.120n 0
+ 94.980n 0 95.080n {vdd} 99.980n {vdd} 100.080n 0
+ 105.050n 0 105.150n {vdd} 110.050n {vdd} 110.150n 0
+ 114.950n 0 115.050n {vdd} 119.950n {vdd} 120.050n 0
+ 125.100n 0 125.200n {vdd} 130.100n {vdd} 130.200n 0
+ 134.900n 0 135.000n {vdd} 139.900n {vdd} 140.000n 0
+ 145.000n 0 145.100n {vdd} 150.000n {vdd} 150.100n 0
+ 155.000n 0 155.100n {vdd} 160.000n {vdd} 160.100n 0
+ 185.000n 0 185.100n {vdd} 190.000n {vdd} 190.100n 0
+ 195.000n 0 195.100n {vdd} 200.000n {vdd} 200.100n 0
+ 205.000n 0 205.100n {vdd} 210.000n {vdd} 210.100n 0
+ 215.000n 0 215.100n {vdd} 220.000n {vdd} 220.100n 0
+ 225.000n 0 225.100n {vdd} 230.000n {vdd} 230.100n 0)
rfb fbs fb 1k

* en falls and rises on ref's falling edge, low over cycles 20 and 21
vens ens 0 pwl(0 {vdd} 200n {vdd} 200.1n 0 220n 0 220.1n {vdd})
ren ens en 1k

xpfd ref fb en up upb dn dnb vdd 0 pfd
xcp up upb dn dnb force i0 i1 i2 i3 i4 ib pout vdd 0 cpump
cw_up up 0 3f
cw_upb upb 0 3f
cw_dn dn 0 3f
cw_dnb dnb 0 3f

.save v(ref) v(fb) v(up) v(upb) v(dn) v(dnb)
.tran 5p 235n

.control
run
compose offset values 0 2 (-2) 5 (-5) 10 (-10) 20 (-20) 50 (-50) 100 (-100) 0 0
let h = vsup/2
let bad = 0
let k = 1
while k < 16
  let ta = 10e-9*k
  let wu = 1
  let wd = 1
  meas tran wu trig v(up) val=$&h rise=1 td=$&ta targ v(up) val=$&h fall=1 td=$&ta
  meas tran wd trig v(dn) val=$&h rise=1 td=$&ta targ v(dn) val=$&h fall=1 td=$&ta
  if wu = 1 or wd = 1
    let bad = bad + 1
  end
  let idx = k - 1
  let p = offset[idx]
  let wu = wu*1e12
  let wd = wd*1e12
  echo "pfd_row $&p $&wu $&wd"
  let k = k + 1
end

* edge timing in the aligned cycle 19
let t0 = 190n
let tr = 1
let tf = 1
let tu = 1
let td = 1
let tub = 1
let tdb = 1
meas tran tr when v(ref)=$&h rise=1 td=$&t0
meas tran tf when v(fb)=$&h rise=1 td=$&t0
meas tran tu when v(up)=$&h rise=1 td=$&t0
meas tran td when v(dn)=$&h rise=1 td=$&t0
meas tran tub when v(upb)=$&h fall=1 td=$&t0
meas tran tdb when v(dnb)=$&h fall=1 td=$&t0
if tr = 1 or tf = 1 or tu = 1 or td = 1 or tub = 1 or tdb = 1
  let bad = bad + 1
end
let ref_to_up_ps = 1e12*(tu - tr)
let fb_to_dn_ps = 1e12*(td - tf)
let up_upb_skew_ps = 1e12*(tub - tu)
let dn_dnb_skew_ps = 1e12*(tdb - td)
print ref_to_up_ps fb_to_dn_ps up_upb_skew_ps dn_dnb_skew_ps

* fb missing in cycles 16 and 17: up stays high, dn low
meas tran up_hold_min min v(up) from=166n to=184n
meas tran dn_hold_max max v(dn) from=166n to=184n
let hold_fault = (up_hold_min lt 0.9*vsup) + (dn_hold_max gt 0.1*vsup)

* en low over cycles 20 and 21, both outputs held low
meas tran up_off_max max v(up) from=201n to=220n
meas tran dn_off_max max v(dn) from=201n to=220n
let enable_fault = (up_off_max gt 0.1*vsup) + (dn_off_max gt 0.1*vsup)
print hold_fault enable_fault
if bad > 0
  echo "ERROR: $&bad timing measurements failed"
end
.endc
.end
