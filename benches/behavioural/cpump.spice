* Behavioural twin of cpump: steered up and down currents of 10 uA times the code

.subckt cpump up upb dn dnb force i0 i1 i2 i3 ib out vdd vss
+ params: supply=1.8 iunit=10u ibnom=20u kup=1 kdn=1 vtn=0.45 betan=1m vsat=0.15
.param vth={supply/2}
.func softplus(z) {max(z,0)+ln(1+exp(-abs(z)))}
.func diode(x) {0.5*{betan}*(0.07*softplus((x-{vtn})/0.07))**2}

* bias input and the code current
bib ib vss i = diode(v(ib))
bicp icp vss v = {iunit}*diode(v(ib))/{ibnom}*((v(i0)>vth)+2*(v(i1)>vth)+4*(v(i2)>vth)+8*(v(i3)>vth))

* each switch follows its differential pair, force holds the up current on
bsink out vss i = {kup}*v(icp)*(v(force) > vth ? 1 : 0.5*(1+tanh(10*v(up,upb)/{supply})))
+ *tanh(max(v(out),0)/{vsat})
bsource vdd out i = {kdn}*v(icp)*0.5*(1+tanh(10*v(dn,dnb)/{supply}))*tanh(max(v(vdd,out),0)/{vsat})
.ends cpump
