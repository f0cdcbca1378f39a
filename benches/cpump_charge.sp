* comiro pfd and cpump: charge into the ring's control node each reference cycle against phase error
* xmu damps the trapezoidal ringing of the sensed branch current, and the tight reltol keeps the
* error of each 20 ns integral near 0.05 fC.
.options num_threads=1 method=trap xmu=0.49 reltol=1e-5
.csparam vsup={vdd}
.csparam ncycles=17
.csparam nwarm=2

* code 16, 40 uA
vsup vdd 0 {vdd}
ven en 0 {vdd}
vforce force 0 0
vi0 i0 0 0
vi1 i1 0 0
vi2 i2 0 0
vi3 i3 0 0
vi4 i4 0 {vdd}
iib vdd ib 20u

* reference and feedback through 1 kOhm with 100 ps edges
* After two aligned cycles, fb steps through the phase errors listed in the control section.
vrefs refs 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rref refs ref 1k
vfbs fbs 0 pwl(0 0
+ 5n 0 5.1n {vdd} 15n {vdd} 15.1n 0
+ 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0
+ 44n 0 44.1n {vdd} 54n {vdd} 54.1n 0
+ 64.7n 0 64.8n {vdd} 74.7n {vdd} 74.8n 0
+ 84.9n 0 85n {vdd} 94.9n {vdd} 95n 0
+ 104.95n 0 105.05n {vdd} 114.95n {vdd} 115.05n 0
+ 124.98n 0 125.08n {vdd} 134.98n {vdd} 135.08n 0
+ 144.99n 0 145.09n {vdd} 154.99n {vdd} 155.09n 0
+ 164.995n 0 165.095n {vdd} 174.995n {vdd} 175.095n 0
+ 185n 0 185.1n {vdd} 195n {vdd} 195.1n 0
+ 205.005n 0 205.105n {vdd} 215.005n {vdd} 215.105n 0
+ 225.01n 0 225.11n {vdd} 235.01n {vdd} 235.11n 0
+ 245.02n 0 245.12n {vdd} 255.02n {vdd} 255.12n 0
+ 265.05n 0 265.15n {vdd} 275.05n {vdd} 275.15n 0
+ 285.1n 0 285.2n {vdd} 295.1n {vdd} 295.2n 0
+ 305.3n 0 305.4n {vdd} 315.3n {vdd} 315.4n 0
+ 326n 0 326.1n {vdd} 336n {vdd} 336.1n 0)
rfb fbs fb 1k

xpfd ref fb en up upb dn dnb vdd 0 pfd
xcp up upb dn dnb force i0 i1 i2 i3 i4 ib pout vdd 0 cpump
vsense pout vctrl 0
cw_up up 0 3f
cw_upb upb 0 3f
cw_dn dn 0 3f
cw_dnb dnb 0 3f

* The ring is the load, held stopped with 150 uA of DAC current on md, so vctrl sees R, Md and
* the tail's gate as in the core. The nodeset keeps the operating point away from the false
* solution of the ring's poly resistor.
vren ren 0 0
imdr vdd mdr 150u
xmdr mdr mdr 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmdo md mdr 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xring md vctrl 0 0 0 0 0 ren ringout vdd 0 ring
cw_vctrl vctrl 0 5f
.nodeset v(md)={vdd-0.7} v(vctrl)={vdd-0.7}

.save i(vsense) v(vctrl) v(up) v(dn)
.tran 10p 340n

.control
run
compose phase values (-1000) (-300) (-100) (-50) (-20) (-10) (-5) 0 5 10 20 50 100 300 1000
let h = vsup/2
let bad = 0
let k = nwarm
while k < ncycles
  let ta = 20e-9*k
  let tb = ta + 20e-9
  let q = 1
  meas tran q integ i(vsense) from=$&ta to=$&tb
  let wu = 1
  let wd = 1
  meas tran wu trig v(up) val=$&h rise=1 td=$&ta targ v(up) val=$&h fall=1 td=$&ta
  meas tran wd trig v(dn) val=$&h rise=1 td=$&ta targ v(dn) val=$&h fall=1 td=$&ta
  if q = 1 or wu = 1 or wd = 1
    let bad = bad + 1
  end
  let idx = k - nwarm
  let p = phase[idx]
  let c = -q*1e15
  let wu = wu*1e12
  let wd = wd*1e12
  echo "charge_row $&p $&c $&wu $&wd"
  let k = k + 1
end
if bad > 0
  echo "ERROR: $&bad cycle measurements failed"
end
meas tran vctrl_min min v(vctrl)
meas tran vctrl_max max v(vctrl)
.endc
.end
