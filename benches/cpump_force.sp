* comiro cpump: forced up current with the PFD held in reset
* Typical corner. For slow and fast, change the .lib corner, vs and .temp.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/pfd.spice
.include ../cells/cpump.spice
.options num_threads=1 method=trap xmu=0.49
.param vs=1.8
.temp 27
.csparam vsup={vs}

* supplies and controls, code 3, PFD in reset throughout
vdd vdd 0 {vs}
ven en 0 0
vi0 i0 0 {vs}
vi1 i1 0 {vs}
vi2 i2 0 0
vi3 i3 0 0
iib vdd ib 20u
vrefs refs 0 pulse(0 {vs} 5n 100p 100p 9.9n 20n)
rref refs ref 1k
vfbs fbs 0 pulse(0 {vs} 5n 100p 100p 9.9n 20n)
rfb fbs fb 1k

* force from 20 ns to 120 ns, through 1 kOhm with 100 ps edges
vforces forces 0 pwl(0 0 20n 0 20.1n {vs} 120n {vs} 120.1n 0)
rforce forces force 1k

xpfd ref fb en up upb dn dnb vdd 0 pfd
xcp up upb dn dnb force i0 i1 i2 i3 ib pout vdd 0 cpump
vsense pout vctrl 0

* ring control node
xr vctrl md 0 sky130_fd_pr__res_high_po_0p69 l=3.5
xmd md md vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
idac md 0 250u
xcg vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5

.save i(vsense) v(vctrl) v(xcp.dump)
.tran 20p 220n

.control
run
let sentinel = 1
let i_before = sentinel
let i_forced = sentinel
let i_after = sentinel
let v_before = sentinel
let v_forced = sentinel
meas tran i_before avg i(vsense) from=5n to=19n
meas tran i_forced avg i(vsense) from=40n to=119n
meas tran i_after avg i(vsense) from=150n to=220n
meas tran v_before avg v(vctrl) from=5n to=19n
meas tran v_forced avg v(vctrl) from=100n to=119n
meas tran dump_min min v(xcp.dump) from=119n to=220n
meas tran dump_max max v(xcp.dump) from=119n to=220n
meas tran settle when i(vsense)=-0.3u cross=last from=120n to=220n
if i_before = 1 or i_forced = 1 or i_after = 1 or v_before = 1 or v_forced = 1
  echo "ERROR: a measurement failed"
end
let forced_ua = -1e6*i_forced
let vctrl_shift_mv = 1000*(v_before - v_forced)
let residual_na = 1e9*i_after
print forced_ua vctrl_shift_mv residual_na
.endc
.end
