* Behavioural twin of wrap_counter: two XSPICE Johnson counters of the IRO's wraps, sampled on ref
* Counting is done by digital events so that a count is never left half made, which analog
* latches did when the IRO turned round close to a p0 edge. Stage 0 of each counter takes the
* complement of stage 7, and each stage holds while p4 is high.

.subckt wrap_counter ref p0 p4 wf0 wf1 wf2 wf3 wf4 wf5 wf6 wf7 wb0 wb1 wb2 wb3 wb4 wb5 wb6 wb7
+ vdd vss params: supply=1.8 tcount=10p tq=30p tedge=50p

* inputs to the digital domain
ain [ref p0 p4] [d_ref d_p0 d_p4] to_digital
.model to_digital adc_bridge(in_low={supply/2} in_high={supply/2} rise_delay=1p fall_delay=1p)
ap0_fall d_p0 d_p0_fall invert
.model invert d_inverter(rise_delay=1p fall_delay=1p)

* stage input: own state while p4 is high, else the stage before
.model hold_or_shift d_lut(rise_delay=1p fall_delay=1p table_values="00011011")
.model stage d_dff(clk_delay={tcount} set_delay={tcount} reset_delay={tcount} rise_delay=1p fall_delay=1p)
.model sample d_dff(clk_delay={tq} set_delay={tq} reset_delay={tq} rise_delay=1p fall_delay=1p)

* forward count on rising p0
af_next0 [d_p4 f0 fn7] f_next0 hold_or_shift
af_next1 [d_p4 f1 f0] f_next1 hold_or_shift
af_next2 [d_p4 f2 f1] f_next2 hold_or_shift
af_next3 [d_p4 f3 f2] f_next3 hold_or_shift
af_next4 [d_p4 f4 f3] f_next4 hold_or_shift
af_next5 [d_p4 f5 f4] f_next5 hold_or_shift
af_next6 [d_p4 f6 f5] f_next6 hold_or_shift
af_next7 [d_p4 f7 f6] f_next7 hold_or_shift
af_stage0 f_next0 d_p0 null null f0 fn0 stage
af_stage1 f_next1 d_p0 null null f1 fn1 stage
af_stage2 f_next2 d_p0 null null f2 fn2 stage
af_stage3 f_next3 d_p0 null null f3 fn3 stage
af_stage4 f_next4 d_p0 null null f4 fn4 stage
af_stage5 f_next5 d_p0 null null f5 fn5 stage
af_stage6 f_next6 d_p0 null null f6 fn6 stage
af_stage7 f_next7 d_p0 null null f7 fn7 stage

* backward count on falling p0
ab_next0 [d_p4 b0 bn7] b_next0 hold_or_shift
ab_next1 [d_p4 b1 b0] b_next1 hold_or_shift
ab_next2 [d_p4 b2 b1] b_next2 hold_or_shift
ab_next3 [d_p4 b3 b2] b_next3 hold_or_shift
ab_next4 [d_p4 b4 b3] b_next4 hold_or_shift
ab_next5 [d_p4 b5 b4] b_next5 hold_or_shift
ab_next6 [d_p4 b6 b5] b_next6 hold_or_shift
ab_next7 [d_p4 b7 b6] b_next7 hold_or_shift
ab_stage0 b_next0 d_p0_fall null null b0 bn0 stage
ab_stage1 b_next1 d_p0_fall null null b1 bn1 stage
ab_stage2 b_next2 d_p0_fall null null b2 bn2 stage
ab_stage3 b_next3 d_p0_fall null null b3 bn3 stage
ab_stage4 b_next4 d_p0_fall null null b4 bn4 stage
ab_stage5 b_next5 d_p0_fall null null b5 bn5 stage
ab_stage6 b_next6 d_p0_fall null null b6 bn6 stage
ab_stage7 b_next7 d_p0_fall null null b7 bn7 stage

* samples on ref, then back to analog
af_sample0 f0 d_ref null null fs0 null sample
af_sample1 f1 d_ref null null fs1 null sample
af_sample2 f2 d_ref null null fs2 null sample
af_sample3 f3 d_ref null null fs3 null sample
af_sample4 f4 d_ref null null fs4 null sample
af_sample5 f5 d_ref null null fs5 null sample
af_sample6 f6 d_ref null null fs6 null sample
af_sample7 f7 d_ref null null fs7 null sample
ab_sample0 b0 d_ref null null bs0 null sample
ab_sample1 b1 d_ref null null bs1 null sample
ab_sample2 b2 d_ref null null bs2 null sample
ab_sample3 b3 d_ref null null bs3 null sample
ab_sample4 b4 d_ref null null bs4 null sample
ab_sample5 b5 d_ref null null bs5 null sample
ab_sample6 b6 d_ref null null bs6 null sample
ab_sample7 b7 d_ref null null bs7 null sample
aout [fs0 fs1 fs2 fs3 fs4 fs5 fs6 fs7 bs0 bs1 bs2 bs3 bs4 bs5 bs6 bs7]
+ [wf0 wf1 wf2 wf3 wf4 wf5 wf6 wf7 wb0 wb1 wb2 wb3 wb4 wb5 wb6 wb7] to_analog
.model to_analog dac_bridge(out_low=0 out_high={supply} out_undef=0 t_rise={tedge} t_fall={tedge})
.ends wrap_counter
