clkgen phase order and spacing over 200 clocks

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

* time grid, a breakpoint every 20 ns from 0.1 us before to 1.1 us after each clock
* edge; with 1 us steps the simulator places the chain's edges up to 25 ns off
vgrid grid 0 pwl(0 0 9.9u 0 9.92u 1 9.94u 0 9.96u 1 9.98u 0 10u 1 10.02u 0 10.04u 1 10.06u 0
+ 10.08u 1 10.1u 0 10.12u 1 10.14u 0 10.16u 1 10.18u 0 10.2u 1 10.22u 0 10.24u 1 10.26u 0
+ 10.28u 1 10.3u 0 10.32u 1 10.34u 0 10.36u 1 10.38u 0 10.4u 1 10.42u 0 10.44u 1 10.46u 0
+ 10.48u 1 10.5u 0 10.52u 1 10.54u 0 10.56u 1 10.58u 0 10.6u 1 10.62u 0 10.64u 1 10.66u 0
+ 10.68u 1 10.7u 0 10.72u 1 10.74u 0 10.76u 1 10.78u 0 10.8u 1 10.82u 0 10.84u 1 10.86u 0
+ 10.88u 1 10.9u 0 10.92u 1 10.94u 0 10.96u 1 10.98u 0 11u 1 11.02u 0 11.04u 1 11.06u 0
+ 11.08u 1 11.1u 0 34.9u 0 34.92u 1 34.94u 0 34.96u 1 34.98u 0 35u 1 35.02u 0 35.04u 1
+ 35.06u 0 35.08u 1 35.1u 0 35.12u 1 35.14u 0 35.16u 1 35.18u 0 35.2u 1 35.22u 0 35.24u 1
+ 35.26u 0 35.28u 1 35.3u 0 35.32u 1 35.34u 0 35.36u 1 35.38u 0 35.4u 1 35.42u 0 35.44u 1
+ 35.46u 0 35.48u 1 35.5u 0 35.52u 1 35.54u 0 35.56u 1 35.58u 0 35.6u 1 35.62u 0 35.64u 1
+ 35.66u 0 35.68u 1 35.7u 0 35.72u 1 35.74u 0 35.76u 1 35.78u 0 35.8u 1 35.82u 0 35.84u 1
+ 35.86u 0 35.88u 1 35.9u 0 35.92u 1 35.94u 0 35.96u 1 35.98u 0 36u 1 36.02u 0 36.04u 1
+ 36.06u 0 36.08u 1 36.1u 0 59.9u 0) r=9.9u
rgrid grid 0 1meg

xdut vdd vss clk phi1 phi1_b phi2 phi2_b phi1e phi1e_b phi2e phi2e_b ckc strobe clkgen

* phase loads, logic inputs at 1.6 fF each (minimum nfet and 0.84 um pfet, from a
* charge run at tt) plus the wire estimate of the top level
* phi1, wire only, no gate in the sensor takes it
cl1 phi1 vss 30f
* phi1_b, two dac gates (p_el nor, n_vss nand)
cl1b phi1_b vss 33f
* phi2, the front end's swap nand
cl2 phi2 vss 42f
* phi2_b, two dac gates (p_vss nand, n_el nor)
cl2b phi2_b vss 43f
* phi1e, wire only
cl1e phi1e vss 10f
* phi1e_b, the integrator's cds nand
cl1eb phi1e_b vss 12f
* phi2e, the integrator's c_int nand
cl2e phi2e vss 12f
* phi2e_b, wire only
cl2eb phi2e_b vss 10f
* controller clock tree and strobe wire
xlc ckc vss sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xls strobe vss sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72

* comparator on strobe, on its own supply
vcm cm 0 0.65
rinp cm inp 100k
rinn cm inn 100k
cinp inp 0 1p
cinn inn 0 1p
xcmp vdd_bench vss inp inn strobe vss vdd_bench d comparator

.control
set num_threads=1
save v(vdd) v(phi1) v(phi1_b) v(phi2) v(phi2_b) v(phi1e) v(phi1e_b) v(phi2e) v(phi2e_b) v(ckc) v(strobe) i(vdd)
tran 0.5u 10.06m 0 1u
rusage totiter tranpoints
let failed = 0
let half = v(vdd)[0] / 2

* crossings of half the supply between timepoints i and i + 1; a sum over the
* segments is written as mean() times their number
let points = length(time)
let segments = points - 1
let before = points - 2
set last = "$&segments"
set before = "$&before"
let time0 = time[0,$before]
let time1 = time[1,$last]
foreach s strobe ckc phi1e phi1 phi2e phi2 phi2e_b phi2_b phi1e_b phi1_b
  let level0 = v($s)[0,$before]
  let level1 = v($s)[1,$last]
  let up_$s = (level0 lt half) * (level1 ge half)
  let down_$s = (level0 ge half) * (level1 lt half)
  let slope = level1 - level0 + ((up_$s + down_$s) eq 0)
  let cross = time0 + (half - level0) * (time1 - time0) / slope
  let up_time_$s = up_$s * cross
  let down_time_$s = down_$s * cross
