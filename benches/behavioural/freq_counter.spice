* Behavioural twin of freq_counter: a twelve-bit XSPICE ripple counter

.subckt freq_counter in gate clear c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 vdd vss
+ params: supply=1.8 tedge=50p

* gated clock, formed before the bridge so that a closed gate costs no events
bclock clock vss v = v(gate) > {supply/2} ? v(in) : 0
ain [clock clear] [d_clock d_clear] to_digital
.model to_digital adc_bridge(in_low={supply/2} in_high={supply/2} rise_delay=1p fall_delay=1p)
aone one tie_high
.model tie_high d_pullup

* each stage toggles on the falling edge of the one before
at0 one d_clock null d_clear q0 n0 toggle
at1 one n0 null d_clear q1 n1 toggle
at2 one n1 null d_clear q2 n2 toggle
at3 one n2 null d_clear q3 n3 toggle
at4 one n3 null d_clear q4 n4 toggle
at5 one n4 null d_clear q5 n5 toggle
at6 one n5 null d_clear q6 n6 toggle
at7 one n6 null d_clear q7 n7 toggle
at8 one n7 null d_clear q8 n8 toggle
at9 one n8 null d_clear q9 n9 toggle
at10 one n9 null d_clear q10 n10 toggle
at11 one n10 null d_clear q11 n11 toggle
.model toggle d_tff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=20p fall_delay=20p)

aout [q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11] [c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11] to_analog
.model to_analog dac_bridge(out_low=0 out_high={supply} t_rise={tedge} t_fall={tedge})
.ends freq_counter
