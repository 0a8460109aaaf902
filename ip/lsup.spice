.subckt lsup VDDL VIN VSS in clear out

* INPUT PAIR
* pull_b is driven at its source, so the kit inverter ahead of the shifter supplies the
* complement and no inverter is needed here. With VDDL at 0 V both pull-downs are off.
xpull_a node_a in VSS VSS sg13_hv_nmos w=2u l=0.45u ; overpowers the latch PMOS fourfold at ss, 1.08 V
xpull_b node_b VDDL in VSS sg13_hv_nmos w=2u l=0.45u ; same, conducts when in is low

* LATCH
xlatch_a node_a node_b VIN VIN sg13_hv_pmos w=0.5u l=1u ; weak, long L against the low-side pull-down
xlatch_b node_b node_a VIN VIN sg13_hv_pmos w=0.5u l=1u ; weak, long L against the low-side pull-down

* ABSENT RAIL
* The output PMOS gate couples node_a up with VIN, and the keeper then holds node_b low,
* so the latch powers up low without VDDL.
xkeep_b node_b node_a VSS VSS sg13_hv_nmos w=0.5u l=1u ; weak, only beats leakage and power-up coupling

* CLEAR
* xclear_out starts pulling the output low at once. xclear_latch flips the latch, which holds the
* output low after clear falls even without VDDL.
xclear_latch node_b clear VSS VSS sg13_hv_nmos w=1u l=0.45u ; beats xlatch_b about tenfold
xclear_out out clear VSS VSS sg13_hv_nmos w=1u l=0.45u ; about equal to xout_p, the latch flip finishes the fall

* OUTPUT
xout_n out node_a VSS VSS sg13_hv_nmos w=1u l=0.45u ; drives about 30 fF
xout_p out node_a VIN VIN sg13_hv_pmos w=2u l=0.4u ; drives about 30 fF, under 1 ns at ss

* WIRE LOADS
cw_node_a node_a VSS 2f ; local
cw_node_b node_b VSS 2f ; local
.ends lsup
