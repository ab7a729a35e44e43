bhatherm supply power over 20 conversion clocks, controller gates on the kit's transistors
.include circuits/integrator.spice
.include circuits/bhatherm.spice
.include $ROOT/build/rtl/bhatherm_ctrl_gates.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/rtl/bhatherm_ctrl_logic.spice

.param period=50u

.subckt tb_inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
.ends

* analog supply, the controller's own rail and the bench's pads
vsupply supply 0 {vdd}
rsupply supply vdd 2
cdecouple vdd 0 100p
vlogic vlogic 0 {vdd}
vpad vpad 0 {vdd}

* clock and controls, 10 ns edges through the pad inverters
vclk clk_in 0 pulse({vdd} 0 {period} 10n 10n {period/2 - 10n} {period})
xclk clk_in clk vpad 0 tb_inv
vrst rst_in 0 pwl(0 {vdd} 20u {vdd} 20.01u 0)
xrst rst_in rst_n vpad 0 tb_inv
ven en_in 0 0
xen en_in en vpad 0 tb_inv

x1 vdd 0 clk rst_n en 0 0 0 0 0 0 0 0
+ dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid bs bhatherm

* the synthesised controller runs beside the logic view on the same ckc and decisions
xgates vlogic 0 x1.ckc rst_n en x1.d 0 0 0 0 0 0 0 0
+ g_pre g_run g_int_rst g_sel7 g_sel6 g_sel5 g_sel4 g_sel3 g_sel2 g_sel1 g_sel0
+ g_dout11 g_dout10 g_dout9 g_dout8 g_dout7 g_dout6 g_dout5 g_dout4 g_dout3 g_dout2 g_dout1 g_dout0 g_valid
+ bhatherm_ctrl_gates

* the poly resistors can settle on a false operating point without a start
.nodeset v(x1.xfe.vg)={vdd-1.13} v(x1.xfe.va)={vdd-1.13} v(x1.xfe.vf)={vdd-1.13}
.nodeset v(x1.xfe.rc1)={vdd-0.05} v(x1.xfe.rc2)={vdd-0.1} v(x1.xfe.rc3)={vdd-0.15} v(x1.xfe.rc4)={vdd-0.2}
.nodeset v(x1.xfe.rc5)={vdd-0.25} v(x1.xfe.rc6)={vdd-0.3} v(x1.xfe.rc7)={vdd-0.35} v(x1.xfe.vcr)={vdd-0.4}
.nodeset v(x1.xfe.vcas)={vdd-1.31} v(x1.xfe.n_l)=0.656 v(x1.xfe.rb1)=0.643 v(x1.xfe.rb2)=0.631 v(x1.xfe.rb3)=0.618
.nodeset v(x1.e_l)=0.606 v(x1.e_r)=0.656

.control
set num_threads=1
save i(vsupply) i(vlogic) v(vlogic) v(x1.run) v(g_run)
tran 0.5u 3.15m 0 1u

* conversion clocks 1 to 20 hold two pre-charges, the duty of a whole conversion
meas tran ianalog avg i(vsupply) from=2.1m to=3.1m
meas tran ilogic avg i(vlogic) from=2.1m to=3.1m
meas tran run_view avg v(x1.run) from=2.1m to=3.1m
meas tran run_gates avg v(g_run) from=2.1m to=3.1m
meas tran vsup avg v(vlogic) from=2.1m to=3.1m
let analog_uw = -1e6 * ianalog * vsup
let ctrl_uw = -1e6 * ilogic * vsup
let total_uw = analog_uw + ctrl_uw
let run_mismatch = abs(run_view - run_gates)
echo "analog_uw = $&analog_uw"
echo "ctrl_uw = $&ctrl_uw"
echo "total_uw = $&total_uw"
echo "run_mismatch_v = $&run_mismatch"
.endc
.end
