* ring: three-stage current-starved ring with its control network and band bank

.subckt ring md vctrl b0 b1 b2 b3 b4 en out vdd vss

* control network
xmd md md vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=3 $ 1:10 with the tail, Vov about 0.25 V
xr md vctrl vss sky130_fd_pr__res_high_po_5p73 l=7.45 $ about 490 Ohm, sets Kp near 0.006 per uA of pump current
xtail vr vctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=30 $ 0.9 to 1.4 mA, saturated down to vdd - vr = 0.45 V

* stage 1, a NAND with en
xp1 n1 n3 vr vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58 m=4 $ lvt at its shortest, L = 0.5 loses a quarter of the top band
xpe n1 ena vr vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds n1 high while stopped
xn1 n1 n3 x1 vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.3 ad=4.06 as=4.06 pd=28.58 ps=28.58 m=2 $ twice the minimum length
xne x1 ena vss vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 m=4 $ four times xn1's strength, so stage 1 keeps the others' delay

* stages 2 and 3
xp2 n2 n1 vr vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58 m=4
xn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.3 ad=4.06 as=4.06 pd=28.58 ps=28.58 m=2
xp3 n3 n2 vr vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58 m=4
xn3 n3 n2 vss vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.3 ad=4.06 as=4.06 pd=28.58 ps=28.58 m=2

* band bank, 16.4 fF times 2^i a stage, switched in while b[i] = 0
* Each switch is 0.09 um wide per fF of its capacitor, so every bit keeps the same on-resistance time
* constant and the same share of off-state residue, and the weights stay binary. While a capacitor is
* out, its bottom plate is held at vdd by a resistor of 4 ns over its capacitance, so the plate's
* level settles linearly with one short time constant. The xh follower only pulls a plate up in the
* first periods after a band change and is off once the resistor has lifted the plate's lowest point
* above vdd - Vt. The three stages' resistors of a bit share one hold switch, whose node carries DC.
* The resistors are res_high_po, because ngspice drops the temperature coefficient of res_xhigh_po.
xc10 n1 k10 sky130_fd_pr__cap_mim_m3_1 w=2.72 l=2.72
xc11 n1 k11 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xc12 n1 k12 sky130_fd_pr__cap_mim_m3_1 w=5.58 l=5.58
xc13 n1 k13 sky130_fd_pr__cap_mim_m3_1 w=7.96 l=7.96
xc14 n1 k14 sky130_fd_pr__cap_mim_m3_1 w=11.31 l=11.31
xs10 k10 nb0 vss vss sky130_fd_pr__nfet_01v8 w=1.44 l=0.15 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
xs11 k11 nb1 vss vss sky130_fd_pr__nfet_01v8 w=2.88 l=0.15 ad=0.8352 as=0.8352 pd=6.34 ps=6.34
xs12 k12 nb2 vss vss sky130_fd_pr__nfet_01v8 w=5.76 l=0.15 ad=1.67 as=1.67 pd=12.1 ps=12.1
xs13 k13 nb3 vss vss sky130_fd_pr__nfet_01v8 w=5.76 l=0.15 ad=1.67 as=1.67 pd=12.1 ps=12.1 m=2
xs14 k14 nb4 vss vss sky130_fd_pr__nfet_01v8 w=5.76 l=0.15 ad=1.67 as=1.67 pd=12.1 ps=12.1 m=4
xh10 vdd b0 k10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh11 vdd b1 k11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh12 vdd b2 k12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh13 vdd b3 k13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xh14 vdd b4 k14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=3
xr10a k10 r10a vss sky130_fd_pr__res_high_po_0p35 l=73.7 $ 223 kOhm in three pieces, so only 1.3 fF of the poly's own capacitance sits on the plate
xr10b r10a r10b vss sky130_fd_pr__res_high_po_0p35 l=73.7
xr10c r10b h0 vss sky130_fd_pr__res_high_po_0p35 l=73.7
xr11a k11 r11a vss sky130_fd_pr__res_high_po_0p35 l=57.8
xr11b r11a h1 vss sky130_fd_pr__res_high_po_0p35 l=57.8
xr12a k12 r12a vss sky130_fd_pr__res_high_po_0p35 l=28.9
xr12b r12a h2 vss sky130_fd_pr__res_high_po_0p35 l=28.9
xr13 k13 h3 vss sky130_fd_pr__res_high_po_0p35 l=29.3
xr14 k14 h4 vss sky130_fd_pr__res_high_po_0p35 l=14.3 $ 15 kOhm, 4 ns with 264 fF and 30 times the capacitor's reactance at 1.2 GHz

xc20 n2 k20 sky130_fd_pr__cap_mim_m3_1 w=2.72 l=2.72
xc21 n2 k21 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xc22 n2 k22 sky130_fd_pr__cap_mim_m3_1 w=5.58 l=5.58
xc23 n2 k23 sky130_fd_pr__cap_mim_m3_1 w=7.96 l=7.96
xc24 n2 k24 sky130_fd_pr__cap_mim_m3_1 w=11.31 l=11.31
xs20 k20 nb0 vss vss sky130_fd_pr__nfet_01v8 w=1.44 l=0.15 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
xs21 k21 nb1 vss vss sky130_fd_pr__nfet_01v8 w=2.88 l=0.15 ad=0.8352 as=0.8352 pd=6.34 ps=6.34
xs22 k22 nb2 vss vss sky130_fd_pr__nfet_01v8 w=5.76 l=0.15 ad=1.67 as=1.67 pd=12.1 ps=12.1
xs23 k23 nb3 vss vss sky130_fd_pr__nfet_01v8 w=5.76 l=0.15 ad=1.67 as=1.67 pd=12.1 ps=12.1 m=2
xs24 k24 nb4 vss vss sky130_fd_pr__nfet_01v8 w=5.76 l=0.15 ad=1.67 as=1.67 pd=12.1 ps=12.1 m=4
xh20 vdd b0 k20 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh21 vdd b1 k21 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh22 vdd b2 k22 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh23 vdd b3 k23 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xh24 vdd b4 k24 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=3
xr20a k20 r20a vss sky130_fd_pr__res_high_po_0p35 l=73.7
xr20b r20a r20b vss sky130_fd_pr__res_high_po_0p35 l=73.7
xr20c r20b h0 vss sky130_fd_pr__res_high_po_0p35 l=73.7
xr21a k21 r21a vss sky130_fd_pr__res_high_po_0p35 l=57.8
xr21b r21a h1 vss sky130_fd_pr__res_high_po_0p35 l=57.8
xr22a k22 r22a vss sky130_fd_pr__res_high_po_0p35 l=28.9
xr22b r22a h2 vss sky130_fd_pr__res_high_po_0p35 l=28.9
xr23 k23 h3 vss sky130_fd_pr__res_high_po_0p35 l=29.3
xr24 k24 h4 vss sky130_fd_pr__res_high_po_0p35 l=14.3

