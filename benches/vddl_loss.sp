logic rail lost in the middle of a pulse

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
* The 4.7 uF output capacitor moves about 15 mV in one pulse, so it stands as 3.0 V behind its ESR and ESL.
lout_esl voutb cout_esl 0.5n
rout_esr cout_esl cout_top 20m
vcout cout_top 0 3.0

* REFERENCE AND LOGIC RAIL
* VDDL falls to 0 V 250 ns into the pulse, which starts at 30 us.
.param tpulse=30u tloss={tpulse + 250n}
vref_src vref_src 0 0.6
rref vref_src vref 1k
vddl_src vddl_src 0 pwl(0 {vlogic} {tloss} {vlogic} {tloss + 10n} 0)
rddl vddl_src vddl 1
cddl vddl 0 100n

* LOGIC OUTPUTS
* Complements at VDDL level, as the bridges send them: EN high, code 13, and ramp_run with
* sw_on rising together at tpulse. A low output follows the rail down.
vbias_en bias_en_n 0 0
vsw_on sw_on_src 0 pwl(0 {vlogic} {tpulse} {vlogic} {tpulse + 0.2n} 0)
rsw_on sw_on_src sw_on_n 50
vramp_run ramp_run_src 0 pwl(0 {vlogic} {tpulse} {vlogic} {tpulse + 0.2n} 0)
rramp_run ramp_run_src ramp_run_n 50
vcode_low code_low_src 0 pwl(0 {vlogic} {tloss} {vlogic} {tloss + 10n} 0)
rcode_low code_low_src code_low_n 50
vcode_high code_high_n 0 0

* UP-SHIFTERS
xinv_bias_en bias_en_l bias_en_n vddl 0 sg13g2_inv_1
xinv_sw_on sw_on_l sw_on_n vddl 0 sg13g2_inv_1
xinv_ramp_run ramp_run_l ramp_run_n vddl 0 sg13g2_inv_1
xinv_code4 code4_l code_low_n vddl 0 sg13g2_inv_1
xinv_code3 code3_l code_high_n vddl 0 sg13g2_inv_1
xinv_code2 code2_l code_high_n vddl 0 sg13g2_inv_1
xinv_code1 code1_l code_low_n vddl 0 sg13g2_inv_1
xinv_code0 code0_l code_high_n vddl 0 sg13g2_inv_1

xup_bias_en vddl vin 0 bias_en_l 0 bias_en lsup
xup_sw_on vddl vin 0 sw_on_l ramp_done sw_on lsup
xup_ramp_run vddl vin 0 ramp_run_l 0 ramp_run lsup
xup_code4 vddl vin 0 code4_l 0 code4 lsup
xup_code3 vddl vin 0 code3_l 0 code3 lsup
xup_code2 vddl vin 0 code2_l 0 code2 lsup
xup_code1 vddl vin 0 code1_l 0 code1 lsup
xup_code0 vddl vin 0 code0_l 0 code0 lsup

* ANALOG BLOCKS
* The feedback and detector bias outputs sink into VIN, where their diode loads would sit.
xbias vin 0 bias_en bias_ok ib_iref ib_timer ib_fb ib_zcd bias_loop bias_loop bias
xiref vin 0 vref bias_en ib_iref iref_loop iref_loop iout iref
xtimer vin 0 vref bias_en ib_timer iout ramp_run code4 code3 code2 code1 code0 ramp_done timer
vfb_load vin ib_fb 0
vzcd_load vin ib_zcd 0
xdn_ramp_done vin vddl 0 ramp_done ramp_done_l lsdn
xdn_bias_ok vin vddl 0 bias_ok bias_ok_l lsdn
cbridge_done ramp_done_l 0 5f
cbridge_ok bias_ok_l 0 5f

* POWER PATH
xdriver vin pgnd sw_on gate driver
xswitch lx gate pgnd power_nmos

* PIN DECOUPLING
xdamp_vin vin 0 damper cap_side=182u damp_length=6.4u damp_width=10u
xdamp_driver vin pgnd damper cap_side=115u damp_length=6u damp_width=6u
xdamp_lx lx pgnd damper cap_side=36.5u damp_length=6.3u damp_width=2u

* WIRE LOADS
* The same estimates as the top level.
cw_bias_en bias_en 0 40f
cw_sw_on sw_on 0 15f
cw_ramp_run ramp_run 0 25f
cw_code4 code4 0 15f
cw_code3 code3 0 15f
cw_code2 code2 0 15f
cw_code1 code1 0 15f
cw_code0 code0 0 15f
cw_bias_ok bias_ok 0 15f
cw_ramp_done ramp_done 0 15f
cw_ib_iref ib_iref 0 20f
cw_ib_timer ib_timer 0 20f
cw_iout iout 0 20f
cw_vref vref 0 60f
cw_gate gate pgnd 40f
cw_lx lx pgnd 200f

* The bias settles by about 10 us at every corner. At ss, -20 C and 2.6 V the run stopped with
* 'timestep too small' at the ramp end with the default reltol and a 1 ns or 2 ns step cap.
.option reltol=1e-4
.tran 1n {tpulse + 3u} 0 2n

.meas tran bias_ready_v find v(bias_ok) at={tpulse}
.meas tran il_peak max i(vil) from={tpulse} to={tpulse + 3u}
.meas tran lx_peak_v max v(lx) from={tpulse} to={tpulse + 3u}
.meas tran lx_min_v min v(lx) from={tpulse} to={tpulse + 3u}
.meas tran vin_min_v min v(vin) from={tpulse} to={tpulse + 3u}
.meas tran t_ramp_end when v(ramp_done)={vdd/2} rise=1 td={tpulse}
.meas tran t_lx_fall when v(lx)={vdd/2} fall=1 td={tpulse}
.meas tran t_lx_rise when v(lx)={vdd/2} rise=1 td={tpulse + 20n}
.meas tran il_end find i(vil) at={tpulse + 2.9u}
.meas tran vddl_end find v(vddl) at={tpulse + 2.9u}

.meas tran il_peak_ma param='il_peak*1e3'
.meas tran ramp_to_lx_ns param='(t_lx_rise-t_ramp_end)*1e9'
.meas tran ton_lx_ns param='(t_lx_rise-t_lx_fall)*1e9'
.meas tran ramp_ns param='(t_ramp_end-tpulse)*1e9'
.end
