ESSFOT start-up from enable, output precharged to 2.8 V, 1 mA load

* The logic's own path delay, ramp_done or CLK to its outputs in the kit's typical cells
.model essfot_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/essfot_cosim.vvp"] delay=0.5n
.param iload=1m ten=1u clk_phase=0 clk_cycles=720
.param trim_en=0 trim4=0 trim3=0 trim2=0 trim1=0 trim0=0
.include benches/board.spice
.include ip/essfot.spice

* Calibration takes about 65 us and the climb from 2.8 V about 85 us at 1.8 V and 40 us at
* 2.6 V. The first idle gap and one whole hysteretic cycle follow; at 2.6 V the first burst
* overshoots the upper trip by about 15 mV, so that gap lasts about 160 us.
.ic v(voutb)=2.8 v(cout_esl)=2.8 v(cout_top)=2.8
.tran 2n 520u 0 200n

* RUN END
* The post takes one whole cycle from the end of the climb's burst to the end of the next burst,
* so the run stops 10 us after the second fall of fb_low that follows CAL_DONE; the 520 us above
* is only the cap. At 1.8 V a third burst would start near 490 us. Two toggle flip-flops count
* the falls through their own bridges and draw no current from the macro's nets.
* A fall counts only once fb_low is below 30% of VIN after it was last above 70%, so a slow edge
* that a pulse's turn-on pushes back across VIN/2 is not taken for a burst end. Each bridge keeps
* in_low equal to in_high, since the UNKNOWN between them reaches the flip-flops as an extra edge.
bcount_req count_req 0 v={vdd - v(xessfot.fb_low)}
bcount_arm count_arm 0 v={v(cal_done) * vdd / vlogic}
vcount_on count_on 0 {vdd}
.model count_high adc_bridge in_low={0.7 * vdd} in_high={0.7 * vdd} rise_delay=1n fall_delay=1n
.model count_low adc_bridge in_low={0.3 * vdd} in_high={0.3 * vdd} rise_delay=1n fall_delay=1n
.model count_not d_inverter rise_delay=1n fall_delay=1n
.model count_latch d_srlatch sr_delay=1n enable_delay=1n set_delay=1n reset_delay=1n ic=0 rise_delay=1n fall_delay=1n
.model count_tff d_tff clk_delay=1n set_delay=1n reset_delay=1n rise_delay=1n fall_delay=1n ic=0
.model count_wait d_buffer rise_delay=10u fall_delay=1n
.model count_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n
acount_high [count_req count_arm count_on] [count_set count_en count_enable] count_high
acount_low [count_req] [count_above_low] count_low
acount_not count_above_low count_reset count_not
acount_latch count_set count_reset count_enable null null count_clk count_nclk count_latch
acount_b0 count_en count_clk null ~count_en count_b0 count_nb0 count_tff
acount_b1 count_en count_nb0 null ~count_en count_b1 count_nb1 count_tff
acount_wait count_b1 count_late count_wait
acount_out [count_late] [run_done] count_out

.control
set wr_singlescale
set wr_vecnames
stop when v(run_done) > 0.5
run
wrdata startup.dat v(voutb) v(cout_top) v(lx) v(xessfot.gate) v(xessfot.fb_low) i(vil) v(cal_done) v(en) v(vinb)
wrdata edges.dat v(xessfot.ramp_run) v(xessfot.ramp_done) v(xessfot.zcd_en) v(xessfot.zcd_out)
wrdata bound.dat v(xessfot.xlimit.limit) v(vin)
rusage all
.endc
.end
