* comiro charge pump
.subckt cpump up upb dn dnb force i0 i1 i2 i3 i4 ib out vdd vss

* input reference
* Every group of legs is the unit geometry with m = mult. The unit keeps all groups in one model
* bin, and mult makes the kit's mismatch scale with the group's whole area.
xn0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8 $ 2.5 uA a unit, ib near 0.86 V
xn1 p0 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16 $ 40 uA
xp0 p0m p0 vdd vdd sky130_fd_pr__pfet_01v8 w=4.7 l=3 ad=1.363 as=1.363 pd=9.98 ps=9.98 m=16 mult=16 $ Vov about 0.2 V
xp0c p0 vcp p0m vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16 mult=16

* cascode bias
* Each bias diode is a cascode unit at a higher current density, so the legs keep 0.03 to 0.1 V
* above saturation at every corner.
xbn vcp ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=12 mult=12 $ 30 uA, 12 times the cascode's density
xbp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbp2 vcn p0 vdd vdd sky130_fd_pr__pfet_01v8 w=4.7 l=3 ad=1.363 as=1.363 pd=9.98 ps=9.98 m=12 mult=12 $ 30 uA
xbn2 vcn vcn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference branch
* The reference runs at 32 units whatever the code, so p0 and nr never move when the code
* changes. The dn legs and the up legs are each one mirror away from this branch.
xpr prs p0 vdd vdd sky130_fd_pr__pfet_01v8 w=4.7 l=3 ad=1.363 as=1.363 pd=9.98 ps=9.98 m=32 mult=32 $ 14 um2 a unit
xprc nr vcp prs vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=32 mult=32
xnrc nr vcn nrs vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32
xnr nrs nr vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32 $ 4 um2 a unit

* dn legs
* Every group runs all the time. Its code bit steers the current to ps or parks it in vss, so
* a code change moves no bias node and the new current is there within a few nanoseconds.
xpd0 pds0 p0 vdd vdd sky130_fd_pr__pfet_01v8 w=4.7 l=3 ad=1.363 as=1.363 pd=9.98 ps=9.98
xpdc0 pd0 vcp pds0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpd1 pds1 p0 vdd vdd sky130_fd_pr__pfet_01v8 w=4.7 l=3 ad=1.363 as=1.363 pd=9.98 ps=9.98 m=2 mult=2
xpdc1 pd1 vcp pds1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
xpd2 pds2 p0 vdd vdd sky130_fd_pr__pfet_01v8 w=4.7 l=3 ad=1.363 as=1.363 pd=9.98 ps=9.98 m=4 mult=4
xpdc2 pd2 vcp pds2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
xpd3 pds3 p0 vdd vdd sky130_fd_pr__pfet_01v8 w=4.7 l=3 ad=1.363 as=1.363 pd=9.98 ps=9.98 m=8 mult=8
xpdc3 pd3 vcp pds3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 mult=8
xpd4 pds4 p0 vdd vdd sky130_fd_pr__pfet_01v8 w=4.7 l=3 ad=1.363 as=1.363 pd=9.98 ps=9.98 m=16 mult=16
xpdc4 pd4 vcp pds4 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16 mult=16

* up legs
xnuc0 nu0 vcn nus0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnu0 nus0 nr vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnuc1 nu1 vcn nus1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
xnu1 nus1 nr vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
xnuc2 nu2 vcn nus2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
xnu2 nus2 nr vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
xnuc3 nu3 vcn nus3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
xnu3 nus3 nr vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
xnuc4 nu4 vcn nus4 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16
xnu4 nus4 nr vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16

* code select
* Parked groups land on a diode, not on a rail. The off switches towards ps and ns then see
* their source at least 0.3 V past their gate, which keeps their leakage at fast and hot out of
* the up/dn balance.
xpk pk pk vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2 $ low vt, so the park switches still turn on at slow
xnk nk nk vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2 $ low vt, so the park switches still turn on at slow
xib0n i0b i0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xib0p i0b i0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcd0n pd0 i0 ps vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few mV at 2.5 uA a unit
xcd0p pd0 i0b ps vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkd0 pd0 i0b pk vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcu0n nu0 i0 ns vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcu0p nu0 i0b ns vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xku0 nu0 i0 nk vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xib1n i1b i1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xib1p i1b i1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcd1n pd1 i1 ps vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
xcd1p pd1 i1b ps vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
xkd1 pd1 i1b pk vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
xcu1n nu1 i1 ns vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
xcu1p nu1 i1b ns vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
xku1 nu1 i1 nk vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
xib2n i2b i2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xib2p i2b i2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcd2n pd2 i2 ps vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
xcd2p pd2 i2b ps vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
xkd2 pd2 i2b pk vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
xcu2n nu2 i2 ns vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
xcu2p nu2 i2b ns vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
xku2 nu2 i2 nk vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
xib3n i3b i3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xib3p i3b i3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcd3n pd3 i3 ps vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
xcd3p pd3 i3b ps vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
xkd3 pd3 i3b pk vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8
xcu3n nu3 i3 ns vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
xcu3p nu3 i3b ns vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
xku3 nu3 i3 nk vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8
xib4n i4b i4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xib4p i4b i4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcd4n pd4 i4 ps vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16
xcd4p pd4 i4b ps vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16
xkd4 pd4 i4b pk vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16
xcu4n nu4 i4 ns vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16
xcu4p nu4 i4b ns vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16
xku4 nu4 i4 nk vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16

