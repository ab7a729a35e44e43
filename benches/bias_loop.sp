bias loop stability of the front end
.include circuits/frontend.spice
vdd vdd 0 {vdd}

* bench drivers, 5 ns source edges through kit inverters
.subckt tb_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
.ends tb_inv

* static pre-charge with sel0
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

* loop break at vg. the hold switch's gates are forced open and the bench's own
* ammeter vret joins the amplifier output va to vg in its place. iinj drives vg,
* whose load (c_s and the gates) is far below the amplifier's output impedance near
* the unity crossing, so the loop gain is the returned current over the current
* left in the load. for the amplifier's own dc gain lret is then raised to 1e15 H,
* which opens the loop at ac and keeps the dc operating point.
vhold xfe.hold 0 0
vholdb xfe.hold_b 0 0
lret xfe.va ret 1n
vret ret xfe.vg dc 0
iinj 0 xfe.vg dc 0 ac 1

.control
set num_threads=1
set numdgt=8
save v(xfe.va) v(xfe.n_l) v(e_r) i(vret)
ac dec 20 1m 100meg
let loop = -i(vret) / (1 + i(vret))
let mag = db(loop)
let phase = 180 / pi * cph(loop)
let fu = -1
let phase_u = 0
meas ac fu when mag=0
meas ac phase_u find phase when mag=0
let margin = 180 + phase_u
let unity = fu / 1000
if fu > 0 & margin > 0 & margin < 180
  echo "phase_margin_deg = $&margin"
  echo "unity_khz = $&unity"
else
  echo "error: no unity crossing"
end

* amplifier dc gain with the loop opened at ac
alter lret 1e15
ac dec 5 1m 10
let gain = db(v(xfe.va) / (v(xfe.n_l) - v(e_r)))
let dc_gain = gain[0]
echo "dc_gain_db = $&dc_gain"

* loop input error at the supply ends
alter vdd dc = 1.62
op
let error_lo = 1000 * (v(xfe.n_l) - v(e_r))
set error_lo = $&error_lo
alter vdd dc = 1.98
op
let error_hi = 1000 * (v(xfe.n_l) - v(e_r))
let error_shift = abs(error_hi - $error_lo)
echo "input_error_lo_mv = $error_lo"
echo "input_error_hi_mv = $&error_hi"
echo "input_error_shift_mv = $&error_shift"
.endc
.end