xc30 n3 k30 sky130_fd_pr__cap_mim_m3_1 w=2.72 l=2.72
xc31 n3 k31 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xc32 n3 k32 sky130_fd_pr__cap_mim_m3_1 w=5.58 l=5.58
xc33 n3 k33 sky130_fd_pr__cap_mim_m3_1 w=7.96 l=7.96
xc34 n3 k34 sky130_fd_pr__cap_mim_m3_1 w=11.31 l=11.31
xs30 k30 nb0 vss vss sky130_fd_pr__nfet_01v8 w=1.44 l=0.15 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
xs31 k31 nb1 vss vss sky130_fd_pr__nfet_01v8 w=2.88 l=0.15 ad=0.8352 as=0.8352 pd=6.34 ps=6.34
xs32 k32 nb2 vss vss sky130_fd_pr__nfet_01v8 w=5.76 l=0.15 ad=1.67 as=1.67 pd=12.1 ps=12.1
xs33 k33 nb3 vss vss sky130_fd_pr__nfet_01v8 w=5.76 l=0.15 ad=1.67 as=1.67 pd=12.1 ps=12.1 m=2
xs34 k34 nb4 vss vss sky130_fd_pr__nfet_01v8 w=5.76 l=0.15 ad=1.67 as=1.67 pd=12.1 ps=12.1 m=4
xh30 vdd b0 k30 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh31 vdd b1 k31 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh32 vdd b2 k32 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh33 vdd b3 k33 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xh34 vdd b4 k34 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=3
xr30a k30 r30a vss sky130_fd_pr__res_high_po_0p35 l=73.7
xr30b r30a r30b vss sky130_fd_pr__res_high_po_0p35 l=73.7
xr30c r30b h0 vss sky130_fd_pr__res_high_po_0p35 l=73.7
xr31a k31 r31a vss sky130_fd_pr__res_high_po_0p35 l=57.8
xr31b r31a h1 vss sky130_fd_pr__res_high_po_0p35 l=57.8
xr32a k32 r32a vss sky130_fd_pr__res_high_po_0p35 l=28.9
xr32b r32a h2 vss sky130_fd_pr__res_high_po_0p35 l=28.9
xr33 k33 h3 vss sky130_fd_pr__res_high_po_0p35 l=29.3
xr34 k34 h4 vss sky130_fd_pr__res_high_po_0p35 l=14.3

* hold switches, on while the bit's capacitors are out
xhs0 h0 nb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ carries only the plates' settling current
xhs1 h1 nb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhs2 h2 nb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhs3 h3 nb3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xhs4 h4 nb4 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ 4 % of the resistors, so the node shared by three plates stays put

* band buffers
xbp0 nb0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn0 nb0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbp1 nb1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn1 nb1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbp2 nb2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn2 nb2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbp3 nb3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 36 um of switch gates
xbn3 nb3 b3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp4 nb4 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 72 um, pin load still near 10 fF with the xh gates
xbn4 nb4 b4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* enable buffer
xep1 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen1 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xep2 ena enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives xne and xpe, about 80 fF
xen2 ena enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* level restorer from the 0 to vr swing of n2
xap ob n2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regular Vt, so a 1.1 V high on n2 nearly turns it off
xan ob n2 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ trip point near vr / 2, out duty 44 to 51 %
xop out ob vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ prescaler and outbuf inputs, about 15 fF
xon out ob vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wires
cw_md md vss 2f
cw_vctrl vctrl vss 3f
cw_vr vr vss 5f
cw_n1 n1 vss 3f
cw_n2 n2 vss 3f
cw_n3 n3 vss 3f
cw_x1 x1 vss 1f
cw_nb0 nb0 vss 3f
cw_nb1 nb1 vss 3f
cw_nb2 nb2 vss 3f
cw_nb3 nb3 vss 4f
cw_nb4 nb4 vss 5f
cw_enb enb vss 0.5f
cw_ena ena vss 2f
cw_ob ob vss 1f
cw_k10 k10 vss 0.5f
cw_k11 k11 vss 0.5f
cw_k12 k12 vss 0.5f
cw_k13 k13 vss 0.5f
cw_k14 k14 vss 0.5f
cw_k20 k20 vss 0.5f
cw_k21 k21 vss 0.5f
cw_k22 k22 vss 0.5f
cw_k23 k23 vss 0.5f
cw_k24 k24 vss 0.5f
cw_k30 k30 vss 0.5f
cw_k31 k31 vss 0.5f
cw_k32 k32 vss 0.5f
cw_k33 k33 vss 0.5f
cw_k34 k34 vss 0.5f

.ends ring
