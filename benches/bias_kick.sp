timer ramp time with and without the detector enable toggling on the shared bias
.param tstart=20u period=2u

* SLICE
* Bias, iref, timer, feedback and detector connected as in the top level, with their wire
* loads and the down-shifters on their outputs. Each copy has its own supply and reference
* so that the copies meet only through the time step.
.subckt slice store vref_src vddl en ramp_run zcd_en lx vout code4 code3 code2 code1 code0
+ ramp_done bias_loop
rstore store vin 0.2
cstore vin 0 10u
rref vref_src vref 1k
xbias vin 0 en bias_ok ib_iref ib_timer ib_fb ib_zcd bias_loop bias_loop bias
xiref vin 0 vref en ib_iref iref_loop iref_loop iout iref
xtimer vin 0 vref en ib_timer iout ramp_run code4 code3 code2 code1 code0 ramp_done timer
xfeedback vin 0 vout vref en ib_fb fb_low feedback
xzcd vin 0 lx vout ib_zcd zcd_en zcd_out zcd_timeout zcd
xdn_bias_ok vin vddl 0 bias_ok bias_ok_l lsdn
xdn_ramp_done vin vddl 0 ramp_done ramp_done_l lsdn
xdn_fb_low vin vddl 0 fb_low fb_low_l lsdn
xdn_zcd_out vin vddl 0 zcd_out zcd_out_l lsdn
xdn_zcd_timeout vin vddl 0 zcd_timeout zcd_timeout_l lsdn
cw_en en 0 40f
cw_ramp_run ramp_run 0 25f
cw_zcd_en zcd_en 0 20f
cw_bias_ok bias_ok 0 15f
cw_ramp_done ramp_done 0 15f
cw_fb_low fb_low 0 15f
cw_zcd_out zcd_out 0 15f
cw_ib_iref ib_iref 0 20f
cw_ib_timer ib_timer 0 20f
cw_ib_fb ib_fb 0 30f
cw_ib_zcd ib_zcd 0 30f
cw_iout iout 0 20f
cw_vref vref 0 60f
.ends slice

* SUPPLIES AND REFERENCE
vstore store 0 {vdd}
vref_src vref_src 0 0.6
vddl_src vddl 0 {vlogic}
vout_src vout_model 0 3.0
rout vout_model vout 0.02

* ENABLE AND CODE 12
ven en_src 0 pwl(0 0 1u 0 1.001u {vdd})
ren en_src en 50
vcode_high code_high_src 0 {vdd}
rcode_high code_high_src code_high 50
vcode_low code_low_src 0 0
rcode_low code_low_src code_low 50

* RAMPS
* A slot of 800 ns every 2 us, longer than the ramp at every corner, so each ramp ends on its
* own crossing.
vrun run_src 0 pulse(0 {vdd} {tstart} 1n 1n 799n {period})
rrun_q run_src ramp_run_q 50
rrun_b run_src ramp_run_b 50
rrun_l run_src ramp_run_l 50

* DETECTOR ENABLES
* burst: high for 1 us from just after the slot end, low for 180 ns before the next ramp.
* late: the same rise, falls 30 ns before the next ramp as under a heavy load.
vburst burst_src 0 pulse(0 {vdd} {tstart + 820n} 1n 1n 999n {period})
rburst burst_src zcd_en_burst 50
vlate late_src 0 pulse(0 {vdd} {tstart + 820n} 1n 1n 1149n {period})
rlate late_src zcd_en_late 50
vquiet zcd_en_quiet 0 0

* SWITCH NODE
* Low during the ramp, at the diode drop above VOUT after it, then ringing down to the store.
vlx lx_src 0 pulse({vdd} 0.2 {tstart} 1n 1n 800n {period})
vlx_high lx_high_src 0 pulse(0 {3.3 - vdd} {tstart + 801n} 1n 100n 600n {period})
rlx lx_sum lx 3
blx lx_sum 0 v=v(lx_src)+v(lx_high_src)

vmeter_q store store_q 0
vmeter_b store store_b 0
vmeter_l store store_l 0
xquiet store_q vref_src vddl en ramp_run_q zcd_en_quiet lx vout code_low code_high code_high
+ code_low code_low ramp_done_quiet gate_quiet slice
xburst store_b vref_src vddl en ramp_run_b zcd_en_burst lx vout code_low code_high code_high
+ code_low code_low ramp_done_burst gate_burst slice
xlate store_l vref_src vddl en ramp_run_l zcd_en_late lx vout code_low code_high code_high
+ code_low code_low ramp_done_late gate_late slice

.control
set wr_singlescale
set wr_vecnames
tran 0.5n 38u 0 2n
wrdata bias_kick.dat v(ramp_run_q) v(ramp_done_quiet) v(ramp_done_burst) v(ramp_done_late)
+ v(zcd_en_burst) v(zcd_en_late) v(gate_quiet) v(gate_burst) v(gate_late) v(xburst.ib_zcd) v(xlate.ib_zcd)
+ i(vmeter_q) i(vmeter_b) v(lx) v(xburst.zcd_out) v(xquiet.xbias.zcd_gate) v(xburst.xbias.zcd_gate)
+ v(xlate.xbias.zcd_gate)
let half = 0.5*v(store)[0]

