maximum on-time with no ramp end

* STORE AND PADS
vstore store 0 {vdd}
rstore store vinb 0.2
cin vinb 0 10u
lpad_vin vinb vin_pad 1n
rpad_vin vin_pad vin 0.1
lpad_lx lxb lx_pad 1n
rpad_lx lx_pad lx 0.1
lpad_pgnd pgnd pgnd_pad 1n
rpad_pgnd pgnd_pad 0 0.1

* INDUCTOR
vil vinb il_in 0
lmain il_in lx_dcr 22u
rdcr lx_dcr lxb 0.5
rcore vinb lxb 3k
cwind vinb lxb 2p

* SCHOTTKY
dschottky lxb schottky_junction schottky
rschottky schottky_junction voutb 0.6919
.model schottky d is=7.409e-8 n=1.01 rs=0 cjo=10p vj=0.3356 m=0.4335 fc=0.5 bv=44 ibv=1m eg=0.69 xti=2

* OUTPUT
* The 4.7 uF output capacitor moves about 20 mV in one pulse, so it stands as 3.0 V behind its ESR and ESL.
lout_esl voutb cout_esl 0.5n
rout_esr cout_esl cout_top 20m
vcout cout_top 0 3.0

* LOGIC RAIL
vddl_src vddl_src 0 {vlogic}
rddl vddl_src vddl 1
cddl vddl 0 100n

* SWITCH COMMANDS
* Complements at VDDL level, as the bridges send them, with sw_on and ramp_run rising together.
* Pulses 1 and 2 get no ramp end; the command of pulse 1 stays high 3 us, as the logic's would
* until reset, and pulse 2 starts once the inductor is empty. Pulse 3 ends on ramp_done at
* 500 ns, and the command then falls 5 ns later, as the logic answers it.
.param t1=1u t2=6u t3=11u hold=3u tdone={t3 + 500n}
vsw_on sw_on_src 0 pwl(0 {vlogic} {t1} {vlogic} {t1 + 0.2n} 0 {t1 + hold} 0 {t1 + hold + 0.2n} {vlogic}
+ {t2} {vlogic} {t2 + 0.2n} 0 {t2 + hold} 0 {t2 + hold + 0.2n} {vlogic}
+ {t3} {vlogic} {t3 + 0.2n} 0 {tdone + 5n} 0 {tdone + 5.2n} {vlogic})
rsw_on sw_on_src sw_on_n 50
xinv_sw_on sw_on_l sw_on_n vddl 0 sg13g2_inv_1
xinv_ramp_run ramp_run_l sw_on_n vddl 0 sg13g2_inv_1
xup_sw_on vddl vin 0 sw_on_l clear sw_on lsup
xup_ramp_run vddl vin 0 ramp_run_l 0 ramp_run lsup

* RAMP END
* Held low but for pulse 3, where it stays high until 20 ns after ramp_run falls, as the timer's does.
vdone done_src 0 pwl(0 0 {tdone} 0 {tdone + 0.3n} {vdd} {tdone + 25n} {vdd} {tdone + 25.3n} 0)
rdone done_src ramp_done 200
xdn_ramp_done vin vddl 0 ramp_done ramp_done_l lsdn
cbridge_done ramp_done_l 0 5f

* BOUND
vlimit_supply vin vin_limit 0
xlimit vin_limit 0 sw_on ramp_run ramp_done clear ontime_limit

* POWER PATH
xdriver vin pgnd sw_on gate driver
xswitch lx gate pgnd power_nmos

* PIN DECOUPLING
xdamp_vin vin 0 damper cap_side=182u damp_length=6.4u damp_width=10u
xdamp_driver vin pgnd damper cap_side=115u damp_length=6u damp_width=6u
xdamp_lx lx pgnd damper cap_side=36.5u damp_length=6.3u damp_width=2u

* WIRE LOADS
cw_sw_on sw_on 0 15f
cw_ramp_run ramp_run 0 25f
cw_ramp_done ramp_done 0 15f
cw_gate gate pgnd 40f
cw_lx lx pgnd 200f

.option reltol=1e-4
.tran 1n {t3 + 2u} 0 2n

* PULSE 1, BOUND
* Each edge is searched in its own window, so an edge that is missing voids the run rather than
* picking up a later one.
.meas tran t_lx_fall when v(lx)={vdd/2} fall=1 from={t1} to={t1 + 50n}
.meas tran t_lx_rise when v(lx)={vdd/2} rise=1 from={t1 + 100n} to={t1 + hold - 100n}
.meas tran t_gate_fall when v(gate)={vdd/2} fall=1 from={t1 + 100n} to={t1 + hold - 100n}
.meas tran t_trip when v(xlimit.limit)={vdd/2} rise=1 from={t1 + 100n} to={t1 + hold - 100n}
.meas tran il_peak max i(vil) from={t1} to={t2}
.meas tran lx_peak max v(lx) from={t1} to={t2}
.meas tran sw_on_held max v(sw_on) from={t1 + hold - 500n} to={t1 + hold - 10n}
.meas tran i_held avg i(vlimit_supply) from={t1 + hold - 500n} to={t1 + hold - 10n}
.meas tran t_rearm when v(xlimit.ramp)={0.99 * vdd} rise=1 from={t1 + hold} to={t2}

* PULSE 2, BOUND AGAIN
.meas tran t_lx_fall2 when v(lx)={vdd/2} fall=1 from={t2} to={t2 + 50n}
.meas tran t_lx_rise2 when v(lx)={vdd/2} rise=1 from={t2 + 100n} to={t2 + hold - 100n}

* PULSE 3, RAMP END
.meas tran t_done when v(ramp_done)={vdd/2} rise=1 from={tdone - 10n} to={tdone + 10n}
.meas tran t_clear when v(clear)={vdd/2} rise=1 from={tdone - 10n} to={tdone + 10n}
.meas tran t_lx_fall3 when v(lx)={vdd/2} fall=1 from={t3} to={t3 + 50n}
.meas tran t_lx_rise3 when v(lx)={vdd/2} rise=1 from={tdone - 10n} to={tdone + 100n}
.meas tran limit_max3 max v(xlimit.limit) from={t3} to={t3 + 1u}

* IDLE
.meas tran i_idle avg i(vlimit_supply) from={t1 - 300n} to={t1 - 10n}

.meas tran t_limit_ns param='(t_lx_rise - t_lx_fall)*1e9'
.meas tran gate_limit_ns param='(t_gate_fall - t1)*1e9'
.meas tran trip_to_lx_ns param='(t_lx_rise - t_trip)*1e9'
.meas tran t_limit_again_ns param='(t_lx_rise2 - t_lx_fall2)*1e9'
.meas tran il_peak_ma param='il_peak*1e3'
.meas tran lx_peak_v param='lx_peak'
.meas tran sw_on_held_v param='sw_on_held'
.meas tran held_ua param='i_held*1e6'
.meas tran rearm_ns param='(t_rearm - t1 - hold)*1e9'
.meas tran done_to_clear_ns param='(t_clear - t_done)*1e9'
.meas tran ton_done_ns param='(t_lx_rise3 - t_lx_fall3)*1e9'
.meas tran limit_at_done_v param='limit_max3'
.meas tran idle_na param='i_idle*1e9'
.end
