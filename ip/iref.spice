.subckt iref VIN VSS VREF en ibias fb_a fb_b iout

* ENABLE
xenp en_b en VIN VIN sg13_hv_pmos w=1u l=0.4u ; logic inverter
xenn en_b en VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; logic inverter

* BIAS
xdiode ibias ibias VIN VIN sg13_hv_pmos w=2u l=4u ; gm/ID 12 at 100 nA, long for matching
xtail tail ibias VIN VIN sg13_hv_pmos w=2u l=4u ; 100 nA tail, same as xdiode
xbiasoff ibias en VIN VIN sg13_hv_pmos w=0.5u l=0.4u ; switch

* AMPLIFIER
xinref mirror VREF tail VIN sg13_hv_pmos w=2u l=4u ; gm/ID 15 at 50 nA, narrow so the tail sits high above fb_a
xinfb fb_a source tail VIN sg13_hv_pmos w=2u l=4u ; same as xinref
xloadd mirror mirror VSS VSS sg13_hv_nmos w=2u l=4u ; gm/ID 20 at 50 nA
xloado fb_a mirror VSS VSS sg13_hv_nmos w=2u l=4u ; same as xloadd
xcomp fb_a VSS cap_cmim w=18u l=18u ; 0.5 pF, dominant pole

* FOLLOWER
xfollower iout fb_b source VSS sg13_hv_nmos w=120u l=1u ng=12 ; gm/ID 30 at 0.5 uA, wide for a low VGS under body effect
xr source VSS VSS rppd w=0.5u l=2300u b=0 ; about 1.2 MOhm
xfolloweroff fb_b en_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; switch

* WIRE LOADS
* Metal2 at about 0.17 fF/um, lengths from a floorplan of about 100 um by 80 um.
cw_en_b en_b VSS 5f ; 30 um
cw_tail tail VSS 3f ; 20 um
cw_mirror mirror VSS 3f ; 20 um
cw_fb_a fb_a VSS 7f ; 40 um to the compensation capacitor
cw_fb_b fb_b VSS 5f ; 30 um to the follower gate
cw_source source VSS 10f ; 60 um from the rppd end to the input pair
.ends
