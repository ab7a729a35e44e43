* fine timepoints while the comparator decides, for decks that hold the sensor as x1
* The StrongARM regenerates in under 1 ns. An implicit step much longer than that damps
* the unstable mode, so the latch can sit at its metastable point through the strobe,
* and a step that jumps the strobe's edge loses the input that the pair steered. Longer
* steps at the end of the strobe, where the capture window closes slowly, have also
* flipped a decided latch in one step. These bench elements force an analog breakpoint
* every 2 ns in run cycles, from the clock generator's first delay ramp passing 1.3 V,
* some 20 ns ahead of the strobe, until the latch has been reset at the strobe's end.
* The adc bridges only sense, so they load no node of the sensor, and nothing here
* feeds back into it. Each bridge switches at one level, because a sample between two
* levels would leave the ring of ticks unknown.
.model decide_sense adc_bridge(in_low=0.9 in_high=0.9)
.model decide_ramp adc_bridge(in_low=1.3 in_high=1.3)
.model decide_and d_and(rise_delay=1p fall_delay=1p)
.model decide_tick d_nand(rise_delay=2n fall_delay=2n)
.model decide_out dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)

* window
adecide_run [x1.run] [decide_run] decide_sense
adecide_ramp [x1.xclkgen.xd1.node] [decide_ramp_high] decide_ramp
adecide_end [x1.xclkgen.t2] [decide_strobe_over] decide_sense
adecide_fire [x1.xcmp.fire] [decide_fire] decide_sense
adecide_reset [decide_strobe_over ~decide_fire] decide_reset decide_and
adecide_window [decide_run ~decide_ramp_high ~decide_reset] decide_window decide_and

* ticks
adecide_ring [decide_window decide_tick] decide_tick decide_tick
adecide_dac [decide_tick] [decide_step] decide_out
rdecide decide_step 0 1k
