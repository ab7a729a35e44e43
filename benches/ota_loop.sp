integrator loop gain, differential and common mode, loop cut at the ota, fed by the front end
.include circuits/frontend.spice
.include circuits/integrator.spice

.subckt bench_inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
.ends

.subckt bench_buf a y vdd vss
x1 a m vdd vss bench_inv
x2 m y vdd vss bench_inv
.ends

* level and its complement, both from kit inverters
.subckt bench_level in q q_b vdd vss
x1 in q_b vdd vss bench_inv
x2 q_b q vdd vss bench_inv
.ends

vdd vdd 0 {vdd}
vss vss 0 0

* every control source carries two settings. the transient follows its waveform from the
* pre-charge state, and the operating point of each ac run takes its dc value, which is
* then set to the level of the state under test.

* phases
* clock k starts at 10 + 50 k us with the clock generator's events in order and 10 ns edges
vs1e s1e 0 dc 0 pulse(0 {vdd} 10.5u 10n 10n 24.5u 50u)
vs1 s1 0 dc 0 pulse(0 {vdd} 10.5u 10n 10n 24.55u 50u)
vs2e s2e 0 dc 0 pulse(0 {vdd} 35.2u 10n 10n 24.8u 50u)
vs2 s2 0 dc 0 pulse(0 {vdd} 35.2u 10n 10n 25.05u 50u)
xl1e s1e phi1e phi1e_b vdd vss bench_level
xl1 s1 phi1 phi1_b vdd vss bench_level
xl2e s2e phi2e phi2e_b vdd vss bench_level
xl2 s2 phi2 phi2_b vdd vss bench_level

* controller outputs, changed with ckc
* four pre-charge and reset clocks, then a vbe clock and a delta-vbe clock
vpre pre_s 0 dc {vdd} pwl(0 {vdd} 210.3u {vdd} 210.31u 0)
vrun run_s 0 dc 0 pwl(0 0 210.3u 0 210.31u {vdd})
vbs bs_s 0 dc {vdd} pwl(0 {vdd} 260.3u {vdd} 260.31u 0)
xbpre pre_s pre vdd vss bench_buf
xbrst pre_s int_rst vdd vss bench_buf
xbrun run_s run vdd vss bench_buf
xbbs bs_s bs vdd vss bench_buf
xsel1 vss sel_on vdd vss bench_inv
xsel0 vdd sel_off vdd vss bench_inv

xfe vdd vss pre vss run bs phi2 sel_on sel_off sel_off sel_off sel_off sel_off sel_off sel_off e_l e_r ib1 ib2 frontend
xbias vdd vss ib1 ib2 vcm vbn vbp vcp bias

* starting values near the pre-charge state keep the operating-point search clear of
* an overflow in the poly-resistor model of r_bias
.nodeset v(xfe.vg)=0.67 v(xfe.n_l)=0.66 v(e_l)=0.6 v(e_r)=0.65 v(ib1)=0.54 v(ib2)=0.62

* held nodes
* no dc solution keeps a charge, so in the ac runs of a held state vg, and in phi2 the
* summing nodes, are tied through 1e15 H to the values the transient left there at the
* same state. the ties are cut with 1e18 ohm in the transient and in every state that
* drives the node. both summing nodes take their mean, because the transient resolves
* their difference no better than its tolerance, and so the integrator holds state zero.
vvg vg_held 0 dc 0
rvg vg_held vg_tie 1e18
lvg vg_tie xfe.vg 1e15
vsum sum_held 0 dc 0
rsump sum_held sum_tiep 1e18
rsumn sum_held sum_tien 1e18
lsump sum_tiep sp 1e15
lsumn sum_tien sn 1e15

xdac vdd vss e_l e_r bs run phi1 phi1_b phi2 phi2_b sp sn dac
xcore vdd vss sp sn outp outn intp intn vcm run int_rst phi1e phi1e_b phi2e phi2e_b integrator_core
xota vdd vss ota_p ota_n outp outn cms_p cms_n vcm vbn vbp vcp ota

* comparator on the lower plates of c_int, idle
xcmp vdd vss intp intn vss vss vss d comparator
xld d vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* replica of the ota input load on the summing nodes
xdummy vdd vss sp sn dum_p dum_n dum_p dum_n vcm vbn vbp vcp ota

