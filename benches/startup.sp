start-up of the front end bias loop through the controller's reset and en sequence
.include circuits/frontend.spice
.include circuits/bhatherm.spice
.include $ROOT/build/rtl/bhatherm_ctrl_logic.spice

* supply ramp from zero, reset release and en, set per run
vdd vdd 0 pulse(0 {vdd} 0 10u 10u 1 3)
vref ref 0 {vdd}
vrst rst_in 0 pwl(0 {vdd} 30u {vdd} 30.01u 0)
ven en_in 0 pwl(0 0 1.51m 0 1.51001m {vdd} 3.51m {vdd} 3.51001m 0)

* bench drivers, 5 ns source edges through kit inverters
.subckt tb_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
.ends tb_inv

* ckc rises at 49.7 us of each 50 us clock, after phi2 falls at 49.6 us
vckc_n ckc_n 0 pulse({vdd} 0 49.7u 5n 5n 25u 50u)
vphi2_n phi2_n 0 pulse({vdd} 0 25.2u 5n 5n 24.395u 50u)
xdckc ckc_n ckc vdd 0 tb_inv
xdphi2 phi2_n phi2 vdd 0 tb_inv
xdrst rst_in rst_n vdd 0 tb_inv
xden en_in en vdd 0 tb_inv

* controller gates with the sensor's bridges and output cells, decision d held low
.model to_logic adc_bridge(in_low=0.7 in_high=0.9)
.model to_driver dac_bridge(out_low={vdd} out_high=0 t_rise=2n t_fall=2n)
ain [ckc rst_n en 0 0 0 0 0 0 0 0 0]
+ [ckc_d rst_n_d en_d d_d trim7_d trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] to_logic
xctrl ckc_d rst_n_d en_d d_d trim7_d trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d
+ pre_d run_d int_rst_d bs_d sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d pd_d
+ dout11_d dout10_d dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d valid_d
+ bhatherm_ctrl_logic
aout [pre_d run_d bs_d sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d pd_d]
+ [pre_l run_l bs_l sel7_l sel6_l sel5_l sel4_l sel3_l sel2_l sel1_l sel0_l pd_l] to_driver
xdpre pre_l pre vdd 0 bhatherm_driver
xdrun run_l run vdd 0 bhatherm_driver
xdbs bs_l bs vdd 0 bhatherm_driver
xdsel0 sel0_l sel0 vdd 0 bhatherm_driver
xdsel1 sel1_l sel1 vdd 0 bhatherm_driver
xdsel2 sel2_l sel2 vdd 0 bhatherm_driver
xdsel3 sel3_l sel3 vdd 0 bhatherm_driver
xdsel4 sel4_l sel4 vdd 0 bhatherm_driver
xdsel5 sel5_l sel5 vdd 0 bhatherm_driver
xdsel6 sel6_l sel6 vdd 0 bhatherm_driver
xdsel7 sel7_l sel7 vdd 0 bhatherm_driver
xdpd pd_l pd vdd 0 bhatherm_driver

xfe vdd 0 pre pd run bs phi2 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 e_l e_r ib1 ib2 frontend

