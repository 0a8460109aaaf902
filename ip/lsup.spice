.subckt lsup VDDL VIN VSS in out

* INPUT COMPLEMENT
* The PMOS well sits on VDDL because a VIN well would raise its threshold at 1.08 V.
xinb_n in_b in VSS VSS sg13_hv_nmos w=1u l=0.45u ; drives one pull-down gate
xinb_p in_b in VDDL VDDL sg13_hv_pmos w=2u l=0.4u ; weak at 1.08 V, twice the NMOS width

* LATCH
xpull_a node_a in VSS VSS sg13_hv_nmos w=2u l=0.45u ; overpowers the latch PMOS fourfold at ss, 1.08 V
xpull_b node_b in_b VSS VSS sg13_hv_nmos w=2u l=0.45u ; overpowers the latch PMOS fourfold at ss, 1.08 V
xlatch_a node_a node_b VIN VIN sg13_hv_pmos w=0.5u l=1u ; weak, long L against the low-side pull-down
xlatch_b node_b node_a VIN VIN sg13_hv_pmos w=0.5u l=1u ; weak, long L against the low-side pull-down

* ABSENT RAIL
* With VDDL at 0 V both pull-downs are off. The keeper then holds node_b low once node_a is high,
* and off-state leakage of xleak_a lifts node_a if the rail went away while in was high.
xkeep_b node_b node_a VSS VSS sg13_hv_nmos w=0.5u l=1u ; weak, only beats leakage and power-up coupling
xleak_a node_a VIN VIN VIN sg13_hv_pmos w=2u l=0.4u ; off, leaks more than xpull_a

* OUTPUT BUFFER
xdummy_n dummy node_a VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; loads node_a like node_b
xdummy_p dummy node_a VIN VIN sg13_hv_pmos w=1u l=0.4u ; loads node_a like node_b
xbuf1_n out_b node_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; minimum first stage
xbuf1_p out_b node_b VIN VIN sg13_hv_pmos w=1u l=0.4u ; minimum first stage
xbuf2_n out out_b VSS VSS sg13_hv_nmos w=1u l=0.45u ; drives about 20 fF
xbuf2_p out out_b VIN VIN sg13_hv_pmos w=2u l=0.4u ; drives about 20 fF
.ends lsup
