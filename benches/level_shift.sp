level shifter edges and output without the logic rail

* SUPPLIES
* VIN comes up first with VDDL absent, then VDDL follows at 20 us.
vstore store 0 pwl(0 0 1u 0 6u {vdd})
rstore store vin 0.2
cstore vin 0 10u
vlogic logic_src 0 pwl(0 0 20u 0 21u {vlogic})
rlogic logic_src vddl 1

* UP-SHIFTER
* The kit inverter turns a low a_src into a high lsup input, as the logic output does.
va a_src 0 pwl(0 0 30u 0 30.001u {vlogic} 32u {vlogic} 32.001u 0)
ra a_src up_a 50
xinv up_in up_a vddl 0 sg13g2_inv_1
vup_meter vin vin_up 0
xup vddl vin_up 0 up_in up_out lsup
xdriver vin 0 up_out gate driver
cgate gate 0 20p

* DOWN-SHIFTER
vdn dn_src 0 pwl(0 0 34u 0 34.001u {vdd} 36u {vdd} 36.001u 0)
rdn dn_src dn_in 50
vdn_meter vin vin_dn 0
xdn vin_dn vddl 0 dn_in dn_out lsdn
cdn dn_out 0 5f

.tran 0.5n 38u

* FIGURES
.meas tran lsup_off_out_v avg v(up_out) from=14u to=15u
.meas tran i_up_high avg i(vup_meter) from=25u to=29u
.meas tran i_dn_low avg i(vdn_meter) from=25u to=29u
.meas tran t_up_rise trig v(up_in) val={vlogic/2} td=31.9u rise=1 targ v(up_out) val={vdd/2} td=31.9u rise=1
.meas tran t_up_fall trig v(up_in) val={vlogic/2} td=29.9u fall=1 targ v(up_out) val={vdd/2} td=29.9u fall=1
.meas tran t_dn_rise trig v(dn_in) val={vdd/2} td=33.9u rise=1 targ v(dn_out) val={vlogic/2} td=33.9u rise=1
.meas tran t_dn_fall trig v(dn_in) val={vdd/2} td=35.9u fall=1 targ v(dn_out) val={vlogic/2} td=35.9u fall=1

.meas tran lsup_leak_na param='i_up_high*1e9'
.meas tran lsdn_leak_na param='i_dn_low*1e9'
.meas tran lsup_rise_ns param='t_up_rise*1e9'
.meas tran lsup_fall_ns param='t_up_fall*1e9'
.meas tran lsdn_rise_ns param='t_dn_rise*1e9'
.meas tran lsdn_fall_ns param='t_dn_fall*1e9'
.end