end

* figures of the reported clock, -1 until it is reached
foreach name phi2e_to_strobe strobe_width strobe_low_to_phi2 phi2e_to_phi2 strobe_low_to_ckc phi2_to_ckc ckc_to_phi1 gap integration phi1e_to_phi1 phi1_to_phi2 ckc_low_margin skew
  let r_$name = -1
end
let r_window = 0

* clock k rises at 10 us + k * 50 us and owns the time from 0.2 us before that edge
* to 0.2 us before the next one; the rising-half events must lie in its first 3.2 us
* and the falling-half events in the 3.2 us from 0.2 us before the falling edge
let clocks = 200
let report = 198
let edge_errors = 0
let order_errors = 0
let k = 0
while k lt clocks
  let start = 10u + k * 50u - 0.2u
  let next = start + 50u
  let rising_end = start + 3.2u
  let falling_start = start + 25u
  let falling_end = falling_start + 3.2u
  let window = (time1 ge start) * (time1 lt next)
  let following = (time1 ge next) * (time1 lt next + 3.2u)
  if k eq 0
    let window = time1 lt next
  end

  * each edge once a clock, in its half
  foreach s strobe ckc phi1e phi1 phi2e phi2 phi2e_b phi2_b phi1e_b phi1_b
    let rises_$s = mean(up_$s * window) * segments
    let falls_$s = mean(down_$s * window) * segments
    let rise_$s = mean(up_time_$s * window) * segments / max(rises_$s, 1)
    let fall_$s = mean(down_time_$s * window) * segments / max(falls_$s, 1)
  end
  foreach s strobe ckc phi1e phi1 phi2e phi2
    let edge_errors = edge_errors + abs(rises_$s - 1) + abs(falls_$s - 1)
  end
  let edge_errors = edge_errors + (rise_strobe gt rising_end) + (fall_strobe gt rising_end)
  foreach s ckc phi1e phi1
    let edge_errors = edge_errors + (rise_$s gt rising_end)
    let edge_errors = edge_errors + (fall_$s lt falling_start) + (fall_$s gt falling_end)
  end
  foreach s phi2e phi2
    let edge_errors = edge_errors + (fall_$s gt rising_end)
    let edge_errors = edge_errors + (rise_$s lt falling_start) + (rise_$s gt falling_end)
  end
  let complement_errors = 0
  foreach s phi2e_b phi2_b phi1e_b phi1_b
    let complement_errors = complement_errors + abs(rises_$s - 1) + abs(falls_$s - 1)
  end
  let next_fall_phi2e = mean(down_time_phi2e * following) * segments

  * spacings of this clock
  let phi2e_to_strobe = rise_strobe - fall_phi2e
  let strobe_width = fall_strobe - rise_strobe
  let strobe_low_to_phi2 = fall_phi2 - fall_strobe
  let phi2e_to_phi2 = fall_phi2 - fall_phi2e
  let strobe_low_to_ckc = rise_ckc - fall_strobe
  let phi2_to_ckc = rise_ckc - fall_phi2
  let ckc_to_phi1 = min(rise_phi1e, rise_phi1) - rise_ckc
  let gap = rise_phi1 - fall_phi2e
  let phi1e_to_phi1 = fall_phi1 - fall_phi1e
  let phi1_to_phi2 = min(rise_phi2e, rise_phi2) - fall_phi1
  let phi2e_lead = rise_phi2 - rise_phi2e
  let ckc_low_margin = rise_phi2 - fall_ckc
  let integration = next_fall_phi2e - rise_phi2
  let skew = abs(rise_phi2e_b - fall_phi2e)
  let skew = max(skew, abs(fall_phi2e_b - rise_phi2e))
  let skew = max(skew, abs(rise_phi2_b - fall_phi2))
  let skew = max(skew, abs(fall_phi2_b - rise_phi2))
  let skew = max(skew, abs(fall_phi1e_b - rise_phi1e))
  let skew = max(skew, abs(rise_phi1e_b - fall_phi1e))
  let skew = max(skew, abs(fall_phi1_b - rise_phi1))
  let skew = max(skew, abs(rise_phi1_b - fall_phi1))

  let bad = (phi2e_to_strobe lt 50n) + (strobe_width lt 60n) + (strobe_width gt 300n)
  let bad = bad + (strobe_low_to_phi2 lt 50n) + (phi2e_to_phi2 lt 50n) + (strobe_low_to_ckc lt 50n)
  let bad = bad + (phi2_to_ckc lt 50n) + (ckc_to_phi1 lt 100n) + (gap lt 300n) + (gap gt 1000n)
  let bad = bad + (phi1e_to_phi1 lt 50n) + (phi1_to_phi2 lt 100n) + (phi2e_lead lt 0)
  let bad = bad + (ckc_low_margin lt 50n) + (integration lt 23.5u) + (skew gt 5n) + complement_errors
  let order_errors = order_errors + (bad gt 0)

  if k eq report
    let r_phi2e_to_strobe = phi2e_to_strobe
    let r_strobe_width = strobe_width
    let r_strobe_low_to_phi2 = strobe_low_to_phi2
    let r_phi2e_to_phi2 = phi2e_to_phi2
    let r_strobe_low_to_ckc = strobe_low_to_ckc
    let r_phi2_to_ckc = phi2_to_ckc
    let r_ckc_to_phi1 = ckc_to_phi1
    let r_gap = gap
    let r_integration = integration
    let r_phi1e_to_phi1 = phi1e_to_phi1
    let r_phi1_to_phi2 = phi1_to_phi2
    let r_ckc_low_margin = ckc_low_margin
    let r_skew = skew
    let r_window = window
  end
  let k = k + 1