* loop breaks, closed at dc
* the analysis of one loop shorts the other loop's break and lifts its injection
lbp sp ota_p 1t
lbn sn ota_n 1t
cbp ota_p injp 1
cbn ota_n injn 1
vinjp injp 0 dc 0 ac 0.5
vinjn injn 0 dc 0 ac 0.5 180
lcp outp cms_p 1t
lcn outn cms_n 1t
ccp cms_p injcp 1
ccn cms_n injcn 1
vinjcp injcp 0 dc 0 ac 0
vinjcn injcn 0 dc 0 ac 0

* with the 1 F and 1e15 H elements above, the default sparse solver lost the ac solution to
* rounding in some states and corners, and klu gave the same figures where both held
.options klu

.csparam vsup = {vdd}

.control
set num_threads=1
save v(xfe.vg) v(e_l) v(e_r) v(vcm) v(outp) v(outn) sp sn ota_p ota_n cms_p cms_n
set pm_dm = 1000
set pm_cm = 1000
set ugf_min = 1e12
set a0 = -1
set failed = 0

* transient with both loops closed
* the 1 F of an open break would hold the ota inputs at their first value
alter lbp = 1p
alter lbn = 1p
alter cbp = 1e-18
alter cbn = 1e-18
alter lcp = 1p
alter lcn = 1p
alter ccp = 1e-18
alter ccn = 1e-18
tran 0.1u 310u
set transient = $curplot
let held_vg = vector(4)
let held_sum = vector(4)

* states read 0.5 us before each phase ends: phi1 of the vbe clock (0), phi2 of the
* delta-vbe clock (1), phi2 of the vbe clock (2), phi2 of the last pre-charge clock (3)
foreach k 0 1 2 3
  if $k = 0
    let t_read = 234.5u
  end
  if $k = 1
    let t_read = 309.5u
  end
  if $k = 2
    let t_read = 259.5u
  end
  if $k = 3
    let t_read = 209.5u
  end
  let read_vg = -1
  let read_el = -1
  let read_er = -1
  let read_vcm = -1
  let read_outp = -1
  let read_outn = -1
  let read_sp = -1
  let read_sn = -1
  meas tran read_vg find v(xfe.vg) at=$&t_read
  meas tran read_el find v(e_l) at=$&t_read
  meas tran read_er find v(e_r) at=$&t_read
  meas tran read_vcm find v(vcm) at=$&t_read
  meas tran read_outp find v(outp) at=$&t_read
  meas tran read_outn find v(outn) at=$&t_read
  meas tran read_sp find v(sp) at=$&t_read
  meas tran read_sn find v(sn) at=$&t_read
  if read_vg < 0 | read_el < 0 | read_er < 0 | read_vcm < 0 | read_outp < 0 | read_outn < 0 | read_sp < 0 | read_sn < 0
    set failed = 1
  end
  let held_vg[$k] = read_vg
  let held_sum[$k] = (read_sp + read_sn) / 2
  echo "state $k transient: vg $&read_vg, e_l $&read_el, e_r $&read_er, vcm $&read_vcm, outp $&read_outp, outn $&read_outn, sp $&read_sp, sn $&read_sn V"
end

