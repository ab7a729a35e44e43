* clkgen

.subckt clkgen_inv a y vdd vss
* minimum length, logic, hvt pmos against leakage when hot
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
.ends

.subckt clkgen_nand2 a b y vdd vss
xna y a mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpa y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpb y b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
.ends

.subckt clkgen_nor2 a b y vdd vss
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpb y b mid vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
.ends

* rising edge delayed, falling edge passed at once
.subckt clkgen_rise a y vdd vss size=7
xup node a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdown foot a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* native nfet with its gate on vdd, about 1.7 uA and within 25 % over the corners
xlimit node vdd foot vss sky130_fd_pr__nfet_05v0_nvt w=0.42 l=25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xc node vss sky130_fd_pr__cap_mim_m3_1 w={size} l={size}
xn y node vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* l=0.8 keeps the crowbar on the ramp near 15 fC an edge
* l=0.5 is avoided because w=0.42, l=0.5 leaks 45 nA in the ss model
xp y node vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends

* both edges delayed
.subckt clkgen_both a y vdd vss size=7 length=12
xup head a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* the long pmos spreads about 4:1 over the corners, which the falling-edge events allow
xlimit_up node vss head vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l={length} as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdown foot a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlimit node vdd foot vss sky130_fd_pr__nfet_05v0_nvt w=0.42 l=25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xc node vss sky130_fd_pr__cap_mim_m3_1 w={size} l={size}
xn y node vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp y node vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends

.subckt clkgen vdd vss clk phi1 phi1_b phi2 phi2_b phi1e phi1e_b phi2e phi2e_b ckc strobe

* delay chain, mim side in um
* the rising clock edge passes all five stages, the falling one is delayed by stages 1 and 2
xd1 clk t1 vdd vss clkgen_both size=5.9 length=12
xd2 t1 t2 vdd vss clkgen_both size=6.4 length=20
xd3 t2 t3 vdd vss clkgen_rise size=7.2
xd4 t3 t4 vdd vss clkgen_rise size=7
xd5 t4 t5 vdd vss clkgen_rise size=10.2

* strobe
xt1_b t1 t1_b vdd vss clkgen_inv
xstrobe t1_b t2 strobe vdd vss clkgen_nor2

* phi2e
xphi2e clk t2 phi2e vdd vss clkgen_nor2
xphi2e_b phi2e phi2e_b vdd vss clkgen_inv

* phi2
xphi2 t3 phi2 vdd vss clkgen_inv
xphi2_b phi2 phi2_b vdd vss clkgen_inv

* ckc
xckc_b t4 clk ckc_b vdd vss clkgen_nand2
xckc ckc_b ckc vdd vss clkgen_inv

* phi1 and phi1e
xphi1_b t5 t1 phi1_b vdd vss clkgen_nand2
xphi1 phi1_b phi1 vdd vss clkgen_inv
xphi1e_b t5 clk phi1e_b vdd vss clkgen_nand2
xphi1e phi1e_b phi1e vdd vss clkgen_inv

.ends
