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

.subckt bench_nand3 a b c y vdd vss
xna y a mid1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnc mid2 c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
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
* hold_b low stretches phi2 of cycles b and c to 125 us and of the last cycle d to 425 us,
* with the strobe idle, so the settled value and the leakage of sp and sn are seen
* hold1_b low stretches phi1 of cycle d to 375 us, in which intp and intn float
vs1e s1e 0 pulse(0 {vdd} 10.5u 10n 10n 24.5u 50u)
vs1 s1 0 pulse(0 {vdd} 10.5u 10n 10n 24.55u 50u)
vs2e s2e 0 pulse(0 {vdd} 35.2u 10n 10n 24.8u 50u)
vs2 s2 0 pulse(0 {vdd} 35.2u 10n 10n 25.05u 50u)
vst sst 0 pulse(0 {vdd*strobe_on} 10.1u 10n 10n 0.1u 50u)
vhold hold_b 0 pwl(0 {vdd} 295u {vdd} 295.01u 0 395u 0 395.01u {vdd} 445u {vdd} 445.01u 0
+ 545u 0 545.01u {vdd} 1945u {vdd} 1945.01u 0 2345u 0 2345.01u {vdd})
vhold1 hold1_b 0 pwl(0 {vdd} 1565u {vdd} 1565.01u 0 1915u 0 1915.01u {vdd})
xg1 s1 hold_b phi1_g vdd vss bench_nand2
xh1 phi1_g hold1_b phi1 vdd vss bench_nand2
xi1 phi1 phi1_b vdd vss bench_inv
xg1e s1e hold_b phi1e_g vdd vss bench_nand2
xh1e phi1e_g hold1_b phi1e vdd vss bench_nand2
xi1e phi1e phi1e_b vdd vss bench_inv
xn2 s2 s2n vdd vss bench_inv
xg2 s2n hold_b phi2_g vdd vss bench_nand2
xh2 phi2_g hold1_b phi2_b vdd vss bench_nand2
xi2 phi2_b phi2 vdd vss bench_inv
xn2e s2e s2en vdd vss bench_inv
xg2e s2en hold_b phi2e_g vdd vss bench_nand2
xh2e phi2e_g hold1_b phi2e_b vdd vss bench_nand2
xi2e phi2e_b phi2e vdd vss bench_inv
xgs sst hold_b hold1_b strobe_b vdd vss bench_nand3
xis strobe_b strobe vdd vss bench_inv

* controller outputs, changed with ckc
* four pre-charge and reset clocks, then vbe (a), delta-vbe (b) and vbe (c), 20 cycles
* at the normal timing, and delta-vbe (d)
vrun run_s 0 pwl(0 0 210.3u 0 210.31u {vdd})
vpre pre_s 0 pwl(0 {vdd} 210.3u {vdd} 210.31u 0)

* bs of the 20 cycles after c follows the state with hysteresis, vbe packets from above
* +0.25 V until it is below -0.25 V and delta-vbe packets back, so the vbe packets cover
* the same range of states at every corner whatever the sizes of the two packets
* the state is sampled 1 us before phi2e falls, and bs is registered at ckc
bhigh high_a 0 v = 0.5 * (1 + tanh((v(outp) - v(outn) - 0.25) / 2m))
blow low_a 0 v = 0.5 * (1 + tanh((v(outp) - v(outn) + 0.25) / 2m))
vseq seq_a 0 pwl(0 0 535u 0 535.01u 1 1535u 1 1535.01u 0)
vfix fix_a 0 pwl(0 1 235u 1 235.01u 0 385u 0 385.01u 1 1535u 1 1535.01u 0)
vsmp smp_a 0 pulse(0 1 9u 1n 1n 0.2u 50u)
vckc ckc_a 0 pulse(0 1 10.3u 1n 1n 0.2u 50u)
abits [high_a low_a seq_a fix_a smp_a ckc_a] [high low seq fix smp ckc] bench_bits
akeep [mode low] keep bench_and
aset [high keep] set bench_or
agate [set seq] mode_d bench_and
amode mode_d smp null null mode null bench_ff
aseqbs [seq mode] from_mode bench_and
anot seq seq_b bench_not
afixbs [seq_b fix] from_fix bench_and
anext [from_mode from_fix] next bench_or
abs next ckc null null bs_d null bench_bsff
adac [bs_d] [bs_s] bench_level
.model bench_bits adc_bridge(in_low=0.4 in_high=0.6)
.model bench_and d_and
.model bench_or d_or
.model bench_not d_inverter
.model bench_ff d_dff(ic=0)
.model bench_bsff d_dff(ic=1)
.model bench_level dac_bridge(out_low=0 out_high={vdd} t_rise=10n t_fall=10n)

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

