integrator settling and summing-node leakage
.include circuits/frontend.spice
.include circuits/integrator.spice

.subckt bench_inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
.ends

.subckt bench_nand2 a b y vdd vss
xna y a mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
.ends

.subckt bench_buf a y vdd vss
x1 a m vdd vss bench_inv
x2 m y vdd vss bench_inv
.ends

vdd vdd 0 {vdd}
.param strobe_on=1
vss vss 0 0

* phases
* cycle k starts at 10 + 50 k us with the events of the clock generator in its order
* (phi2e, strobe, phi2, phi1e, phi1) and 10 ns edges
* the comparator reads the floating lower plates of c_int, so a second run with the strobe
* idle gives the share of its kick that stays on c_int
* hold_b low stretches phi2 of the two measured cycles to 125 us and of the last
* cycle to 1 ms, with the strobe idle, so the settled value and the drift are seen
vs1e s1e 0 pulse(0 {vdd} 10.5u 10n 10n 24.5u 50u)
vs1 s1 0 pulse(0 {vdd} 10.5u 10n 10n 24.55u 50u)
vs2e s2e 0 pulse(0 {vdd} 35.2u 10n 10n 24.8u 50u)
vs2 s2 0 pulse(0 {vdd} 35.2u 10n 10n 25.05u 50u)
vst sst 0 pulse(0 {vdd*strobe_on} 10.1u 10n 10n 0.1u 50u)
vhold hold_b 0 pwl(0 {vdd} 295u {vdd} 295.01u 0 395u 0 395.01u {vdd} 445u {vdd} 445.01u 0 545u 0 545.01u {vdd} 595u {vdd} 595.01u 0 1595u 0 1595.01u {vdd})
xg1 s1 hold_b phi1_b vdd vss bench_nand2
xi1 phi1_b phi1 vdd vss bench_inv
xg1e s1e hold_b phi1e_b vdd vss bench_nand2
xi1e phi1e_b phi1e vdd vss bench_inv
xn2 s2 s2n vdd vss bench_inv
xg2 s2n hold_b phi2 vdd vss bench_nand2
xi2 phi2 phi2_b vdd vss bench_inv
xn2e s2e s2en vdd vss bench_inv
xg2e s2en hold_b phi2e vdd vss bench_nand2
xi2e phi2e phi2e_b vdd vss bench_inv
xgs sst hold_b strobe_b vdd vss bench_nand2
xis strobe_b strobe vdd vss bench_inv

* controller outputs, changed with ckc
* four pre-charge and reset clocks, then vbe (a), delta-vbe (b), vbe (c) and vbe (d)
vrun run_s 0 pwl(0 0 210.3u 0 210.31u {vdd})
vpre pre_s 0 pwl(0 {vdd} 210.3u {vdd} 210.31u 0)
vbs bs_s 0 pwl(0 {vdd} 260.3u {vdd} 260.31u 0 410.3u 0 410.31u {vdd})
xbrun run_s run vdd vss bench_buf
xbpre pre_s pre vdd vss bench_buf
xbrst pre_s int_rst vdd vss bench_buf
xbbs bs_s bs vdd vss bench_buf
xsel1 vss sel_on vdd vss bench_inv
xsel0 vdd sel_off vdd vss bench_inv

xfe vdd vss pre vss run bs phi2 sel_on sel_off sel_off sel_off sel_off sel_off sel_off sel_off e_l e_r ib1 ib2 frontend
xbias vdd vss ib1 ib2 vcm vbn vbp vcp bias
xdac vdd vss e_l e_r bs run phi1 phi1_b phi2 phi2_b sp sn dac
xint vdd vss sp sn outp outn intp intn vcm vbn vbp vcp run int_rst phi1e phi1e_b phi2e phi2e_b integrator
xcmp vdd vss intp intn strobe int_rst run d comparator

* comparator output loads
xld d vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* starting values near the pre-charge state keep the operating-point search clear of
* an overflow in the poly-resistor model of r_bias
.nodeset v(xfe.vg)=0.67 v(xfe.n_l)=0.66 v(e_l)=0.6 v(e_r)=0.65 v(ib1)=0.54 v(ib2)=0.62

.csparam vsup = {vdd}

