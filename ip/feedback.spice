.subckt feedback VIN VSS VOUT VREF en ibias fb_low
* DIVIDER
* Five identical segments keep the ratio free of the rhigh temperature coefficient.
* HYSTERESIS: xrh at the foot adds about 13.5 mV at VOUT to the lower trip while the output is
* above it. It is set by a ratio of rhigh resistors, so it survives mismatch; it lies above one
* pulse's step of the output capacitor (about 10 mV at 2.6 V and 200 uA), so bursts stay bursts.
xr1 VOUT div3 VSS rhigh w=0.5u l=440u b=0 ; 1.2 MOhm segment
xr2 div3 div2 VSS rhigh w=0.5u l=440u b=0 ; 1.2 MOhm segment
xr3 div2 div1 VSS rhigh w=0.5u l=440u b=0 ; 1.2 MOhm segment
xr4 div1 fb VSS rhigh w=0.5u l=440u b=0 ; 1.2 MOhm segment
xr5 fb div0 VSS rhigh w=0.5u l=440u b=0 ; 1.2 MOhm segment
xrh div0 divh VSS rhigh w=0.5u l=2.4u b=0 ; about 7.5 kOhm, 13.5 mV of hysteresis at VOUT
xnh div0 fb_low divh VSS sg13_hv_nmos w=10u l=0.45u ; shorts xrh while pulses run, under 1 kOhm
xn1 divh en VSS VSS sg13_hv_nmos w=10u l=0.45u ; under 1 kOhm, ratio error below 0.1%

* BIAS
xp1 ibias ibias VIN VIN sg13_hv_pmos w=2u l=4u ; 100 nA diode, L 4u for mirror matching
xp2 ibias en VIN VIN sg13_hv_pmos w=1u l=0.4u ; holds the mirrors off in shutdown
xp3 tail ibias VIN VIN sg13_hv_pmos w=8u l=4u ng=4 ; 4x, 0.4 uA tail

* INPUT PAIR
xp4 d1 fb tail VIN sg13_hv_pmos w=20u l=2u ng=4 ; gm/ID 22 at 0.2 uA, 40 um2 for 1 mV sigma
xp5 d2 VREF tail VIN sg13_hv_pmos w=20u l=2u ng=4 ; matched to xp4

* LOAD
* The cross-coupled pair equals the diodes: the first stage then has a very high gain at balance and
* flips there, with a few mV of hysteresis or none under mismatch; the divider segment sets the rest.
xn2 d1 d1 VSS VSS sg13_hv_nmos w=8u l=4u ng=2 ; diode, 32 um2 for matching
xn3 d2 d2 VSS VSS sg13_hv_nmos w=8u l=4u ng=2 ; diode, matched to xn2
xn4 d1 d2 VSS VSS sg13_hv_nmos w=8u l=4u ng=2 ; cross-coupled, equal to xn2
xn5 d2 d1 VSS VSS sg13_hv_nmos w=8u l=4u ng=2 ; cross-coupled, matched to xn4

* SECOND STAGE
* xn6 is three diode units against a source of four bias units, so the stage trips at 0.13 uA in
* xn2, which xn2 reaches only once the first stage has flipped (0.2 uA a side at balance): the stage
* holds its rail until then instead of following the output across the hysteresis.
xn6 stage d1 VSS VSS sg13_hv_nmos w=24u l=4u ng=6 ; 3x xn2, trips at 0.13 uA, below the 0.2 uA of balance
xp6 stage ibias VIN VIN sg13_hv_pmos w=8u l=4u ng=4 ; 4x, 0.4 uA
xp7 stage en VIN VIN sg13_hv_pmos w=1u l=0.4u ; holds fb_low low in shutdown

* OUTPUT
* A Schmitt trigger behind the stage, which crosses its trip region in up to 2 us. A plain
* inverter gave a 180 ns edge on fb_low, and a pulse that started halfway through it pushed
* fb_low back across VIN/2. The trigger reads fb_low as its feedback, so the buffer pair is
* inside the loop and fb_low completes its edge before a pulse can start.
xp8 schmitt_p stage VIN VIN sg13_hv_pmos w=2u l=1u ; long L limits crowbar while the stage is slow
xp9 schmitt_out stage schmitt_p VIN sg13_hv_pmos w=2u l=1u ; equal to xp8
xp10 schmitt_p fb_low VSS VIN sg13_hv_pmos w=2u l=1u ; feedback, sets the falling trip near 35% of VIN
xn7 schmitt_n stage VSS VSS sg13_hv_nmos w=1u l=1u ; long L limits crowbar while the stage is slow
xn8 schmitt_out stage schmitt_n VSS sg13_hv_nmos w=1u l=1u ; equal to xn7
xn9 schmitt_n fb_low VIN VSS sg13_hv_nmos w=1u l=1u ; feedback, sets the rising trip near 60% of VIN
xp11 schmitt_b schmitt_out VIN VIN sg13_hv_pmos w=1u l=0.4u ; minimum logic
xn10 schmitt_b schmitt_out VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; minimum logic
xp12 fb_low schmitt_b VIN VIN sg13_hv_pmos w=4u l=0.4u ; drives xnh, lsdn and the feedback pair
xn11 fb_low schmitt_b VSS VSS sg13_hv_nmos w=2u l=0.45u ; drives xnh, lsdn and the feedback pair

* WIRE LOADS
* Metal2 at about 0.17 fF/um, lengths from a floorplan of about 120 um by 100 um.
cw_div3 div3 VSS 2f ; 10 um between segments
cw_div2 div2 VSS 2f ; 10 um between segments
cw_div1 div1 VSS 2f ; 10 um between segments
cw_fb fb VSS 7f ; 40 um from the tap to the input pair
cw_div0 div0 VSS 2f ; 10 um to the hysteresis segment
cw_divh divh VSS 2f ; 10 um to the switch
cw_tail tail VSS 3f ; 20 um
cw_d1 d1 VSS 5f ; 30 um with the cross-coupled pair
cw_d2 d2 VSS 5f ; matched to d1
cw_stage stage VSS 3f ; 20 um
cw_schmitt_p schmitt_p VSS 1f ; local
cw_schmitt_n schmitt_n VSS 1f ; local
cw_schmitt_out schmitt_out VSS 1f ; local
cw_schmitt_b schmitt_b VSS 1f ; local
.ends
