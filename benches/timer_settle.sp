timer ramp settling from enable, bias and iref included

* SUPPLIES
vstore store 0 {vdd}
rstore store vin 0.2
cstore vin 0 10u
vlogic logic_src 0 {vlogic}
rlogic logic_src vddl 1
vref_src vref_src 0 0.6
rref vref_src vref 1k

* ENABLE AND SLOTS
* Enable at 1 us. Slots of 1 us from 2 us, each with ramp_run high for 800 ns.
ven en_src 0 pulse(0 {vlogic} 1u 1n 1n 1 2)
ren en_src en_l 50
xen_shift vddl vin 0 en_l 0 bias_en lsup
vrun run_src 0 pulse(0 {vlogic} 2u 1n 1n 799n 1u)
rrun run_src run_l 50
xrun_shift vddl vin 0 run_l 0 ramp_run lsup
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

* BLOCKS
xbias vin 0 bias_en bias_ok ib_iref ib_timer ib_fb ib_zcd bias_loop bias_loop bias
xiref vin 0 vref bias_en ib_iref iref_loop iref_loop iout iref
xtimer vin 0 vref bias_en ib_timer iout ramp_run code4 code3 code2 code1 code0 ramp_done timer
xdone_shift vin vddl 0 ramp_done done_l lsdn
xok_shift vin vddl 0 bias_ok ok_l lsdn

* LOADS
* The feedback and detector bias outputs are left on mirror diodes of their own size.
xload_fb ib_fb ib_fb vin vin sg13_hv_pmos w=2u l=4u
xload_zcd ib_zcd ib_zcd vin vin sg13_hv_pmos w=20u l=4u ng=5
cw_bias_en bias_en 0 40f
cw_ramp_run ramp_run 0 25f
cw_ramp_done ramp_done 0 15f
cw_bias_ok bias_ok 0 15f
cw_ib_iref ib_iref 0 20f
cw_ib_timer ib_timer 0 20f
cw_ib_fb ib_fb 0 30f
cw_ib_zcd ib_zcd 0 30f
cw_iout iout 0 20f
cw_vref vref 0 60f
cdone_l done_l 0 5f
cok_l ok_l 0 5f

.tran 1n 82u 0 2n

.control
run
let half = 0.5*v(vin)[0]
meas tran t_ok when v(bias_ok)=$&half rise=1
let slots = 80

* RAMP OF EVERY SLOT
* Slot k starts at k + 1 us. A slot without a crossing, or whose crossing falls in the
* next slot, counts as a ramp of a whole slot.
let ramp_ns = vector(slots)
let k = 0
while k lt slots
  let start = (k + 2)*1u
  let stop = start + 0.8u
  meas tran run_up when v(ramp_run)=$&half rise=1 td=$&start
  meas tran done_v max v(ramp_done) from=$&start to=$&stop
  let ramp_ns[k] = 1000
  if done_v gt half
    meas tran done_up when v(ramp_done)=$&half rise=1 td=$&start
    let ramp_ns[k] = (done_up - run_up)/1n
  end
  let k = k + 1
end

* SETTLING
* The settling time runs from bias_ok to the first slot after which every ramp stays
* within 0.2% of the last one.
let final_ramp_ns = ramp_ns[slots - 1]
let outside = abs(ramp_ns - final_ramp_ns) gt 0.002*final_ramp_ns
let slot_index = vector(slots)
let last_outside = vecmax(outside*(slot_index + 1)) - 1
let settle_us = (last_outside + 3)*1 - t_ok/1u
let bias_ok_us = t_ok/1u - 1
print bias_ok_us final_ramp_ns settle_us
.endc
.end
