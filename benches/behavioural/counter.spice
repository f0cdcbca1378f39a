* Behavioural twin of counter: N/2 prescaler cycles of two or three ring cycles between fb and mid
* Reset presets the count to its last state, so fb rises on the first clock edge after rst falls.
* When N/2 is odd, mc is high through the last prescaler cycle of each half period, which the
* prescaler stretches to three ring cycles.

.subckt counter clk n0 n1 n2 n3 n4 rst fb mid mc vdd vss params: supply=1.8 tq=15p tin=10p
.param vth={supply/2} vlow={0.4*supply} vopen={0.6*supply} kopen={22/supply*1.8}

* input buffers, reset through a smooth threshold
bin vss clk_in i = 1p/{tin}*(v(clk)-v(clk_in))
cclk_in clk_in vss 1p
breset vss reset i = 1p/{tin}*(0.5*(1+tanh(10*(v(rst)-vth)))-v(reset))
creset reset vss 1p
rreset reset vss 1e12

* N/2, prescaler cycles per half period and per period, and the odd-half flag
bhalf half vss v = ((v(n1)>vth)+2*(v(n2)>vth)+4*(v(n3)>vth)+8*(v(n4)>vth))
bcycles cycles vss v = floor(v(half)/2)
bodd odd vss v = v(half)-2*v(cycles)

* count and its decodes
bnow now vss v = floor(v(count)+0.5)
bfb_d fb_d vss v = abs(v(now)-2*v(cycles)+1) < 0.5
bmid_d mid_d vss v = abs(v(now)-v(cycles)+1) < 0.5
bnext next vss v = v(fb_d) > 0.5 ? 0 : v(now)+1
bmc_d mc_d vss v = (v(odd) > 0.5) && ((abs(v(next)-v(cycles)+1) < 0.5) || (abs(v(next)-2*v(cycles)+1) < 0.5))

* count register
bcount_master vss count_master i = 0.5*((1-v(reset))*(v(clk_in) < vlow)
+ *(v(next)-v(count_master))+v(reset)*(2*v(cycles)-1-v(count_master)))
ccount_master count_master vss 1p
rcount_master count_master vss 1e12
bcount vss count i = 1p/{tq}*((1-v(reset))*0.5*(1+tanh(kopen*(v(clk_in)-vopen)))
+ *(v(count_master)-v(count))+10*v(reset)*(2*v(cycles)-1-v(count)))
ccount count vss 1p
rcount count vss 1e12

* fb and mid retiming flip-flops, matched
bfb_master vss fb_master i = 0.5*((1-v(reset))*(v(clk_in) < vlow)*(v(fb_d)-v(fb_master))
+ -v(reset)*v(fb_master))
cfb_master fb_master vss 1p
rfb_master fb_master vss 1e12
bfb vss fb i = 1p/{tq}*((1-v(reset))*0.5*(1+tanh(kopen*(v(clk_in)-vopen)))
+ *((v(fb_master) > 0.5 ? {supply} : 0)-v(fb))-10*v(reset)*v(fb))
cfb fb vss 1p
rfb fb vss 1e12

bmid_master vss mid_master i = 0.5*((1-v(reset))*(v(clk_in) < vlow)*(v(mid_d)-v(mid_master))
+ -v(reset)*v(mid_master))
cmid_master mid_master vss 1p
rmid_master mid_master vss 1e12
bmid vss mid i = 1p/{tq}*((1-v(reset))*0.5*(1+tanh(kopen*(v(clk_in)-vopen)))
+ *((v(mid_master) > 0.5 ? {supply} : 0)-v(mid))-10*v(reset)*v(mid))
cmid mid vss 1p
rmid mid vss 1e12

* mc, retimed with fb and mid
bmc_master vss mc_master i = 0.5*((1-v(reset))*(v(clk_in) < vlow)*(v(mc_d)-v(mc_master))
+ -v(reset)*v(mc_master))
cmc_master mc_master vss 1p
rmc_master mc_master vss 1e12
bmc vss mc i = 1p/{tq}*((1-v(reset))*0.5*(1+tanh(kopen*(v(clk_in)-vopen)))
+ *((v(mc_master) > 0.5 ? {supply} : 0)-v(mc))-10*v(reset)*v(mc))
cmc mc vss 1p
rmc mc vss 1e12
.ends counter
