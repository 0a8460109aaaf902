* ESSFOT bench instrument: ends a regulation run at the start of the burst after its last cycle

* A hysteretic cycle runs from one burst start to the next. Its length follows the load, the
* input, the trips and the comparator delay, so a fixed run length that covers the slowest case
* wastes up to a cycle of pulses in the others. Two toggle flip-flops and a third count the rises
* of fb_low after t_first, and the control block's `stop when v(run_done) > 0.5` ends the run as
* the count reaches cycles + 1 (the first burst and one start per cycle). The .tran length stays
* as the cap. The counter reads fb_low through its own bridges and draws no current from it.
* A rise counts only once fb_low passes 70% of VIN after it last fell below 30%. A pulse's turn-on
* can push a slow fb_low edge back across VIN/2, and one threshold then counted a burst end and a
* new start. Each bridge keeps in_low equal to in_high, since the UNKNOWN between them reaches the
* flip-flops as an extra edge.
vcount_arm count_arm 0 pwl(0 0 {t_first} 0 {t_first + 1n} {vdd})
vcount_on count_on 0 {vdd}
.model count_high adc_bridge in_low={0.7 * vdd} in_high={0.7 * vdd} rise_delay=1n fall_delay=1n
.model count_low adc_bridge in_low={0.3 * vdd} in_high={0.3 * vdd} rise_delay=1n fall_delay=1n
.model count_not d_inverter rise_delay=1n fall_delay=1n
.model count_latch d_srlatch sr_delay=1n enable_delay=1n set_delay=1n reset_delay=1n ic=0 rise_delay=1n fall_delay=1n
.model count_tff d_tff clk_delay=1n set_delay=1n reset_delay=1n rise_delay=1n fall_delay=1n ic=0
.model count_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n
acount_high [xessfot.fb_low count_arm count_on] [count_set count_en count_enable] count_high
acount_low [xessfot.fb_low] [count_above_low] count_low
acount_not count_above_low count_reset count_not
acount_latch count_set count_reset count_enable null null count_clk count_nclk count_latch
acount_b0 count_en count_clk null ~count_en count_b0 count_nb0 count_tff
acount_b1 count_en count_nb0 null ~count_en count_b1 count_nb1 count_tff
acount_b2 count_en count_nb1 null ~count_en count_b2 count_nb2 count_tff
acount_out [count_b0 count_b1 count_b2] [count_v0 count_v1 count_v2] count_out
brun_done run_done 0 v={u(v(count_v0) + 2 * v(count_v1) + 4 * v(count_v2) - cycles - 0.5)}
