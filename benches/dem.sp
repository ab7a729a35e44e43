dem ratio of the front end
.include circuits/frontend.spice
vdd vdd 0 {vdd}

* bench drivers, 5 ns source edges through kit inverters
.subckt tb_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
.ends tb_inv

* phi2 stays low, so with bs = 1 no swap occurs and sel may step quickly
vphi2_n phi2_n 0 {vdd}
xdphi2 phi2_n phi2 vdd 0 tb_inv
xdphi2b phi2 phi2_b vdd 0 tb_inv

* pre-charge until 20 us, then sel 0 to 7 for 10 us each from 30 us
vpre_n pre_n 0 pwl(0u 0 20u 0 20.005u {vdd})
vrun_n run_n 0 pwl(0u {vdd} 20u {vdd} 20.005u 0)
vbs_n bs_n 0 pwl(0u 0)
vsel0_n sel0_n 0 pwl(0u 0 40u 0 40.005u {vdd})
vsel1_n sel1_n 0 pwl(0u {vdd} 40u {vdd} 40.005u 0 50u 0 50.005u {vdd})
vsel2_n sel2_n 0 pwl(0u {vdd} 50u {vdd} 50.005u 0 60u 0 60.005u {vdd})
vsel3_n sel3_n 0 pwl(0u {vdd} 60u {vdd} 60.005u 0 70u 0 70.005u {vdd})
vsel4_n sel4_n 0 pwl(0u {vdd} 70u {vdd} 70.005u 0 80u 0 80.005u {vdd})
vsel5_n sel5_n 0 pwl(0u {vdd} 80u {vdd} 80.005u 0 90u 0 90.005u {vdd})
vsel6_n sel6_n 0 pwl(0u {vdd} 90u {vdd} 90.005u 0 100u 0 100.005u {vdd})
vsel7_n sel7_n 0 pwl(0u {vdd} 100u {vdd} 100.005u 0)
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

* bias block diodes
xbd1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xbd2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58

* ammeters at 0.2 V and 0.25 V take the held currents in core mode, and the 50 mV
* step keeps the core's dvbe across the cascodes. at 0.3 V the bjts took 0.35 % of the
* single unit at ff_hot and moved the ratio by +0.1 %. reading the bjts' own vbe
* instead would add their is mismatch.
vamp_n amp_n 0 pwl(0 {vdd} 25u {vdd} 25.005u 0)
xdamp amp_n amp vdd 0 tb_inv
xswl e_l amp ml 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xswr e_r amp mr 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
vml ml 0 0.2
vmr mr 0 0.25

* gear, since the trapezoidal rule rings at long steps and splits the held current
.option method=gear

.control
set num_threads=1
set numdgt=8
save i(vml) i(vmr)
tran 0.1u 110u
set failed = 0
let lnsum = 0
let isum = 0
let k = 0
while k < 8
  let ta = 36u + 10u * k
  let tb = ta + 3u
  let il = 0
  let ir = 0
  meas tran il avg i(vml) from=$&ta to=$&tb
  meas tran ir avg i(vmr) from=$&ta to=$&tb
  if il <= 0 | ir <= 0
    set failed = 1
  else
    let lnsum = lnsum + ln(ir / il)
    let isum = isum + il + ir
  end
  let k = k + 1
end
if $failed = 1
  echo "error: a position was not measured"
else
  let ratio = exp(lnsum / 8)
  let error = 100 * abs(ratio / 7 - 1)
  let signed = 100 * (ratio / 7 - 1)
  echo "ratio_error_pct = $&error"
  echo "ratio_signed_pct = $&signed"
  * held unit current, all eight units over the eight positions
  let current = 1e9 * isum / 64
  echo "current_na = $&current"
end
.endc
.end
