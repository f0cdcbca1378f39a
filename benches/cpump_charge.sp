* comiro pfd and cpump: charge per reference cycle against phase error
* Typical corner. For slow and fast, change the .lib corner, vs and .temp.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/pfd.spice
.include ../cells/cpump.spice
* xmu damps the trapezoidal ringing in the measured branch current, and the tight reltol keeps
* the per-cycle charge error near 0.05 fC.
.options num_threads=1 method=trap xmu=0.49 reltol=1e-5
.param vs=1.8
.temp 27
.csparam vsup={vs}
.csparam ncycles=27
.csparam nwarm=2

* supplies and controls, code 3
vdd vdd 0 {vs}
ven en 0 {vs}
vforce force 0 0
vi0 i0 0 {vs}
vi1 i1 0 {vs}
vi2 i2 0 0
vi3 i3 0 0
iib vdd ib 20u

* 50 MHz reference and feedback through 1 kOhm with 100 ps edges
* After two aligned cycles, fb steps through the phase errors listed in the control block.
vrefs refs 0 pulse(0 {vs} 5n 100p 100p 9.9n 20n)
rref refs ref 1k
vfbs fbs 0 pwl(0 0
+ 5n 0 5.1n {vs} 15n {vs} 15.1n 0
+ 25n 0 25.1n {vs} 35n {vs} 35.1n 0
+ 44n 0 44.1n {vs} 54n {vs} 54.1n 0
+ 64.5n 0 64.6n {vs} 74.5n {vs} 74.6n 0
+ 84.7n 0 84.8n {vs} 94.7n {vs} 94.8n 0
+ 104.8n 0 104.9n {vs} 114.8n {vs} 114.9n 0
+ 124.85n 0 124.95n {vs} 134.85n {vs} 134.95n 0
+ 144.9n 0 145n {vs} 154.9n {vs} 155n 0
+ 164.93n 0 165.03n {vs} 174.93n {vs} 175.03n 0
+ 184.95n 0 185.05n {vs} 194.95n {vs} 195.05n 0
+ 204.97n 0 205.07n {vs} 214.97n {vs} 215.07n 0
+ 224.98n 0 225.08n {vs} 234.98n {vs} 235.08n 0
+ 244.99n 0 245.09n {vs} 254.99n {vs} 255.09n 0
+ 264.995n 0 265.095n {vs} 274.995n {vs} 275.095n 0
+ 285n 0 285.1n {vs} 295n {vs} 295.1n 0
+ 305.005n 0 305.105n {vs} 315.005n {vs} 315.105n 0
+ 325.01n 0 325.11n {vs} 335.01n {vs} 335.11n 0
+ 345.02n 0 345.12n {vs} 355.02n {vs} 355.12n 0
+ 365.03n 0 365.13n {vs} 375.03n {vs} 375.13n 0
+ 385.05n 0 385.15n {vs} 395.05n {vs} 395.15n 0
+ 405.07n 0 405.17n {vs} 415.07n {vs} 415.17n 0
+ 425.1n 0 425.2n {vs} 435.1n {vs} 435.2n 0
+ 445.15n 0 445.25n {vs} 455.15n {vs} 455.25n 0
+ 465.2n 0 465.3n {vs} 475.2n {vs} 475.3n 0
+ 485.3n 0 485.4n {vs} 495.3n {vs} 495.4n 0
+ 505.5n 0 505.6n {vs} 515.5n {vs} 515.6n 0
+ 526n 0 526.1n {vs} 536n {vs} 536.1n 0)
rfb fbs fb 1k

* blocks under test
xpfd ref fb en up upb dn dnb vdd 0 pfd
xcp up upb dn dnb force i0 i1 i2 i3 ib pout vdd 0 cpump
vsense pout vctrl 0

* ring control node: R to the diode Md, 250 uA from the DAC, tail gate load
xr vctrl md 0 sky130_fd_pr__res_high_po_0p69 l=3.5
xmd md md vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
idac md 0 250u
xcg vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5

.save i(vsense) v(vctrl) v(up) v(dn)
.tran 10p 540n

.control
run
compose phase values (-1000) (-500) (-300) (-200) (-150) (-100) (-70) (-50) (-30) (-20) (-10) (-5) 0 5 10 20 30 50 70 100 150 200 300 500 1000
let charge = phase*0
let up_width = phase*0
let dn_width = phase*0
let h = vsup/2
let bad = 0
let k = nwarm
while k < ncycles
  let ta = 20e-9*k
  let tb = ta + 20e-9
  let q = 1
  meas tran q integ i(vsense) from=$&ta to=$&tb
  if q = 1
    let bad = bad + 1
  end
  let idx = k - nwarm
  let charge[idx] = -q*1e15
  let wu = 1
  let wd = 1
  meas tran wu trig v(up) val=$&h rise=1 td=$&ta targ v(up) val=$&h fall=1 td=$&ta
  meas tran wd trig v(dn) val=$&h rise=1 td=$&ta targ v(dn) val=$&h fall=1 td=$&ta
  if wu = 1 or wd = 1
    let bad = bad + 1
  end
  let up_width[idx] = wu*1e12
  let dn_width[idx] = wd*1e12
  let k = k + 1
end
if bad > 0
  echo "ERROR: $&bad cycle measurements failed"
else
  echo "phase_ps charge_fC up_ps dn_ps (positive charge for up, taken from vctrl)"
  let j = 0
  while j < length(phase)
    let p = phase[j]
    let c = charge[j]
    let wu = up_width[j]
    let wd = dn_width[j]
    echo $&p $&c $&wu $&wd
    let j = j + 1
  end
  let q0 = charge[12]
  let gain_near = (charge[14] - charge[10])/20e-3
  let gain_100 = (charge[19] - charge[5])/200e-3
  let gain_1000 = (charge[24] - charge[0])/2000e-3
  meas tran vctrl_min min v(vctrl)
  meas tran vctrl_max max v(vctrl)
  print q0 gain_near gain_100 gain_1000
end
.endc
.end
