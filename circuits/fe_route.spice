.subckt fe_route vdd vss pre pd run bs phi2 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vcas gl0 gl1 gl2 gl3 gl4 gl5 gl6 gl7 gr0 gr1 gr2 gr3 gr4 gr5 gr6 gr7 swap pre_d pre_db pre_b hold hold_b pd_b

* route latches, one per unit
xroute0 sel0 swap swap_off gl0 gr0 vcas vdd vss fe_route_unit
xroute1 sel1 swap swap_off gl1 gr1 vcas vdd vss fe_route_unit
xroute2 sel2 swap swap_off gl2 gr2 vcas vdd vss fe_route_unit
xroute3 sel3 swap swap_off gl3 gr3 vcas vdd vss fe_route_unit
xroute4 sel4 swap swap_off gl4 gr4 vcas vdd vss fe_route_unit
xroute5 sel5 swap swap_off gl5 gr5 vcas vdd vss fe_route_unit
xroute6 sel6 swap swap_off gl6 gr6 vcas vdd vss fe_route_unit
xroute7 sel7 swap swap_off gl7 gr7 vcas vdd vss fe_route_unit

* swap = run & !bs & phi2
xswapn run phi2 swap_n vdd vss fe_nand2
xswap bs swap_n swap vdd vss fe_nor2
* swap and swap_off both low hold every route for the ordering delay after pre
* falls. run stands in for !pre: the controller raises it on the edge that ends a
* pre-charge, and it reaches swap_off one stage ahead of sel at any latch. a pre
* that falls into idle leaves run low and moves the routes at once.
xswapoff run pre_d swap swap_off vdd vss fe_aoi21

* power-down masks pre, so the hold switch, the start-up and the loop amplifier
* stay off while pd is high whatever pre does
xpdinv pd pd_b vdd vss fe_inv
xpremask pre pd_b pre_b vdd vss fe_nand2
xpreon pre_b pre_on vdd vss fe_inv

* pre ordering
xpredelay pre_on pre_d vdd vss fe_delay
xholdnand pre_on pre_d hold_b vdd vss fe_nand2
xholdinv hold_b hold vdd vss fe_inv
xpreinv pre_d pre_db vdd vss fe_inv
.ends fe_route

.subckt fe_inv a y vdd vss
* minimum length, logic, hvt pmos against leakage when hot
xp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends fe_inv

.subckt fe_nand2 a b y vdd vss
* minimum length, logic, hvt pmos against leakage when hot
xpa y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpb y b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xna y a x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnb x b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends fe_nand2

.subckt fe_nor2 a b y vdd vss
* minimum length, logic, hvt pmos against leakage when hot
xpa x a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpb y b x vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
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
* minimum length, logic, hvt pmos against leakage when hot
xpa1 x a1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpa2 x a2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpb y b x vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xna1 y a1 n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xna2 n1 a2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends fe_aoi21

.subckt fe_route_unit sel swap swap_off gl gr vcas vdd vss
* 3 ns on sel, so a sel edge up to 1.5 ns ahead of run still finds the route held
xrs sel s vss sky130_fd_pr__res_high_po w=0.35 l=180
* sel_b falls slowly, so b rises after a has fallen
xinvp sel_b s vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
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
.ends fe_route_unit