* wire loads as in the sensor
cw_pre pre 0 15f
cw_pd pd 0 10f
cw_run run 0 25f
cw_bs bs 0 25f
cw_phi2 phi2 0 40f
cw_sel0 sel0 0 10f
cw_sel1 sel1 0 10f
cw_sel2 sel2 0 10f
cw_sel3 sel3 0 10f
cw_sel4 sel4 0 10f
cw_sel5 sel5 0 10f
cw_sel6 sel6 0 10f
cw_sel7 sel7 0 10f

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
save i(vib1) v(ref) v(pd) v(xfe.vg)
op
let final_supply = v(ref)
set final_supply = $&final_supply
set worst = 0
set worst_shift = 0
set failed = 0
foreach ramp 10u 1m

  * reset released 20 us after the ramp, en low for 2 ms from 2 ms after it
  alter @vdd[pulse] = [ 0 $final_supply 0 $ramp $ramp 1 3 ]
  let t_release = $ramp + 20u
  let t_off = $ramp + 2m
  let t_on = t_off + 2m
  let t_release_end = t_release + 10n
  let t_off_end = t_off + 10n
  let t_on_end = t_on + 10n
  let tstop = t_on + 1.6m
  set t_release = $&t_release
  set t_on = $&t_on
  set tstop = $&tstop
  alter @vrst[pwl] = [ 0 $final_supply $&t_release $final_supply $&t_release_end 0 ]
  alter @ven[pwl] = [ 0 0 $&t_off 0 $&t_off_end $final_supply $&t_on $final_supply $&t_on_end 0 ]
  tran 0.1u $tstop 0 2u

  * each warm-up starts as pd falls
  let t_start1 = -1
  let t_start2 = -1
  let half = 0.5 * $final_supply
  meas tran t_start1 when v(pd)=$&half fall=1
  meas tran t_start2 when v(pd)=$&half fall=2
  if t_start1 < $t_release | t_start2 < $t_on
    set failed = 1
    echo "error: ramp $ramp: no warm-up start after the reset release and after en rose"
    break
  end

  * vg must sit at vdd while pd is high
  let t_idle = t_start2 - 1u
  let vg_idle = -1
  meas tran vg_idle find v(xfe.vg) at=$&t_idle
  let idle_gap = 1000 * ($final_supply - vg_idle)
  if idle_gap > 20
    set failed = 1
    echo "error: ramp $ramp: vg is $&idle_gap mV below vdd before the restart"
  end

  * settling of each start over its 21 pre-charge clocks, against the mean of their last
  * 20 us, and the current held after the pre-charge in conversion clock 10 against that
  * mean. the route changes at each ckc edge pass a displacement current of about 10 ns
  * through the copy's gate, so the band skips 0.5 us after every edge.
  let t90 = 0.9 * $ramp
  let phase = time - 49.7u - 50u * floor((time - 49.7u) / 50u)
  foreach start 1 2
    let t_start = t_start{$start}
    let tend = t_start + 1045u
    let tfrom = tend - 20u
    let tlate = t_start + 1549u
    let tlate_from = tlate - 5u
    let ifinal = -1
    let ilate = -1
    meas tran ifinal avg i(vib1) from=$&tfrom to=$&tend
    meas tran ilate avg i(vib1) from=$&tlate_from to=$&tlate
    if ifinal <= 0 | ilate <= 0
      set failed = 1
      echo "error: ramp $ramp: the held current was not measured"
      break
    end
    let drift = 100 * (ilate / ifinal - 1)
    if abs(drift) > $worst_shift
      let shift = abs(drift)
      set worst_shift = $&shift
    end
    let outside = (abs(i(vib1) / ifinal - 1) gt 0.01) * (phase gt 0.5u)
    let marks = time * outside * (time lt tend)
    let tlast = vecmax(marks)
    let tsettle = 1e6 * (tlast - t_start)
    if tsettle < 0
      let tsettle = 0
    end
    let current = 1e9 * ifinal
    let t_warm = 1e6 * t_start
    let t_supply = 1e6 * (tlast - t90)
    if $start = 1
      echo "ramp $ramp: warm-up from $&t_warm us, settles $&tsettle us after it ($&t_supply us after 90 % supply), $&current nA, $&drift % after the pre-charge of conversion clock 10"
      echo "ramp_{$ramp}_us = $&tsettle"
    else
      echo "ramp $ramp: restart through en from $&t_warm us with vg $&idle_gap mV below vdd, settles $&tsettle us after it, $&current nA, $&drift % after the pre-charge of conversion clock 10"
      echo "restart_{$ramp}_us = $&tsettle"
    end
    if tsettle > $worst
      set worst = $&tsettle
    end
    set current = $&current
  end
end
if $failed = 1
  echo "error: the start-up was not measured"
else
  echo "time_us = $worst"
  echo "precharge_shift_pct = $worst_shift"
  echo "final_current_na = $current"
end
.endc
.end
