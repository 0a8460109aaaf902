timer stress run, many ramps through the real shifters

* The runner writes the header: models, vdd, vlogic, bit4 to bit0, feedback (1 restarts each
* ramp when ramp_done falls, 0 gives fixed slots), the hold pulse, tstop and tmax.

* SUPPLIES
vstore store 0 {vdd}
rstore store vin 0.2
cstore vin 0 10u
vlogic logic_src 0 {vlogic}
rlogic logic_src vddl 1

* REFERENCE AND BIAS STAND-INS
vref_src vref_src 0 0.6
rref vref_src vref 1k
iibias ibias 0 100n
iiin iin 0 500n

* CONTROLS
ven en_src 0 {vdd}
ren en_src en 50
vcode4 code4_src 0 {vdd * bit4}
vcode3 code3_src 0 {vdd * bit3}
vcode2 code2_src 0 {vdd * bit2}
vcode1 code1_src 0 {vdd * bit1}
vcode0 code0_src 0 {vdd * bit0}
rcode4 code4_src code4 50
rcode3 code3_src code3 50
rcode2 code2_src code2 50
rcode1 code1_src code1 50
rcode0 code0_src code0 50
vhold hold_src 0 pulse({vlogic} 0 {hold_delay} 1n 1n {hold_low} {hold_period})
rhold hold_src hold 50
vfeedback feedback_src 0 {vlogic * feedback}
rfeedback feedback_src feedback 50

* DEVICE UNDER TEST
xtimer vin 0 vref en ibias iin ramp_run code4 code3 code2 code1 code0 ramp_done timer
cw_ramp_done ramp_done 0 15f

* LOGIC STAND-IN
xdown vin vddl 0 ramp_done done_l lsdn
cw_done_l done_l 0 5f
.model stress_in adc_bridge in_low={0.5 * vlogic} in_high={0.5 * vlogic} rise_delay=10p fall_delay=10p
.model stress_gate d_and rise_delay=1p fall_delay=1p
.model stress_logic d_nor rise_delay=0.5n fall_delay=0.5n
.model stress_out dac_bridge out_low=0 out_high={vlogic} out_undef={vlogic/2} input_load=1e-15
+ t_rise=0.2n t_fall=0.2n
ain [done_l hold feedback] [d_done d_hold d_feedback] stress_in
agate [d_done d_feedback] d_restart stress_gate
alogic [d_restart d_hold] d_run stress_logic
aout [~d_run] [ramp_run_n] stress_out
xinv ramp_run_l ramp_run_n vddl 0 sg13g2_inv_1
xup vddl vin 0 ramp_run_l 0 ramp_run lsup
cw_ramp_run ramp_run 0 25f

.tran 0.5n {tstop} 0 {tmax}

.control
set wr_singlescale
set wr_vecnames
run
wrdata stress.dat v(ramp_run) v(ramp_done) v(xtimer.ramp)
.endc
.end
