* clkgen

.subckt clkgen_inv a y vdd vss
* minimum length, logic, hvt pmos against leakage when hot
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
.ends

.subckt clkgen_drive a y vdd vss
* 2x for 200 to 250 fF of switch gates in about 3 ns
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
.ends

.subckt clkgen_nand2 a b y vdd vss
* minimum length, logic, hvt pmos against leakage when hot
xna y a mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpa y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpb y b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
.ends

.subckt clkgen_nor2 a b y vdd vss
* minimum length, logic, hvt pmos against leakage when hot
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpb y b mid vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
.ends

.subckt clkgen_schmitt a y vdd vss
* l=4 stacks and l=8 feedback keep crowbar and hysteresis current near 1 uA on the slow rc edge
xn1 nmid a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xn2 y a nmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp1 pmid a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp2 y a pmid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xn3 vdd y nmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp3 vss y pmid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends

.subckt clkgen_delay a y vdd vss length=100
* rc sets the delay, about 1.0 r c rising and 1.4 r c falling
xr a rc vss sky130_fd_pr__res_xhigh_po w=0.35 l={length}
* 50 fF, mim keeps the delay independent of supply
xc vss rc sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xs rc yb vdd vss clkgen_schmitt
xi yb y vdd vss clkgen_inv
.ends

.subckt clkgen_delay_inv a y vdd vss
* one inverting rc stage of the kick recovery delay, two in series delay both edges alike
xr a rc vss sky130_fd_pr__res_xhigh_po w=0.35 l=300
* 0.93 pF, about 3.5 us of rc
xc vss rc sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xs rc y vdd vss clkgen_schmitt
.ends

.subckt clkgen vdd vss clk phi1 phi1_b phi2 phi2_b phi1e phi1e_b phi2e phi2e_b ckc strobe

* input buffer
xclk_b clk clk_b vdd vss clkgen_inv
xclk_x clk_b x vdd vss clkgen_inv

* delay taps, both edges delayed alike
* at tt, l=300 gives 190 ns rising and l=180 gives 120 ns
* the strobe pulse ends after ts, then the integrator loop recovers from the comparator's
* kick for 3 to 6 us before t1 opens c_int
xds x ts vdd vss clkgen_delay length=300
xdr1 x tr vdd vss clkgen_delay_inv
xdr2 tr t1 vdd vss clkgen_delay_inv
xd2 t1 t2 vdd vss clkgen_delay length=180
xd3 t2 t3 vdd vss clkgen_delay length=180
xd4 t3 t4 vdd vss clkgen_delay length=300

* phase logic
xg1e t4 x n1e vdd vss clkgen_nand2
xg1 t4 t2 n1 vdd vss clkgen_nand2
xg2 t2 t3 n2 vdd vss clkgen_nor2
xg2e t1 t3 n2e vdd vss clkgen_nor2
xgc t3 x nc vdd vss clkgen_nand2

* phi1 pair
xb1 n1 phi1 vdd vss clkgen_drive
xi1 n1 m1 vdd vss clkgen_inv
xb1_b m1 phi1_b vdd vss clkgen_drive

* phi2 pair
xi2 n2 m2 vdd vss clkgen_inv
xb2 m2 phi2 vdd vss clkgen_drive
xb2_b n2 phi2_b vdd vss clkgen_drive

* early phases
xb1e n1e phi1e vdd vss clkgen_inv
xi1e n1e m1e vdd vss clkgen_inv
xb1e_b m1e phi1e_b vdd vss clkgen_inv
xi2e n2e m2e vdd vss clkgen_inv
xb2e m2e phi2e vdd vss clkgen_inv
xb2e_b n2e phi2e_b vdd vss clkgen_inv

* ckc and strobe
* the strobe is a pulse from clk rising to ts, while c_int still closes the loop and the swap is on
xbc nc ckc vdd vss clkgen_inv
xgs clk_b ts strobe vdd vss clkgen_nor2

.ends
