hold droop of the front end
.include circuits/frontend.spice
vdd vdd 0 {vdd}

* bench drivers, 5 ns source edges through kit inverters
.subckt tb_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
.ends tb_inv

* phi2 high from 25.2 us to 49.6 us of each 50 us clock
vphi2_n phi2_n 0 pulse({vdd} 0 25.2u 5n 5n 24.395u 50u)
xdphi2 phi2_n phi2 vdd 0 tb_inv
xdphi2b phi2 phi2_b vdd 0 tb_inv

* controller outputs change at ckc, 0.3 us before each clock; pre falls after clock 0
vpre_n pre_n 0 pwl(0u 0 49.7u 0 49.705u {vdd})
vrun_n run_n 0 pwl(0u {vdd} 49.7u {vdd} 49.705u 0)
vbs_n bs_n 0 pwl(0u {vdd} 99.7u {vdd} 99.705u 0 149.7u 0 149.705u {vdd} 249.7u {vdd} 
+ 249.705u 0 299.7u 0 299.705u {vdd} 549.7u {vdd} 549.705u 0)
vsel0_n sel0_n 0 pwl(0u {vdd} 49.7u {vdd} 49.705u 0 99.7u 0 99.705u {vdd} 549.7u {vdd} 
+ 549.705u 0)
vsel1_n sel1_n 0 pwl(0u {vdd} 99.7u {vdd} 99.705u 0 199.7u 0 199.705u {vdd})
vsel2_n sel2_n 0 pwl(0u {vdd} 199.7u {vdd} 199.705u 0 249.7u 0 249.705u {vdd})
vsel3_n sel3_n 0 pwl(0u {vdd} 249.7u {vdd} 249.705u 0 349.7u 0 349.705u {vdd})
vsel4_n sel4_n 0 pwl(0u {vdd} 349.7u {vdd} 349.705u 0 399.7u 0 399.705u {vdd})
vsel5_n sel5_n 0 pwl(0u 0 49.7u 0 49.705u {vdd} 399.7u {vdd} 399.705u 0 449.7u 0 
+ 449.705u {vdd})
vsel6_n sel6_n 0 pwl(0u {vdd} 449.7u {vdd} 449.705u 0 499.7u 0 499.705u {vdd})
vsel7_n sel7_n 0 pwl(0u {vdd} 499.7u {vdd} 499.705u 0 549.7u 0 549.705u {vdd})
xdpre pre_n pre vdd 0 tb_inv
xdrun run_n run vdd 0 tb_inv
xdbs bs_n bs vdd 0 tb_inv
xdsel0 sel0_n sel0 vdd 0 tb_inv
xdsel1 sel1_n sel1 vdd 0 tb_inv
xdsel2 sel2_n sel2 vdd 0 tb_inv
xdsel3 sel3_n sel3 vdd 0 tb_inv
xdsel4 sel4_n sel4 vdd 0 tb_inv
xdsel5 sel5_n sel5 vdd 0 tb_inv
xdsel6 sel6_n sel6 vdd 0 tb_inv
xdsel7 sel7_n sel7 vdd 0 tb_inv

xfe vdd 0 pre 0 run bs phi2 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 e_l e_r ib1 ib2 frontend
* res_xhigh_po can lead the operating point astray, so start it near the pre-charge solution
.nodeset v(xfe.vg)={vdd-1.13} v(xfe.va)={vdd-1.13} v(xfe.vf)={vdd-1.13}
.nodeset v(xfe.xamp.rc1)={vdd-0.05} v(xfe.xamp.rc2)={vdd-0.1} v(xfe.xamp.rc3)={vdd-0.15} v(xfe.xamp.rc4)={vdd-0.2}
.nodeset v(xfe.xamp.rc5)={vdd-0.25} v(xfe.xamp.rc6)={vdd-0.3} v(xfe.xamp.rc7)={vdd-0.35} v(xfe.xamp.vcr)={vdd-0.4}
.nodeset v(xfe.vcas)={vdd-1.31} v(xfe.n_l)=0.656 v(xfe.xcore.rb1)=0.643 v(xfe.xcore.rb2)=0.631 v(xfe.xcore.rb3)=0.618
.nodeset v(e_l)=0.606 v(e_r)=0.656


* dac load, 29 units of 50 fF per side to the summing nodes
vsum sum 0 0.7
xcdl e_l sum sky130_fd_pr__cap_mim_m3_1 w=26.9 l=26.9
xcdr e_r sum sky130_fd_pr__cap_mim_m3_1 w=26.9 l=26.9

* bias block diodes, with an ammeter on ib1
vib1 ib1 ib1m 0
xbd1 ib1m ib1m 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xbd2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58

* gear, since the trapezoidal rule rings at long steps and splits the held current
.option method=gear

.control
set num_threads=1
set numdgt=8
save i(vib1) v(vdd) v(xfe.vg) v(xfe.pre_d)
tran 0.1u 575u
let ia = -1
let ib = -1
let vga = -1
let vgb = -1
meas tran ia avg i(vib1) from=65u to=70u
meas tran ib avg i(vib1) from=565u to=570u
meas tran vga avg v(xfe.vg) from=65u to=70u
meas tran vgb avg v(xfe.vg) from=565u to=570u

* pedestal: vg 10 ns ahead of the controller edges at 49.7 us, against vg 10 ns ahead
* of the bypass and routes moving, when the hold switch is already open
let half = 0.5 * v(vdd)[0]
let t_moved = -1
meas tran t_moved when v(xfe.pre_d)=$&half fall=1
let vg_closed = -1
let vg_open = -1
meas tran vg_closed find v(xfe.vg) at=49.69u
if t_moved > 49.7u
  let t_after = t_moved - 10n
  meas tran vg_open find v(xfe.vg) at=$&t_after
end

if ia > 0 & ib > 0 & vga > 0 & vgb > 0 & vg_closed > 0 & vg_open > 0
  let droop = 100 * abs(ib - ia) / ia
  let vg_change = 1000 * (vgb - vga)
  let current = 1e9 * ia
  let pedestal = 1000 * (vg_open - vg_closed)
  echo "droop_pct = $&droop"
  echo "vg_change_mv = $&vg_change"
  echo "current_na = $&current"
  echo "pedestal_mv = $&pedestal"
else
  echo "error: held current or pedestal not measured"
end
.endc
.end