* switch drivers
* Each pfd output drives one low-skewed inverter for the pmos gates and one high-skewed
* inverter for the nmos gates. The new path then turns on before the old one turns off, so
* ns and ps never float at the crossing, whatever vctrl is.
xlup_n up_lp up vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast fall
xlup_p up_lp up vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow rise
xhup_n up_hn up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhup_p up_hn up vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlupb_n upb_lp upb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlupb_p upb_lp upb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhupb_n upb_hn upb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhupb_p upb_hn upb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xldn_n dn_lp dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xldn_p dn_lp dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhdn_n dn_hn dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhdn_p dn_hn dn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xldnb_n dnb_lp dnb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xldnb_p dnb_lp dnb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhdnb_n dnb_hn dnb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhdnb_p dnb_hn dnb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* steering
* Transmission gates, so that one half conducts well over the whole vctrl range. The pmos and
* nmos halves have equal gate area, so their gate kicks on out cancel within each edge.
xsuo_p ns up_lp out vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsuo_n ns upb_hn out vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsud_p ns upb_lp un vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsud_n ns up_hn un vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsdo_p ps dn_lp out vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsdo_n ps dnb_hn out vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsdd_p ps dnb_lp dp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsdd_n ps dn_hn dp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* forced up
* force keeps the up current on out and parks the dn current in vss, so that dump takes no
* current for as long as the count runs.
xfb_n forceb force vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfb_p forceb force vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfi_n force_i forceb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfi_p force_i forceb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsfo ns forceb out vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsfo_n ns force_i out vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsfu un force dump vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide, so the dump path drops about as much as the out path
xsfu_n un forceb dump vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsfd dp force dump vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsfd_n dp forceb dump vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsfp dp force_i vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* dump follower, 80 uA
xbt tail ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32 $ 80 uA, more than the top code
xbi1 bm out tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ low vt and weak inversion, follows out down to 0.5 V
xbi2 dump dump tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbl1 bm bm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ low vt keeps the pair out of triode up to 1.3 V
xbl2 dump bm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xcd dump vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF holds dump through a pulse

* wire loads
cw_p0 p0 vss 5f
cw_p0m p0m vss 1f
cw_vcp vcp vss 2f
cw_vcn vcn vss 2f
cw_nr nr vss 5f
cw_prs prs vss 2f
cw_nrs nrs vss 2f
cw_ps ps vss 3f
cw_ns ns vss 3f
cw_un un vss 1f
cw_dp dp vss 1f
cw_dump dump vss 3f
cw_forceb forceb vss 1f
cw_force_i force_i vss 2f
cw_tail tail vss 0.5f
cw_bm bm vss 0.5f
cw_pk pk vss 2f
cw_nk nk vss 2f
cw_up_lp up_lp vss 1f
cw_up_hn up_hn vss 1f
cw_upb_lp upb_lp vss 1f
cw_upb_hn upb_hn vss 1f
cw_dn_lp dn_lp vss 1f
cw_dn_hn dn_hn vss 1f
cw_dnb_lp dnb_lp vss 1f
cw_dnb_hn dnb_hn vss 1f
cw_pds0 pds0 vss 0.5f
cw_pd0 pd0 vss 0.5f
cw_nus0 nus0 vss 0.5f
cw_nu0 nu0 vss 0.5f
cw_i0b i0b vss 1f
cw_pds1 pds1 vss 0.5f
cw_pd1 pd1 vss 0.5f
cw_nus1 nus1 vss 0.5f
cw_nu1 nu1 vss 0.5f
cw_i1b i1b vss 1f
cw_pds2 pds2 vss 0.5f
cw_pd2 pd2 vss 0.5f
cw_nus2 nus2 vss 0.5f
cw_nu2 nu2 vss 0.5f
cw_i2b i2b vss 1f
cw_pds3 pds3 vss 0.5f
cw_pd3 pd3 vss 0.5f
cw_nus3 nus3 vss 0.5f
cw_nu3 nu3 vss 0.5f
cw_i3b i3b vss 1f
cw_pds4 pds4 vss 0.5f
cw_pd4 pd4 vss 0.5f
cw_nus4 nus4 vss 0.5f
cw_nu4 nu4 vss 0.5f
cw_i4b i4b vss 1f
.ends cpump
