.subckt bias VIN VSS en bias_ok ib_iref ib_timer ib_fb ib_zcd lb_a lb_b

* ENABLE
xmenp en_b en VIN VIN sg13_hv_pmos w=1u l=0.4u ; logic inverter
xmenn en_b en VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; logic inverter

* CORE
xm1 lb_a lb_a VSS VSS sg13_hv_nmos w=8u l=4u ng=2 ; gm/ID 26 at 100 nA, mirror unit
xm2 gate_p lb_b source VSS sg13_hv_nmos w=64u l=4u ng=16 ; eight units, n*VT*ln(8) across the resistor
xr source VSS VSS rppd w=0.5u l=1200u b=0 ; about 620 kOhm for 100 nA
xm3 gate_p gate_p VIN VIN sg13_hv_pmos w=2u l=4u ; gm/ID 12 at 100 nA, long for matching
xm4 lb_a gate_p VIN VIN sg13_hv_pmos w=2u l=4u ; same as xm3

* SHUTDOWN CLAMPS
xclampn lb_a en_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; switch
xclampp gate_p en VIN VIN sg13_hv_pmos w=0.5u l=0.4u ; switch

* START-UP
* The kick lasts until the core current has charged the soft-start capacitor, so it
* ends on the core coming up and not on a fixed delay; nothing flows once soft is at VIN.
xkicken kick en_b VIN VIN sg13_hv_pmos w=1u l=0.4u ; switch
xkick lb_a soft kick VIN sg13_hv_pmos w=0.5u l=30u ; a few times the final current at full drive
xcharge soft gate_p VIN VIN sg13_hv_pmos w=2u l=4u ; one core unit
xsoft soft VSS cap_cmim w=13u l=13u ; 0.25 pF
xsoftrst soft en_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; switch

* CURRENT DETECTOR
* The source is four core units with about 930 kOhm of rppd in their source. The sink mirrors
* one unit, so the sink wins once the core current passes about half of its final value: the
* source resistor drops I*R against the core's own n*VT*ln(8), and both follow rppd and
* temperature. DC sweeps of the pair gave 50 to 53% at tt, ss_cold and ff_hot, 1.8 and 2.6 V.
* The kick copy is sixty times xkick, so it holds detect high until the kick has all but ended;
* until then the core current is the kick's and not the loop's.
xdetp detect gate_p detect_source VIN sg13_hv_pmos w=8u l=4u ng=4 ; four core units, weaker inversion than xm3
xdetr VIN detect_source VIN rppd w=0.5u l=1800u b=0 ; about 930 kOhm, trip at half of the final current
xdetkicken kick_replica en_b VIN VIN sg13_hv_pmos w=1u l=0.4u ; switch, own so that detect has no path to lb_a in shutdown
xdetkick detect soft kick_replica VIN sg13_hv_pmos w=1u l=1u ; sixty times xkick, beats the sink until the kick is off
xdetn detect lb_a VSS VSS sg13_hv_nmos w=8u l=4u ng=2 ; one core unit
xdetset detect en VIN VIN sg13_hv_pmos w=0.5u l=0.4u ; switch

* BIAS_OK BUFFER
xinv1p stage1 detect VIN VIN sg13_hv_pmos w=0.5u l=1u ; long, detect moves slowly
xinv1n stage1 detect VSS VSS sg13_hv_nmos w=0.5u l=1u ; long, detect moves slowly
xinv2p stage2 stage1 VIN VIN sg13_hv_pmos w=1u l=0.4u ; logic inverter
xinv2n stage2 stage1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; logic inverter
xinv3p bias_ok stage2 VIN VIN sg13_hv_pmos w=2u l=0.4u ; drives the lsdn input
xinv3n bias_ok stage2 VSS VSS sg13_hv_nmos w=1u l=0.45u ; drives the lsdn input

* OUTPUT MIRRORS
xiref ib_iref lb_a VSS VSS sg13_hv_nmos w=8u l=4u ng=2 ; one unit, 100 nA
xtimer ib_timer lb_a VSS VSS sg13_hv_nmos w=8u l=4u ng=2 ; one unit, 100 nA
xfb ib_fb lb_a VSS VSS sg13_hv_nmos w=8u l=4u ng=2 ; one unit, 100 nA

* DETECTOR MIRROR
* The detector sink hangs on a gate of its own. Its drain swings by more than a volt each
* time the detector is powered, and on lb_a that charge moved the core and the timer bias by
* up to 20 mV for microseconds.
xzcd_feed zcd_gate gate_p VIN VIN sg13_hv_pmos w=2u l=4u ; one core unit, 100 nA
xzcd_diode zcd_gate zcd_gate VSS VSS sg13_hv_nmos w=8u l=4u ng=2 ; mirror unit, as xm1
xzcd_off zcd_gate en_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; switch
xzcd ib_zcd zcd_gate VSS VSS sg13_hv_nmos w=80u l=4u ng=20 ; ten units, 1 uA

* WIRE LOADS
* Metal2 at about 0.17 fF/um, lengths from a floorplan of about 150 um by 100 um.
cw_en_b en_b VSS 16f ; 95 um to six switch gates
cw_lb_a lb_a VSS 26f ; 150 um across the core and the output mirrors
cw_lb_b lb_b VSS 5f ; 30 um to the xm2 gate
cw_gate_p gate_p VSS 16f ; 95 um to six PMOS gates
cw_source source VSS 5f ; 30 um to the rppd end
cw_soft soft VSS 5f ; 30 um
cw_kick kick VSS 2f ; 10 um
cw_kick_replica kick_replica VSS 2f ; 10 um
cw_detect detect VSS 7f ; 40 um
cw_detect_source detect_source VSS 3f ; 20 um to the rppd end
cw_stage1 stage1 VSS 2f ; 10 um
cw_stage2 stage2 VSS 2f ; 10 um
cw_zcd_gate zcd_gate VSS 3f ; 20 um from the diode to the detector sink
.ends