end

* supply current over the reported clock
let current = (i(vdd)[0,$before] + i(vdd)[1,$last]) / 2
let charge = mean(current * (time1 - time0) * r_window) * segments
let avg_current = -charge / 50u * 1e9

* slowest 10 to 90 % edge of any output in the reported clock
let low = v(vdd)[0] * 0.1
let high = v(vdd)[0] * 0.9
let slowest = 0
foreach s phi1 phi1_b phi2 phi2_b phi1e phi1e_b phi2e phi2e_b ckc strobe
  let level0 = v($s)[0,$before]
  let level1 = v($s)[1,$last]
  let slope = level1 - level0 + (level1 eq level0)
  let at_low = time0 + (low - level0) * (time1 - time0) / slope
  let at_high = time0 + (high - level0) * (time1 - time0) / slope
  let rise_low = (level0 lt low) * (level1 ge low) * r_window
  let rise_high = (level0 lt high) * (level1 ge high) * r_window
  let fall_low = (level0 ge low) * (level1 lt low) * r_window
  let fall_high = (level0 ge high) * (level1 lt high) * r_window
  let counted = (mean(rise_low) + mean(rise_high) + mean(fall_low) + mean(fall_high)) * segments
  let failed = failed + (counted ne 4)
  let rising = mean(at_high * rise_high - at_low * rise_low) * segments
  let falling = mean(at_low * fall_low - at_high * fall_high) * segments
  let slowest = max(slowest, max(rising, falling))
end

foreach name phi2e_to_strobe strobe_width strobe_low_to_phi2 phi2e_to_phi2 strobe_low_to_ckc phi2_to_ckc ckc_to_phi1 gap integration phi1e_to_phi1 phi1_to_phi2 ckc_low_margin skew
  let failed = failed + (r_$name eq -1)
end
if failed eq 0
  let phi2e_to_strobe = r_phi2e_to_strobe * 1e9
  let strobe_width = r_strobe_width * 1e9
  let strobe_low_to_phi2 = r_strobe_low_to_phi2 * 1e9
  let phi2e_to_phi2 = r_phi2e_to_phi2 * 1e9
  let strobe_low_to_ckc = r_strobe_low_to_ckc * 1e9
  let phi2_to_ckc = r_phi2_to_ckc * 1e9
  let ckc_to_phi1 = r_ckc_to_phi1 * 1e9
  let gap = r_gap * 1e9
  let integration = r_integration * 1e9
  let phi1e_to_phi1 = r_phi1e_to_phi1 * 1e9
  let phi1_to_phi2 = r_phi1_to_phi2 * 1e9
  let ckc_low_margin = r_ckc_low_margin * 1e9
  let complement_skew = r_skew * 1e9
  let slowest_edge = slowest * 1e9
  echo "phi2e_to_strobe_ns = $&phi2e_to_strobe"
  echo "strobe_width_ns = $&strobe_width"
  echo "strobe_low_to_phi2_ns = $&strobe_low_to_phi2"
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
  echo "slowest_edge_ns = $&slowest_edge"
  echo "avg_current_na = $&avg_current"
else
  echo "error: $&failed edges of the reported clock not found"
end
echo "edge_errors = $&edge_errors"
echo "order_errors = $&order_errors"
.endc

.end
