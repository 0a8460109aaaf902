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
* A deck can raise TRIM_EN late by driving trim_late.
btrim_en trim_en_src 0 v={vlogic * max(trim_en, v(trim_late))}
rtrim_late trim_late 0 1meg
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
* 8 MHz, rising edges at clk_phase + k * clk_period, for at most clk_cycles cycles, and stopped
* for good about 70 ns after CAL_DONE first rises, so that the step is free to grow while pulsing.
* The logic reads CLK through a bridge that samples at accepted time points, so every edge must
* land on a time point. A PULSE source does that with a permanent breakpoint on each of its four
* corners a cycle, but after each one ngspice restarts the step at a tenth of the last one and
* lets it only double from there: about 13 time points an edge. Inside its 1 ns edge the steps
* also fell where they might, so the logic saw the edges 0.5 to 3.4 ns after their corners.
* Here the clock is a step in time from a behavioural source, and an XSPICE triangle at twice
* the clock frequency puts a time point on every edge through a temporary breakpoint, which
* forces the point without the restart. The triangle sets its trough as a breakpoint from every
* time point, so no step crosses a trough, but it sets its peak only from a point already on
* the rising side: a peak 0.125 ns after each trough is rarely hit and costs nothing when it is
* not. Each clock step leads its trough by clk_lead, so the point on the trough sees the new
* level whatever rounding the triangle's phase carries, and the logic sees each edge exactly
* there. clk_phase must be a multiple of half a period. Once clk_off passes 0.6 the triangle
* runs at 1 Hz and sets no more breakpoints.
* clk_cycles covers calibration at every corner with a margin, and the posts check that
* CAL_DONE came first.
.param clk_period=125n clk_lead=1p
.model clk_corners triangle(cntl_array=[0 0.6 0.7 2] freq_array=[{2 / clk_period} {2 / clk_period} 1 1]
+ out_low=0 out_high=1 duty_cycle=0.002)
aclk_corners clk_off clk_corner clk_corners
rclk_corner clk_corner 0 1k
bclk_off clk_off_drive 0 v={max(v(cal_done) / vlogic, time > clk_phase + clk_cycles * clk_period - clk_lead ? 1 : 0)}
rclk_off clk_off_drive clk_off 100k
cclk_off clk_off 0 1p
bclk clk_src 0 v={vlogic
+ * ((time - clk_phase + clk_lead) / clk_period - floor((time - clk_phase + clk_lead) / clk_period) < 0.5 ? 1 : 0)
+ * (time > clk_phase - clk_lead ? 1 : 0)
+ * (time < clk_phase + clk_cycles * clk_period - clk_lead ? 1 : 0)
+ * (v(clk_off) < 0.5 ? 1 : 0)}
rclk clk_src clk 50

* CHARGE TOLERANCE
* ngspice's charge tolerance (chgtol) bounds the truncation error of small capacitances in current
* terms, reltol * chgtol / step: 0.1 uA at a 0.1 ns step at the default of 1e-14 C. At 5e-14 C a
* pulse took about 570 points against 680 and the fixed CI decks ran through, but start-ups at tt
* and 2.6 V with unseen mismatch seeds stopped with 'timestep too small' in three runs of four,
* two of them about 490 ns into an on-time as the timer decided. At 1e-14 C one start-up of sixteen
* under mismatch stopped there (seed 21), and with 1 TOhm shunts on every node three of eight did,
* two there and one as the bias started. At 5e-15 C seed 21 ran through at 13% more points.
* At 1e-13 C the calibration deck at tt stopped 0.9 us after enable.
.option chgtol=5e-15

* PIVOT TOLERANCE
* At ss_cold (-20 C) a matrix entry falls below ngspice's absolute pivot tolerance (pivtol, 1e-13
* by default) when the matrix is first ordered, the sparse solver orders round it, and the LU
* factors hold about 14,200 fill-ins against about 2,100 at tt and ff_hot: in the CI run of
* e0bc2d4 the factorisation took 559 of the 1,261 CPU s of the ss_cold calibration run, against 60
* of 688 at tt. At 1e-15 the ss_cold order has 2,133 fill-ins; tt and ff_hot order and iterate
* exactly as before (first 3 us of the start-up deck at each corner).
.option pivtol=1e-15

