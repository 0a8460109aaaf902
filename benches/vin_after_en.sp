ESSFOT enable before the input: VIN ramped from 0 V after EN, output precharged to 2.9 V, 1 mA load

* The logic's own path delay, ramp_done or CLK to its outputs in the kit's typical cells
.model essfot_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/essfot_cosim.vvp"] delay=0.5n
.param iload=1m ten=1u clk_phase=0 clk_cycles=1600
.param trim_en=0 trim4=0 trim3=0 trim2=0 trim1=0 trim0=0
.include benches/board.spice
.include ip/essfot.spice

* The store rises from 0 V at 2 us to {vdd} at 102 us, after EN at 1 us. The clock runs from
* time zero and covers calibration after a late bias_ok. The output starts just below the band,
* so that the climb takes a few tens of pulses; it loses about 30 mV to the load before CAL_DONE.
.ic v(voutb)=2.9 v(cout_esl)=2.9 v(cout_top)=2.9
.tran 2n 600u 0 200n

* RUN END
* As in the start-up bench: the run stops 10 us after the second fall of fb_low that follows
* CAL_DONE, which closes the climb's burst and one whole cycle.
bcount_req count_req 0 v={vdd - v(xessfot.fb_low)}
bcount_arm count_arm 0 v={v(cal_done) * vdd / vlogic}
.model count_in adc_bridge in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=1n fall_delay=1n
.model count_tff d_tff clk_delay=1n set_delay=1n reset_delay=1n rise_delay=1n fall_delay=1n ic=0
.model count_wait d_buffer rise_delay=10u fall_delay=1n
.model count_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n
acount_bridge [count_req count_arm] [count_clk count_en] count_in
acount_b0 count_en count_clk null ~count_en count_b0 count_nb0 count_tff
acount_b1 count_en count_nb0 null ~count_en count_b1 count_nb1 count_tff
acount_wait count_b1 count_late count_wait
acount_out [count_late] [run_done] count_out

* STORE RAMP
* The board's store is a DC source of {vdd}. The control block turns it into the ramp, reading
* its DC value back so that the ramp ends at the corner's supply.
.control
set wr_singlescale
set wr_vecnames
let supply = @vstore[dc]
alter @vstore[pwl] = [ 0 0 2u 0 102u $&supply ]
stop when v(run_done) > 0.5
run
wrdata vin_after_en.dat v(voutb) v(cout_top) v(lx) v(xessfot.gate) v(xessfot.fb_low) i(vil) v(cal_done) v(en)
+ v(vinb) v(vin) v(xessfot.bias_ok_l) v(code4) v(code3) v(code2) v(code1) v(code0)
wrdata bound.dat v(xessfot.xlimit.limit) v(vin)
rusage all
.endc
.end
