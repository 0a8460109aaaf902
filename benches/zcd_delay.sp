diode-end detector delay and current

* SUPPLIES
vstore store 0 {vdd}
rstore store vin 0.2
cin vin 0 10u
vprobe vin vin_pin 0
vout_src vout_model 0 3.0
rout vout_model vout 0.02

* SWITCH NODE
* Rises as the switch turns off, holds at the diode drop, then rings down towards VIN.
vlx lx_model 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0.2 1.0u 0.2 1.005u 3.3 2.0u 3.3 2.1u {vdd} 4u {vdd})
rlx lx_model lx 3

* ENABLE AND BIAS STAND-INS
ven en_src 0 pulse(0 {vdd} 1u 1n 1n 2u 10u)
ren en_src zcd_en 50
vmirror_supply mirror_supply 0 {vdd}
imirror mirror_supply mirror_gate 1u
xmirror_diode mirror_gate mirror_gate 0 0 sg13_hv_nmos w=2u l=1u
xmirror ibias mirror_gate 0 0 sg13_hv_nmos w=2u l=1u

xzcd vin_pin 0 lx vout ibias zcd_en zcd_out zcd_timeout zcd
ctimeout_load zcd_timeout 0 5f

* LSDN STAND-IN
vload_supply load_supply 0 {vdd}
xload_p load_out zcd_out load_supply load_supply sg13_hv_pmos w=1u l=0.4u
xload_n load_out zcd_out 0 0 sg13_hv_nmos w=0.5u l=0.45u

.tran 0.1n 5u
.meas tran t_delay trig v(lx) val=3.0 fall=1 td=1.5u targ v(zcd_out) val={vdd/2} fall=1 td=1.5u
.meas tran zcd_fall_delay_ns param='t_delay*1e9'
.meas tran t_rise trig v(lx) val=3.0 rise=1 td=0.9u targ v(zcd_out) val={vdd/2} rise=1 td=0.9u
.meas tran zcd_rise_delay_ns param='t_rise*1e9'
.meas tran lx_trip find v(lx) when v(zcd_out)={vdd/2} fall=1 td=1.5u
.meas tran ivin_on avg i(vprobe) from=1.2u to=3u
.meas tran zcd_on_ua param='1e6*ivin_on'
.meas tran ivin_off avg i(vprobe) from=3.5u to=5u
.meas tran ilx_off avg i(vlx) from=3.5u to=5u
.meas tran ivout_off avg i(vout_src) from=3.5u to=5u
.meas tran zcd_off_na param='1e9*(ivin_off-ilx_off-ivout_off)'

.end
