timer back-to-back ramps, each restarted as soon as ramp_done falls

* SUPPLIES
vstore store 0 {vdd}
rstore store vin 0.2
cstore vin 0 10u
vlogic logic_src 0 {vlogic}
rlogic logic_src vddl 1

* REFERENCE AND BIAS STAND-INS
vref_src vref_src 0 0.6
rref vref_src vref 1k
iibias ibias 0 100n
iiin iin 0 500n

* CONTROLS
ven en_src 0 {vdd}
ren en_src en 50
vcode4 code4_src 0 0
vcode3 code3_src 0 {vdd}
vcode2 code2_src 0 {vdd}
vcode1 code1_src 0 0
vcode0 code0_src 0 {vdd}
rcode4 code4_src code4 50
rcode3 code3_src code3 50
rcode2 code2_src code2 50
rcode1 code1_src code1 50
rcode0 code0_src code0 50
vhold hold_src 0 pwl(0 {vlogic} 2u {vlogic} 2.001u 0)
rhold hold_src hold 50

* DEVICE UNDER TEST
xtimer vin 0 vref en ibias iin ramp_run code4 code3 code2 code1 code0 ramp_done timer
cw_ramp_done ramp_done 0 15f

* RESTART LOOP
* The logic is one NOR with the delay of the logic. Its second input holds ramp_run low
* until 2 us, so that every ramp begins with a rising edge.
xdown vin vddl 0 ramp_done done_l lsdn
cw_done_l done_l 0 5f
.model loop_in adc_bridge in_low={0.5 * vlogic} in_high={0.5 * vlogic} rise_delay=10p fall_delay=10p
.model loop_logic d_nor rise_delay=0.5n fall_delay=0.5n
.model loop_out dac_bridge out_low=0 out_high={vlogic} out_undef={vlogic/2} input_load=1e-15
+ t_rise=0.2n t_fall=0.2n
ain [done_l hold] [d_done d_hold] loop_in
alogic [d_done d_hold] d_run loop_logic
aout [~d_run] [ramp_run_n] loop_out
xinv ramp_run_l ramp_run_n vddl 0 sg13g2_inv_1
xup vddl vin 0 ramp_run_l 0 ramp_run lsup
cw_ramp_run ramp_run 0 25f

.tran 0.5n 16u 0 3n

.control
* The configuration's [spice] init sets this for every deck; repeated so the deck runs alone.
set xtrtol=7
run
let half = 0.5*v(vin)[0]
let last = length(time) - 1

* PULSE COUNTS
let run_high = v(ramp_run) gt half
let done_high = v(ramp_done) gt half
let run_step = run_high[1,last] - run_high[0,last - 1]
let done_step = done_high[1,last] - done_high[0,last - 1]
let run_pulses = mean(run_step gt 0.5)*last
let done_pulses = mean(done_step gt 0.5)*last
let run_ends = mean(run_step lt -0.5)*last
let done_ends = mean(done_step lt -0.5)*last
print run_pulses done_pulses

* EVERY RAMP
* A rising ramp_done with C1 below VREF is a false end, and a falling one with C1 above
* 20 mV is an early reset.
let ramp_min_ns = 1e6
let ramp_max_ns = 0
let reset_min_ns = 1e6
let reset_max_ns = 0
let false_ends = 0
let early_resets = 0
let k = 1
while k le done_pulses
  meas tran ramp_time trig v(ramp_run) val=$&half rise=$&k targ v(ramp_done) val=$&half rise=$&k
  meas tran ramp_at_done find v(xtimer.ramp) when v(ramp_done)=$&half rise=$&k
  let ramp_ns = ramp_time/1n
  let ramp_min_ns = (ramp_min_ns + ramp_ns - abs(ramp_min_ns - ramp_ns))/2
  let ramp_max_ns = (ramp_max_ns + ramp_ns + abs(ramp_max_ns - ramp_ns))/2
  if ramp_at_done lt 0.6
    let false_ends = false_ends + 1
  end
  let k = k + 1
end
let k = 1
while k le done_ends
  meas tran reset_time trig v(ramp_run) val=$&half fall=$&k targ v(ramp_done) val=$&half fall=$&k
  meas tran ramp_at_reset find v(xtimer.ramp) when v(ramp_done)=$&half fall=$&k
  let reset_ns = reset_time/1n
  let reset_min_ns = (reset_min_ns + reset_ns - abs(reset_min_ns - reset_ns))/2
  let reset_max_ns = (reset_max_ns + reset_ns + abs(reset_max_ns - reset_ns))/2
  if ramp_at_reset gt 0.02
    let early_resets = early_resets + 1
  end
  let k = k + 1
end
print ramp_min_ns ramp_max_ns reset_min_ns reset_max_ns false_ends early_resets
.endc
.end
