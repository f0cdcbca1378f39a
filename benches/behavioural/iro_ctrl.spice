* Behavioural twin of iro_ctrl: en = r xor m, where m toggles on each rising mid and r takes
* m xor order on each rising ref

.subckt iro_ctrl ref mid order fwd en enb vdd vss params: supply=1.8 tq=15p tin=10p
.param vth={supply/2} vlow={0.4*supply} vopen={0.6*supply} kopen={22/supply*1.8}

* input buffers
bref vss ref_in i = 1p/{tin}*(v(ref)-v(ref_in))
cref ref_in vss 1p
bmid vss mid_in i = 1p/{tin}*(v(mid)-v(mid_in))
cmid mid_in vss 1p

* m toggles on mid
btoggle_master vss toggle_master i = 0.5*(v(mid_in) < vlow)*((v(toggle) < 0.5)-v(toggle_master))
ctoggle_master toggle_master vss 1p
rtoggle_master toggle_master vss 1e12
btoggle vss toggle i = 1p/{tq}*0.5*(1+tanh(kopen*(v(mid_in)-vopen)))
+ *((v(toggle_master) > 0.5)-v(toggle))
ctoggle toggle vss 1p
rtoggle toggle vss 1e12

* r takes m xor order on ref
bref_master vss ref_master i = 0.5*(v(ref_in) < vlow)
+ *(((v(toggle) > 0.5) != (v(order) > vth))-v(ref_master))
cref_master ref_master vss 1p
rref_master ref_master vss 1e12
bref_state vss ref_state i = 1p/{tq}*0.5*(1+tanh(kopen*(v(ref_in)-vopen)))
+ *((v(ref_master) > 0.5)-v(ref_state))
cref_state ref_state vss 1p
rref_state ref_state vss 1e12

* en and its complement from the same expression, fwd forcing forward
benable enable vss v = v(fwd) > vth ? 1 : v(ref_state)+v(toggle)-2*v(ref_state)*v(toggle)
ben en vss v = {supply}*v(enable)
benb enb vss v = {supply}*(1-v(enable))
.ends iro_ctrl
