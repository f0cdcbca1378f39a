* Behavioural twin of iro: a phase that runs forward while en is high and backward while low
* Tap j is high for half a turn from j/18 of a turn, inverted on odd taps, so that the taps form
* the 18-state Johnson sequence and p0 rises as the fine phase wraps from 17 to 0.

.subckt iro en enb run ib p0 p1 p2 p3 p4 p5 p6 p7 p8 vdd vss
+ params: supply=1.8 firo=1G mismatch=0 kib=1 ibnom=20u vtn=0.45 betan=1m sharp=8 start=9
+ tin=10p
.param vth={supply/2}
.func softplus(z) {max(z,0)+ln(1+exp(-abs(z)))}
.func diode(x) {0.5*{betan}*(0.07*softplus((x-{vtn})/0.07))**2}

* bias input
bib ib vss i = diode(v(ib))

* phase in turns, starting half a turn from the wrap; mismatch is the forward minus
* backward frequency over their mean
bdirection direction vss v = tanh(4*v(en,enb)/{supply})/tanh(4)
brunning vss running i = 1p/{tin}*(0.5*(1+tanh(10*(v(run)-vth)))-v(running))
crunning running vss 1p
rrunning running vss 1e12
brate rate vss v = v(running)*{firo}*pwr(diode(v(ib))/{ibnom},{kib})
+ *v(direction)*(1+{mismatch}/2*v(direction))
bphase vss phase i = 1p*(time>0)*v(rate)+1e-12*({start}/18-v(phase))
cphase phase vss 1p

bp0 p0 vss v = {supply}*0.5*(1+tanh({sharp}*sin(2*pi*v(phase))))
bp1 p1 vss v = {supply}*0.5*(1-tanh({sharp}*sin(2*pi*(v(phase)-1/18))))
bp2 p2 vss v = {supply}*0.5*(1+tanh({sharp}*sin(2*pi*(v(phase)-2/18))))
bp3 p3 vss v = {supply}*0.5*(1-tanh({sharp}*sin(2*pi*(v(phase)-3/18))))
bp4 p4 vss v = {supply}*0.5*(1+tanh({sharp}*sin(2*pi*(v(phase)-4/18))))
bp5 p5 vss v = {supply}*0.5*(1-tanh({sharp}*sin(2*pi*(v(phase)-5/18))))
bp6 p6 vss v = {supply}*0.5*(1+tanh({sharp}*sin(2*pi*(v(phase)-6/18))))
bp7 p7 vss v = {supply}*0.5*(1-tanh({sharp}*sin(2*pi*(v(phase)-7/18))))
bp8 p8 vss v = {supply}*0.5*(1+tanh({sharp}*sin(2*pi*(v(phase)-8/18))))
.ends iro
