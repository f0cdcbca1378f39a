* comiro_cosim in ngspice: start-up timing and DAC preset with the TDC inputs held still

.options num_threads=1 method=trap

vdd vdd 0 1.8
vref ref_src 0 pulse(0 1.8 10n 100p 100p 9.9n 20n)
rref ref_src ref 1k
cref ref 0 20f
vrst rst_src 0 pwl(0 0 25n 0 25.1n 1.8)
rrst rst_src rst_n 1k

* Logic inputs: ref, rst_n, then q, wf, wb and c held low
ain [ref rst_n] [d_ref d_rst_n] to_digital
alow low tie_low
.model to_digital adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model tie_low d_pulldown

acosim [d_ref d_rst_n low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low low low low low low]
+ [u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 u16 u17 u18 u19 u20 u21 u22 u23
+ u24 u25 u26 u27 u28 u29 u30 d0 d1 d2 d3 d4 b0 b1 b2 b3 b4 i0 i1 i2 i3 n0 n1 n2 n3 n4
+ pfd_en force order fwd iro_run ring_en cnt_rst fc_gate fc_clear pd] null logic
.model logic d_cosim(simulation="ivlng" sim_args=["comiro.vvp"] delay=10p)

* Outputs back to analog
aout [u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 u16 u17 u18 u19 u20 u21 u22 u23
+ u24 u25 u26 u27 u28 u29 u30 d0 d1 d2 d3 d4 pfd_en order ring_en cnt_rst]
+ [a_u0 a_u1 a_u2 a_u3 a_u4 a_u5 a_u6 a_u7 a_u8 a_u9 a_u10 a_u11 a_u12 a_u13 a_u14 a_u15
+ a_u16 a_u17 a_u18 a_u19 a_u20 a_u21 a_u22 a_u23 a_u24 a_u25 a_u26 a_u27 a_u28 a_u29 a_u30
+ a_d0 a_d1 a_d2 a_d3 a_d4 a_pfd_en a_order a_ring_en a_cnt_rst] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=100p t_fall=100p)

* DAC code as a voltage, one volt a code
bcode code 0 v = 32*(u(v(a_u0)-0.9)+u(v(a_u1)-0.9)+u(v(a_u2)-0.9)+u(v(a_u3)-0.9)
+ +u(v(a_u4)-0.9)+u(v(a_u5)-0.9)+u(v(a_u6)-0.9)+u(v(a_u7)-0.9)+u(v(a_u8)-0.9)
+ +u(v(a_u9)-0.9)+u(v(a_u10)-0.9)+u(v(a_u11)-0.9)+u(v(a_u12)-0.9)+u(v(a_u13)-0.9)
+ +u(v(a_u14)-0.9)+u(v(a_u15)-0.9)+u(v(a_u16)-0.9)+u(v(a_u17)-0.9)+u(v(a_u18)-0.9)
+ +u(v(a_u19)-0.9)+u(v(a_u20)-0.9)+u(v(a_u21)-0.9)+u(v(a_u22)-0.9)+u(v(a_u23)-0.9)
+ +u(v(a_u24)-0.9)+u(v(a_u25)-0.9)+u(v(a_u26)-0.9)+u(v(a_u27)-0.9)+u(v(a_u28)-0.9)
+ +u(v(a_u29)-0.9)+u(v(a_u30)-0.9))
+ +u(v(a_d0)-0.9)+2*u(v(a_d1)-0.9)+4*u(v(a_d2)-0.9)+8*u(v(a_d3)-0.9)+16*u(v(a_d4)-0.9)
rcode code 0 1meg

.tran 10p 450n 0 100p

.control
run
meas tran t_ring_en when v(a_ring_en)=0.9 rise=1
meas tran t_cnt_rel when v(a_cnt_rst)=0.9 fall=1
meas tran t_pfd_en when v(a_pfd_en)=0.9 rise=1
meas tran t_order when v(a_order)=0.9 fall=1
meas tran dac_code find v(code) at=440n
.endc

.end
