controller gate netlist on kit transistors, 60 clocks

* run in build/rtl by make -f mk/rtl.mk ctrl_gates, which sets the kit's hsa mode
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include bhatherm_ctrl_gates.spice
.temp 25

.subckt bench_inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
.ends

* stands in for the clock and reset buffer trees of a placed block
.subckt bench_drive a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
xp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=6.72 l=0.15 as=1.9488 ad=1.9488 ps=14.02 pd=14.02
.ends

vdd vdd 0 1.8
vbench vbench 0 1.8

* inputs through kit inverters with 5 ns edges, ckc and rst_n fan out to every flop
vckc ckc_src 0 pulse(1.8 0 10u 5n 5n 25u 50u)
xckc ckc_src ckc vbench 0 bench_drive
vrst rst_src 0 pwl(0 1.8 5u 1.8 5.005u 0)
xrst rst_src rst_n vbench 0 bench_drive
* bs low until conversion clock 10, then high
vbs bs_src 0 pwl(0 1.8 2480u 1.8 2480.005u 0)
xbs bs_src bs vbench 0 bench_inv

xctrl vdd 0 ckc rst_n vbench bs 0 0 0 0 0 0 0 0
+ pre run int_rst sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid bhatherm_ctrl_gates

* front end, dac and integrator inputs, estimated wire load
cw_pre pre 0 20f
cw_run run 0 20f
cw_int_rst int_rst 0 20f
cw_sel0 sel0 0 20f
cw_sel1 sel1 0 20f
cw_sel2 sel2 0 20f
cw_sel3 sel3 0 20f
cw_sel4 sel4 0 20f
cw_sel5 sel5 0 20f
cw_sel6 sel6 0 20f
cw_sel7 sel7 0 20f

.control
set num_threads=1
save i(vdd) pre run int_rst sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ xctrl.ones_0_ xctrl.ones_1_ xctrl.ones_2_ xctrl.ones_3_ xctrl.ones_4_ xctrl.ones_5_
tran 5u 3040u
let errors = 0

* edge n of ckc is at 10 + 50 (n - 1) us, conversion clock k starts at edge 41 + k
* warm-up clock 20, k = 5, 10, 11 and 15
compose t_check values 985u 2285u 2535u 2585u 2785u
compose pre_want values 1 0 1 0 0
compose run_want values 0 1 0 1 1
compose rst_want values 1 0 0 0 0
compose sel_want values 8 4 1 1 1
let index = 0
while index lt length(t_check)
  let at = t_check[index]
  let unit = -1
  let bit = 0
  while bit lt 8
    let level = -1e30
    meas tran level find v(sel$&bit) at=$&at
    if level gt 0.9
      let unit = bit
    end
    let bit = bit + 1
  end
  let pre_v = -1e30
  let run_v = -1e30
  let rst_v = -1e30
  meas tran pre_v find v(pre) at=$&at
  meas tran run_v find v(run) at=$&at
  meas tran rst_v find v(int_rst) at=$&at
  let bad = ((pre_v gt 0.9) ne pre_want[index]) + ((run_v gt 0.9) ne run_want[index])
  let bad = bad + ((rst_v gt 0.9) ne rst_want[index])
  if sel_want[index] lt 8
    let bad = bad + (unit ne sel_want[index])
  end
  if bad gt 0
    echo "error at $&at: pre $&pre_v run $&run_v int_rst $&rst_v unit $&unit"
  end
  let errors = errors + bad
  let index = index + 1
end

* nine run cycles with bs applied after edge 61
let ones = 0
foreach bit 0 1 2 3 4 5
  let level = -1e30
  meas tran level find v(xctrl.ones_{$bit}_) at=3030u
  let ones = ones + (level gt 0.9) * 2^$bit
end
let errors = errors + (ones ne 9)

let current = -1e30
meas tran current avg i(vdd) from=10u to=3010u
let current = -current * 1e9
echo "ctrl_gates.ones = $&ones"
echo "ctrl_gates.errors = $&errors"
echo "ctrl_gates.avg_current_na = $&current"
.endc

.end
