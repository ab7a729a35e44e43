.subckt fe vdd vss pre run bs phi2 phi2_b sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 e_l e_r ib1 ib2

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

* route drivers, one per unit
xroute0 sel0 swap swap_b gl0 gr0 vcas vdd vss fe_route
xroute1 sel1 swap swap_b gl1 gr1 vcas vdd vss fe_route
xroute2 sel2 swap swap_b gl2 gr2 vcas vdd vss fe_route
xroute3 sel3 swap swap_b gl3 gr3 vcas vdd vss fe_route
xroute4 sel4 swap swap_b gl4 gr4 vcas vdd vss fe_route
xroute5 sel5 swap swap_b gl5 gr5 vcas vdd vss fe_route
xroute6 sel6 swap swap_b gl6 gr6 vcas vdd vss fe_route
xroute7 sel7 swap swap_b gl7 gr7 vcas vdd vss fe_route

* swap = run & !bs & phi2
xbsinv bs bs_b vdd vss fe_inv
xswap run bs_b phi2 swap_b vdd vss fe_nand3
xswapinv swap_b swap vdd vss fe_inv

* pre ordering
xpredelay pre pre_d vdd vss fe_delay
xholdnand pre pre_d hold_b vdd vss fe_nand2
xholdinv hold_b hold vdd vss fe_inv
xpreinv pre_d pre_db vdd vss fe_inv
xprebinv pre pre_b vdd vss fe_inv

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

* vcas and tail bias from one more unit
xsrcb nb vg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
* l=8 for mirror accuracy
xnbd nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnbm vcas nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
* 8 mohm sets the unit source's vsd to i*r, about 0.4 V
xrc1 vdd rc1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135.5
xrc2 rc1 rc2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135.5
xrc3 rc2 rc3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135.5
xrc4 rc3 rc4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135.5
xrc5 rc4 rc5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135.5
xrc6 rc5 rc6 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135.5
xrc7 rc6 rc7 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135.5
xrc8 rc7 vcr vss sky130_fd_pr__res_xhigh_po w=0.35 l=135.5
* cascode replica, so its vsg cancels
xvcd vcas vcas vcr vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
* 0.8 pF mim to vdd holds vcas against the route drivers
xcvcas vcas vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* tail line at low overdrive, 20 nA
xnbt vb nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xvbd vb vb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
* 0.2 pF keeps vb quiet
xcvb vb vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* bias outputs, unit copies
xib1 ib1 vg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2 ib2 vg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58

* loop amplifier tail, on in pre-charge only, minimum switches
xaenn vba pre_d vb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xaenp vba pre_db vb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xaoff vba pre_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* parks the output mirror off, since its mim would hold it on into the hold
xaoffm apm pre_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* grounds the pair's source and well while off, since a floating well drifts
* and its gate charge would leak into the emitters
xaoffs at pre_db vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* 10x the vb diode, 200 nA for a 13 to 21 kHz loop crossing
xatail at vba vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58
* 60 um2 lvt pair, inputs at 0.5 to 0.75 V, well on its source for supply ripple
xainl ad1 n_l at at sky130_fd_pr__pfet_01v8_lvt w=10 l=6 as=2.9 ad=2.9 ps=20.58 pd=20.58
xainr ad2 e_r at at sky130_fd_pr__pfet_01v8_lvt w=10 l=6 as=2.9 ad=2.9 ps=20.58 pd=20.58
* l=20 mirrors at high overdrive, so their mismatch enters the offset at low gm
xald1 ad1 ad1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xald2 ad2 ad2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xasink va ad1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xamir apm ad2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xapd apm apm vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xasrc va apm vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
* 0.2 pF holds the output mirror's vsg against supply steps
xcapm apm vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* start-up, 135 nA pull-up on in pre-charge only
xsupu1 su1 pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xsupu2 su2 pre_b su1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xsupu3 su3 pre_b su2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xsupu4 st pre_b su3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* 32x the nb diode, so st falls as soon as the units conduct
xsusense st nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* long channel, acts on va behind the hold switch
xsupull va st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* hold switch, l=1 keeps its injected charge near 1 fC
xhold vg hold va vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* follower keeps va at vg while open, same size
xfsw va hold_b vf vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* vg follower, 8 nA from the vb line
xftail ft vb vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=2 as=0.464 ad=0.464 ps=3.78 pd=3.78
* 16 um2 lvt pair
xfin fd1 vg ft vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xfout vf vf ft vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
* l=20 mirror for a low systematic offset
xfld fd1 fd1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xflm vf fd1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58

* estimated wire load, vg runs over a vdd shield
cw_vg vg vdd 20f
cw_el e_l vss 20f
cw_er e_r vss 20f
cw_nl n_l vss 15f
cw_vcas vcas vss 20f
.ends fe

.subckt fe_inv a y vdd vss
* minimum logic
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends fe_inv

.subckt fe_nand2 a b y vdd vss
* minimum logic
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xna y a x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnb x b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends fe_nand2

.subckt fe_nand3 a b c y vdd vss
* minimum logic
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xna y a x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnb x1 b x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnc x2 c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends fe_nand3

.subckt fe_nor2 a b y vdd vss
* minimum logic
xpa x a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpb y b x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends fe_nor2

.subckt fe_aoi22 a1 a2 b1 b2 y vdd vss
* minimum logic
xpa1 x a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpa2 x a2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpb1 y b1 x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpb2 y b2 x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xna1 y a1 n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xna2 n1 a2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnb1 y b1 n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnb2 n2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends fe_aoi22

.subckt fe_delay a y vdd vss
* l=12 stages for about 100 ns at tt
xp1 x a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=12 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xn1 x a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=12 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp2 y x vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=12 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xn2 y x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=12 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends fe_delay

.subckt fe_route_driver a y vcas vdd vss
* minimum logic
xp1 x a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xn1 x a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* low rail at vcas, so an on cascode sits at its bias
* l=1 because off-state leakage into vcas would starve its 50 nA when hot
xp2 y x vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xn2 y x vcas vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends fe_route_driver

.subckt fe_route sel swap swap_b gl gr vcas vdd vss
* sel waits for the hold switch to open
xdelay sel sel_d vdd vss fe_delay
xinv sel_d sel_db vdd vss fe_inv

* route to r when sel equals swap
xmatch sel_d swap sel_db swap_b route_b vdd vss fe_aoi22
xroute route_b route vdd vss fe_inv

* break only after the other side makes
xoffl route_b off_r off_l vdd vss fe_nor2
xoffr route off_l off_r vdd vss fe_nor2
xdrvl off_l gl vcas vdd vss fe_route_driver
xdrvr off_r gr vcas vdd vss fe_route_driver
.ends fe_route
