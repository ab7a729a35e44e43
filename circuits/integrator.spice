.subckt integrator_inv a y vdd vss
* minimum length, logic, hvt pmos against leakage when hot
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
.ends integrator_inv

.subckt integrator_nand2 a b y vdd vss
* minimum length, logic, hvt pmos against leakage when hot
xna y a mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpa y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpb y b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
.ends integrator_nand2

.subckt integrator_nand3 a b c y vdd vss
* minimum length, logic, hvt pmos against leakage when hot
xna y a mid1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnc mid2 c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpa y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpb y b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpc y c vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
.ends integrator_nand3

* t-switch between a and b, middle node held at vcm while open
.subckt integrator_tswitch a b on on_b vcm vss
* lvt, l=1 so it conducts at ss_cold with both ends near vcm and leaks little
xa a on mid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xb mid on b vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* minimum width clamp, its current is only the kick of the middle node
xm mid on_b vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends integrator_tswitch

* switches and integration capacitors, without the ota
.subckt integrator_core vdd vss sp sn outp outn intp intn vcm run int_rst phi1e phi1e_b phi2e phi2e_b

* unity gain in phi1e and in every clock with run low
xrstinv int_rst rst_b vdd vss integrator_inv
xcdsnand phi1e_b run rst_b cds vdd vss integrator_nand3
xcdsinv cds cds_b vdd vss integrator_inv

* integration capacitors closed in phi2e of a run cycle and in reset
xintnand phi2e run int_b1 vdd vss integrator_nand2
xintor int_b1 rst_b close vdd vss integrator_nand2
xintinv close close_b vdd vss integrator_inv

* c_int, 1 pF for a 135 mV delta-vbe step at c_u = 50 fF
* the comparator reads the lower plates, intn beside outn and intp beside outp
xcintp sp intn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcintn sn intp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* cds switches
xcdsp sp outn cds cds_b vcm vss integrator_tswitch
xcdsn sn outp cds cds_b vcm vss integrator_tswitch

* integration switches, also empty c_int in reset with the cds switches
xintp intn outn close close_b vcm vss integrator_tswitch
xintn intp outp close close_b vcm vss integrator_tswitch

* dummies on the floating plates, source and drain on the plate, on while the switches are off
* full size of the plate-side switch device, because nearly all of that device's channel
* charge lands on the plate when it opens, and the charge follows the plate's voltage
xdumn intn close_b intn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdump intp close_b intp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* estimated wire load
cw_sp sp vss 15f
cw_sn sn vss 15f
cw_intn intn vss 10f
cw_intp intp vss 10f
cw_outp outp vss 25f
cw_outn outn vss 25f

.ends integrator_core

.subckt integrator vdd vss sp sn outp outn intp intn vcm vbn vbp vcp run int_rst phi1e phi1e_b phi2e phi2e_b
xcore vdd vss sp sn outp outn intp intn vcm run int_rst phi1e phi1e_b phi2e phi2e_b integrator_core
* cmfb senses the outputs directly
xota vdd vss sp sn outp outn outp outn vcm vbn vbp vcp ota
.ends integrator
