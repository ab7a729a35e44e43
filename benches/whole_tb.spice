* whole-sensor testbench, included by the convert, sensor and power decks
.param period=50u

.subckt tb_inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
.ends

* supply through a package and bond wire resistance
vsupply supply 0 {vdd}
rsupply supply vdd 2
cdecouple vdd 0 100p

* clock and controls, 10 ns edges through the pad inverters
vclk clk_in 0 pulse({vdd} 0 {period} 10n 10n {period/2 - 10n} {period})
xclk clk_in clk vdd 0 tb_inv
vrst rst_in 0 pwl(0 {vdd} 20u {vdd} 20.01u 0)
xrst rst_in rst_n vdd 0 tb_inv
ven en_in 0 0
xen en_in en vdd 0 tb_inv

.include benches/decision_steps.spice

x1 vdd 0 clk rst_n en 0 0 0 0 0 0 0 0
+ dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid bs bhatherm

* the poly resistors can settle on a false operating point without a start
.nodeset v(x1.xfe.vg)={vdd-1.13} v(x1.xfe.va)={vdd-1.13} v(x1.xfe.vf)={vdd-1.13}
.nodeset v(x1.xfe.xamp.rc1)={vdd-0.05} v(x1.xfe.xamp.rc2)={vdd-0.1} v(x1.xfe.xamp.rc3)={vdd-0.15} v(x1.xfe.xamp.rc4)={vdd-0.2}
.nodeset v(x1.xfe.xamp.rc5)={vdd-0.25} v(x1.xfe.xamp.rc6)={vdd-0.3} v(x1.xfe.xamp.rc7)={vdd-0.35} v(x1.xfe.xamp.vcr)={vdd-0.4}
.nodeset v(x1.xfe.vcas)={vdd-1.31} v(x1.xfe.n_l)=0.656 v(x1.xfe.xcore.rb1)=0.643 v(x1.xfe.xcore.rb2)=0.631 v(x1.xfe.xcore.rb3)=0.618
.nodeset v(x1.e_l)=0.606 v(x1.e_r)=0.656