* STEP CONTROL
* ngspice has one max step for a whole run. These branches hold the step near 10 ns while the
* timer or the detector runs, and near 0.4 ns while the switch gate or an input of the logic is
* between 10% and 90% of VIN, through the truncation error of their own capacitors. Between
* bursts the step is free to grow to the limit of the .tran line. They read the macro's nets and
* draw no current from them.
* A gate flip crossed in one step of 1 ns or more fails Newton now and then, and the kit's OSDI
* devices never recover from a failed step, so every slow net that precedes a flip has its own
* term: the first and second stages of the timer comparator, the second stages of the detector
* and feedback comparators, the feedback trigger's output, the detector's first stage while it runs,
* the bias_ok buffer and the detector timeout. At ff_hot the timer's second stage falls within
* 3 ns once it starts, so its own term comes too late and the first stage carries the warning. C1 gets a narrow window at the
* decision, which holds the on-time within 0.3 ns of a run at a 1 ns max step; without it the
* on-time fell 0.2 to 0.8 ns short. A wider window once CAL_DONE is high, which the terms on every
* flip have made unneeded, cost about 50 points a pulse. The feedback comparator's second stage
* holds its rail until the first stage flips, then crosses the trip region of fb_low's Schmitt
* trigger (30 to 65% of VIN) in 0.4 to 2 us, at most about 10 V/us once the switched divider
* segment pushes it on. A term of its own holds the step near 4 ns there (a few tens of mV of the
* stage a step, against the 130 to 250 mV a step that failed at the timer's flip); the 0.4 ns
* term cost about 5,000 points at each lower trip at 200 uA, where the output falls slowly.
* While the detector runs, its input pair also gets a window of 30 mV either side of balance at
* the taps (150 mV at LX). At the end of a diode conduction LX falls through VOUT in a few tens of
* ns, and a mismatch run stopped there with a 7.8 ns step before the first stage had moved.
.param step_period=120n
.param step_period_edge=4n
.param step_period_mid=40n
.param window_low=0.595 window_high=0.625
bstep step_drive 0 v={sin(2 * pi * time / step_period)
+ * min(1, (v(xessfot.ramp_run) + v(xessfot.zcd_en)) / vdd)}
rstep step_drive step_hold 1k
cstep step_hold 0 1p
bstep_edge step_edge_drive 0 v={sin(2 * pi * time / step_period_edge) * min(1, 6.25 * (
+ max(0, (v(xessfot.gate) / vdd - 0.1) * (0.9 - v(xessfot.gate) / vdd))
+ + max(0, (v(xessfot.ramp_done) / vdd - 0.1) * (0.9 - v(xessfot.ramp_done) / vdd))
+ + max(0, (v(xessfot.zcd_out) / vdd - 0.1) * (0.9 - v(xessfot.zcd_out) / vdd))
+ + max(0, (v(xessfot.fb_low) / vdd - 0.1) * (0.9 - v(xessfot.fb_low) / vdd))
+ + max(0, (v(xessfot.xfeedback.schmitt_out) / vdd - 0.1) * (0.9 - v(xessfot.xfeedback.schmitt_out) / vdd))
+ + max(0, (v(xessfot.bias_ok) / vdd - 0.1) * (0.9 - v(xessfot.bias_ok) / vdd))
+ + max(0, (v(xessfot.zcd_timeout) / vdd - 0.1) * (0.9 - v(xessfot.zcd_timeout) / vdd))
+ + max(0, (v(xessfot.xtimer.second) / vdd - 0.1) * (0.9 - v(xessfot.xtimer.second) / vdd))
+ + max(0, (v(xessfot.xtimer.first_out) - 0.2) * (0.8 - v(xessfot.xtimer.first_out)) * 1.78)
+ + max(0, (v(xessfot.xzcd.stage) / vdd - 0.1) * (0.9 - v(xessfot.xzcd.stage) / vdd))
+ + max(0, (v(xessfot.xzcd.d2) - 0.05) * (0.6 - v(xessfot.xzcd.d2)) * 2.1 * v(xessfot.zcd_en) / vdd)
+ + max(0, (v(xessfot.xbias.stage1) / vdd - 0.1) * (0.9 - v(xessfot.xbias.stage1) / vdd))
+ + max(0, (v(xessfot.xzcd.timeout_b) / vdd - 0.1) * (0.9 - v(xessfot.xzcd.timeout_b) / vdd))
+ + max(0, (v(xessfot.xlimit.limit) / vdd - 0.2) * (0.6 - v(xessfot.xlimit.limit) / vdd) * 4)
+ + max(0, (v(xessfot.xzcd.lx_tap) - v(xessfot.xzcd.out_tap) + 0.03) * (0.03 - v(xessfot.xzcd.lx_tap)
+ + v(xessfot.xzcd.out_tap))) * 178 * v(xessfot.zcd_en) / vdd
+ + max(0, (v(xessfot.xtimer.ramp) - window_low) * (window_high - v(xessfot.xtimer.ramp))
+ * 0.64 / ((window_high - window_low) * (window_high - window_low)))
+ ))}
rstep_edge step_edge_drive step_edge_hold 1k
cstep_edge step_edge_hold 0 1p
bstep_mid step_mid_drive 0 v={sin(2 * pi * time / step_period_mid) * min(1, 32 *
+ max(0, (v(xessfot.xfeedback.stage) / vdd - 0.3) * (0.65 - v(xessfot.xfeedback.stage) / vdd)))}
rstep_mid step_mid_drive step_mid_hold 1k
cstep_mid step_mid_hold 0 1p

* MACRO
xessfot vin 0 pgnd lx vout vref vddl en clk trim_en trim4 trim3 trim2 trim1 trim0
+ cal_done code4 code3 code2 code1 code0 essfot

* PIN LOADS
cpin_en en 0 2p
cpin_cal cal_done 0 2p
