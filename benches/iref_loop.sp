iref loop gain at the follower gate

* SUPPLY
vstore store 0 {vdd}
rstore store vin 0.2
cstore vin 0 10u

* REFERENCE AND ENABLE
vref_source ref_source 0 0.6
rref ref_source vref 1k
ven en_source 0 {vdd}
ren en_source en 2k

* BIAS
xbias vin 0 en bias_ok ib_iref ib_timer ib_fb ib_zcd loop loop bias
xload_fb ib_fb ib_fb vin vin sg13_hv_pmos w=2u l=4u
xload_zcd ib_zcd ib_zcd vin vin sg13_hv_pmos w=20u l=4u ng=5

vpin vin vin_iref 0
xiref vin_iref 0 vref en ib_iref fb_a fb_b sense iref

* TIMER AT CODE 13, IDLE
vlogic_source logic_source 0 {vlogic}
rlogic logic_source vddl 1
vsense sense iin 0
xtimer vin 0 vref en ib_timer iin 0 0 vin vin 0 vin ramp_done timer
xdone_shift vin vddl 0 ramp_done done_low lsdn
xok_shift vin vddl 0 bias_ok ok_low lsdn

* LOOP BREAK
* The inductor closes the loop at DC only, and the injection reaches fb_b alone.
lbreak fb_a fb_b 1G
cinject fb_b inject 1
vinject inject 0 dc 0 ac 1

* GATE LOAD OF FB_B ON FB_A
* Replica follower with its own resistor, so that fb_a sees the bootstrapped gate.
xreplica vin fb_a replica_source 0 sg13_hv_nmos w=120u l=1u ng=12
xreplica_r replica_source 0 0 rppd w=0.5u l=2300u b=0

.control
op
let iref_ua = -i(vsense)/1u
let iref_supply_ua = i(vpin)/1u
print iref_ua iref_supply_ua
print v(fb_a) v(xiref.source) v(xiref.tail) v(ib_iref)
ac dec 20 1 1g
let loop_gain = -v(fb_a)/v(fb_b)
let gain_db = db(loop_gain)
let phase_deg = 180/pi*cph(loop_gain)
meas ac f_unity when gain_db=0 fall=1
meas ac phase_unity find phase_deg at=f_unity
meas ac dc_gain_db find gain_db at=1
let phase_margin_deg = 180 + phase_unity
let f_unity_khz = f_unity/1k
print phase_margin_deg f_unity_khz

alter ven = 0
op
let iref_shdn_na = (i(vpin) - i(vsense))/1n
print iref_shdn_na
.endc
.end
