* comiro cpump: forced-up current with the PFD held in reset, and the recovery after release
.options num_threads=1 method=trap xmu=0.49
.csparam vsup={vdd}

* code 16, PFD in reset throughout
vsup vdd 0 {vdd}
ven en 0 0
vi0 i0 0 0
vi1 i1 0 0
vi2 i2 0 0
vi3 i3 0 0
vi4 i4 0 {vdd}
iib vdd ib 20u
vrefs refs 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rref refs ref 1k
vfbs fbs 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rfb fbs fb 1k

* force from 20 ns to 120 ns, through 1 kOhm with 100 ps edges
vforces forces 0 pwl(0 0 20n 0 20.1n {vdd} 120n {vdd} 120.1n 0)
rforce forces force 1k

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

.save i(vsense) v(vctrl) v(xcp.dump)
.tran 20p 220n

.control
run
let forced = 1
let before = 1
let after = 1
let v_before = 1
let v_forced = 1
let dump_low = 1
meas tran before avg i(vsense) from=5n to=19n
meas tran forced avg i(vsense) from=60n to=119n
meas tran after avg i(vsense) from=170n to=220n
meas tran v_before avg v(vctrl) from=5n to=19n
meas tran v_forced avg v(vctrl) from=100n to=119n
meas tran dump_low min v(xcp.dump) from=119n to=220n
let settle = 1
meas tran settle when i(vsense)=-0.5u cross=last from=120n to=220n
if forced = 1 or before = 1 or after = 1 or v_before = 1 or v_forced = 1 or dump_low = 1 or settle = 1
  echo "ERROR: a force measurement failed"
end
let forced_ua = -1e6*forced
let vctrl_shift_mv = 1e3*(v_before - v_forced)
let residual_na = 1e9*after
let settle_ns = 1e9*(settle - 120.1e-9)
let dump_dip_mv = 1e3*(v_before - dump_low)
print forced_ua vctrl_shift_mv residual_na settle_ns dump_dip_mv
.endc
.end
