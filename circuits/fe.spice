.subckt fe vdd vss vg va vf hold hold_b pre_db gl0 gl1 gl2 gl3 gl4 gl5 gl6 gl7 gr0 gr1 gr2 gr3 gr4 gr5 gr6 gr7 n_l e_l e_r nb ft fd1 ib1 ib2 vu pd_b

* unit sources, 20 um2 at about 0.25 V overdrive
xsrc0 d0 vg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsrc1 d1 vg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsrc2 d2 vg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsrc3 d3 vg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsrc4 d4 vg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsrc5 d5 vg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsrc6 d6 vg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsrc7 d7 vg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58

* cascode dem switches, short and wide for headroom
xcasl0 n_l gl0 d0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcasr0 e_r gr0 d0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcasl1 n_l gl1 d1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcasr1 e_r gr1 d1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcasl2 n_l gl2 d2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcasr2 e_r gr2 d2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcasl3 n_l gl3 d3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcasr3 e_r gr3 d3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcasl4 n_l gl4 d4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcasr4 e_r gr4 d4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcasl5 n_l gl5 d5 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcasr5 e_r gr5 d5 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcasl6 n_l gl6 d6 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcasr6 e_r gr6 d6 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcasl7 n_l gl7 d7 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcasr7 e_r gr7 d7 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

* bjts, the kit's fixed 3.4 um device
xql vss vss e_l sky130_fd_pr__pnp_05v5_W3p40L3p40
xqr vss vss e_r sky130_fd_pr__pnp_05v5_W3p40L3p40

* r_bias, 1 mohm for 50 nA at 25 c, in four strips
xrb1 n_l rb1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=34
xrb2 rb1 rb2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=34
xrb3 rb2 rb3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=34
xrb4 rb3 e_l vss sky130_fd_pr__res_xhigh_po w=0.35 l=34
* bypass, 350 nA at a few mV
xbyp n_l pre_db e_l vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* 5 pF hold capacitor, 6.5 pF on vg with the gates
xcs vg vdd sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* vcas and tail bias reference, one more unit
xsrcb nb vg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58

* bias outputs, unit copies
xib1 ib1 vg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2 ib2 vg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58

* hold switch, l=1 keeps its injected charge near 1 fC. it sits in its own
* p-well over deep n-well, tied to the follower output, so while it is open
* neither its channel nor its junctions stand off a voltage against vg.
xhold vg hold va vf sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* follower keeps va at vg while open, same size
xfsw va hold_b vf vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* power-down pull-up, inner half. its own n-well is on vu, which the follower
* holds at vg while pd is low, so its channel and junctions stand off nothing.
xpdup vg pd_b vu vu sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* vg follower pair, 16 um2 lvt
xfin fd1 vg ft vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xfout vf vf ft vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58

.ends fe
