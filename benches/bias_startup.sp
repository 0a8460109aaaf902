bias start-up from an enable edge
.param ten=5u

* SUPPLY
vstore store 0 {vdd}
rstore store vin 0.2
cstore vin 0 10u
vpin vin vin_bias 0

* ENABLE
vlogic_source logic_source 0 {vlogic}
rlogic logic_source vddl 1
ven en_source 0 pulse(0 {vlogic} {ten} 1n 1n 1 2)
ren en_source en_low 50
xen_shift vddl vin 0 en_low 0 en lsup

xbias vin_bias 0 en bias_ok ib_iref ib_timer ib_fb ib_zcd loop loop bias

* LOADS
vsense_iref vin sense_iref 0
xload_iref ib_iref ib_iref sense_iref vin sg13_hv_pmos w=2u l=4u
vsense_timer vin sense_timer 0
xload_timer ib_timer ib_timer sense_timer vin sg13_hv_pmos w=2u l=4u
vsense_fb vin sense_fb 0
xload_fb ib_fb ib_fb sense_fb vin sg13_hv_pmos w=2u l=4u
vsense_zcd vin sense_zcd 0
xload_zcd ib_zcd ib_zcd sense_zcd vin sg13_hv_pmos w=20u l=4u ng=5
xok_shift vin vddl 0 bias_ok ok_low lsdn

.control
tran 10n 100u 0 50n
let ib = i(vsense_timer)
let last = length(ib) - 1
let final = ib[last]
let outside = abs(ib - final) gt 0.05*abs(final)
let t_out = vecmax(outside*time)
let t_settle_us = (t_out - 5u)/1u
* A core resting at zero current also settles; count it as never started.
if abs(final) lt 30n
  let t_settle_us = (time[last] - 5u)/1u
end
print t_settle_us

let high = v(bias_ok) gt 0.5*v(vin)
let t_ok = vecmin(time + (1 - high)*1)
let t_bias_ok_us = (t_ok - 5u)/1u
print t_bias_ok_us
let ok_before = vecmax(high*(time lt 5u))
let ok_drops = vecmax((1 - high)*(time gt t_ok))
print ok_before ok_drops

* core current at the rise of bias_ok, as a share of its final value
meas tran ib_at_ok find i(vsense_timer) at=t_ok
let ok_current_pct = ib_at_ok/final*100
print ok_current_pct

let ib_timer_na = final/1n
let ib_iref_na = i(vsense_iref)[last]/1n
let ib_fb_na = i(vsense_fb)[last]/1n
let ib_zcd_na = i(vsense_zcd)[last]/1n
let ibias_pin_na = i(vpin)[last]/1n
let ib_peak_na = vecmax(ib)/1n
print ib_peak_na
print ib_timer_na ib_iref_na ib_fb_na ib_zcd_na ibias_pin_na

meas tran ishdn_pin avg i(vpin) from=3u to=4.9u
let sinks = i(vsense_iref) + i(vsense_timer) + i(vsense_fb) + i(vsense_zcd)
meas tran ishdn_sinks avg sinks from=3u to=4.9u
let ishdn_na = (ishdn_pin + ishdn_sinks)/1n
print ishdn_na
.endc
.end
