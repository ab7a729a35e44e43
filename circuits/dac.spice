.subckt dac_inv a y vdd vss
* minimum length, logic, hvt pmos against leakage when hot
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
.ends dac_inv

.subckt dac_nand2 a b y vdd vss
* minimum length, logic, hvt pmos against leakage when hot
xna y a mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpa y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpb y b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
.ends dac_nand2

.subckt dac_nor2 a b y vdd vss
* minimum length, logic, hvt pmos against leakage when hot
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpb y b mid vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
.ends dac_nor2

.subckt dac vdd vss e_l e_r bs run phi1 phi1_b phi2 phi2_b sp sn

* kv phases, active only in a run cycle with bs high
xactnand run bs act_b vdd vss dac_nand2
xactinv act_b act vdd vss dac_inv
xpenor act_b phi1_b p_el vdd vss dac_nor2
xpsnand act phi2_b p_vss vdd vss dac_nand2
xnenor act_b phi2_b n_el vdd vss dac_nor2
xnsnand act phi1_b n_vss vdd vss dac_nand2

* kv bottom-plate switches
* idle kv plates sit on vss rather than e_l, because on e_l they would follow the
* delta-vbe swap and add to the kd packet
* l=0.5 on the e_l side keeps off-state leakage out of the 50 nA emitter
xswpel e_l p_el kvp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xswnel e_l n_el kvn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum size, a few kohm against the 0.5 mohm emitter
xswpvss kvp p_vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xswnvss kvn n_vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* unit capacitors, 50 fF each, every unit its own instance for mismatch
* kd, p side on e_l
xcdp0 sp e_l sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdp1 sp e_l sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdp2 sp e_l sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdp3 sp e_l sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdp4 sp e_l sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdp5 sp e_l sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdp6 sp e_l sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdp7 sp e_l sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdp8 sp e_l sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdp9 sp e_l sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdp10 sp e_l sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdp11 sp e_l sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdp12 sp e_l sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdp13 sp e_l sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdp14 sp e_l sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdp15 sp e_l sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdp16 sp e_l sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdp17 sp e_l sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdp18 sp e_l sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdp19 sp e_l sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdp20 sp e_l sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdp21 sp e_l sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdp22 sp e_l sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdp23 sp e_l sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdp24 sp e_l sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdp25 sp e_l sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdp26 sp e_l sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
* kd, n side on e_r
xcdn0 sn e_r sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdn1 sn e_r sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdn2 sn e_r sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdn3 sn e_r sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdn4 sn e_r sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdn5 sn e_r sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdn6 sn e_r sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdn7 sn e_r sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdn8 sn e_r sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdn9 sn e_r sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdn10 sn e_r sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdn11 sn e_r sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdn12 sn e_r sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdn13 sn e_r sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdn14 sn e_r sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdn15 sn e_r sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdn16 sn e_r sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdn17 sn e_r sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdn18 sn e_r sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdn19 sn e_r sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdn20 sn e_r sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdn21 sn e_r sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdn22 sn e_r sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdn23 sn e_r sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdn24 sn e_r sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdn25 sn e_r sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdn26 sn e_r sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
* kv
xcvp0 sp kvp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcvp1 sp kvp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcvn0 sn kvn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcvn1 sn kvn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* estimated wire load, array buses and bottom plates
cw_sp sp vss 30f
cw_sn sn vss 30f
cw_el e_l vss 60f
cw_er e_r vss 60f
cw_kvp kvp vss 5f
cw_kvn kvn vss 5f

.ends dac