* states: phi1, phi2 with bs low, phi2 with bs high, reset in pre-charge
foreach k 0 1 2 3
  setplot $transient
  if $k = 0
    alter vs1 dc = $&vsup
    alter vs1e dc = $&vsup
    alter vs2 dc = 0
    alter vs2e dc = 0
    alter vpre dc = 0
    alter vrun dc = $&vsup
    alter vbs dc = $&vsup
  end
  if $k = 1
    alter vs1 dc = 0
    alter vs1e dc = 0
    alter vs2 dc = $&vsup
    alter vs2e dc = $&vsup
    alter vpre dc = 0
    alter vrun dc = $&vsup
    alter vbs dc = 0
  end
  if $k = 2
    alter vs1 dc = 0
    alter vs1e dc = 0
    alter vs2 dc = $&vsup
    alter vs2e dc = $&vsup
    alter vpre dc = 0
    alter vrun dc = $&vsup
    alter vbs dc = $&vsup
  end
  if $k = 3
    alter vs1 dc = 0
    alter vs1e dc = 0
    alter vs2 dc = $&vsup
    alter vs2e dc = $&vsup
    alter vpre dc = $&vsup
    alter vrun dc = 0
    alter vbs dc = $&vsup
  end

  * ties: vg held outside pre-charge, summing nodes floating in phi2
  alter vvg dc = held_vg[$k]
  alter vsum dc = held_sum[$k]
  if $k = 3
    alter rvg = 1e18
  else
    alter rvg = 1
  end
  if $k = 1 | $k = 2
    alter rsump = 1
    alter rsumn = 1
  else
    alter rsump = 1e18
    alter rsumn = 1e18
  end

  * operating point of the ac runs
  op
  let op_vg = v(xfe.vg)
  let op_el = v(e_l)
  let op_er = v(e_r)
  let op_vcm = v(vcm)
  let op_outp = v(outp)
  let op_outn = v(outn)
  let op_sp = v(sp)
  let op_sn = v(sn)
  echo "state $k operating point: vg $&op_vg, e_l $&op_el, e_r $&op_er, vcm $&op_vcm, outp $&op_outp, outn $&op_outn, sp $&op_sp, sn $&op_sn V"
  if op_outp < 0.2 | op_outn < 0.2 | op_outp > vsup - 0.2 | op_outn > vsup - 0.2
    set failed = 1
  end

  * differential loop, cmfb loop closed
  alter lbp = 1t
  alter lbn = 1t
  alter cbp = 1
  alter cbn = 1
  alter lcp = 1p
  alter lcn = 1p
  alter ccp = 1e-18
  alter ccn = 1e-18
  alter vinjp acmag = 0.5
  alter vinjn acmag = 0.5
  alter vinjn acphase = 180
  alter vinjcp acmag = 0
  alter vinjcn acmag = 0
  ac dec 20 0.1 100meg
  let t = -(v(sp) - v(sn)) / (v(ota_p) - v(ota_n))
  let tdb = db(t)
  let tph = 180 / pi * cph(t)
  let f0 = -1
  let f1 = -1000
  let g0 = -1000
  meas ac f0 when tdb=0 fall=1
  meas ac f1 find tph when tdb=0 fall=1
  meas ac g0 find tdb at=0.1
  let pm = 180 + f1
  let above = pos(tdb)
  let n = length(above)
  let steps = above[1,n-1] - above[0,n-2]
  let crossings = mean(abs(steps)) * (n - 1)
  if f0 < 1 | f1 < -900 | g0 < -900 | crossings > 1.5 | pm < 0 | pm > 180
    set failed = 1
  end
  if pm < $pm_dm
    set pm_dm = "$&pm"
  end
  if f0 < $ugf_min
    set ugf_min = "$&f0"
  end
  if $k = 0
    set a0 = "$&g0"
  end
  echo "state $k differential: ugf $&f0 Hz, margin $&pm deg, dc $&g0 dB, unity crossings $&crossings"

  * cmfb loop, differential loop closed
  alter lbp = 1p
  alter lbn = 1p
  alter cbp = 1e-18
  alter cbn = 1e-18
  alter lcp = 1t
  alter lcn = 1t
  alter ccp = 1
  alter ccn = 1
  alter vinjp acmag = 0
  alter vinjn acmag = 0
  alter vinjcp acmag = 1
  alter vinjcn acmag = 1
  ac dec 20 0.1 100meg
  let t = -(v(outp) + v(outn)) / (v(cms_p) + v(cms_n))
  let tdb = db(t)
  let tph = 180 / pi * cph(t)
  let c0 = -1
  let c1 = -1000
  meas ac c0 when tdb=0 fall=1
  meas ac c1 find tph when tdb=0 fall=1
  let pmc = 180 + c1
  let above = pos(tdb)
  let n = length(above)
  let steps = above[1,n-1] - above[0,n-2]
  let crossings = mean(abs(steps)) * (n - 1)
  if c0 < 1 | c1 < -900 | crossings > 1.5 | pmc < 0 | pmc > 180
    set failed = 1
  end
  if pmc < $pm_cm
    set pm_cm = "$&pmc"
  end
  echo "state $k common mode: ugf $&c0 Hz, margin $&pmc deg, unity crossings $&crossings"
end

* a failed measure or read, a second unity crossing, a margin out of range or an ota
* output near a rail voids every figure
if $failed > 0
  echo "error: a state failed its checks"
  set pm_dm = -1
  set pm_cm = -1
  set a0 = -1
  set ugf_min = -1
end
let pm_dm = $pm_dm
let pm_cm = $pm_cm
let a0 = $a0
let ugf_khz = $ugf_min / 1000
echo "phase_margin_deg = $&pm_dm"
echo "cm_phase_margin_deg = $&pm_cm"
echo "dc_gain_db = $&a0"
echo "ugf_khz = $&ugf_khz"
.endc
.end
