* fine timepoints while the comparator decides, for decks that hold the sensor as x1
* The StrongARM regenerates in under 1 ns. An implicit step much longer than that damps
* the unstable mode, so the latch can sit at its metastable point through the strobe
* while nothing shortens the step, and a step that jumps the strobe's own edge loses
* the input that the pair steered. These bench elements force an analog breakpoint every
* 2 ns in run cycles, from the clock generator's first delay ramp passing 1.3 V, some
* 20 ns ahead of the strobe, until one latch output is above 1.2 V and the other below
* 0.4 V, or until the strobe ends. The adc bridges only sense, so they load no node of
* the sensor, and nothing here feeds back into it.
.model decide_sense adc_bridge(in_low=0.9 in_high=0.9)
.model decide_ramp adc_bridge(in_low=1.3 in_high=1.3)
.model decide_low adc_bridge(in_low=0.4 in_high=0.4)
.model decide_high adc_bridge(in_low=1.2 in_high=1.2)
.model decide_and d_and(rise_delay=1p fall_delay=1p)
.model decide_or d_or(rise_delay=1p fall_delay=1p)
.model decide_tick d_nand(rise_delay=2n fall_delay=2n)
.model decide_out dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)

* window
adecide_run [x1.run] [decide_run] decide_sense
adecide_ramp [x1.xclkgen.xd1.node] [decide_ramp_high] decide_ramp
adecide_end [x1.xclkgen.t2] [decide_strobe_over] decide_sense
adecide_window [decide_run ~decide_ramp_high ~decide_strobe_over ~decide_done] decide_window decide_and

* decided latch
adecide_a_up [x1.xcmp.oa] [decide_a_up] decide_high
adecide_a_off [x1.xcmp.oa] [decide_a_on] decide_low
adecide_b_up [x1.xcmp.ob] [decide_b_up] decide_high
adecide_b_off [x1.xcmp.ob] [decide_b_on] decide_low
adecide_ab [decide_a_up ~decide_b_on] decide_a_won decide_and
adecide_ba [decide_b_up ~decide_a_on] decide_b_won decide_and
adecide_done [decide_a_won decide_b_won] decide_done decide_or

* ticks
adecide_ring [decide_window decide_tick] decide_tick decide_tick
adecide_dac [decide_tick] [decide_step] decide_out
rdecide decide_step 0 1k
