.subckt driver VIN PGND in gate
* INPUT STAGE
xn1 n1 in PGND PGND sg13_hv_nmos w=2u l=0.45u ; about 20 fF input, close to the timer's ramp_run load
xp1 n1 in VIN VIN sg13_hv_pmos w=4u l=0.4u ; 2:1 for a balanced trip

* TAPER
xn2 n2 n1 PGND PGND sg13_hv_nmos w=6u l=0.45u ; taper 3
xp2 n2 n1 VIN VIN sg13_hv_pmos w=12u l=0.4u ; taper 3
xn3 n3 n2 PGND PGND sg13_hv_nmos w=30u l=0.45u ng=3 ; pulls the output PMOS on
xp3 n3 n2 VIN VIN sg13_hv_pmos w=30u l=0.4u ng=3 ; slow enough that its charging current does not ring the PGND pad

* PULL-UP
* The inductor current is zero at turn-on, so a slow edge costs no switching loss. A faster pull-up
* let LX fall in 0.4 ns, and its 10 pF Schottky then rang the output capacitor's ESL by about 150 mV.
xp4 gate n3 VIN VIN sg13_hv_pmos w=20u l=0.4u ng=2 ; 6 pF of gate in about 6 ns, LX falls in about 0.7 ns

* PULL-DOWN
* xn6 is a threshold multiplier: it conducts while gate is above about 1.5 thresholds over PGND,
* which ends the fast path just above the switch's Miller plateau at every corner. The divider
* alone then carries the gate through the current handover, with a current set by the plateau
* voltage and rppd rather than by VIN. With the switch on, fast floats up to VIN through xn6.
xn4 fast n3 PGND PGND sg13_hv_nmos w=60u l=0.45u ng=6 ; switch of the fast path, limits the current step that rings the PGND pad
xn6 gate tap fast PGND sg13_hv_nmos w=160u l=0.45u ng=16 ; several mA above the cut-off, tracks the switch threshold
xr_top gate tap PGND rppd w=1u l=4u b=0 ; 1.0 kOhm, sets the cut-off at 1.49 thresholds with xr_bottom
xr_bottom tap fast PGND rppd w=1u l=8.2u b=0 ; 2.1 kOhm, the divider's 3.1 kOhm sets the handover di/dt

* TAIL CLAMP
* Once the switch is nearly off, the clamp takes the gate the rest of the way to PGND.
xp8 sense gate VIN VIN sg13_hv_pmos w=0.5u l=2u ; weak, puts the trip near one threshold
xn8 sense gate PGND PGND sg13_hv_nmos w=4u l=0.45u ; trip tracks the switch threshold
xp9 sense_b sense VIN VIN sg13_hv_pmos w=1u l=0.4u ; minimum buffer
xn9 sense_b sense PGND PGND sg13_hv_nmos w=0.5u l=0.45u ; minimum buffer
xp10 tail sense_b VIN VIN sg13_hv_pmos w=8u l=0.4u ; drives the clamp gate
xn10 tail sense_b PGND PGND sg13_hv_nmos w=4u l=0.45u ; drives the clamp gate
xn11 gate tail fast PGND sg13_hv_nmos w=40u l=0.45u ng=4 ; clamp, shares the fast-path switch xn4

* WIRE LOADS
cw_n2 n2 PGND 10f ; short local route
cw_n3 n3 PGND 40f ; spans the output stage, about 150 um
cw_fast fast PGND 20f ; local
cw_tap tap PGND 5f ; local
cw_sense sense PGND 3f ; local
cw_tail tail PGND 10f ; to the clamp, about 40 um
.ends
