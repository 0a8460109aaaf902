* ESSFOT board models shared by the whole-converter benches

* STORE
vstore store 0 {vdd}
rstore store vinb 0.2
cin vinb 0 10u

* PADS
lpad_vin vinb vin_pad 1n
vsense_vin vin_pad vin_sense 0
rpad_vin vin_sense vin 0.1
lpad_lx lxb lx_pad 1n
vsense_lx lx_pad lx_sense 0
rpad_lx lx_sense lx 0.1
lpad_pgnd pgnd pgnd_pad 1n
rpad_pgnd pgnd_pad 0 0.1
lpad_vout voutb vout_pad 1n
vsense_vout vout_pad vout_sense 0
rpad_vout vout_sense vout 0.1

* INDUCTOR
* 22 uH, Q 20 at 1 MHz as DCR plus a core-loss resistor, with its winding capacitance
vil vinb il_in 0
lmain il_in lx_dcr 22u
rdcr lx_dcr lxb 0.5
rcore vinb lxb 3k
cwind vinb lxb 2p

* SCHOTTKY
* IS, N, RS, EG and XTI typed in from the manufacturer's public RB520S30 model (Nexperia,
* 200 mA, 30 V); CJO set to the planned 10 pF. The series resistance stands as its own
* resistor, which is the same circuit; moving it out of the model did not cure the
* 'timestep too small' stops that name this diode.
dschottky lxb schottky_junction schottky
rschottky schottky_junction voutb 0.6919
.model schottky d is=7.409e-8 n=1.01 rs=0 cjo=10p vj=0.3356 m=0.4335 fc=0.5 bv=44 ibv=1m eg=0.69 xti=2

* OUTPUT CAPACITOR AND LOAD
lout_esl voutb cout_esl 0.5n
rout_esr cout_esl cout_top 20m
cout cout_top 0 4.7u
vload voutb load 0
iload load 0 {iload}

* REFERENCE AND LOGIC RAIL
vref_src vref_src 0 0.6
rref vref_src vref 1k
vddl_src vddl_src 0 {vlogic}
rddl vddl_src vddl 1
cddl vddl 0 100n

* ENABLE AND TRIM
ven en_src 0 pwl(0 0 {ten} 0 {ten + 1n} {vlogic})
ren en_src en 50
vtrim_en trim_en_src 0 {trim_en * vlogic}
rtrim_en trim_en_src trim_en 50
vtrim4 trim4_src 0 {trim4 * vlogic}
rtrim4 trim4_src trim4 50
vtrim3 trim3_src 0 {trim3 * vlogic}
rtrim3 trim3_src trim3 50
vtrim2 trim2_src 0 {trim2 * vlogic}
rtrim2 trim2_src trim2 50
vtrim1 trim1_src 0 {trim1 * vlogic}
rtrim1 trim1_src trim1 50
vtrim0 trim0_src 0 {trim0 * vlogic}
rtrim0 trim0_src trim0 50

* CALIBRATION CLOCK
* 8 MHz, stopped 2 us after CAL_DONE; clk_phase shifts its first edge.
.model board_in adc_bridge in_low={0.45 * vlogic} in_high={0.55 * vlogic} rise_delay=10p fall_delay=10p
.model board_out dac_bridge out_low=0 out_high={vlogic} out_undef={vlogic/2} t_rise=1n t_fall=1n
.model board_osc d_osc cntl_array=[-1 1] freq_array=[8e6 8e6] duty_cycle=0.5 init_phase={clk_phase} rise_delay=1e-12 fall_delay=1e-12
.model board_hold d_buffer rise_delay=2u fall_delay=1e-12
.model board_gate d_and rise_delay=1e-12 fall_delay=1e-12
vosc_control osc_control 0 0
aosc osc_control d_clk_free board_osc
acal_in [cal_done] [d_cal_done] board_in
ahold d_cal_done d_clk_stop board_hold
agate [d_clk_free ~d_clk_stop] d_clk board_gate
aclk_out [d_clk] [clk_src] board_out
rclk clk_src clk 50

* MACRO
xessfot vin 0 pgnd lx vout vref vddl en clk trim_en trim4 trim3 trim2 trim1 trim0
+ cal_done code4 code3 code2 code1 code0 essfot

* PIN LOADS
cpin_en en 0 2p
cpin_cal cal_done 0 2p
