* comiro charge pump
.subckt cpump up upb dn dnb force i0 i1 i2 i3 ib out vdd vss

* bias input, 2.5 uA a unit
Xin ib ib s0 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 $ 20 uA, long for matching, ib near 0.78 V
Xins s0 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ copies the code switch drop

* code legs, 2.5 uA times the code into the pmos reference
Xc0 pr ib s1 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit
Xc0s s1 i0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch scales with its leg
Xc1 pr ib s2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
Xc1s s2 i1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
Xc2 pr ib s3 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
Xc2s s3 i2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
Xc3 pr ib s4 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
Xc3s s4 i3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ about 6 fF on i3

* pmos reference, its copy for the nmos side, and the dn source (4x)
* Each mirror sits under a cascode on the shared vcp, and the reference is diode-connected
* across both devices, so the output and reference devices see the same drain voltage even when
* the mirror is in triode at code 15.
Xpr pr_m pr vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 37.5 uA at 0.1 V drop for headroom
Xprc pr vcp pr_m vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide for a low saturation voltage
Xpm pm_m pr vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ as pr
Xpmc nr vcp pm_m vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xpo po_m pr vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 m=4 $ 4x pr, 150 uA at code 15
Xpoc ps vcp po_m vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=4

* nmos reference and the up sink (4x)
Xnr nr_m nr vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ sized for 0.5 V out at code 15
Xnrc nr vcn nr_m vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xno no_m nr vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 $ 4x nr
Xnoc ns vcn no_m vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4

* cascode bias, 10 uA each
Xbn vcp ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 $ four units
Xbp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ narrow, puts vcp near 0.52 V
Xbp2 vcn vcp vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xbn2 vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow, puts vcn near 0.94 V

* steering
Xsno out up ns vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ channel charge balances the pmos pair
Xsnd dn_n upb ns vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xspo out dnb ps vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low vt stays well on at out near 1 V
Xspd dp_p dn ps vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* gate load dummies
* Every one of up, upb, dn and dnb sees one nmos and one pmos switch gate, so the PFD edges stay
* aligned. Source and drain sit on dump, where the pairs' kicks cancel.
Xdmu dump up dump vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as spo
Xdmub dump upb dump vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xdmd dump dn dump vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as sno
Xdmdb dump dnb dump vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* forced up
* force parks the dn current in vss rather than in dump, which the follower could not absorb.
Xfb_n forceb force vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small pin load
Xfb_p forceb force vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfi_n force_i forceb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xfi_p force_i forceb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsnf out force_i ns vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as sno
Xsnx dump forceb dn_n vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ wide, little extra drop on the dump side
Xspx dump force_i dp_p vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ wide, little extra drop on the dump side
Xsnb dp_p force_i vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ takes 150 uA

* dump follower, 20 uA
Xbt tail ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 $ eight units
Xbi1 bm out tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ low vt and weak inversion, follows out down to 0.5 V
Xbi2 dump dump tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xbl1 bm bm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ low vt keeps the pair out of triode up to 1.3 V
Xbl2 dump bm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xcd dump vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF holds dump through a pulse

* wire loads
Cw_s0 s0 vss 0.5f
Cw_s1 s1 vss 0.5f
Cw_s2 s2 vss 0.5f
Cw_s3 s3 vss 0.5f
Cw_s4 s4 vss 0.5f
Cw_pr pr vss 3f
Cw_pr_m pr_m vss 0.5f
Cw_pm_m pm_m vss 0.5f
Cw_po_m po_m vss 1f
Cw_nr nr vss 3f
Cw_nr_m nr_m vss 0.5f
Cw_no_m no_m vss 1f
Cw_vcp vcp vss 3f
Cw_vcn vcn vss 3f
Cw_ns ns vss 2f
Cw_ps ps vss 2f
Cw_dn_n dn_n vss 0.5f
Cw_dp_p dp_p vss 0.5f
Cw_dump dump vss 3f
Cw_forceb forceb vss 1f
Cw_force_i force_i vss 2f
Cw_tail tail vss 0.5f
Cw_bm bm vss 0.5f
.ends cpump
