* comiro core: every analog block of the loop, wired as in doc/blocks.rst

.subckt pll_core ref_in
+ clk_out
+ u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 u16 u17 u18 u19 u20 u21 u22 u23 u24 u25 u26 u27 u28 u29 u30
+ d0 d1 d2 d3 d4
+ b0 b1 b2 b3 b4
+ i0 i1 i2 i3 i4
+ n0 n1 n2 n3 n4
+ pfd_en force order fwd iro_run ring_en cnt_rst fc_gate fc_clear fc_sel pd
+ q0 q1 q2 q3 q4 q5 q6 q7 q8
+ wf0 wf1 wf2 wf3 wf4 wf5 wf6 wf7
+ wb0 wb1 wb2 wb3 wb4 wb5 wb6 wb7
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11
+ vdd vss

* bias and oscillator
xbias pd ib_dac ib_cp ib_iro vdd vss bias
xidac u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 u16 u17 u18 u19 u20 u21 u22 u23 u24 u25 u26 u27 u28 u29 u30
+ d0 d1 d2 d3 d4 ib_dac pd md vdd vss idac
xring md vctrl b0 b1 b2 b3 b4 ring_en ringout vdd vss ring
xoutbuf ringout clk_out vdd vss outbuf

* proportional path
xpfd ref_in fb pfd_en up upb dn dnb vdd vss pfd
xcpump up upb dn dnb force i0 i1 i2 i3 i4 ib_cp vctrl vdd vss cpump

* divider
xprescaler ringout mc prescaled vdd vss prescaler
xcounter prescaled n0 n1 n2 n3 n4 cnt_rst fb mid mc vdd vss counter
xfreq_counter prescaled p0 fc_sel fc_gate fc_clear c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 vdd vss freq_counter

* IRO-TDC
xiro_ctrl ref_in mid order fwd iro_en iro_enb vdd vss iro_ctrl
xiro iro_en iro_enb iro_run ib_iro p0 p1 p2 p3 p4 p5 p6 p7 p8 vdd vss iro
xsampler ref_in p0 p1 p2 p3 p4 p5 p6 p7 p8 q0 q1 q2 q3 q4 q5 q6 q7 q8 vdd vss sampler
xwrap_counter ref_in p0 p4 wf0 wf1 wf2 wf3 wf4 wf5 wf6 wf7
+ wb0 wb1 wb2 wb3 wb4 wb5 wb6 wb7 vdd vss wrap_counter

* wire loads between blocks, estimated from a floorplan of about 150 um by 100 um
cw_md md vss 3f $ ring to idac, short
cw_vctrl vctrl vss 5f $ pump output to the ring's tail gate
cw_ringout ringout vss 8f $ to prescaler and outbuf
cw_prescaled prescaled vss 8f $ to counter and freq_counter
cw_mc mc vss 2f
cw_fb fb vss 10f $ counter to pfd across the core
cw_mid mid vss 10f $ counter to iro_ctrl, routed beside fb
cw_up up vss 3f
cw_upb upb vss 3f
cw_dn dn vss 3f
cw_dnb dnb vss 3f
cw_iro_en iro_en vss 6f $ matched pair to the IRO's shared enable devices
cw_iro_enb iro_enb vss 6f
cw_ref_in ref_in vss 20f $ reference spine to pfd, iro_ctrl, sampler and wrap_counter
cw_ib_dac ib_dac vss 3f
cw_ib_cp ib_cp vss 5f
cw_ib_iro ib_iro vss 5f
cw_p0 p0 vss 4f $ taps to sampler, equal on every tap
cw_p1 p1 vss 4f
cw_p2 p2 vss 4f
cw_p3 p3 vss 4f
cw_p4 p4 vss 4f
cw_p5 p5 vss 4f
cw_p6 p6 vss 4f
cw_p7 p7 vss 4f
cw_p8 p8 vss 4f

.ends pll_core
