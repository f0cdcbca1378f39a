* Behavioural twin of sampler: nine flip-flops on the rising ref
* Each master listens only while ref rises from a tenth to nearly half of the supply, so that it
* does not follow the taps between samples, and its window closes smoothly so that the sampling
* instant does not depend on the time step.

.subckt sampler ref p0 p1 p2 p3 p4 p5 p6 p7 p8 q0 q1 q2 q3 q4 q5 q6 q7 q8 vdd vss
+ params: supply=1.8 tq=30p tin=10p

.subckt sampler_flop d clk q vss params: supply=1.8 tq=30p
bmaster vss master i = 0.2*(v(clk) > {0.1*supply})*0.5*(1-tanh({40/supply}*(v(clk)-{0.45*supply})))
+ *((v(d) > {supply/2})-v(master))
cmaster master vss 1p
rmaster master vss 1e12
bslave vss q i = 1p/{tq}*0.5*(1+tanh({22*1.8/supply}*(v(clk)-{0.6*supply})))
+ *((v(master) > 0.5 ? {supply} : 0)-v(q))
cslave q vss 1p
rslave q vss 1e12
.ends sampler_flop

* clock buffer, then one flip-flop a tap
bclk vss clk i = 1p/{tin}*(v(ref)-v(clk))
cclk clk vss 1p
x0 p0 clk q0 vss sampler_flop supply={supply} tq={tq}
x1 p1 clk q1 vss sampler_flop supply={supply} tq={tq}
x2 p2 clk q2 vss sampler_flop supply={supply} tq={tq}
x3 p3 clk q3 vss sampler_flop supply={supply} tq={tq}
x4 p4 clk q4 vss sampler_flop supply={supply} tq={tq}
x5 p5 clk q5 vss sampler_flop supply={supply} tq={tq}
x6 p6 clk q6 vss sampler_flop supply={supply} tq={tq}
x7 p7 clk q7 vss sampler_flop supply={supply} tq={tq}
x8 p8 clk q8 vss sampler_flop supply={supply} tq={tq}
.ends sampler
