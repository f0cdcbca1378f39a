* Behavioural twin of pfd: two set flip-flops cleared together after a reset delay

.subckt pfd ref fb en up upb dn dnb vdd vss params: supply=1.8 treset=150p tq=15p tin=10p
.param vth={supply/2} vlow={0.4*supply} vopen={0.6*supply} kopen={22/supply*1.8}

* input buffers
bref vss ref_in i = 1p/{tin}*(v(ref)-v(ref_in))
cref ref_in vss 1p
bfb vss fb_in i = 1p/{tin}*(v(fb)-v(fb_in))
cfb fb_in vss 1p

* clear after both are set (held until both are nearly cleared), or while en is low; the 15 ps
* makes up for the early threshold at which both count as set, so the overlap is treset
bboth vss both i = 1p/(({treset}+15p)/0.693)*(((v(up_state) > 0.15) && (v(dn_state) > 0.15))-v(both))
cboth both vss 1p
rboth both vss 1e12
bclear clear vss v = 1-0.5*(1+tanh(10*(v(en)-vth)))*0.5*(1-tanh(40*(v(both)-0.5)))

* up flip-flop, D tied high
bup_master vss up_master i = 0.5*((1-v(clear))*(v(ref_in) < vlow)*(1-v(up_master))
+ -v(clear)*v(up_master))
cup_master up_master vss 1p
rup_master up_master vss 1e12
bup_state vss up_state i = 1p/{tq}*((1-v(clear))*0.5*(1+tanh(kopen*(v(ref_in)-vopen)))
+ *((v(up_master) > 0.5)-v(up_state))-10*v(clear)*v(up_state))
cup_state up_state vss 1p
rup_state up_state vss 1e12

* dn flip-flop
bdn_master vss dn_master i = 0.5*((1-v(clear))*(v(fb_in) < vlow)*(1-v(dn_master))
+ -v(clear)*v(dn_master))
cdn_master dn_master vss 1p
rdn_master dn_master vss 1e12
bdn_state vss dn_state i = 1p/{tq}*((1-v(clear))*0.5*(1+tanh(kopen*(v(fb_in)-vopen)))
+ *((v(dn_master) > 0.5)-v(dn_state))-10*v(clear)*v(dn_state))
cdn_state dn_state vss 1p
rdn_state dn_state vss 1e12

* outputs and their complements
bup up vss v = {supply}*0.5*(1+tanh(10*(v(up_state)-0.5)))
bupb upb vss v = {supply}*0.5*(1-tanh(10*(v(up_state)-0.5)))
bdn dn vss v = {supply}*0.5*(1+tanh(10*(v(dn_state)-0.5)))
bdnb dnb vss v = {supply}*0.5*(1-tanh(10*(v(dn_state)-0.5)))
.ends pfd
