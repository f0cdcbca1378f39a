* Behavioural twin of outbuf: a non-inverting driver with a set delay

.subckt outbuf in out vdd vss params: supply=1.8 delay=80p rout=50

* the delay is the half-way time of one RC pole
bdelay vss late i = 1p/({delay}/0.693)*(v(in)-v(late))
clate late vss 1p
rlate late vss 1e12

bdrive drive vss v = {supply}*0.5*(1+tanh(6*(v(late)/{supply}-0.5))/tanh(3))
rout drive out {rout}
.ends outbuf
