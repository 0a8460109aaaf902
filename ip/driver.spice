.subckt driver VIN PGND in gate
* INPUT STAGE
xn1 n1 in PGND PGND sg13_hv_nmos w=2u l=0.45u ; about 20 fF input with xp1
xp1 n1 in VIN VIN sg13_hv_pmos w=4u l=0.4u ; 2:1 for a balanced trip

* TAPER
xn2 n2 n1 PGND PGND sg13_hv_nmos w=6u l=0.45u ; taper 3
xp2 n2 n1 VIN VIN sg13_hv_pmos w=12u l=0.4u ; taper 3
xn3 n3 n2 PGND PGND sg13_hv_nmos w=20u l=0.45u ng=2 ; pulls the output PMOS on fast
xp3 n3 n2 VIN VIN sg13_hv_pmos w=20u l=0.4u ng=2 ; taper 3

* PULL-UP
xp4 gate n3 VIN VIN sg13_hv_pmos w=60u l=0.4u ng=6 ; about 5 mA, gate rise under 1 ns

* PULL-DOWN
* The fast path stops conducting about two thresholds above PGND, just above the switch's
* Miller plateau. The resistive path alone then carries the gate through the current handover,
* with a current set by the plateau voltage and rppd rather than by VIN.
xn4 fast n3 PGND PGND sg13_hv_nmos w=40u l=0.45u ng=4 ; switch of the fast path
xn5 stack stack fast PGND sg13_hv_nmos w=40u l=0.45u ng=4 ; lower diode
xn6 stack gate gate PGND sg13_hv_nmos w=40u l=0.45u ng=4 ; upper diode, body effect raises its threshold
xn7 slow n3 PGND PGND sg13_hv_nmos w=4u l=0.45u ; switch of the resistive path
xr1 gate slow PGND rppd w=1u l=26u b=0 ; 7 kOhm, about 0.15 mA on the plateau

* TAIL CLAMP
* Once the switch is nearly off, the clamp takes the gate the rest of the way to PGND.
xp8 sense gate VIN VIN sg13_hv_pmos w=0.5u l=2u ; weak, puts the trip near one threshold
xn8 sense gate PGND PGND sg13_hv_nmos w=4u l=0.45u ; trip tracks the switch threshold
xp9 sense_b sense VIN VIN sg13_hv_pmos w=1u l=0.4u ; minimum buffer
xn9 sense_b sense PGND PGND sg13_hv_nmos w=0.5u l=0.45u ; minimum buffer
xp10 tail sense_b VIN VIN sg13_hv_pmos w=4u l=0.4u ; drives the clamp gate
xn10 tail sense_b PGND PGND sg13_hv_nmos w=2u l=0.45u ; drives the clamp gate
xn11 gate tail fast PGND sg13_hv_nmos w=10u l=0.45u ; clamp, shares the fast-path switch xn4
.ends
