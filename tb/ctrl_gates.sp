bhatherm controller gates on the kit's transistors against the RTL, warm-up and 32 conversion clocks
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/rtl/bhatherm_ctrl_gates.spice
.options klu

* controller supply and the bench's own rail for the other drivers and the loads
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* ckc edge n rises at 10 + 50 (n - 1) us, through the block's clock inverter on its own supply
vckc ckc_b 0 pulse({vdd} 0 10u 100p 100p 25u 50u)
xckc ckc_b 0 0 vdd vdd ckc sky130_fd_sc_hd__clkinv_8
* breakpoints only: the corners of these sources, every 20 ps from 0.1 to 0.56 ns after
* each ckc edge, keep ngspice's step under 10 ps while the flops switch. With longer steps
* the solver let master latches take the D that their neighbours had just changed, and
* slave latches pass D on a falling edge
vstep1 step1 0 pulse(0 1m 10.0001u 20p 20p 20p 25u)
vstep2 step2 step1 pulse(0 1m 10.00018u 20p 20p 20p 25u)
vstep3 step3 step2 pulse(0 1m 10.00026u 20p 20p 20p 25u)
vstep4 step4 step3 pulse(0 1m 10.00034u 20p 20p 20p 25u)
vstep5 step5 step4 pulse(0 1m 10.00042u 20p 20p 20p 25u)
vstep6 step6 step5 pulse(0 1m 10.0005u 20p 20p 20p 25u)
rstep step6 0 1meg

vrst rst_b 0 pwl(0 {vdd} 5u {vdd} 5.1u 0)
xrst rst_b 0 0 vbench vbench rst_n sky130_fd_sc_hd__clkinv_4
ven en_b 0 0
xen en_b 0 0 vbench vbench en sky130_fd_sc_hd__inv_2

* comparator decision d at edge n, set 10 us ahead of it
* warm-up 00001111000000000000, conversion clocks 0 to 31 01010010010100100101001010010010
vd d_b 0 pwl(0 {vdd} 200u {vdd} 200.1u 0 400u 0 400.1u {vdd} 1050u {vdd} 1050.1u 0
+ 1100u 0 1100.1u {vdd} 1150u {vdd} 1150.1u 0 1200u 0 1200.1u {vdd} 1300u {vdd} 1300.1u 0
+ 1350u 0 1350.1u {vdd} 1450u {vdd} 1450.1u 0 1500u 0 1500.1u {vdd} 1550u {vdd} 1550.1u 0
+ 1600u 0 1600.1u {vdd} 1700u {vdd} 1700.1u 0 1750u 0 1750.1u {vdd} 1850u {vdd} 1850.1u 0
+ 1900u 0 1900.1u {vdd} 1950u {vdd} 1950.1u 0 2000u 0 2000.1u {vdd} 2100u {vdd} 2100.1u 0
+ 2150u 0 2150.1u {vdd} 2200u {vdd} 2200.1u 0 2250u 0 2250.1u {vdd} 2350u {vdd} 2350.1u 0
+ 2400u 0 2400.1u {vdd} 2500u {vdd} 2500.1u 0 2550u 0 2550.1u {vdd})
xd d_b 0 0 vbench vbench d sky130_fd_sc_hd__inv_2

xctrl vdd 0 ckc rst_n en d 0 0 0 0 0 0 0 0
+ pre run int_rst bs sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 pd
+ dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid bhatherm_ctrl_gates

* each control output drives one buffer of the sensor's output cells
xlpre pre 0 0 vbench vbench lpre sky130_fd_sc_hd__buf_2
xlrun run 0 0 vbench vbench lrun sky130_fd_sc_hd__buf_2
xlrst int_rst 0 0 vbench vbench lrst sky130_fd_sc_hd__buf_2
xlbs bs 0 0 vbench vbench lbs sky130_fd_sc_hd__buf_2
xlsel0 sel0 0 0 vbench vbench lsel0 sky130_fd_sc_hd__buf_2
xlsel1 sel1 0 0 vbench vbench lsel1 sky130_fd_sc_hd__buf_2
xlsel2 sel2 0 0 vbench vbench lsel2 sky130_fd_sc_hd__buf_2
xlsel3 sel3 0 0 vbench vbench lsel3 sky130_fd_sc_hd__buf_2
xlsel4 sel4 0 0 vbench vbench lsel4 sky130_fd_sc_hd__buf_2
xlsel5 sel5 0 0 vbench vbench lsel5 sky130_fd_sc_hd__buf_2
xlsel6 sel6 0 0 vbench vbench lsel6 sky130_fd_sc_hd__buf_2
xlsel7 sel7 0 0 vbench vbench lsel7 sky130_fd_sc_hd__buf_2
xlpd pd 0 0 vbench vbench lpd sky130_fd_sc_hd__buf_2

