timer ramp time against code and rest

* SUPPLIES
vstore store 0 {vdd}
rstore store vin 0.2
cstore vin 0 10u
vmeter vin vin_timer 0
vlogic logic_src 0 {vlogic}
rlogic logic_src vddl 1

* REFERENCE AND BIAS STAND-INS
vref_src vref_src 0 0.6
rref vref_src vref 1k
iibias ibias 0 pwl(0 100n 230u 100n 230.1u 0)
iiin iin 0 pwl(0 500n 230u 500n 230.1u 0)

* CONTROLS
* Code 13 for a slot pair and a ramp after a 200 us rest, then code 0 and code 31 in slot pairs.
* Shutdown from 230 us, with the bias stand-ins off as the bias block would be.
ven en_src 0 pwl(0 {vdd} 230u {vdd} 230.001u 0)
ren en_src en 50
vrun run_src 0 pwl(0 0
+ 20u 0 20.001u {vdd} 20.8u {vdd} 20.801u 0
+ 21u 0 21.001u {vdd} 21.8u {vdd} 21.801u 0
+ 222u 0 222.001u {vdd} 222.8u {vdd} 222.801u 0
+ 224u 0 224.001u {vdd} 224.8u {vdd} 224.801u 0
+ 225u 0 225.001u {vdd} 225.8u {vdd} 225.801u 0
+ 227u 0 227.001u {vdd} 227.8u {vdd} 227.801u 0
+ 228u 0 228.001u {vdd} 228.8u {vdd} 228.801u 0)
rrun run_src ramp_run 50
vcode4 code4_src 0 pwl(0 0 226u 0 226.001u {vdd})
vcode3 code3_src 0 pwl(0 {vdd} 223u {vdd} 223.001u 0 226u 0 226.001u {vdd})
vcode2 code2_src 0 pwl(0 {vdd} 223u {vdd} 223.001u 0 226u 0 226.001u {vdd})
vcode1 code1_src 0 pwl(0 0 226u 0 226.001u {vdd})
vcode0 code0_src 0 pwl(0 {vdd} 223u {vdd} 223.001u 0 226u 0 226.001u {vdd})
rcode4 code4_src code4 50
rcode3 code3_src code3 50
rcode2 code2_src code2 50
rcode1 code1_src code1 50
rcode0 code0_src code0 50

* DEVICE UNDER TEST
xtimer vin_timer 0 vref en ibias iin ramp_run code4 code3 code2 code1 code0 ramp_done timer
xdown vin vddl 0 ramp_done done_l lsdn
cw_ramp_done ramp_done 0 15f
cdone_l done_l 0 5f

.tran 5n 236u

* FIGURES
.meas tran t_slot trig v(ramp_run) val={vdd/2} td=20.9u rise=1 targ v(ramp_done) val={vdd/2} td=20.9u rise=1
.meas tran t_rest trig v(ramp_run) val={vdd/2} td=221.9u rise=1 targ v(ramp_done) val={vdd/2} td=221.9u rise=1
.meas tran t_code0 trig v(ramp_run) val={vdd/2} td=224.9u rise=1 targ v(ramp_done) val={vdd/2} td=224.9u rise=1
.meas tran t_code31 trig v(ramp_run) val={vdd/2} td=227.9u rise=1 targ v(ramp_done) val={vdd/2} td=227.9u rise=1
.meas tran t_reset trig v(ramp_run) val={vdd/2} td=20.7u fall=1 targ v(ramp_done) val={vdd/2} td=20.7u fall=1
.meas tran t_empty trig v(ramp_run) val={vdd/2} td=20.7u fall=1 targ v(xtimer.ramp) val=0.02 td=20.7u fall=1
.meas tran t_compare trig v(xtimer.ramp) val=0.6 td=21u rise=1 targ v(ramp_done) val={vdd/2} td=21u rise=1
.meas tran i_idle avg i(vmeter) from=100u to=200u
.meas tran i_off avg i(vmeter) from=234u to=236u
.meas tran timer_off_done_v max v(ramp_done) from=231u to=236u
.meas tran idle_done_v max v(ramp_done) from=100u to=200u

.meas tran ramp_code13_ns param='t_slot*1e9'
.meas tran ramp_code0_ns param='t_code0*1e9'
.meas tran ramp_code31_ns param='t_code31*1e9'
.meas tran ramp_rest_shift_pct param='(t_rest-t_slot)/t_slot*100'
.meas tran timer_idle_ua param='i_idle*1e6'
.meas tran timer_off_na param='i_off*1e9'
.meas tran reset_ns param='t_reset*1e9'
.meas tran reset_margin_ns param='(t_reset-t_empty)*1e9'
.meas tran comparator_delay_ns param='t_compare*1e9'
.end
