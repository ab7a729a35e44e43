bhatherm whole sensor idle current, en low after the warm-up has started, clock running
.include circuits/frontend.spice
.include circuits/integrator.spice
.include circuits/bhatherm.spice
.include $ROOT/build/rtl/bhatherm_ctrl_logic.spice
.options klu
.param period=50u

.subckt tb_inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
.ends

* supply through a package and bond wire resistance, pads on their own rail
vsupply supply 0 {vdd}
rsupply supply vdd 2
cdecouple vdd 0 100p
vpad pad 0 {vdd}

* reset released at 20 us, en falls in the eighth warm-up clock, 10 ns edges through the pad
* inverters. The clock-stopped run of benches/idle.py replaces vclk by a pwl that ends 10 us after en
vclk clk_in 0 pulse({vdd} 0 {period} 10n 10n {period/2 - 10n} {period})
xclk clk_in clk pad 0 tb_inv
vrst rst_in 0 pwl(0 {vdd} 20u {vdd} 20.01u 0)
xrst rst_in rst_n pad 0 tb_inv
ven en_in 0 pwl(0 0 410u 0 410.01u {vdd})
xen en_in en pad 0 tb_inv

.include benches/decision_steps.spice

x1 vdd 0 clk rst_n en 0 0 0 0 0 0 0 0
+ dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid bs bhatherm

* the poly resistors can settle on a false operating point without a start
.nodeset v(x1.xfe.vg)={vdd-1.13} v(x1.xfe.va)={vdd-1.13} v(x1.xfe.vf)={vdd-1.13}
.nodeset v(x1.xfe.xamp.rc1)={vdd-0.05} v(x1.xfe.xamp.rc2)={vdd-0.1} v(x1.xfe.xamp.rc3)={vdd-0.15} v(x1.xfe.xamp.rc4)={vdd-0.2}
.nodeset v(x1.xfe.xamp.rc5)={vdd-0.25} v(x1.xfe.xamp.rc6)={vdd-0.3} v(x1.xfe.xamp.rc7)={vdd-0.35} v(x1.xfe.xamp.vcr)={vdd-0.4}
.nodeset v(x1.xfe.vcas)={vdd-1.31} v(x1.xfe.n_l)=0.656 v(x1.xfe.xcore.rb1)=0.643 v(x1.xfe.xcore.rb2)=0.631 v(x1.xfe.xcore.rb3)=0.618
.nodeset v(x1.e_l)=0.606 v(x1.e_r)=0.656

.control
set num_threads=1
set numdgt=8
save i(vsupply) v(vdd) v(x1.xfe.vg) v(x1.pd) v(clk) v(en)
tran 0.5u 1.1m 0 1u
rusage all

* the loop runs before en falls, and pd holds vg at vdd from 600 us on
let vg_running = -1
let vg_idle = -1
let vg_end = -1
let vdd_idle = -1
let pd_idle = -1
let pd_end = -1
meas tran vg_running find v(x1.xfe.vg) at=400u
meas tran vg_idle find v(x1.xfe.vg) at=600u
meas tran vg_end find v(x1.xfe.vg) at=1100u
meas tran vdd_idle find v(vdd) at=600u
meas tran pd_idle find v(x1.pd) at=600u
meas tran pd_end find v(x1.pd) at=1100u

* clk's last falling edge after en, and its peak in the measured clocks
let half = 0.5 * vdd_idle
let en_fall = -1
let clk_last = -1
let clk_peak = -1
meas tran en_fall when v(en)=$&half fall=1
meas tran clk_last when v(clk)=$&half fall=last
meas tran clk_peak max v(clk) from=600u to=1100u
let clk_after_en = 1e6 * (clk_last - en_fall)
let clk_level = clk_peak / vdd_idle
echo "clk_stop_after_en_us = $&clk_after_en"
echo "clk_peak_level = $&clk_level"

* ten whole clocks
let supply = 1
meas tran supply avg i(vsupply) from=600u to=1100u

let running_gap = 1000 * (vdd_idle - vg_running)
let idle_gap = 1000 * (vdd_idle - vg_idle)
let end_gap = 1000 * (vdd_idle - vg_end)
echo "vg_running_gap_mv = $&running_gap"
echo "vg_idle_gap_mv = $&idle_gap"
echo "vg_end_gap_mv = $&end_gap"
if supply > 0 | vg_running < 0 | vg_idle < 0 | vg_end < 0 | pd_idle < 0.5 * vdd_idle | pd_end < 0.5 * vdd_idle | idle_gap > 20 | end_gap > 20 | running_gap < 500
  echo "error: vg did not run before en fell, or pd did not hold it at vdd"
else
  let current = -1e9 * supply
  echo "current_na = $&current"
end
.endc
.end
