diode-end detector timeout with LX held above VOUT

* SUPPLIES
vstore store 0 {vdd}
rstore store vin 0.2
cin vin 0 10u
vout_src vout_model 0 3.0
rout vout_model vout 0.02

* STUCK SWITCH NODE
* A restart from VOUT below VIN: the diode conducts and LX never falls below VOUT.
vlx lx_model 0 3.3
rlx lx_model lx 3

* ENABLE AND BIAS STAND-INS
ven en_src 0 pwl(0 0 1u 0 1.001u {vdd} 70u {vdd} 70.001u 0 80u 0)
ren en_src zcd_en 50
vmirror_supply mirror_supply 0 {vdd}
imirror mirror_supply mirror_gate 1u
xmirror_diode mirror_gate mirror_gate 0 0 sg13_hv_nmos w=2u l=1u
xmirror ibias mirror_gate 0 0 sg13_hv_nmos w=2u l=1u

xzcd vin 0 lx vout ibias zcd_en zcd_out zcd_timeout zcd

* LSDN LOADS
xdn_out vin vddl 0 zcd_out zcd_out_l lsdn
xdn_timeout vin vddl 0 zcd_timeout zcd_timeout_l lsdn
vddl_src vddl 0 {vlogic}

.tran 10n 80u 0 20n
.meas tran t_timeout trig v(zcd_en) val={vdd/2} rise=1 targ v(zcd_timeout) val={vdd/2} rise=1
.meas tran timeout_us param='t_timeout*1e6'
.meas tran t_clear trig v(zcd_en) val={vdd/2} fall=1 targ v(zcd_timeout) val={vdd/2} fall=1
.meas tran timeout_clear_ns param='t_clear*1e9'
.end
