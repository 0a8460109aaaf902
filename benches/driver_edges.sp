gate driver and power switch edges

* SUPPLIES
vstore store 0 {vdd}
rstore store vinb 0.2
cin vinb 0 10u
lvinpad vinb vinmid 1n
rvinpad vinmid vin 0.1
vout out 0 3.0

* LSUP STAND-IN
* The on-time 1.32 us/vdd gives a 60 mA peak at every supply.
vdrive drive 0 pulse(0 {vdd} 1u 1n 1n {1.32u/vdd} 10u)
rdrive drive in 50

* POWER STAGE
vil vinb il_in 0
linductor il_in lxboard 22u
dschottky lxboard vpad schottky
rout vpad out 0.02
rlxpad lxboard lxmid 0.1
llxpad lxmid lx 1n
rgndpad pgnd gndmid 0.1
lgndpad gndmid 0 1n
.model schottky d is=1.75u n=1.35 rs=0.2 cjo=10p

xdriver vin pgnd in gate driver
xswitch lx gate pgnd power_nmos

* ON-CHIP PIN LOADS
* The same dampers and LX wire load as the top level, so the bond-wire rings are damped as on chip.
xdamp_vin vin 0 damper cap_side=182u damp_length=6.4u damp_width=10u
xdamp_driver vin pgnd damper cap_side=115u damp_length=6u damp_width=6u
xdamp_lx lx pgnd damper cap_side=36.5u damp_length=6.3u damp_width=2u
cw_lx lx pgnd 200f

.tran 0.05n 4u

* EDGES
.meas tran t_gate_rise trig v(gate) val={0.1*vdd} rise=1 targ v(gate) val={0.9*vdd} rise=1
.meas tran t_gate_fall trig v(gate) val={0.9*vdd} td={1u+1.32u/vdd} fall=1 targ v(gate) val={0.1*vdd} td={1u+1.32u/vdd} fall=1
.meas tran t_lx_fall trig v(lx) val={0.9*vdd} fall=1 targ v(lx) val={0.1*vdd} fall=1
.meas tran t_lx_rise trig v(lx) val=0.3 td={1u+1.32u/vdd} rise=1 targ v(lx) val=2.7 td={1u+1.32u/vdd} rise=1
.meas tran isw_peak max i(vil) from=1u to=4u
.meas tran pad_ldidt max par('abs(v(lxmid,lx))') from={1u+1.32u/vdd} to=4u
.meas tran lx_peak max v(lx) from=1u to=4u

* DELAYS
* Turn-on runs from the driver input to LX below VIN/2, turn-off from the input falling to LX
* back above VIN/2. Their difference adds to the on-time that the timer sets.
.meas tran t_delay_on trig v(in) val={vdd/2} rise=1 targ v(lx) val={vdd/2} fall=1
.meas tran t_delay_off trig v(in) val={vdd/2} fall=1 targ v(lx) val={vdd/2} td={1u+1.32u/vdd} rise=1

* ON-RESISTANCE
* Taken at the chip pins three quarters into the pulse, near 45 mA.
.meas tran v_on find v(lx) at={1u+0.99u/vdd}
.meas tran i_on find i(vil) at={1u+0.99u/vdd}

* FIGURES
.meas tran gate_rise_ns param='t_gate_rise*1e9'
.meas tran gate_fall_ns param='t_gate_fall*1e9'
.meas tran lx_fall_ns param='t_lx_fall*1e9'
.meas tran lx_rise_ns param='t_lx_rise*1e9'
.meas tran delay_on_ns param='t_delay_on*1e9'
.meas tran delay_off_ns param='t_delay_off*1e9'
.meas tran delay_difference_ns param='(t_delay_off-t_delay_on)*1e9'
.meas tran ron_ohm param='v_on/i_on'
.meas tran isw_peak_ma param='isw_peak*1e3'
.meas tran pad_ldidt_mv param='pad_ldidt*1e3'

.end
