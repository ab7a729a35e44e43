bhatherm whole sensor, warm-up and 128 modulator cycles
.include circuits/frontend.spice
.include circuits/integrator.spice
.include circuits/bhatherm.spice
.include $ROOT/build/rtl/bhatherm_ctrl_logic.spice
.include benches/whole_tb.spice
.options klu

.control
set num_threads=1
save v(clk) v(x1.phi1) v(x1.phi2) v(x1.phi2e) v(x1.ckc) v(x1.xfe.swap) v(bs)
+ v(x1.strobe) v(x1.intp) v(x1.intn)
+ v(x1.run) v(x1.int_rst) v(x1.e_l) v(x1.e_r) v(x1.outp) v(x1.outn)
tran 0.5u 8.21m 0 1u
rusage all
set numdgt=15
set wr_singlescale
set wr_vecnames

* every timepoint for the gap order and the comparator's input at the strobe
let clk = v(clk)
let phi1 = v(x1.phi1)
let phi2 = v(x1.phi2)
let phi2e = v(x1.phi2e)
let ckc = v(x1.ckc)
let swap = v(x1.xfe.swap)
let bs = v(bs)
let strobe = v(x1.strobe)
let plates = v(x1.intp) - v(x1.intn)
wrdata sensor_edges.txt clk phi1 phi2 phi2e ckc swap bs strobe plates

* a 0.5 us grid for the packets
linearize v(clk) v(x1.run) v(x1.int_rst) v(bs) v(x1.e_l) v(x1.e_r) v(x1.outp) v(x1.outn)
let clk = v(clk)
let run = v(x1.run)
let int_rst = v(x1.int_rst)
let bs = v(bs)
let e_l = v(x1.e_l)
let e_r = v(x1.e_r)
let outp = v(x1.outp)
let outn = v(x1.outn)
wrdata sensor.txt clk run int_rst bs e_l e_r outp outn
.endc
.end