* the RTL on the same rst_n, en and d, clocked 5 us after the gates. d_cosim cannot take
* back an input edge from a rejected timestep, and it clocked twice on the gates' edges
vckc_rtl ckc_rtl 0 pulse(0 {vdd} 15u 100p 100p 25u 50u)
.model to_logic adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd})
.model to_level dac_bridge(out_low=0 out_high={vdd})
.model rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/bhatherm_ctrl.vvp"]
ain [ckc_rtl rst_n en d 0 0 0 0 0 0 0 0] [q_ckc q_rst_n q_en q_d q_t7 q_t6 q_t5 q_t4 q_t3 q_t2 q_t1 q_t0] to_logic
artl [q_ckc q_rst_n q_en q_d q_t7 q_t6 q_t5 q_t4 q_t3 q_t2 q_t1 q_t0]
+ [q_pre q_run q_int_rst q_bs q_sel7 q_sel6 q_sel5 q_sel4 q_sel3 q_sel2 q_sel1 q_sel0 q_pd q_valid
+ q_dout11 q_dout10 q_dout9 q_dout8 q_dout7 q_dout6 q_dout5 q_dout4 q_dout3 q_dout2 q_dout1 q_dout0] rtl
aout [q_pre q_run q_int_rst q_bs q_sel7 q_sel6 q_sel5 q_sel4 q_sel3 q_sel2 q_sel1 q_sel0 q_pd q_valid
+ q_dout11 q_dout10 q_dout9 q_dout8 q_dout7 q_dout6 q_dout5 q_dout4 q_dout3 q_dout2 q_dout1 q_dout0]
+ [r_pre r_run r_int_rst r_bs r_sel7 r_sel6 r_sel5 r_sel4 r_sel3 r_sel2 r_sel1 r_sel0 r_pd r_valid
+ r_dout11 r_dout10 r_dout9 r_dout8 r_dout7 r_dout6 r_dout5 r_dout4 r_dout3 r_dout2 r_dout1 r_dout0] to_level

.control
set num_threads=1
save i(vdd) vdd pre run int_rst bs sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 pd valid
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11
+ r_pre r_run r_int_rst r_bs r_sel0 r_sel1 r_sel2 r_sel3 r_sel4 r_sel5 r_sel6 r_sel7 r_pd r_valid
+ r_dout0 r_dout1 r_dout2 r_dout3 r_dout4 r_dout5 r_dout6 r_dout7 r_dout8 r_dout9 r_dout10 r_dout11
+ xctrl.ones_0_ xctrl.ones_1_ xctrl.ones_2_ xctrl.ones_3_ xctrl.ones_4_ xctrl.ones_5_
+ xctrl.ones_6_ xctrl.ones_7_ xctrl.ones_8_ xctrl.ones_9_ xctrl.ones_10_ xctrl.ones_11_
tran 5u 2590u

* conversion clocks 1 to 31, whole periods
let current = -1e30
meas tran current avg i(vdd) from=1055u to=2555u
let current_na = -1e9 * current
echo "current_na = $&current_na"

linearize vdd pre run int_rst bs sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 pd valid
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11
+ r_pre r_run r_int_rst r_bs r_sel0 r_sel1 r_sel2 r_sel3 r_sel4 r_sel5 r_sel6 r_sel7 r_pd r_valid
+ r_dout0 r_dout1 r_dout2 r_dout3 r_dout4 r_dout5 r_dout6 r_dout7 r_dout8 r_dout9 r_dout10 r_dout11
+ xctrl.ones_0_ xctrl.ones_1_ xctrl.ones_2_ xctrl.ones_3_ xctrl.ones_4_ xctrl.ones_5_
+ xctrl.ones_6_ xctrl.ones_7_ xctrl.ones_8_ xctrl.ones_9_ xctrl.ones_10_ xctrl.ones_11_
let half = 0.5 * v(vdd)[0]
let errors = 0
let ones_rtl = 0

* clock 0 is the reset state at 5 us, clock n is sampled 20 us after edge n, on the
* 5 us grid of the transient
let clock = 0
while clock le 52
  let at = 1
  if clock gt 0
    let at = 6 + 10 * (clock - 1)
  end

  foreach out pre run int_rst bs sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 pd valid dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11
    let gate = v($out)[at]
    let model = v(r_$out)[at]
    let bad = ((gate gt half) ne (model gt half)) + (abs(gate - half) lt 0.3 * half)
    if bad gt 0
      echo "error in clock $&clock: $out is $&gate V, the RTL gives $&model V"
    end
    let errors = errors + bad
  end

  * the count that the RTL holds: cleared in integrator reset, one more for every run
  * clock with bs = 1
  if v(r_int_rst)[at] gt half
    let ones_rtl = 0
  end
  let ones = 0
  let level_errors = 0
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11
    let level = v(xctrl.ones_{$bit}_)[at]
    let ones = ones + (level gt half) * 2^$bit
    let level_errors = level_errors + (abs(level - half) lt 0.3 * half)
  end
  let bad = (ones ne ones_rtl) + level_errors
  if bad gt 0
    echo "error in clock $&clock: ones-count $&ones, the RTL gives $&ones_rtl"
    let errors = errors + 1
  end
  let ones_rtl = ones_rtl + (v(r_run)[at] gt half) * (v(r_bs)[at] gt half)

  let clock = clock + 1
end

echo "clocks = 52"
echo "ones = $&ones"
echo "errors = $&errors"
.endc

.end
