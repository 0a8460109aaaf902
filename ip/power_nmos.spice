.subckt power_nmos LX gate PGND
* SWITCH ARRAY
* Four blocks of 600 um (120 fingers of 5 um) along one gate bus. 2400 um gives about
* 1.0 Ohm at ss, 1.8 V, -20 C for about 34 nA off-state at ff, 2.6 V, 85 C.
xm1 drain gate1 source PGND sg13_hv_nmos w=600u l=0.45u ng=120 ; block 1 of 4, 14 pA/um off at ff_hot
xm2 drain gate2 source PGND sg13_hv_nmos w=600u l=0.45u ng=120 ; block 2 of 4
xm3 drain gate3 source PGND sg13_hv_nmos w=600u l=0.45u ng=120 ; block 3 of 4
xm4 drain gate4 source PGND sg13_hv_nmos w=600u l=0.45u ng=120 ; block 4 of 4

* GATE BUS
* Metal2 bus 4 um wide, about 130 um a block at 0.1 Ohm/sq, fed from the driver at block 1.
rw_gate_feed gate gate1 2 ; 80 um feed from the driver
rw_gate12 gate1 gate2 3.3 ; 130 um of bus
rw_gate23 gate2 gate3 3.3 ; 130 um of bus
rw_gate34 gate3 gate4 3.3 ; 130 um of bus
cw_gate1 gate1 PGND 40f ; feed and bus over field, plus fringe
cw_gate2 gate2 PGND 30f ; 130 um of bus
cw_gate3 gate3 PGND 30f ; 130 um of bus
cw_gate4 gate4 PGND 30f ; 130 um of bus

* DRAIN AND SOURCE BUSES
* TopMetal1 straps 20 um wide over about 500 um, taken as one third of end-to-end.
rw_drain LX drain 0.05 ; distributed strap, LX pad side
rw_source source PGND 0.05 ; distributed strap, PGND pad side
cw_drain drain PGND 150f ; strap over the array
.ends
