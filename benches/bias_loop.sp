bias beta-multiplier loop gain

* SUPPLY
vstore store 0 {vdd}
rstore store vin 0.2
cstore vin 0 10u

* ENABLE
ven en_source 0 {vdd}
ren en_source en 2k

xbias vin 0 en bias_ok ib_iref ib_timer ib_fb ib_zcd lb_a lb_b bias

* LOOP BREAK
* The inductor closes the loop at DC only, and the injection reaches lb_b alone.
lbreak lb_a lb_b 1G
cinject lb_b inject 1
vinject inject 0 dc 0 ac 1

* GATE LOAD OF LB_B ON LB_A
* Replica of the degenerated core device, so that lb_a keeps the load it has when closed.
xreplica replica_drain lb_a replica_source 0 sg13_hv_nmos w=64u l=4u ng=16
xreplica_r replica_source 0 0 rppd w=0.5u l=1200u b=0
xreplica_load replica_drain replica_drain vin vin sg13_hv_pmos w=2u l=4u

* LOADS
xload_iref ib_iref ib_iref vin vin sg13_hv_pmos w=2u l=4u
xload_timer ib_timer ib_timer vin vin sg13_hv_pmos w=2u l=4u
xload_fb ib_fb ib_fb vin vin sg13_hv_pmos w=2u l=4u
xload_zcd ib_zcd ib_zcd vin vin sg13_hv_pmos w=20u l=4u ng=5
vlogic_source logic_source 0 {vlogic}
rlogic logic_source vddl 1
xok_shift vin vddl 0 bias_ok ok_low lsdn

.control
op
print v(lb_a) v(lb_b)
ac dec 20 1 1g
let gain = mag(v(lb_a)/v(lb_b))
let peak_gain = vecmax(gain)
let dc_gain = gain[0]
print peak_gain dc_gain
.endc
.end
