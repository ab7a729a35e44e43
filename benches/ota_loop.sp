integrator loop gain, differential and common mode, loop cut at the ota

.include circuits/integrator.spice

.subckt bench_inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
.ends

* static level and its complement, both from kit inverters
.subckt bench_level in q q_b vdd vss
x1 in q_b vdd vss bench_inv
x2 q_b q vdd vss bench_inv
.ends

vdd vdd 0 {vdd}
vss vss 0 0

* front-end currents, ptat as the front end makes them
bib1 vdd ib1 i = 50n * (temper + 273.15) / 298.15
bib2 vdd ib2 i = 50n * (temper + 273.15) / 298.15
xbias vdd vss ib1 ib2 vcm vbn vbp vcp bias

* emitters, one unit on e_l and seven on e_r, swapped in a delta-vbe phi2
bel vdd e_l i = v(nl) * 50n * (temper + 273.15) / 298.15
ber vdd e_r i = v(nr) * 50n * (temper + 273.15) / 298.15
vnl nl 0 1
vnr nr 0 7
xql vss vss e_l sky130_fd_pr__pnp_05v5_W3p40L3p40
xqr vss vss e_r sky130_fd_pr__pnp_05v5_W3p40L3p40

* phase and control levels
vphi1 s1 0 0
vphi1e s1e 0 0
vphi2 s2 0 0
vphi2e s2e 0 0
vrun srun 0 0
vbs sbs 0 0
vrst srst 0 0
xl1 s1 phi1 phi1_b vdd vss bench_level
xl1e s1e phi1e phi1e_b vdd vss bench_level
xl2 s2 phi2 phi2_b vdd vss bench_level
xl2e s2e phi2e phi2e_b vdd vss bench_level
xlrun srun run run_b vdd vss bench_level
xlbs sbs bs bs_b vdd vss bench_level
xlrst srst int_rst rst_b vdd vss bench_level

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

.csparam vsup = {vdd}

.control
set num_threads=1
save sp sn ota_p ota_n outp outn cms_p cms_n
set pm_dm = 1000
set pm_cm = 1000
set ugf_min = 1e12
set a0 = -1
set failed = 0

* states: phi1, phi2 with bs low, phi2 with bs high, reset
foreach k 0 1 2 3
  if $k = 0
    alter vphi1 dc = $&vsup
    alter vphi1e dc = $&vsup
    alter vphi2 dc = 0
    alter vphi2e dc = 0
    alter vrun dc = $&vsup
    alter vbs dc = $&vsup
    alter vrst dc = 0
    alter vnl dc = 1
    alter vnr dc = 7
  end
  if $k = 1
    alter vphi1 dc = 0
    alter vphi1e dc = 0
    alter vphi2 dc = $&vsup
    alter vphi2e dc = $&vsup
    alter vrun dc = $&vsup
    alter vbs dc = 0
    alter vrst dc = 0
    alter vnl dc = 7
    alter vnr dc = 1
  end
  if $k = 2
    alter vphi1 dc = 0
    alter vphi1e dc = 0
    alter vphi2 dc = $&vsup
    alter vphi2e dc = $&vsup
    alter vrun dc = $&vsup
    alter vbs dc = $&vsup
    alter vrst dc = 0
    alter vnl dc = 1
    alter vnr dc = 7
  end
  if $k = 3
    alter vphi1 dc = 0
    alter vphi1e dc = 0
    alter vphi2 dc = $&vsup
    alter vphi2e dc = $&vsup
    alter vrun dc = 0
    alter vbs dc = 0
    alter vrst dc = $&vsup
    alter vnl dc = 1
    alter vnr dc = 7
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
  if f0 < 1 | f1 < -900 | g0 < -900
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
  echo "state $k differential: ugf $&f0 Hz, margin $&pm deg, dc $&g0 dB"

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
  if c0 < 1 | c1 < -900
    set failed = 1
  end
  if pmc < $pm_cm
    set pm_cm = "$&pmc"
  end
  echo "state $k common mode: ugf $&c0 Hz, margin $&pmc deg"
end

* a failed measure voids every figure
if $failed > 0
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