* RAMP TIMES
* Ramp 1 comes before any detector enable, so the copies agree there. Ramps 7 to 9 are in
* the periodic state of the burst.
meas tran quiet_1 trig v(ramp_run_q) val=$&half rise=1 targ v(ramp_done_quiet) val=$&half rise=1
meas tran burst_1 trig v(ramp_run_b) val=$&half rise=1 targ v(ramp_done_burst) val=$&half rise=1
meas tran quiet_7 trig v(ramp_run_q) val=$&half rise=7 targ v(ramp_done_quiet) val=$&half rise=7
meas tran quiet_8 trig v(ramp_run_q) val=$&half rise=8 targ v(ramp_done_quiet) val=$&half rise=8
meas tran quiet_9 trig v(ramp_run_q) val=$&half rise=9 targ v(ramp_done_quiet) val=$&half rise=9
meas tran burst_7 trig v(ramp_run_b) val=$&half rise=7 targ v(ramp_done_burst) val=$&half rise=7
meas tran burst_8 trig v(ramp_run_b) val=$&half rise=8 targ v(ramp_done_burst) val=$&half rise=8
meas tran burst_9 trig v(ramp_run_b) val=$&half rise=9 targ v(ramp_done_burst) val=$&half rise=9
meas tran late_7 trig v(ramp_run_l) val=$&half rise=7 targ v(ramp_done_late) val=$&half rise=7
meas tran late_8 trig v(ramp_run_l) val=$&half rise=8 targ v(ramp_done_late) val=$&half rise=8
meas tran late_9 trig v(ramp_run_l) val=$&half rise=9 targ v(ramp_done_late) val=$&half rise=9

* MIRROR GATE
meas tran gate_quiet_mean avg v(gate_quiet) from=31u to=37u
meas tran gate_burst_max max v(gate_burst) from=31u to=37u
meas tran gate_burst_min min v(gate_burst) from=31u to=37u
meas tran gate_late_max max v(gate_late) from=31u to=37u
meas tran gate_late_min min v(gate_late) from=31u to=37u

* DETECTOR SINK GATE
meas tran sink_quiet_mean avg v(xquiet.xbias.zcd_gate) from=31u to=37u
meas tran sink_late_max max v(xlate.xbias.zcd_gate) from=31u to=37u
meas tran sink_late_min min v(xlate.xbias.zcd_gate) from=31u to=37u

* DETECTOR DELAY
* LX below 3.0 V to zcd_out low, 0.6 us after the eighth enable.
meas tran zcd_burst_fall trig v(lx) val=3.0 fall=8 targ v(xburst.zcd_out) val=$&half fall=8
meas tran zcd_late_fall trig v(lx) val=3.0 fall=8 targ v(xlate.zcd_out) val=$&half fall=8

* IDLE CURRENT
* Bias settled, no ramp yet and the detector off.
meas tran idle_quiet avg i(vmeter_q) from=15u to=19.5u

* FIGURES
let ramp_first_split_pct = (burst_1 - quiet_1)/quiet_1*100
let ramp_quiet_ns = (quiet_7 + quiet_8 + quiet_9)/3*1e9
let ramp_burst_ns = (burst_7 + burst_8 + burst_9)/3*1e9
let ramp_late_ns = (late_7 + late_8 + late_9)/3*1e9
let drift_burst_pct = (ramp_burst_ns - ramp_quiet_ns)/ramp_quiet_ns*100
let drift_late_pct = (ramp_late_ns - ramp_quiet_ns)/ramp_quiet_ns*100
let gate_quiet_v = gate_quiet_mean
let gate_burst_up_mv = (gate_burst_max - gate_quiet_mean)*1e3
let gate_burst_down_mv = (gate_burst_min - gate_quiet_mean)*1e3
let gate_late_up_mv = (gate_late_max - gate_quiet_mean)*1e3
let gate_late_down_mv = (gate_late_min - gate_quiet_mean)*1e3
let sink_late_up_mv = (sink_late_max - sink_quiet_mean)*1e3
let sink_late_down_mv = (sink_late_min - sink_quiet_mean)*1e3
let idle_ua = idle_quiet*1e6
let zcd_burst_fall_ns = zcd_burst_fall*1e9
let zcd_late_fall_ns = zcd_late_fall*1e9
print ramp_first_split_pct ramp_quiet_ns ramp_burst_ns ramp_late_ns drift_burst_pct drift_late_pct
print gate_quiet_v gate_burst_up_mv gate_burst_down_mv gate_late_up_mv gate_late_down_mv
print sink_late_up_mv sink_late_down_mv
print idle_ua zcd_burst_fall_ns zcd_late_fall_ns
.endc
.end
