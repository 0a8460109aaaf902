.subckt ontime_limit VIN VSS sw_on ramp_run ramp_done clear

* SWITCH SENSE
xsense_n sw_on_b sw_on VSS VSS sg13_hv_nmos w=1u l=0.45u ; sinks the timing resistor's few uA at a low drop
xsense_p sw_on_b sw_on VIN VIN sg13_hv_pmos w=1u l=0.4u ; holds the timing resistor's far end at VIN between pulses

* TIMING
* ramp rests at VIN and discharges through xr_time toward sw_on_b while sw_on is high, so both
* ends sit at VIN between pulses and the block draws only leakage.
xr_time ramp sw_on_b VSS rppd w=0.5u l=980u b=0 ; about 510 kOhm, the iref resistor's width so that it tracks R
xc_time ramp VSS cap_cmim w=36.5u l=36.5u ; 2.0 pF, with xr_time about 1.0 us at tt

* RELEASE
* The series pair recharges ramp only once ramp_run has fallen too. A bound-ended pulse leaves the
* logic's command and ramp_run high, and the up-shifter's output then sits at a fight level of
* 0.16 to 0.36 of VIN, which must not re-arm the bound.
xrelease_a ramp sw_on mid VIN sg13_hv_pmos w=4u l=0.4u ; with xrelease_b refills 2 pF to 99% within about 50 ns at ss
xrelease_b mid ramp_run VIN VIN sg13_hv_pmos w=4u l=0.4u ; same

* TRIP
xtrip_n limit ramp VSS VSS sg13_hv_nmos w=1u l=2u ; long L for offset, with xtrip_p trips near half of VIN
xtrip_p limit ramp VIN VIN sg13_hv_pmos w=4u l=2u ; 4:1 puts the trip at 0.48 of VIN at tt
xhold ramp limit VSS VSS sg13_hv_nmos w=0.5u l=2u ; latches the trip, beats xr_time, loses to the release pair

* CLEAR
xor_na clear_b ramp_done VSS VSS sg13_hv_nmos w=1u l=0.45u ; fast path for ramp_done
xor_nb clear_b limit VSS VSS sg13_hv_nmos w=1u l=0.45u ; minimum logic
xor_pa clear_b ramp_done or_mid VIN sg13_hv_pmos w=2u l=0.4u ; series pair, only sets clear's fall
xor_pb or_mid limit VIN VIN sg13_hv_pmos w=2u l=0.4u ; series pair, only sets clear's fall
xclear_n clear clear_b VSS VSS sg13_hv_nmos w=1u l=0.45u ; minimum logic
xclear_p clear clear_b VIN VIN sg13_hv_pmos w=3u l=0.4u ; drives the up-shifter's two clear gates and 10 fF within 0.3 ns

* WIRE LOADS
cw_ramp ramp VSS 3f ; local
cw_limit limit VSS 3f ; local
cw_clear_b clear_b VSS 2f ; local
cw_clear clear VSS 10f ; to the sw_on up-shifter, about 40 um
.ends ontime_limit
