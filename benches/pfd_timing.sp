* comiro pfd: pulse widths, reset overlap, output skew and enable, loaded by the pump
* Typical corner. For slow and fast, change the .lib corner, vs and .temp.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/pfd.spice
.include ../cells/cpump.spice
.options num_threads=1 method=trap
.param vs=1.8
.temp 27
.csparam vsup={vs}

vdd vdd 0 {vs}
vforce force 0 0
vi0 i0 0 {vs}
vi1 i1 0 {vs}
vi2 i2 0 0
vi3 i3 0 0
iib vdd ib 20u

* ref every 20 ns from 5 ns, through 1 kOhm with 100 ps edges
vrefs refs 0 pulse(0 {vs} 5n 100p 100p 9.9n 20n)
rref refs ref 1k

* fb: aligned at 5 and 25 ns, 100 ps late at 45 ns, 100 ps early at 65 ns,
* missing at 85 and 105 ns, aligned again from 125 ns
vfbs fbs 0 pwl(0 0 5n 0 5.1n {vs} 15n {vs} 15.1n 0 25n 0 25.1n {vs} 35n {vs} 35.1n 0
+ 45.1n 0 45.2n {vs} 55.1n {vs} 55.2n 0 64.9n 0 65n {vs} 74.9n {vs} 75n 0
+ 125n 0 125.1n {vs} 135n {vs} 135.1n 0 145n 0 145.1n {vs} 155n {vs} 155.1n 0)
rfb fbs fb 1k

* en rises and falls with ref's falling edge
vens ens 0 pwl(0 0 15n 0 15.1n {vs} 135n {vs} 135.1n 0)
ren ens en 1k

xpfd ref fb en up upb dn dnb vdd 0 pfd
xcp up upb dn dnb force i0 i1 i2 i3 ib vctrl vdd 0 cpump
vctrl vctrl 0 0.93

.save v(ref) v(fb) v(up) v(upb) v(dn) v(dnb)
.tran 5p 160n

.control
run
let h = vsup/2
* aligned cycle at 25 ns
meas tran t_up_r when v(up)=$&h rise=1 td=20n
meas tran t_up_f when v(up)=$&h fall=1 td=20n
meas tran t_dn_r when v(dn)=$&h rise=1 td=20n
meas tran t_dn_f when v(dn)=$&h fall=1 td=20n
meas tran t_upb_f when v(upb)=$&h fall=1 td=20n
meas tran t_upb_r when v(upb)=$&h rise=1 td=20n
meas tran t_dnb_f when v(dnb)=$&h fall=1 td=20n
meas tran t_dnb_r when v(dnb)=$&h rise=1 td=20n
meas tran t_ref when v(ref)=$&h rise=1 td=20n
meas tran t_fb when v(fb)=$&h rise=1 td=20n
* fb 100 ps late at 45 ns and 100 ps early at 65 ns
meas tran up_late trig v(up) val=$&h rise=1 td=40n targ v(up) val=$&h fall=1 td=40n
meas tran dn_late trig v(dn) val=$&h rise=1 td=40n targ v(dn) val=$&h fall=1 td=40n
meas tran up_early trig v(up) val=$&h rise=1 td=60n targ v(up) val=$&h fall=1 td=60n
meas tran dn_early trig v(dn) val=$&h rise=1 td=60n targ v(dn) val=$&h fall=1 td=60n
* fb missing: up must hold high, dn low
meas tran up_hold_min min v(up) from=86n to=124n
meas tran dn_hold_max max v(dn) from=86n to=124n
* en low
meas tran up_off_max max v(up) from=0 to=15n
meas tran dn_off_max max v(dn) from=0 to=15n
meas tran up_off2_max max v(up) from=137n to=160n
meas tran dn_off2_max max v(dn) from=137n to=160n

let ref_to_up_ps = 1e12*(t_up_r - t_ref)
let fb_to_dn_ps = 1e12*(t_dn_r - t_fb)
let overlap_ps = 1e12*(min(t_up_f, t_dn_f) - max(t_up_r, t_dn_r))
let up_upb_rise_ps = 1e12*(t_upb_f - t_up_r)
let up_upb_fall_ps = 1e12*(t_upb_r - t_up_f)
let dn_dnb_rise_ps = 1e12*(t_dnb_f - t_dn_r)
let dn_dnb_fall_ps = 1e12*(t_dnb_r - t_dn_f)
let width_diff_late_ps = 1e12*(up_late - dn_late)
let width_diff_early_ps = 1e12*(dn_early - up_early)
print ref_to_up_ps fb_to_dn_ps overlap_ps
print up_upb_rise_ps up_upb_fall_ps dn_dnb_rise_ps dn_dnb_fall_ps
print width_diff_late_ps width_diff_early_ps
if up_hold_min < 0.9*vsup or dn_hold_max > 0.1*vsup
  echo "ERROR: outputs do not hold while fb is missing"
end
if up_off_max > 0.1*vsup or dn_off_max > 0.1*vsup or up_off2_max > 0.1*vsup or dn_off2_max > 0.1*vsup
  echo "ERROR: outputs pulse while en is low"
end
.endc
.end
