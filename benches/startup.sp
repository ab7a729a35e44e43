start-up of the front end bias loop
* supply ramp from zero, set per run
vdd vdd 0 pulse(0 {vdd} 0 10u 10u 1 3)
vref ref 0 {vdd}

* bench drivers, 5 ns source edges through kit inverters
.subckt tb_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
.ends tb_inv

* pre-charge held from power-up, sel0 on
vpre_n pre_n 0 0
vrun_n run_n 0 {vdd}
vbs_n bs_n 0 {vdd}
vphi2_n phi2_n 0 {vdd}
vsel0_n sel0_n 0 0
vsel1_n sel1_n 0 {vdd}
vsel2_n sel2_n 0 {vdd}
vsel3_n sel3_n 0 {vdd}
vsel4_n sel4_n 0 {vdd}
vsel5_n sel5_n 0 {vdd}
vsel6_n sel6_n 0 {vdd}
vsel7_n sel7_n 0 {vdd}
xdphi2 phi2_n phi2 vdd 0 tb_inv
xdphi2b phi2 phi2_b vdd 0 tb_inv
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

xfe vdd 0 pre run bs phi2 phi2_b sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 e_l e_r ib1 ib2 fe

* dac load, 29 units of 50 fF per side to the summing nodes
vsum sum 0 0.7
xcdl e_l sum sky130_fd_pr__cap_mim_m3_1 w=26.9 l=26.9
xcdr e_r sum sky130_fd_pr__cap_mim_m3_1 w=26.9 l=26.9

* ib1 goes to an ammeter held at the bias block's diode level, so no capacitive
* current on a moving node blurs the 1 % band. ib2 keeps a kit diode load.
vib1 ib1 0 0.5
xbd2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58

* gear, since the trapezoidal rule rings at long steps and splits the held current
.option method=gear

.control
set num_threads=1
set numdgt=8
save i(vib1) v(ref)
op
let final_supply = v(ref)
set final_supply = $&final_supply
set worst = 0
set failed = 0
foreach ramp 10u 1m
  alter @vdd[pulse] = [ 0 $final_supply 0 $ramp $ramp 1 3 ]
  let tstop = 0.9 * $ramp + 1.1m
  set tstop = $&tstop
  tran 0.1u $tstop 0 2u
  let t90 = 0.9 * $ramp
  * the settling window ends 50 us before the run does
  let tend = t90 + 1050u
  let tfrom = tend - 20u
  let ifinal = -1
  meas tran ifinal avg i(vib1) from=$&tfrom to=$&tend
  let lo = 0.99 * ifinal
  let outside = abs(i(vib1) / ifinal - 1) gt 0.01
  let marks = time * outside * (time lt tend)
  let tlast = vecmax(marks)
  let tsettle = 1e6 * (tlast - t90)
  if tsettle < 0
    let tsettle = 0
  end
  let tstart = -1
  meas tran tstart when i(vib1)=$&lo cross=1
  let tstart = 1e6 * tstart
  let current = 1e9 * ifinal
  if ifinal <= 0
    set failed = 1
  end
  echo "ramp $ramp: settles $&tsettle us after 90 % supply, first reaches 99 % at $&tstart us, $&current nA"
  if tsettle > $worst
    set worst = $&tsettle
  end
  set current = $&current
end
if $failed = 1
  echo "error: the held current was not measured"
else
  echo "time_us = $worst"
  echo "final_current_na = $current"
end
.endc
.end
