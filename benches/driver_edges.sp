gate driver and power switch edges

* SUPPLIES
vstore store 0 {vdd}
rstore store vin 0.2
cin vin 0 10u
vout out 0 3.0

* LSUP STAND-IN
vdrive drive 0 pulse(0 {vdd} 1u 1n 1n {1.32u/vdd} 10u)
rdrive drive in 50

* POWER STAGE
linductor vin lxboard 22u
dschottky lxboard vpad schottky
rout vpad out 0.02
rlxpad lxboard lxmid 0.1
llxpad lxmid lx 1n
rgndpad pgnd gndmid 0.1
lgndpad gndmid 0 1n
.model schottky d is=1.75u n=1.35 rs=0.2 cjo=10p

xdriver vin pgnd in gate driver
xswitch lx gate pgnd power_nmos

.tran 0.05n 4u
.meas tran t_gate_rise trig v(gate) val={0.1*vdd} rise=1 targ v(gate) val={0.9*vdd} rise=1
.meas tran t_gate_fall trig v(gate) val={0.9*vdd} td={1u+1.32u/vdd} fall=1 targ v(gate) val={0.1*vdd} td={1u+1.32u/vdd} fall=1
.meas tran t_lx_fall trig v(lx) val={0.9*vdd} fall=1 targ v(lx) val={0.1*vdd} fall=1
.meas tran t_lx_rise trig v(lx) val=0.3 td={1u+1.32u/vdd} rise=1 targ v(lx) val=2.7 td={1u+1.32u/vdd} rise=1
.meas tran gate_rise_ns param='t_gate_rise*1e9'
.meas tran gate_fall_ns param='t_gate_fall*1e9'
.meas tran lx_fall_ns param='t_lx_fall*1e9'
.meas tran lx_rise_ns param='t_lx_rise*1e9'
.meas tran t_lx_low trig v(lx) val={vdd/2} fall=1 targ v(lx) val={vdd/2} td={1u+1.32u/vdd} rise=1
.meas tran ton_stretch_ns param='(t_lx_low-1.32u/vdd)*1e9'
.meas tran isw_peak_ma max par('1e3*i(vout)') from=1u to=4u
.meas tran pad_ldidt_mv max par('1e3*abs(v(lxmid,lx))') from={1u+1.32u/vdd} to=4u
.meas tran lx_peak max v(lx) from=1u to=4u


.end
