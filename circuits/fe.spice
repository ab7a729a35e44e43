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

* route latches, one per unit
xroute0 sel0 swap swap_off gl0 gr0 vcas vdd vss fe_route
xroute1 sel1 swap swap_off gl1 gr1 vcas vdd vss fe_route
xroute2 sel2 swap swap_off gl2 gr2 vcas vdd vss fe_route
xroute3 sel3 swap swap_off gl3 gr3 vcas vdd vss fe_route
xroute4 sel4 swap swap_off gl4 gr4 vcas vdd vss fe_route
xroute5 sel5 swap swap_off gl5 gr5 vcas vdd vss fe_route
xroute6 sel6 swap swap_off gl6 gr6 vcas vdd vss fe_route
xroute7 sel7 swap swap_off gl7 gr7 vcas vdd vss fe_route

* swap = run & !bs & phi2
xswapn run phi2 swap_n vdd vss fe_nand2
xswap bs swap_n swap vdd vss fe_nor2
* swap and swap_off both low hold every route for the ordering delay after pre
* falls. run stands in for !pre: the controller raises it on the edge that ends a
* pre-charge, and it reaches swap_off one stage ahead of sel at any latch. a pre
* that falls into idle leaves run low and moves the routes at once.
xswapoff run pre_d swap swap_off vdd vss fe_aoi21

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
* eight pfet segments with their gates on vcas drop about twice the sources'
* overdrive above the replica, so the sources' vsd is 0.33 to 0.49 V over the
* corners. the segments shorten towards the pinched end so that each drops about
* the same, which keeps the operating point near the decks' nodesets on rc1 to rc7
* and vcr. without that the first newton pass overflowed r_bias's model at times.
xrc1 rc1 vcas vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=17 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrc2 rc2 vcas rc1 vdd sky130_fd_pr__pfet_01v8 w=1 l=14.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrc3 rc3 vcas rc2 vdd sky130_fd_pr__pfet_01v8 w=1 l=12.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrc4 rc4 vcas rc3 vdd sky130_fd_pr__pfet_01v8 w=1 l=10 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrc5 rc5 vcas rc4 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrc6 rc6 vcas rc5 vdd sky130_fd_pr__pfet_01v8 w=1 l=5.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrc7 rc7 vcas rc6 vdd sky130_fd_pr__pfet_01v8 w=1 l=3.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrc8 vcr vcas rc7 vdd sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* cascode replica, so its vsg cancels
xvcd vcas vcas vcr vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
* 0.8 pF mim to vdd holds vcas against supply steps and the route latches' edges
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

.subckt fe_nor2 a b y vdd vss
* minimum logic
xpa x a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpb y b x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends fe_nor2

.subckt fe_delay a y vdd vss
* l=12 stages for about 100 ns at tt
xp1 x a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=12 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xn1 x a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=12 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp2 y x vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=12 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xn2 y x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=12 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends fe_delay

.subckt fe_aoi21 a1 a2 b y vdd vss
* minimum logic
xpa1 x a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpa2 x a2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpb y b x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xna1 y a1 n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xna2 n1 a2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends fe_aoi21

.subckt fe_route sel swap swap_off gl gr vcas vdd vss
* 3 ns on sel, so a sel edge up to 1.5 ns ahead of run still finds the route held
xrs sel s vss sky130_fd_pr__res_high_po w=0.35 l=180
* sel_b falls slowly, so b rises after a has fallen
xinvp sel_b s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xinvn sel_b s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* a is at vcas while sel is high and b while it is low. both fall fast and rise
* slowly, so a cascode turns on before its partner turns off.
xpa a s vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xna a s vcas vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpb b sel_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnb b sel_b vcas vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* route to r when sel equals swap
xnar gr swap a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnal gl swap_off a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnbr gr swap_off b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnbl gl swap b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* the off side rises the rest of the way to vdd once its partner is on, and is
* held there while both lines are low. hvt keeps the leakage into vcas low when hot.
xpl gl gr vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpr gr gl vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends fe_route
