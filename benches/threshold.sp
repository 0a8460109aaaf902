feedback comparator trip points on slow output ramps

* SUPPLIES
vstore store 0 {vdd}
rstore store vin 0.2
cin vin 0 10u
vprobe vin vin_pin 0
vref_src vref_model 0 0.6
rref vref_model vref 1k

* OUTPUT RAMP
vout_src vout_model 0 pwl(0 2.85 100u 2.85 1.1m 3.15 2.1m 2.85)
rout vout_model vout 0.02

* ENABLE AND BIAS STAND-INS
ven en_src 0 pulse(0 {vdd} 5u 1n 1n 1 2)
ren en_src en 50
ibias ibias 0 pulse(0 100n 5u 1n 1n 1 2)

xfeedback vin_pin 0 vout vref en ibias fb_low feedback

* LSDN STAND-IN
vload_supply load_supply 0 {vdd}
xload_p load_out fb_low load_supply load_supply sg13_hv_pmos w=1u l=0.4u
xload_n load_out fb_low 0 0 sg13_hv_nmos w=0.5u l=0.45u

.tran 0.1u 2.1m
.meas tran vout_trip_rise find v(vout) when v(fb_low)={vdd/2} fall=1 td=20u
.meas tran vout_trip_fall find v(vout) when v(fb_low)={vdd/2} rise=1 td=1.1m
.meas tran hysteresis_mv param='1e3*(vout_trip_rise-vout_trip_fall)'
.meas tran ivin_on avg i(vprobe) from=60u to=95u
.meas tran idiv_on avg i(vout_src) from=60u to=95u
.meas tran fb_idle_ua param='1e6*(ivin_on-idiv_on)'
.meas tran ivin_off avg i(vprobe) from=1u to=4u
.meas tran idiv_off avg i(vout_src) from=1u to=4u
.meas tran fb_off_na param='1e9*(ivin_off-idiv_off)'

.end