* ngspice puts gmin across every junction, and the default 1e-12 S alone would move a
* floating c_int plate by 70 to 120 fA at the states of this bench
.option gmin=1e-15

.control
set num_threads=1
* each tran makes a new plot, so results cross runs as variables
set failed = 0
foreach strobe_on 1 0
  alterparam strobe_on=$strobe_on
  reset
  * reset forgets the save list
  save v(outp) v(outn) v(phi2) v(intp) v(intn) v(sp) v(sn) v(bs)
  * the quiet run needs cycles a to c only
  * steps of up to 1 us in the quiet stretches. With the event-driven elements above,
  * ngspice takes steps of tens of ps over the switches' gate edges; without them it
  * stepped 2.5 ns across the edge that opens c_int and split the channel charge wrongly
  if $strobe_on = 1
    tran 0.1u 2340u 0 1u
  else
    tran 0.1u 557u 0 1u
  end
  let vo = v(outp) - v(outn)
  let half = vsup / 2

  * phi2 rising edges of cycles b and c
  let t_b = -1
  let t_c = -1
  meas tran t_b when v(phi2)=$&half rise=1 td=284u
  meas tran t_c when v(phi2)=$&half rise=1 td=434u
  if t_b < 0 | t_c < 0
    set failed = 1
  end

  * values 23.5 us after each step, the shortest integration window of the clock generator
  let tb25 = t_b + 23.5u
  let tb120 = t_b + 120u
  let tc25 = t_c + 23.5u
  let tc120 = t_c + 120u
  let vo_a = -1e3
  let vo_b25 = -1e3
  let vo_b = -1e3
  let vo_c25 = -1e3
  let vo_c = -1e3
  meas tran vo_a find vo at=259.9u
  meas tran vo_b25 find vo at=$&tb25
  meas tran vo_b find vo at=$&tb120
  meas tran vo_c25 find vo at=$&tc25
  meas tran vo_c find vo at=$&tc120
  if vo_a < -100 | vo_b25 < -100 | vo_b < -100 | vo_c25 < -100 | vo_c < -100
    set failed = 1
  end

  * the run with the strobe firing gives the figures, the idle one the steps without kick
  let step_dvbe = vo_b - vo_a
  let step_vbe = vo_c - vo_b
  if $strobe_on = 1
    let err_dvbe = 100 * abs(vo_b25 - vo_b) / abs(step_dvbe)
    let err_vbe = 100 * abs(vo_c25 - vo_c) / abs(step_vbe)
    set step_dvbe = $&step_dvbe
    set step_vbe = $&step_vbe
    set err_dvbe = $&err_dvbe
    set err_vbe = $&err_vbe

    * state gain from the vbe packets after c that follow another vbe packet, with vo read
    * 1 us before phi2e falls
    * resolution: the fit's standard error, printed as state_gain_sigma_pct, is 0.013 to
    * 0.033 % over the corners. Most of it is packets that depend on the states before them,
    * because the ota's output common mode moves with the square of the state and the
    * emitters follow sp and sn, and reltol = 1e-4 lowers it only from 0.018 to 0.012 % at
    * tt. Drift of the held current moves the slope by under 0.0001 %, the settling error,
    * alike for equal packets, by under 0.005 %, and the kick residue, whose sign follows
    * the decision, by 0.006 % (strobe idle against firing at tt)
    let states = vector(21) * 0
    let packets = vector(21) * 0
    let k = 0
    while k < 21
      let t_k = 559u + 50u * k
      let t_bs = t_k - 10u
      let vo_k = -1e3
      let bs_k = -1e3
      meas tran vo_k find vo at=$&t_k
      meas tran bs_k find v(bs) at=$&t_bs
      if vo_k < -100 | bs_k < -100
        set failed = 1
      end
      let states[k] = vo_k
      let packets[k] = bs_k
      let k = k + 1
    end
    let x = vector(20) * 0
    let y = vector(20) * 0
    let n = 0
    let k = 2
    while k < 21
      if packets[k] > half & packets[k - 1] > half
        let x[n] = states[k - 1]
        let y[n] = states[k] - states[k - 1]
        let n = n + 1
      end
      let k = k + 1
    end
    if n < 6
      set failed = 1
      let n = 6
    end
    let x = x[0, n - 1]
    let y = y[0, n - 1]
    let dx = x - mean(x)
    let dy = y - mean(y)
    let sxx = mean(dx * dx) * n
    let gain = mean(dx * dy) * n / sxx
    let resid = dy - gain * dx
    let gain_sigma = sqrt(mean(resid * resid) * n / (n - 2) / sxx)
    set gain = $&gain
    set gain_sigma = $&gain_sigma

    * differential leakage on the nominal 1 pF c_int, in fA
    * intp and intn float with sp and sn held by the ota in the stretched phi1 of cycle d, and
    * their drift against sp and sn reaches the output one to one when phi2e closes
    let across = (v(intp) - v(sn)) - (v(intn) - v(sp))
    let u1 = -1e3
    let u2 = -1e3
    meas tran u1 find across at=1610u
    meas tran u2 find across at=1910u
    * sp and sn float in the stretched phi2 of cycle d
    let t_d = -1
    meas tran t_d when v(phi2)=$&half rise=1 td=1930u
    let td100 = t_d + 100u
    let td400 = t_d + 400u
    let vo_d1 = -1e3
    let vo_d2 = -1e3
    meas tran vo_d1 find vo at=$&td100
    meas tran vo_d2 find vo at=$&td400
    if t_d < 0 | u1 < -100 | u2 < -100 | vo_d1 < -100 | vo_d2 < -100
      set failed = 1
    end
    let leak = 1e15 * 1e-12 * (vo_d2 - vo_d1) / (td400 - td100)
    let plate_leak = 1e15 * 1e-12 * (u2 - u1) / 300u
    set leak = $&leak
    set plate_leak = $&plate_leak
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
  let plate_leak = $plate_leak
  let gain = $gain
  let gain_sigma = $gain_sigma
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
  let gain_pct = 100 * gain
  let gain_sigma_pct = 100 * gain_sigma
  * each side floats about half of every clock, so the sum counts both as if they floated
  * the whole clock
  let island_leak = leak + plate_leak
  echo "error_dvbe_pct = $&err_dvbe"
  echo "error_vbe_pct = $&err_vbe"
  echo "kick_residue_pct = $&kick"
  echo "error_pct = $&worst"
  echo "step_dvbe_mv = $&dvbe_mv"
  echo "step_vbe_mv = $&vbe_mv"
  echo "state_gain_pct = $&gain_pct"
  echo "state_gain_sigma_pct = $&gain_sigma_pct"
  echo "leak_fa = $&leak"
  echo "plate_leak_fa = $&plate_leak"
  echo "island_leak_fa = $&island_leak"
else
  echo "error: a measure failed"
end
.endc
.end
