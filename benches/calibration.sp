ESSFOT on-time calibration with the whole power path, output held below the threshold

* The logic's own path delay, ramp_done or CLK to its outputs in the kit's typical cells
.model essfot_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/essfot_cosim.vvp"] delay=0.5n
.param iload=0 ten=1u clk_phase=0 clk_cycles=576
.param trim_en=0 trim4=0 trim3=0 trim2=0 trim1=0 trim0=0
.include benches/board.spice
.include ip/essfot.spice

* OUTPUT HOLD
vhold hold 0 2.8
rhold hold voutb 50m

* Calibration ends by 66 us at every corner. Three pulses are measured in the held output,
* each the on-time, the fall of the inductor current and the detector's response.
.tran 2n {72u + 4 * (0.8u + 0.5u * vdd / (3.15 - vdd))} 0 200n

* RUN END
* The post reads the first three whole pulses after CAL_DONE at LX and at the logic's command,
* and neither moves before them. The run ends once both have ended their third pulse, LX rising
* through three quarters of VIN and sw_on_n through three quarters of VDDL: `autostop` ends a run
* once every .meas is met. The .tran stop above is only a cap.
.meas tran t_third_lx_rise when v(lx)={0.75 * vdd} rise=3
.meas tran t_third_command_end when v(xessfot.sw_on_n)={0.75 * vlogic} rise=3

.control
set wr_singlescale
set wr_vecnames
set autostop
run
wrdata calibration.dat v(lx) v(vinb) v(cal_done) v(en) v(clk) v(xessfot.ramp_run) v(xessfot.ramp_run_n)
+ v(xessfot.sw_on_n) v(code4) v(code3) v(code2) v(code1) v(code0)
rusage all
* A run ended by autostop looks unfinished to batch mode, which would start it again.
quit
.endc
.end
