* ESSFOT top level: analog blocks, level shifters, logic and estimated wire loads

.subckt essfot VIN VSS PGND LX VOUT VREF VDDL EN CLK TRIM_EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ CAL_DONE CODE4 CODE3 CODE2 CODE1 CODE0

* PIN DECOUPLING
xdamp_vin VIN VSS damper cap_side=182u damp_length=6.4u damp_width=10u ; 50 pF, 4.5 Ohm
xdamp_driver VIN PGND damper cap_side=115u damp_length=6u damp_width=6u ; 20 pF, 7 Ohm, driver bypass
xdamp_vout VOUT VSS damper cap_side=36.5u damp_length=6.3u damp_width=2u ; 2 pF, 22 Ohm
xdamp_lx LX PGND damper cap_side=36.5u damp_length=6.3u damp_width=2u ; 2 pF, 22 Ohm snubber

* BIAS AND REFERENCE CURRENT
xbias VIN VSS bias_en bias_ok ib_iref ib_timer ib_fb ib_zcd bias_loop bias_loop bias
xiref VIN VSS VREF bias_en ib_iref iref_loop iref_loop iout iref

* ON-TIME TIMER
xtimer VIN VSS VREF bias_en ib_timer iout ramp_run code4_vin code3_vin code2_vin code1_vin code0_vin ramp_done timer

* OUTPUT SENSING
xfeedback VIN VSS VOUT VREF fb_en ib_fb fb_low feedback
xzcd VIN VSS LX VOUT ib_zcd zcd_en zcd_out zcd_timeout zcd

* POWER PATH
xdriver VIN PGND sw_on gate driver
xswitch LX gate PGND power_nmos

* ON-TIME BOUND
* clear is ramp_done or the bound's own decision, so a pulse ends without a ramp end too.
xlimit VIN VSS sw_on ramp_run ramp_done clear ontime_limit

* UP-SHIFTERS
* The logic drives each one through a kit inverter at VDDL, so it sends the complement.
xinv_bias_en bias_en_l bias_en_n VDDL VSS sg13g2_inv_1
xinv_fb_en fb_en_l fb_en_n VDDL VSS sg13g2_inv_1
xinv_sw_on sw_on_l sw_on_n VDDL VSS sg13g2_inv_1
xinv_ramp_run ramp_run_l ramp_run_n VDDL VSS sg13g2_inv_1
xinv_zcd_en zcd_en_l zcd_en_n VDDL VSS sg13g2_inv_1
xinv_code4 code4_l code4_n VDDL VSS sg13g2_inv_1
xinv_code3 code3_l code3_n VDDL VSS sg13g2_inv_1
xinv_code2 code2_l code2_n VDDL VSS sg13g2_inv_1
xinv_code1 code1_l code1_n VDDL VSS sg13g2_inv_1
xinv_code0 code0_l code0_n VDDL VSS sg13g2_inv_1

* sw_on is cleared in the VIN domain, by ramp_done or at the latest by the on-time bound, which
* ends every pulse even if VDDL collapses during it.
xup_bias_en VDDL VIN VSS bias_en_l VSS bias_en lsup
xup_fb_en VDDL VIN VSS fb_en_l VSS fb_en lsup
xup_sw_on VDDL VIN VSS sw_on_l clear sw_on lsup
xup_ramp_run VDDL VIN VSS ramp_run_l VSS ramp_run lsup
xup_zcd_en VDDL VIN VSS zcd_en_l VSS zcd_en lsup
xup_code4 VDDL VIN VSS code4_l VSS code4_vin lsup
xup_code3 VDDL VIN VSS code3_l VSS code3_vin lsup
xup_code2 VDDL VIN VSS code2_l VSS code2_vin lsup
xup_code1 VDDL VIN VSS code1_l VSS code1_vin lsup
xup_code0 VDDL VIN VSS code0_l VSS code0_vin lsup

* DOWN-SHIFTERS
* A down-shifter reads high while VIN is absent, so bias_ok crosses as its complement and is
* restored by a kit inverter at VDDL, and no bias reads as no bias.
xok_inv_n bias_ok_b bias_ok VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; minimum logic
xok_inv_p bias_ok_b bias_ok VIN VIN sg13_hv_pmos w=1u l=0.4u ; minimum logic
xdn_bias_ok VIN VDDL VSS bias_ok_b bias_ok_bl lsdn
xinv_bias_ok bias_ok_l bias_ok_bl VDDL VSS sg13g2_inv_1
xdn_ramp_done VIN VDDL VSS ramp_done ramp_done_l lsdn
xdn_fb_low VIN VDDL VSS fb_low fb_low_l lsdn
xdn_zcd_out VIN VDDL VSS zcd_out zcd_out_l lsdn
xdn_zcd_timeout VIN VDDL VSS zcd_timeout zcd_timeout_l lsdn

* LOGIC
* Every bridge has one threshold at half of VDDL: a band between in_low and in_high reads as
* UNKNOWN, and Verilog takes 0 to x and x to 1 as two edges.
.model essfot_in adc_bridge in_low={0.5 * vlogic} in_high={0.5 * vlogic} rise_delay=10p fall_delay=10p
.model essfot_out dac_bridge out_low=0 out_high={vlogic} out_undef={vlogic/2} input_load=1e-15
+ t_rise=0.2n t_fall=0.2n
ain [EN CLK TRIM_EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 bias_ok_l ramp_done_l fb_low_l zcd_out_l zcd_timeout_l]
+ [d_en d_clk d_trim_en d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_bias_ok d_ramp_done d_fb_low d_zcd_out d_zcd_timeout] essfot_in
alogic [d_en d_clk d_trim_en d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_bias_ok d_ramp_done d_fb_low d_zcd_out d_zcd_timeout]
+ [d_bias_en d_fb_en d_sw_on d_ramp_run d_zcd_en d_code4 d_code3 d_code2 d_code1 d_code0 d_cal_done] essfot_logic
aout [~d_bias_en ~d_fb_en ~d_sw_on ~d_ramp_run ~d_zcd_en ~d_code4 ~d_code3 ~d_code2 ~d_code1 ~d_code0]
+ [bias_en_n fb_en_n sw_on_n ramp_run_n zcd_en_n code4_n code3_n code2_n code1_n code0_n] essfot_out
apins [d_cal_done d_code4 d_code3 d_code2 d_code1 d_code0] [CAL_DONE CODE4 CODE3 CODE2 CODE1 CODE0] essfot_out

* WIRE LOADS
cw_bias_en bias_en VSS 40f
cw_fb_en fb_en VSS 20f
cw_sw_on sw_on VSS 15f
cw_ramp_run ramp_run VSS 25f
cw_zcd_en zcd_en VSS 20f
cw_code4 code4_vin VSS 15f
cw_code3 code3_vin VSS 15f
cw_code2 code2_vin VSS 15f
cw_code1 code1_vin VSS 15f
cw_code0 code0_vin VSS 15f
cw_bias_ok bias_ok VSS 15f
cw_ramp_done ramp_done VSS 15f
cw_fb_low fb_low VSS 15f
cw_zcd_out zcd_out VSS 15f
cw_zcd_timeout zcd_timeout VSS 15f
cw_ib_iref ib_iref VSS 20f
cw_ib_timer ib_timer VSS 20f
cw_ib_fb ib_fb VSS 30f
cw_ib_zcd ib_zcd VSS 30f
cw_iout iout VSS 20f
cw_vref VREF VSS 60f
cw_vout VOUT VSS 50f
cw_gate gate PGND 40f
cw_lx LX PGND 200f
.ends essfot
