.subckt zcd VIN VSS LX VOUT ibias zcd_en zcd_out zcd_timeout
* ENABLE
xp1 en_b zcd_en VIN VIN sg13_hv_pmos w=1u l=0.4u ; minimum inverter
xn1 en_b zcd_en VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; minimum inverter
xp2 vsw en_b VIN VIN sg13_hv_pmos w=10u l=0.4u ; header, under 10 mV at 9 uA

* DIVIDERS
* Both dividers use the same 100 kOhm unit. The LX divider carries an extra 1.5 kOhm at its
* bottom, so zcd_out falls only once LX is about 30 mV below VOUT.
xr1 LX lx3 VSS rppd w=0.5u l=190u b=0 ; 100 kOhm unit
xr2 lx3 lx2 VSS rppd w=0.5u l=190u b=0 ; 100 kOhm unit
xr3 lx2 lx1 VSS rppd w=0.5u l=190u b=0 ; 100 kOhm unit
xr4 lx1 lx_tap VSS rppd w=0.5u l=190u b=0 ; 100 kOhm unit
xr5 lx_tap lx_trim VSS rppd w=0.5u l=190u b=0 ; 100 kOhm unit
xr6 lx_trim lx_bottom VSS rppd w=0.5u l=2.5u b=0 ; offset, about 1.5% of the bottom unit
* The caps across the top units cancel the lag of the tap behind a falling LX.
xc1 LX lx_tap cap_cmim w=6.5u l=6.5u ; about 63 fF, a quarter of the tap load
xc2 VOUT out_tap cap_cmim w=6.5u l=6.5u ; matches xc1
xn2 lx_bottom zcd_en VSS VSS sg13_hv_nmos w=4u l=0.45u ; switch, matched to xn3
xr7 VOUT out3 VSS rppd w=0.5u l=190u b=0 ; 100 kOhm unit
xr8 out3 out2 VSS rppd w=0.5u l=190u b=0 ; 100 kOhm unit
xr9 out2 out1 VSS rppd w=0.5u l=190u b=0 ; 100 kOhm unit
xr10 out1 out_tap VSS rppd w=0.5u l=190u b=0 ; 100 kOhm unit
xr11 out_tap out_bottom VSS rppd w=0.5u l=190u b=0 ; 100 kOhm unit
xn3 out_bottom zcd_en VSS VSS sg13_hv_nmos w=4u l=0.45u ; switch, under 1 kOhm

* BIAS
xp3 ibias ibias vsw VIN sg13_hv_pmos w=2u l=1u ; 1 uA diode
xp4 tail ibias vsw VIN sg13_hv_pmos w=8u l=1u ng=2 ; 4x, 4 uA tail

* INPUT STAGE
xp5 d1 lx_tap tail VIN sg13_hv_pmos w=20u l=1u ng=4 ; 20 um2, 1.4 mV pair sigma
xp6 d2 out_tap tail VIN sg13_hv_pmos w=20u l=1u ng=4 ; matched to xp5
xn4 d1 d1 VSS VSS sg13_hv_nmos w=2u l=1u ; mirror load, gm/ID about 10
xn5 d2 d1 VSS VSS sg13_hv_nmos w=2u l=1u ; mirror load

* SECOND STAGE
xn6 stage d2 VSS VSS sg13_hv_nmos w=4u l=1u ; 2x the mirror, balanced at 4 uA
xp7 stage ibias vsw VIN sg13_hv_pmos w=8u l=1u ng=2 ; 4x, 4 uA
xn7 stage en_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; defines the stage while off

* OUTPUT
xp8 nor_mid en_b VIN VIN sg13_hv_pmos w=2u l=0.4u ; NOR with zcd_en low forcing zcd_out low
xp9 zcd_out stage nor_mid VIN sg13_hv_pmos w=2u l=0.4u ; NOR
xn8 zcd_out stage VSS VSS sg13_hv_nmos w=1u l=0.45u ; NOR
xn9 zcd_out en_b VSS VSS sg13_hv_nmos w=1u l=0.45u ; NOR

* TIMEOUT
* A restart from VOUT below VIN leaves LX above VOUT with the diode still conducting, so the
* detector can hold its phase for ever. A trickle from the detector's own bias charges a small
* cap while zcd_en is high and releases the phase after about 30 us. The snap device makes the
* slow crossing regenerative, so the inverters see one clean edge.
xt_src timeout_cap ibias vsw VIN sg13_hv_pmos w=0.5u l=16u ; 1/64 of the 1 uA diode, about 16 nA
xt_cap timeout_cap VSS cap_cmim w=18u l=18u ; about 0.5 pF, 32 mV/us
xt_reset timeout_cap en_b VSS VSS sg13_hv_nmos w=1u l=0.45u ; empties the cap within ns, beats xt_snap
xt_inv1p timeout_b timeout_cap VIN VIN sg13_hv_pmos w=0.5u l=2u ; long, the input moves slowly
xt_inv1n timeout_b timeout_cap VSS VSS sg13_hv_nmos w=0.5u l=2u ; long, the input moves slowly
xt_snap timeout_cap timeout_b vsw VIN sg13_hv_pmos w=0.5u l=1u ; positive feedback once the trip begins
xt_inv2p zcd_timeout timeout_b VIN VIN sg13_hv_pmos w=1u l=0.4u ; drives lsdn
xt_inv2n zcd_timeout timeout_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; drives lsdn

* WIRE LOADS
* Metal2 at about 0.17 fF/um, lengths from a floorplan of about 120 um by 80 um.
* Both dividers get the same loads, so the taps stay matched.
cw_en_b en_b VSS 10f ; 60 um to the header and the NOR
cw_vsw vsw VSS 7f ; 40 um of local supply
cw_lx3 lx3 VSS 1f ; 5 um between units
cw_lx2 lx2 VSS 1f ; 5 um between units
cw_lx1 lx1 VSS 1f ; 5 um between units
cw_lx_tap lx_tap VSS 5f ; 30 um to the input pair
cw_lx_trim lx_trim VSS 1f ; 5 um
cw_lx_bottom lx_bottom VSS 3f ; 15 um to the switch
cw_out3 out3 VSS 1f ; 5 um between units
cw_out2 out2 VSS 1f ; 5 um between units
cw_out1 out1 VSS 1f ; 5 um between units
cw_out_tap out_tap VSS 5f ; matched to lx_tap
cw_out_bottom out_bottom VSS 3f ; matched to lx_bottom
cw_tail tail VSS 3f ; 20 um
cw_d1 d1 VSS 3f ; 20 um
cw_d2 d2 VSS 3f ; 20 um
cw_stage stage VSS 3f ; 20 um
cw_nor_mid nor_mid VSS 1f ; 5 um
cw_timeout_cap timeout_cap VSS 2f ; 10 um, local
cw_timeout_b timeout_b VSS 1f ; 5 um, local
.ends
