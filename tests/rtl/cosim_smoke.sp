* comiro_cosim in ngspice: start from presets with the TDC and counter inputs held low

.options num_threads=1 method=trap

vdd vdd 0 1.8
vref ref_src 0 pulse(0 1.8 10n 100p 100p 9.9n 20n)
rref ref_src ref 1k
cref ref 0 20f
vrst rst_src 0 pwl(0 0 25n 0 25.1n 1.8)
rrst rst_src rst_n 1k
crst rst_n 0 20f

* Logic inputs at 0.3 and 0.7 of the supply, each loaded with 5 fF
cref_load ref 0 5f
crst_load rst_n 0 5f
ain [ref rst_n] [d_ref d_rst_n] to_digital
alow low tie_low
.model to_digital adc_bridge(in_low=0.54 in_high=1.26 rise_delay=1p fall_delay=1p)
.model tie_low d_pulldown

acosim [d_ref d_rst_n low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low low low low low low]
+ [u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 u16 u17 u18 u19 u20 u21 u22 u23
+ u24 u25 u26 u27 u28 u29 u30 d0 d1 d2 d3 d4 b0 b1 b2 b3 b4 i0 i1 i2 i3 i4 n0 n1 n2 n3 n4
+ pfd_en force order fwd iro_run ring_en cnt_rst fc_gate fc_clear fc_sel pd] null logic
.model logic d_cosim(simulation="ivlng" sim_args=["comiro.vvp"] delay=10p)

* Outputs back to analog
aout [u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 u16 u17 u18 u19 u20 u21 u22 u23
+ u24 u25 u26 u27 u28 u29 u30 d0 d1 d2 d3 d4 b0 b1 b2 b3 b4 i0 i1 i2 i3 i4 n0 n1 n2 n3 n4
+ pfd_en order ring_en cnt_rst pd]
+ [a_u0 a_u1 a_u2 a_u3 a_u4 a_u5 a_u6 a_u7 a_u8 a_u9 a_u10 a_u11 a_u12 a_u13 a_u14 a_u15
+ a_u16 a_u17 a_u18 a_u19 a_u20 a_u21 a_u22 a_u23 a_u24 a_u25 a_u26 a_u27 a_u28 a_u29 a_u30
+ a_d0 a_d1 a_d2 a_d3 a_d4 a_b0 a_b1 a_b2 a_b3 a_b4 a_i0 a_i1 a_i2 a_i3 a_i4
+ a_n0 a_n1 a_n2 a_n3 a_n4 a_pfd_en a_order a_ring_en a_cnt_rst a_pd] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=100p t_fall=100p)

* DAC code, band, pump code and N as voltages, one volt a unit
bcode code 0 v = 32*(u(v(a_u0)-0.9)+u(v(a_u1)-0.9)+u(v(a_u2)-0.9)+u(v(a_u3)-0.9)
+ +u(v(a_u4)-0.9)+u(v(a_u5)-0.9)+u(v(a_u6)-0.9)+u(v(a_u7)-0.9)+u(v(a_u8)-0.9)
+ +u(v(a_u9)-0.9)+u(v(a_u10)-0.9)+u(v(a_u11)-0.9)+u(v(a_u12)-0.9)+u(v(a_u13)-0.9)
+ +u(v(a_u14)-0.9)+u(v(a_u15)-0.9)+u(v(a_u16)-0.9)+u(v(a_u17)-0.9)+u(v(a_u18)-0.9)
+ +u(v(a_u19)-0.9)+u(v(a_u20)-0.9)+u(v(a_u21)-0.9)+u(v(a_u22)-0.9)+u(v(a_u23)-0.9)
+ +u(v(a_u24)-0.9)+u(v(a_u25)-0.9)+u(v(a_u26)-0.9)+u(v(a_u27)-0.9)+u(v(a_u28)-0.9)
+ +u(v(a_u29)-0.9)+u(v(a_u30)-0.9))
+ +u(v(a_d0)-0.9)+2*u(v(a_d1)-0.9)+4*u(v(a_d2)-0.9)+8*u(v(a_d3)-0.9)+16*u(v(a_d4)-0.9)
rcode code 0 1meg
bband band 0 v = u(v(a_b0)-0.9)+2*u(v(a_b1)-0.9)+4*u(v(a_b2)-0.9)+8*u(v(a_b3)-0.9)
+ +16*u(v(a_b4)-0.9)
rband band 0 1meg
bicp icp 0 v = u(v(a_i0)-0.9)+2*u(v(a_i1)-0.9)+4*u(v(a_i2)-0.9)+8*u(v(a_i3)-0.9)
+ +16*u(v(a_i4)-0.9)
ricp icp 0 1meg
bn nval 0 v = u(v(a_n0)-0.9)+2*u(v(a_n1)-0.9)+4*u(v(a_n2)-0.9)+8*u(v(a_n3)-0.9)
+ +16*u(v(a_n4)-0.9)
rn nval 0 1meg

.tran 10p 900n 0 100p

.control
run
meas tran t_pd when v(a_pd)=0.9 fall=1
meas tran t_ring_en when v(a_ring_en)=0.9 rise=1
meas tran t_cnt_rel when v(a_cnt_rst)=0.9 fall=1
meas tran t_pfd_en when v(a_pfd_en)=0.9 rise=1
meas tran t_order when v(a_order)=0.9 fall=1
* the DAC is read inside the accumulator hold, before its noise shaper starts toggling the LSB
meas tran dac_code find v(code) at=760n
meas tran band_code find v(band) at=880n
meas tran icp_code find v(icp) at=880n
meas tran n_code find v(nval) at=880n
.endc

.end
