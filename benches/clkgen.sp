clkgen phase order and spacing

.subckt bench_inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
.ends

vdd vdd 0 {vdd}
vss vss 0 0
vdd_bench vdd_bench 0 {vdd}

* 20 kHz clock, 10 ns edges, through a kit inverter
vclk clk_src 0 pulse({vdd} 0 10u 10n 10n 25u 50u)
xdrv clk_src clk vdd_bench vss bench_inv

xdut vdd vss clk phi1 phi1_b phi2 phi2_b phi1e phi1e_b phi2e phi2e_b ckc strobe clkgen

* switch gate and wire loads
xl1 phi1 vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xl1b phi1_b vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xl2 phi2 vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xl2b phi2_b vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xl1e phi1e vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xl1eb phi1e_b vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xl2e phi2e vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xl2eb phi2e_b vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xlc ckc vss sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xls strobe vss sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72

* comparator on strobe and ckc, on its own supply
vcm cm 0 0.65
rinp cm inp 100k
rinn cm inn 100k
cinp inp 0 1p
cinn inn 0 1p
xcmp vdd_bench vss inp inn strobe ckc vss vdd_bench d bs comparator
xbsl bs vss sky130_fd_pr__cap_mim_m3_1 w=5.32 l=5.32

.control
set num_threads=1
save v(clk) v(phi1) v(phi1_b) v(phi2) v(phi2_b) v(phi1e) v(phi2e) v(ckc) v(strobe) i(vdd)
tran 5n 120u 35u
let half = v(clk)[0] / 2
let failed = 0
set measures = ( t_strobe_r t_strobe_f t_phi2e_f t_phi2e_f2 t_phi2_f t_ckc_r t_phi1_r t_phi1e_r t_phi1e_f t_phi1_f t_phi2_r t_phi2e_r t_ckc_f t_phi1b_f t_phi2b_r i_avg )
foreach name $measures
  let $name = -1e30
end

* rising clk edge at 60 us
meas tran t_strobe_r when v(strobe)=$&half rise=1 td=59u
meas tran t_strobe_f when v(strobe)=$&half fall=1 td=59u
meas tran t_phi2e_f when v(phi2e)=$&half fall=1 td=59u
meas tran t_phi2_f when v(phi2)=$&half fall=1 td=59u
meas tran t_ckc_r when v(ckc)=$&half rise=1 td=59u
meas tran t_phi1_r when v(phi1)=$&half rise=1 td=59u
meas tran t_phi1e_r when v(phi1e)=$&half rise=1 td=59u

* falling clk edge at 85 us
meas tran t_phi1e_f when v(phi1e)=$&half fall=1 td=84u
meas tran t_phi1_f when v(phi1)=$&half fall=1 td=84u
meas tran t_phi2_r when v(phi2)=$&half rise=1 td=84u
meas tran t_phi2e_r when v(phi2e)=$&half rise=1 td=84u

* end of the next integration
meas tran t_phi2e_f2 when v(phi2e)=$&half fall=1 td=109u
meas tran t_ckc_f when v(ckc)=$&half fall=1 td=84u

* complements
meas tran t_phi1b_f when v(phi1_b)=$&half fall=1 td=59u
meas tran t_phi2b_r when v(phi2_b)=$&half rise=1 td=59u

* one period from 60 us
meas tran i_avg avg i(vdd) from=60u to=110u

foreach name $measures
  if $name eq -1e30
    echo "error: measure $name failed"
    let failed = failed + 1
  end
end

if failed eq 0
  let strobe_to_phi2e = (t_phi2e_f - t_strobe_r) * 1e9
  let kick_recovery = (t_phi2e_f - t_strobe_f) * 1e9
  let phi2e_to_phi2 = (t_phi2_f - t_phi2e_f) * 1e9
  let strobe_low_to_ckc = (t_ckc_r - t_strobe_f) * 1e9
  let phi2_to_ckc = (t_ckc_r - t_phi2_f) * 1e9
  let phi1_first = t_phi1_r
  if t_phi1e_r lt t_phi1_r
    let phi1_first = t_phi1e_r
  end
  let ckc_to_phi1 = (phi1_first - t_ckc_r) * 1e9
  let gap = (t_phi1_r - t_phi2e_f) * 1e9
  let integration = (t_phi2e_f2 - t_phi2_r) * 1e9
  let phi1e_to_phi1 = (t_phi1_f - t_phi1e_f) * 1e9
  let phi2_first = t_phi2_r
  if t_phi2e_r lt t_phi2_r
    let phi2_first = t_phi2e_r
  end
  let phi1_to_phi2 = (phi2_first - t_phi1_f) * 1e9
  let ckc_low_margin = (t_phi2_r - t_ckc_f) * 1e9
  let skew1 = abs(t_phi1b_f - t_phi1_r) * 1e9
  let skew2 = abs(t_phi2b_r - t_phi2_f) * 1e9
  let complement_skew = skew1
  if skew2 gt skew1
    let complement_skew = skew2
  end
  let avg_current = -i_avg * 1e9
  echo "strobe_to_phi2e_ns = $&strobe_to_phi2e"
  echo "kick_recovery_ns = $&kick_recovery"
  echo "phi2e_to_phi2_ns = $&phi2e_to_phi2"
  echo "strobe_low_to_ckc_ns = $&strobe_low_to_ckc"
  echo "phi2_to_ckc_ns = $&phi2_to_ckc"
  echo "ckc_to_phi1_ns = $&ckc_to_phi1"
  echo "gap_ns = $&gap"
  echo "integration_ns = $&integration"
  echo "phi1e_to_phi1_ns = $&phi1e_to_phi1"
  echo "phi1_to_phi2_ns = $&phi1_to_phi2"
  echo "ckc_low_margin_ns = $&ckc_low_margin"
  echo "complement_skew_ns = $&complement_skew"
  echo "avg_current_na = $&avg_current"
else
  echo "error: $&failed measures failed"
end
.endc

.end
