ESSFOT on-time calibration with the whole power path, output held below the threshold

* The logic's own path delay, ramp_done or CLK to its outputs in the kit's typical cells
.model essfot_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/essfot_cosim.vvp"] delay=0.5n
.param iload=0 ten=1u clk_phase=0 clk_cycles=720
.param trim_en=0 trim4=0 trim3=1 trim2=1 trim1=1 trim0=1
.include benches/board.spice
.include ip/essfot.spice

* OUTPUT HOLD
vhold hold 0 2.8
rhold hold voutb 50m

* Calibration ends by 66 us at every corner. Three pulses are measured in the held output,
* each the on-time, the fall of the inductor current and the detector's response. Then TRIM_EN
* rises with TRIM at 15, the calibrator's first trial, and after the 24 settling ramps two more
* pulses give the uncalibrated on-time, which no ramp end of the search cuts.
.tran 2n {72u + 4 * (0.8u + 0.5u * vdd / (3.15 - vdd)) + 24 * 0.75u + 4 * (0.8u + 0.6u * vdd / (3.15 - vdd))} 0 200n

* UNCALIBRATED PULSES
* Two toggle flip-flops count the rises of LX after CAL_DONE, and a flip-flop clocked by the
* third raises TRIM_EN and holds it, once the last calibrated pulse has ended. The toggles wrap at
* the fourth rise, which may be the diode's ring at the end of a pulse.
btrim_req trim_req 0 v={v(lx) / vdd}
btrim_arm trim_arm 0 v={v(cal_done) / vlogic}
.model trim_in adc_bridge in_low=0.75 in_high=0.75 rise_delay=1n fall_delay=1n
.model trim_tff d_tff clk_delay=1n set_delay=1n reset_delay=1n rise_delay=1n fall_delay=1n ic=0
.model trim_and d_and rise_delay=1n fall_delay=1n
.model trim_hold d_dff clk_delay=1n set_delay=1n reset_delay=1n rise_delay=1n fall_delay=1n ic=0
.model trim_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n
atrim_bridge [trim_req trim_arm] [trim_clk trim_en_count] trim_in
atrim_b0 trim_en_count trim_clk null ~trim_en_count trim_b0 trim_nb0 trim_tff
atrim_b1 trim_en_count trim_nb0 null ~trim_en_count trim_b1 trim_nb1 trim_tff
atrim_third [trim_b0 trim_b1] trim_third trim_and
atrim_hold trim_en_count trim_third null null trim_held trim_nheld trim_hold
atrim_out [trim_held] [trim_late] trim_out

* RUN END
* The post reads the first three whole pulses after CAL_DONE at LX and at the logic's command,
* then the two uncalibrated ones. A third pulse command after TRIM_EN starts only once the second
* uncalibrated pulse and its detector phase have ended, and the run ends there: `autostop` ends a
* run once every .meas is met. LX itself would miscount, since its ring after a diode conduction
* crosses any level between ground and VIN. The .tran stop above is only a cap.
.model uncal_in adc_bridge in_low={0.5 * vlogic} in_high={0.5 * vlogic} rise_delay=1n fall_delay=1n
.model uncal_not d_inverter rise_delay=1n fall_delay=1n
auncal_bridge [xessfot.sw_on_n] [uncal_command_n] uncal_in
auncal_not uncal_command_n uncal_command uncal_not
auncal_b0 trim_held uncal_command null trim_nheld uncal_b0 uncal_nb0 trim_tff
auncal_b1 trim_held uncal_nb0 null trim_nheld uncal_b1 uncal_nb1 trim_tff
auncal_third [uncal_b0 uncal_b1] uncal_third trim_and
auncal_out [uncal_third] [uncal_done] trim_out
rtrim_done uncal_done 0 1meg
.meas tran t_third_command_end when v(xessfot.sw_on_n)={0.75 * vlogic} rise=3
.meas tran t_uncalibrated_end when v(uncal_done)=0.5 rise=1

.control
set wr_singlescale
set wr_vecnames
set autostop
run
wrdata calibration.dat v(lx) v(vinb) v(cal_done) v(en) v(clk) v(xessfot.ramp_run) v(xessfot.ramp_run_n)
+ v(xessfot.sw_on_n) v(code4) v(code3) v(code2) v(code1) v(code0) v(trim_en)
wrdata bound.dat v(xessfot.xlimit.limit) v(vin)
rusage all
* A run ended by autostop looks unfinished to batch mode, which would start it again.
quit
.endc
.end
