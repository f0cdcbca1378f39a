* Behavioural twin of idac: floor plus code LSBs sunk from the ring's md node

.subckt idac u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 u16 u17 u18 u19 u20
+ u21 u22 u23 u24 u25 u26 u27 u28 u29 u30 d0 d1 d2 d3 d4 ib pd out vdd vss
+ params: supply=1.8 ifloor=370u ilsb=58.65n ibnom=20u vtn=0.45 betan=1m vsat=0.1
.param vth={supply/2}
.func softplus(z) {max(z,0)+ln(1+exp(-abs(z)))}
.func diode(x) {0.5*{betan}*(0.07*softplus((x-{vtn})/0.07))**2}

* bias input, an NMOS diode whose current scales the output
bib ib vss i = diode(v(ib))

* code = 32 msb + lsb, the msb as a count of thermometer lines
bcode code vss v = 32*((v(u0)>vth)+(v(u1)>vth)+(v(u2)>vth)+(v(u3)>vth)+(v(u4)>vth)
+ +(v(u5)>vth)+(v(u6)>vth)+(v(u7)>vth)+(v(u8)>vth)+(v(u9)>vth)+(v(u10)>vth)+(v(u11)>vth)
+ +(v(u12)>vth)+(v(u13)>vth)+(v(u14)>vth)+(v(u15)>vth)+(v(u16)>vth)+(v(u17)>vth)
+ +(v(u18)>vth)+(v(u19)>vth)+(v(u20)>vth)+(v(u21)>vth)+(v(u22)>vth)+(v(u23)>vth)
+ +(v(u24)>vth)+(v(u25)>vth)+(v(u26)>vth)+(v(u27)>vth)+(v(u28)>vth)+(v(u29)>vth)
+ +(v(u30)>vth))
+ +(v(d0)>vth)+2*(v(d1)>vth)+4*(v(d2)>vth)+8*(v(d3)>vth)+16*(v(d4)>vth)

* output sink, off with pd
bout out vss i = diode(v(ib))/{ibnom}*(v(pd) > vth ? 0 : 1)*({ifloor}+{ilsb}*v(code))
+ *tanh(max(v(out),0)/{vsat})
.ends idac
