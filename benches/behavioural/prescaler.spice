* Behavioural twin of prescaler: divide by 2, or by 3 when mc is high
* The output is high for the first input cycle of each output cycle. mc is sampled at the second
* input edge of the cycle, where a divide by 2 would end, and a high mc adds a third input cycle.

.subckt prescaler in mc out vdd vss params: supply=1.8 tq=15p tin=10p
.param vth={supply/2} vlow={0.4*supply} vopen={0.6*supply} kopen={22/supply*1.8}

* input buffer
bin vss clk i = 1p/{tin}*(v(in)-v(clk))
cclk clk vss 1p

* next state: out rises after the second low cycle unless mc asks for a third, which extra marks
bhigh high vss v = v(out) > vth
bnext_out next_out vss v = (v(high) < 0.5) && ((v(extra) > 0.5) || (v(mc) < vth))
bnext_extra next_extra vss v = (v(high) < 0.5) && (v(extra) < 0.5) && (v(mc) > vth)

* registers: each master follows while the input is low, each slave takes it as the input rises
bout_master vss out_master i = 0.5*(v(clk) < vlow)*(v(next_out)-v(out_master))
cout_master out_master vss 1p
rout_master out_master vss 1e12
bout vss out i = 1p/{tq}*0.5*(1+tanh(kopen*(v(clk)-vopen)))*((v(out_master) > 0.5 ? {supply} : 0)-v(out))
cout out vss 1p
rout out vss 1e12

bextra_master vss extra_master i = 0.5*(v(clk) < vlow)*(v(next_extra)-v(extra_master))
cextra_master extra_master vss 1p
rextra_master extra_master vss 1e12
bextra vss extra i = 1p/{tq}*0.5*(1+tanh(kopen*(v(clk)-vopen)))*(v(extra_master)-v(extra))
cextra extra vss 1p
rextra extra vss 1e12
.ends prescaler
