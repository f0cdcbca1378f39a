* Behavioural twin of bias: three 20 uA sources with a first-order start-up

.subckt bias pd ib_dac ib_cp ib_iro vdd vss params: supply=1.8 ibias=20u tstart=20n vsat=0.1

* start-up state, 1 when running
bon vss on i = 1p/{tstart}*((v(pd) > {supply/2} ? 0 : 1)-v(on))
con on vss 1p
ron on vss 1e12

* outputs, each into the consumer's NMOS diode
bdac vdd ib_dac i = {ibias}*v(on)*tanh(max(v(vdd,ib_dac),0)/{vsat})
bcp vdd ib_cp i = {ibias}*v(on)*tanh(max(v(vdd,ib_cp),0)/{vsat})
biro vdd ib_iro i = {ibias}*v(on)*tanh(max(v(vdd,ib_iro),0)/{vsat})
.ends bias
