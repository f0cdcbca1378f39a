* Behavioural twin of ring: Md, R and a PMOS tail whose current sets the frequency

.subckt ring md vctrl b0 b1 b2 b3 b4 en out vdd vss
+ params: supply=1.8 betad=6.53m vtp=0.45 ratio=4 rprop=460 cmd=0.3p cvctrl=0.7p
+ fcentre=1.2G bcentre=16 bandstep=1.042 iref=1.6m alpha=1 sharp=5 tin=10p
.param vth={supply/2}
.func softplus(z) {max(z,0)+ln(1+exp(-abs(z)))}
.func square(x) {0.5*{betad}*(0.07*softplus((x-{vtp})/0.07))**2}

* Md, the diode that the DAC pulls on, and R to the tail's gate
bmd vdd md i = square(v(vdd,md))
cmd md vss {cmd}
rprop md vctrl {rprop}
cvctrl vctrl vss {cvctrl}

* tail current, band and frequency
btail tail vss v = {ratio}*square(v(vdd,vctrl))
bband band vss v = (v(b0)>vth)+2*(v(b1)>vth)+4*(v(b2)>vth)+8*(v(b3)>vth)+16*(v(b4)>vth)
bfreq freq vss v = {fcentre}*pwr({bandstep},v(band)-{bcentre})*pwr(v(tail)/{iref},{alpha})
bsupply vdd vss i = v(running)*v(tail)

* en through a smooth threshold and an RC, so that the start does not depend on the time step
brunning vss running i = 1p/{tin}*(0.5*(1+tanh(10*(v(en)-vth)))-v(running))
crunning running vss 1p
rrunning running vss 1e12

* phase in cycles, parked on a whole cycle (out low) while en is low
bphase vss phase i = 1p*(time>0)*(v(running)*v(freq)
+ +(1-v(running))*2e10*(floor(v(phase)+0.5)-v(phase)))
cphase phase vss 1p
rphase phase vss 1e12

bout out vss v = {supply}*0.5*(1-tanh({sharp}*cos(2*pi*v(phase))))
.ends ring