.control
set num_threads=1
save v(outp) v(outn) v(phi2)
* each tran makes a new plot, so results cross runs as variables
set failed = 0
foreach strobe_on 1 0
  alterparam strobe_on=$strobe_on
  reset
  tran 0.1u 1600u
  let vo = v(outp) - v(outn)
  let half = vsup / 2

  * phi2 rising edges of cycles b, c and d
  let t_b = -1
  let t_c = -1
  let t_d = -1
  meas tran t_b when v(phi2)=$&half rise=1 td=284u
  meas tran t_c when v(phi2)=$&half rise=1 td=434u
  meas tran t_d when v(phi2)=$&half rise=1 td=584u
  if t_b < 0 | t_c < 0 | t_d < 0
    set failed = 1
  end

  * values 23.5 us after each step, the shortest integration window of the clock generator
  let tb25 = t_b + 23.5u
  let tb120 = t_b + 120u
  let tc25 = t_c + 23.5u
  let tc120 = t_c + 120u
  let td200 = t_d + 200u
  let td1000 = t_d + 1000u
  let vo_a = -1e3
  let vo_b25 = -1e3
  let vo_b = -1e3
  let vo_c25 = -1e3
  let vo_c = -1e3
  let vo_d1 = -1e3
  let vo_d2 = -1e3
  meas tran vo_a find vo at=259.9u
  meas tran vo_b25 find vo at=$&tb25
  meas tran vo_b find vo at=$&tb120
  meas tran vo_c25 find vo at=$&tc25
  meas tran vo_c find vo at=$&tc120
  meas tran vo_d1 find vo at=$&td200
  meas tran vo_d2 find vo at=$&td1000
  if vo_a < -1 | vo_b25 < -1 | vo_b < -1 | vo_c25 < -1 | vo_c < -1 | vo_d1 < -1 | vo_d2 < -1
    set failed = 1
  end

  * the run with the strobe firing gives the figures, the idle one the steps without kick
  let step_dvbe = vo_b - vo_a
  let step_vbe = vo_c - vo_b
  if $strobe_on = 1
    let err_dvbe = 100 * abs(vo_b25 - vo_b) / abs(step_dvbe)
    let err_vbe = 100 * abs(vo_c25 - vo_c) / abs(step_vbe)
    * differential charge on the nominal 1 pF c_int, in fA
    let leak = 1e15 * 1e-12 * (vo_d2 - vo_d1) / (td1000 - td200)
    set step_dvbe = $&step_dvbe
    set step_vbe = $&step_vbe
    set err_dvbe = $&err_dvbe
    set err_vbe = $&err_vbe
    set leak = $&leak
  else
    set quiet_dvbe = $&step_dvbe
    set quiet_vbe = $&step_vbe
  end
end

if $failed = 0
  let step_dvbe = $step_dvbe
  let step_vbe = $step_vbe
  let quiet_dvbe = $quiet_dvbe
  let quiet_vbe = $quiet_vbe
  let err_dvbe = $err_dvbe
  let err_vbe = $err_vbe
  let leak = $leak
  let kick_dvbe = 100 * abs(step_dvbe - quiet_dvbe) / abs(quiet_dvbe)
  let kick_vbe = 100 * abs(step_vbe - quiet_vbe) / abs(quiet_vbe)
  let kick = kick_dvbe
  if kick_vbe > kick_dvbe
    let kick = kick_vbe
  end
  * the kick residue counts against the settling limit like any other unsettled charge
  let total_dvbe = err_dvbe + kick_dvbe
  let total_vbe = err_vbe + kick_vbe
  let worst = total_dvbe
  if total_vbe > total_dvbe
    let worst = total_vbe
  end
  let dvbe_mv = 1000 * step_dvbe
  let vbe_mv = 1000 * step_vbe
  echo "error_dvbe_pct = $&err_dvbe"
  echo "error_vbe_pct = $&err_vbe"
  echo "kick_residue_pct = $&kick"
  echo "error_pct = $&worst"
  echo "step_dvbe_mv = $&dvbe_mv"
  echo "step_vbe_mv = $&vbe_mv"
  echo "leak_fa = $&leak"
else
  echo "error: a measure failed"
end
.endc
.end
