level shifter edges, clear path and output without the logic rail

* SUPPLIES
* VIN comes up first with VDDL absent, VDDL follows at 20 us and is removed again at 44 us.
vstore store 0 pwl(0 0 1u 0 6u {vdd})
rstore store vin 0.2
cstore vin 0 10u
vlogic logic_src 0 pwl(0 0 20u 0 21u {vlogic} 44u {vlogic} 44.01u 0)
rlogic logic_src vddl 1

* UP-SHIFTERS
* The kit inverter turns a low a_src into a high lsup input, as the logic output does.
* The input falls at 30 us and rises at 32 us; at 36 us it falls 5 ns after clear rises.
va a_src 0 pwl(0 0 30u 0 30.001u {vlogic} 32u {vlogic} 32.001u 0
+ 36.005u 0 36.006u {vlogic} 40u {vlogic} 40.001u 0)
ra a_src up_a 50
xinv up_in up_a vddl 0 sg13g2_inv_1

* Clear pulses of 100 ns with VDDL present (36 us) and absent (48 us).
vclear clear_src 0 pwl(0 0 36u 0 36.001u {vdd} 36.1u {vdd} 36.101u 0
+ 48u 0 48.001u {vdd} 48.1u {vdd} 48.101u 0)
rclear clear_src clear 50
cw_clear clear 0 15f ; ramp_done route from the timer

* sw_on copy into the driver, ramp_run copy into a timer-like load
vup_meter vin vin_up 0
xup vddl vin_up 0 up_in clear up_out lsup
xdriver vin 0 up_out gate driver
cgate gate 0 6p ; gate of the 2400 um switch
xrun vddl vin 0 up_in 0 run_out lsup
crun run_out 0 30f ; timer run gate and its 25 fF route

* DOWN-SHIFTER
vdn dn_src 0 pwl(0 0 25u 0 25.001u {vdd} 27u {vdd} 27.001u 0)
rdn dn_src dn_in 50
vdn_meter vin vin_dn 0
xdn vin_dn vddl 0 dn_in dn_out lsdn
cdn dn_out 0 5f

.tran 0.5n 50u

* POWER-UP WITHOUT VDDL
.meas tran lsup_off_out_v avg v(up_out) from=14u to=15u
.meas tran lsup_off_out_max max v(up_out) from=1u to=19u
.meas tran run_off_out_max max v(run_out) from=1u to=19u
.meas tran i_up_absent avg i(vup_meter) from=14u to=15u

* LEAKAGE
.meas tran i_up_high avg i(vup_meter) from=23u to=24u
.meas tran i_dn_low avg i(vdn_meter) from=23u to=24u

* EDGES
.meas tran t_up_fall trig v(up_in) val={vlogic/2} td=29.9u fall=1 targ v(up_out) val={vdd/2} td=29.9u fall=1
.meas tran t_up_rise trig v(up_in) val={vlogic/2} td=31.9u rise=1 targ v(up_out) val={vdd/2} td=31.9u rise=1
.meas tran t_run_fall trig v(up_in) val={vlogic/2} td=29.9u fall=1 targ v(run_out) val={vdd/2} td=29.9u fall=1
.meas tran t_run_rise trig v(up_in) val={vlogic/2} td=31.9u rise=1 targ v(run_out) val={vdd/2} td=31.9u rise=1
.meas tran t_dn_rise trig v(dn_in) val={vdd/2} td=24.9u rise=1 targ v(dn_out) val={vlogic/2} td=24.9u rise=1
.meas tran t_dn_fall trig v(dn_in) val={vdd/2} td=26.9u fall=1 targ v(dn_out) val={vlogic/2} td=26.9u fall=1

* CLEAR WITH VDDL PRESENT
.meas tran t_clear trig v(clear) val={vdd/2} td=35.9u rise=1 targ v(up_out) val={vdd/2} td=35.9u fall=1
.meas tran clear_low_v max v(up_out) from=36.01u to=36.3u
.meas tran clear_i_peak max i(vup_meter) from=36u to=36.2u

* VDDL REMOVED, THEN CLEAR
.meas tran out_vddl_lost_v avg v(up_out) from=46u to=47u
.meas tran t_clear_absent trig v(clear) val={vdd/2} td=47.9u rise=1 targ v(up_out) val={vdd/2} td=47.9u fall=1
.meas tran out_after_clear_v max v(up_out) from=48.2u to=50u

* FIGURES
.meas tran lsup_leak_na param='i_up_high*1e9'
.meas tran lsup_absent_na param='i_up_absent*1e9'
.meas tran lsdn_leak_na param='i_dn_low*1e9'
.meas tran lsup_rise_ns param='t_up_rise*1e9'
.meas tran lsup_fall_ns param='t_up_fall*1e9'
.meas tran run_rise_ns param='t_run_rise*1e9'
.meas tran run_fall_ns param='t_run_fall*1e9'
.meas tran rise_mismatch_ns param='(t_up_rise-t_run_rise)*1e9'
.meas tran lsdn_rise_ns param='t_dn_rise*1e9'
.meas tran lsdn_fall_ns param='t_dn_fall*1e9'
.meas tran clear_ns param='t_clear*1e9'
.meas tran clear_absent_ns param='t_clear_absent*1e9'
.end
