* fine timepoints while the comparator decides, for decks that hold the sensor as x1
* The StrongARM regenerates in under 1 ns. An implicit step much longer than that damps
* the unstable mode, so the latch can sit at its metastable point through the strobe,
* and a step that jumps the strobe's edge loses the input that the pair steered. Steps
* of several ns at the end of the strobe, while the capture window is still partly
* open, have also let the reset flip a decided latch and d with it. These bench
* elements force an analog breakpoint every 2 ns in run cycles, from the clock
* generator's first delay ramp passing 1.0 V, ahead of the strobe, until one latch
* output is above 1.2 V and the other below 0.4 V, and then every 6 ns until the
* strobe has ended and the latch is reset. The adc bridges only sense, so they load
* no node of the sensor, and nothing here feeds back into it. Each bridge switches at
* one level, because a sample between two levels would leave a ring of ticks unknown.
.model decide_sense adc_bridge(in_low=0.9 in_high=0.9)
.model decide_ramp adc_bridge(in_low=1.0 in_high=1.0)
.model decide_low adc_bridge(in_low=0.4 in_high=0.4)
.model decide_high adc_bridge(in_low=1.2 in_high=1.2)
.model decide_and d_and(rise_delay=1p fall_delay=1p)
.model decide_or d_or(rise_delay=1p fall_delay=1p)
.model decide_fast d_nand(rise_delay=2n fall_delay=2n)
.model decide_slow d_nand(rise_delay=6n fall_delay=6n)
.model decide_out dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)

* window
adecide_run [x1.run] [decide_run] decide_sense
adecide_ramp [x1.xclkgen.xd1.node] [decide_ramp_high] decide_ramp
adecide_end [x1.xclkgen.t2] [decide_strobe_over] decide_sense
adecide_fire [x1.xcmp.fire] [decide_fire] decide_sense
adecide_reset [decide_strobe_over ~decide_fire] decide_reset decide_and
adecide_open [decide_run ~decide_ramp_high ~decide_reset] decide_open decide_and

* decided
adecide_a_up [x1.xcmp.oa] [decide_a_up] decide_high
adecide_a_off [x1.xcmp.oa] [decide_a_on] decide_low
adecide_b_up [x1.xcmp.ob] [decide_b_up] decide_high
adecide_b_off [x1.xcmp.ob] [decide_b_on] decide_low
adecide_ab [decide_a_up ~decide_b_on] decide_a_won decide_and
adecide_ba [decide_b_up ~decide_a_on] decide_b_won decide_and
adecide_done [decide_a_won decide_b_won] decide_done decide_or
adecide_deciding [decide_open ~decide_done] decide_deciding decide_and
adecide_holding [decide_open decide_done] decide_holding decide_and

* ticks
adecide_fast [decide_deciding decide_fast_tick] decide_fast_tick decide_fast
adecide_slow [decide_holding decide_slow_tick] decide_slow_tick decide_slow
adecide_dac [decide_fast_tick decide_slow_tick] [decide_fast_step decide_slow_step] decide_out
rdecide_fast decide_fast_step 0 1k
rdecide_slow decide_slow_step 0 1k
