controller through d_cosim, warm-up, rotation and one conversion

* run from the project root after make -f mk/rtl.mk rtl
vckc ckc 0 pulse(0 1.8 10u 10n 10n 25u 50u)
vrst rst_n 0 pwl(0 0 5u 0 5.01u 1.8)
ven en 0 1.8
* bs low for the first 20 conversion clocks, then high
vbs bs 0 pwl(0 0 2035u 0 2035.01u 1.8)
* trim = -6
vt7 t7 0 1.8
vt6 t6 0 1.8
vt5 t5 0 1.8
vt4 t4 0 1.8
vt3 t3 0 1.8
vt2 t2 0 0
vt1 t1 0 1.8
vt0 t0 0 0

.model to_digital adc_bridge(in_low=0.7 in_high=1.1)
.model to_analog dac_bridge(out_low=0 out_high=1.8)
.model ctrl d_cosim simulation="ivlng" sim_args=["build/rtl/bhatherm_ctrl.vvp"]

ain [ckc rst_n en bs t7 t6 t5 t4 t3 t2 t1 t0] [dckc drst en_d dbs dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0] to_digital
actrl [dckc drst en_d dbs dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0]
+ [dpre drun dint qbs s7 s6 s5 s4 s3 s2 s1 s0 dpd dvalid o11 o10 o9 o8 o7 o6 o5 o4 o3 o2 o1 o0] ctrl
aout [dpre drun dint s7 s6 s5 s4 s3 s2 s1 s0 dpd dvalid o11 o10 o9 o8 o7 o6 o5 o4 o3 o2 o1 o0]
+ [pre run int_rst sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 pd valid dout11 dout10 dout9 dout8 dout7
+ dout6 dout5 dout4 dout3 dout2 dout1 dout0] to_analog

.control
set num_threads=1
save pre run int_rst pd sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 valid dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11
tran 1u 205900u
let errors = 0

* edge n of ckc is at 10 + 50 (n - 1) us, cycle k of the conversion starts at edge 21 + k
* time, pre, run, int_rst, selected unit (8 for any)
compose t_check values 30u 980u 1030u 1080u 1130u 1480u 1530u 1630u 205780u
compose pre_want values 1 1 1 0 0 0 1 0 0
compose run_want values 0 0 0 1 1 1 0 1 1
compose rst_want values 1 1 1 0 0 0 0 0 0
compose sel_want values 0 3 4 0 1 0 5 2 8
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

* pd from the reset up to the first ckc edge, low from then on
let pd_reset = -1e30
let pd_run = -1e30
meas tran pd_reset find v(pd) at=8u
meas tran pd_run find v(pd) at=205780u
let errors = errors + (pd_reset lt 0.9) + (pd_run gt 0.9)

* end of the conversion at edge 4117
let valid_before = -1e30
let valid_end = -1e30
meas tran valid_before find v(valid) at=205780u
meas tran valid_end find v(valid) at=205830u
let code = 0
let bit = 0
while bit lt 12
  let level = -1e30
  meas tran level find v(dout$&bit) at=205830u
  let code = code + (level gt 0.9) * 2^bit
  let bit = bit + 1
end
let errors = errors + (valid_before gt 0.9) + (valid_end lt 0.9) + (code ne 3662)
echo "ctrl_cosim.dout = $&code"
echo "ctrl_cosim.errors = $&errors"
.endc

.end
