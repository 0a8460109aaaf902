.subckt timer VIN VSS VREF en ibias iin ramp_run code4 code3 code2 code1 code0 ramp_done

* CONTROL LOGIC
xen_inv_n en_b en VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; minimum logic
xen_inv_p en_b en VIN VIN sg13_hv_pmos w=1u l=0.4u ; minimum logic
xrun_nand_na run_b ramp_run run_mid VSS sg13_hv_nmos w=1u l=0.45u ; series pair, twice the inverter width
xrun_nand_nb run_mid en VSS VSS sg13_hv_nmos w=1u l=0.45u ; series pair, twice the inverter width
xrun_nand_pa run_b ramp_run VIN VIN sg13_hv_pmos w=1u l=0.4u ; minimum logic
xrun_nand_pb run_b en VIN VIN sg13_hv_pmos w=1u l=0.4u ; minimum logic
xrun_inv_n run run_b VSS VSS sg13_hv_nmos w=1u l=0.45u ; drives five NAND gates and the fixed dump switch
xrun_inv_p run run_b VIN VIN sg13_hv_pmos w=2u l=0.4u ; drives five NAND gates and the fixed dump switch

xsel0_nand_na sel0_b run sel0_mid VSS sg13_hv_nmos w=1u l=0.45u ; series pair, twice the inverter width
xsel0_nand_nb sel0_mid code0 VSS VSS sg13_hv_nmos w=1u l=0.45u ; series pair, twice the inverter width
xsel0_nand_pa sel0_b run VIN VIN sg13_hv_pmos w=1u l=0.4u ; minimum logic
xsel0_nand_pb sel0_b code0 VIN VIN sg13_hv_pmos w=1u l=0.4u ; minimum logic
xdump0_nand_na dump0_b run_b dump0_mid VSS sg13_hv_nmos w=1u l=0.45u ; series pair, twice the inverter width
xdump0_nand_nb dump0_mid code0 VSS VSS sg13_hv_nmos w=1u l=0.45u ; series pair, twice the inverter width
xdump0_nand_pa dump0_b run_b VIN VIN sg13_hv_pmos w=1u l=0.4u ; minimum logic
xdump0_nand_pb dump0_b code0 VIN VIN sg13_hv_pmos w=1u l=0.4u ; minimum logic

xsel1_nand_na sel1_b run sel1_mid VSS sg13_hv_nmos w=1u l=0.45u ; series pair, twice the inverter width
xsel1_nand_nb sel1_mid code1 VSS VSS sg13_hv_nmos w=1u l=0.45u ; series pair, twice the inverter width
xsel1_nand_pa sel1_b run VIN VIN sg13_hv_pmos w=1u l=0.4u ; minimum logic
xsel1_nand_pb sel1_b code1 VIN VIN sg13_hv_pmos w=1u l=0.4u ; minimum logic
xdump1_nand_na dump1_b run_b dump1_mid VSS sg13_hv_nmos w=1u l=0.45u ; series pair, twice the inverter width
xdump1_nand_nb dump1_mid code1 VSS VSS sg13_hv_nmos w=1u l=0.45u ; series pair, twice the inverter width
xdump1_nand_pa dump1_b run_b VIN VIN sg13_hv_pmos w=1u l=0.4u ; minimum logic
xdump1_nand_pb dump1_b code1 VIN VIN sg13_hv_pmos w=1u l=0.4u ; minimum logic

xsel2_nand_na sel2_b run sel2_mid VSS sg13_hv_nmos w=1u l=0.45u ; series pair, twice the inverter width
xsel2_nand_nb sel2_mid code2 VSS VSS sg13_hv_nmos w=1u l=0.45u ; series pair, twice the inverter width
xsel2_nand_pa sel2_b run VIN VIN sg13_hv_pmos w=1u l=0.4u ; minimum logic
xsel2_nand_pb sel2_b code2 VIN VIN sg13_hv_pmos w=1u l=0.4u ; minimum logic
xdump2_nand_na dump2_b run_b dump2_mid VSS sg13_hv_nmos w=1u l=0.45u ; series pair, twice the inverter width
xdump2_nand_nb dump2_mid code2 VSS VSS sg13_hv_nmos w=1u l=0.45u ; series pair, twice the inverter width
xdump2_nand_pa dump2_b run_b VIN VIN sg13_hv_pmos w=1u l=0.4u ; minimum logic
xdump2_nand_pb dump2_b code2 VIN VIN sg13_hv_pmos w=1u l=0.4u ; minimum logic

xsel3_nand_na sel3_b run sel3_mid VSS sg13_hv_nmos w=1u l=0.45u ; series pair, twice the inverter width
xsel3_nand_nb sel3_mid code3 VSS VSS sg13_hv_nmos w=1u l=0.45u ; series pair, twice the inverter width
xsel3_nand_pa sel3_b run VIN VIN sg13_hv_pmos w=1u l=0.4u ; minimum logic
xsel3_nand_pb sel3_b code3 VIN VIN sg13_hv_pmos w=1u l=0.4u ; minimum logic
xdump3_nand_na dump3_b run_b dump3_mid VSS sg13_hv_nmos w=1u l=0.45u ; series pair, twice the inverter width
xdump3_nand_nb dump3_mid code3 VSS VSS sg13_hv_nmos w=1u l=0.45u ; series pair, twice the inverter width
xdump3_nand_pa dump3_b run_b VIN VIN sg13_hv_pmos w=1u l=0.4u ; minimum logic
xdump3_nand_pb dump3_b code3 VIN VIN sg13_hv_pmos w=1u l=0.4u ; minimum logic

xsel4_nand_na sel4_b run sel4_mid VSS sg13_hv_nmos w=1u l=0.45u ; series pair, twice the inverter width
xsel4_nand_nb sel4_mid code4 VSS VSS sg13_hv_nmos w=1u l=0.45u ; series pair, twice the inverter width
xsel4_nand_pa sel4_b run VIN VIN sg13_hv_pmos w=1u l=0.4u ; minimum logic
xsel4_nand_pb sel4_b code4 VIN VIN sg13_hv_pmos w=1u l=0.4u ; minimum logic
xdump4_nand_na dump4_b run_b dump4_mid VSS sg13_hv_nmos w=1u l=0.45u ; series pair, twice the inverter width
xdump4_nand_nb dump4_mid code4 VSS VSS sg13_hv_nmos w=1u l=0.45u ; series pair, twice the inverter width
xdump4_nand_pa dump4_b run_b VIN VIN sg13_hv_pmos w=1u l=0.4u ; minimum logic
xdump4_nand_pb dump4_b code4 VIN VIN sg13_hv_pmos w=1u l=0.4u ; minimum logic

* DAC REFERENCE
* Twenty-two units take the 0.5 uA from iin, so one unit carries 23 nA.
xref iin iin VIN VIN sg13_hv_pmos w=11u l=4u ng=22 ; 22 DAC units as fingers, gm/ID 13 at 23 nA each, L 4u for matching
xref_off iin en VIN VIN sg13_hv_pmos w=0.5u l=0.4u ; shutdown pull-up, holds the DAC gates at VIN

* DAC FIXED PART
xfix fix iin VIN VIN sg13_hv_pmos w=22u l=4u ng=44 ; 44 DAC units as fingers, gm/ID 13 at 23 nA each, L 4u for matching
xfix_ramp ramp run_b fix VIN sg13_hv_pmos w=2u l=0.4u ; steering switch, 1 uA at a low drop
xfix_dump VSS run fix VIN sg13_hv_pmos w=2u l=0.4u ; matches the ramp switch so fix stays put

* DAC BITS
* A bit whose code is low has both switches open and draws nothing.

* DAC BIT 0
xbit0 bit0 iin VIN VIN sg13_hv_pmos w=0.5u l=4u ; one DAC unit, gm/ID 13 at 23 nA, L 4u for matching
xbit0_ramp ramp sel0_b bit0 VIN sg13_hv_pmos w=1u l=0.4u ; steering switch
xbit0_dump VSS dump0_b bit0 VIN sg13_hv_pmos w=1u l=0.4u ; matches the ramp switch

* DAC BIT 1
xbit1 bit1 iin VIN VIN sg13_hv_pmos w=1u l=4u ng=2 ; 2 DAC units as fingers, gm/ID 13 at 23 nA each, L 4u for matching
xbit1_ramp ramp sel1_b bit1 VIN sg13_hv_pmos w=1u l=0.4u ; steering switch
xbit1_dump VSS dump1_b bit1 VIN sg13_hv_pmos w=1u l=0.4u ; matches the ramp switch

* DAC BIT 2
xbit2 bit2 iin VIN VIN sg13_hv_pmos w=2u l=4u ng=4 ; 4 DAC units as fingers, gm/ID 13 at 23 nA each, L 4u for matching
xbit2_ramp ramp sel2_b bit2 VIN sg13_hv_pmos w=1u l=0.4u ; steering switch
xbit2_dump VSS dump2_b bit2 VIN sg13_hv_pmos w=1u l=0.4u ; matches the ramp switch

* DAC BIT 3
xbit3 bit3 iin VIN VIN sg13_hv_pmos w=4u l=4u ng=8 ; 8 DAC units as fingers, gm/ID 13 at 23 nA each, L 4u for matching
xbit3_ramp ramp sel3_b bit3 VIN sg13_hv_pmos w=1u l=0.4u ; steering switch
xbit3_dump VSS dump3_b bit3 VIN sg13_hv_pmos w=1u l=0.4u ; matches the ramp switch

* DAC BIT 4
xbit4 bit4 iin VIN VIN sg13_hv_pmos w=8u l=4u ng=16 ; 16 DAC units as fingers, gm/ID 13 at 23 nA each, L 4u for matching
xbit4_ramp ramp sel4_b bit4 VIN sg13_hv_pmos w=1u l=0.4u ; steering switch
xbit4_dump VSS dump4_b bit4 VIN sg13_hv_pmos w=1u l=0.4u ; matches the ramp switch

* RAMP CAPACITOR AND RESET
xc1 ramp VSS cap_cmim w=25.8u l=25.8u ; 1.0 pF
xreset ramp run_b VSS VSS sg13_hv_nmos w=2u l=0.45u ; 300 uA at ss and 1.8 V, C1 below 20 mV within 8 ns from the top of the ramp

* COMPARATOR BIAS
xbias_diode ibias ibias VIN VIN sg13_hv_pmos w=0.5u l=2u ; gm/ID 10 at 100 nA, L 2u for mirror accuracy
xbias_off ibias en VIN VIN sg13_hv_pmos w=0.5u l=0.4u ; shutdown pull-up
xtail tail ibias VIN VIN sg13_hv_pmos w=2u l=2u ng=4 ; four 100 nA tail units as fingers

* INPUT STAGE
* The pair sits in its own well tied to tail, which saves the body effect at 1.8 V.
xin_ramp first_d ramp tail tail sg13_hv_pmos w=4u l=1u ; gm/ID 20 at 200 nA, L 1u for offset
xin_ref first_out VREF tail tail sg13_hv_pmos w=4u l=1u ; gm/ID 20 at 200 nA, L 1u for offset
xload_diode first_d first_d VSS VSS sg13_hv_nmos w=1u l=1u ; gm/ID 20 at 200 nA, short for a light output node
xload_out first_out first_d VSS VSS sg13_hv_nmos w=1u l=1u ; mirror of the load diode

* SECOND STAGE
xsecond_p second ibias VIN VIN sg13_hv_pmos w=2u l=2u ng=4 ; four 100 nA load units as fingers
xsecond_n second first_out VSS VSS sg13_hv_nmos w=1u l=0.5u ; small gate keeps first_out fast, trips near balance
xsecond_off second en VIN VIN sg13_hv_pmos w=0.5u l=0.4u ; shutdown pull-up

* COMPARATOR RESET
* While ramp_run is low, first_out is held at VSS, so second is released and rises on the
* 400 nA load alone. That slow rise sets the reset time, so ramp_done falls 10 to 25 ns after
* ramp_run, when second passes half of VIN. C1 is empty by then at every corner and the
* comparator is in its start state for the next ramp. The same switch holds first_out in shutdown.
xfirst_reset first_out run_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; sinks the whole 400 nA tail with a few mV left

* OUTPUT BUFFER
* Three inverters square up the slow reset edge of second before the level shifter.
xdone_a_n done_a second VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; minimum logic
xdone_a_p done_a second VIN VIN sg13_hv_pmos w=1u l=0.4u ; minimum logic
xdone_b_n done_b done_a VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; minimum logic
xdone_b_p done_b done_a VIN VIN sg13_hv_pmos w=1u l=0.4u ; minimum logic
xdone_n ramp_done done_b VSS VSS sg13_hv_nmos w=1u l=0.45u ; drives lsdn, the sw_on shifter's clear and their 15 fF route
xdone_p ramp_done done_b VIN VIN sg13_hv_pmos w=2u l=0.4u ; drives lsdn, the sw_on shifter's clear and their 15 fF route

* WIRE LOADS
* Metal2 at about 0.17 fF/um, lengths from a floorplan of about 120 um by 80 um with C1 split
* around the DAC array.
cw_en_b en_b VSS 2f ; 10 um, local
cw_run_mid run_mid VSS 0.5f ; stack node inside a gate
cw_run_b run_b VSS 20f ; 120 um across the array to the dump gates, the fixed switch and both resets
cw_run run VSS 15f ; 90 um across the array to the select gates and the fixed dump
cw_sel0_mid sel0_mid VSS 0.5f ; stack node inside a gate
cw_sel1_mid sel1_mid VSS 0.5f ; stack node inside a gate
cw_sel2_mid sel2_mid VSS 0.5f ; stack node inside a gate
cw_sel3_mid sel3_mid VSS 0.5f ; stack node inside a gate
cw_sel4_mid sel4_mid VSS 0.5f ; stack node inside a gate
cw_dump0_mid dump0_mid VSS 0.5f ; stack node inside a gate
cw_dump1_mid dump1_mid VSS 0.5f ; stack node inside a gate
cw_dump2_mid dump2_mid VSS 0.5f ; stack node inside a gate
cw_dump3_mid dump3_mid VSS 0.5f ; stack node inside a gate
cw_dump4_mid dump4_mid VSS 0.5f ; stack node inside a gate
cw_sel0_b sel0_b VSS 5f ; 30 um from the logic row into the array
cw_sel1_b sel1_b VSS 5f ; 30 um from the logic row into the array
cw_sel2_b sel2_b VSS 5f ; 30 um from the logic row into the array
cw_sel3_b sel3_b VSS 5f ; 30 um from the logic row into the array
cw_sel4_b sel4_b VSS 5f ; 30 um from the logic row into the array
cw_dump0_b dump0_b VSS 5f ; 30 um from the logic row into the array
cw_dump1_b dump1_b VSS 5f ; 30 um from the logic row into the array
cw_dump2_b dump2_b VSS 5f ; 30 um from the logic row into the array
cw_dump3_b dump3_b VSS 5f ; 30 um from the logic row into the array
cw_dump4_b dump4_b VSS 5f ; 30 um from the logic row into the array
cw_iin iin VSS 30f ; 175 um, DAC gate line through the common-centroid array
cw_fix fix VSS 8f ; 50 um, 44 units joined to their switch pair
cw_bit0 bit0 VSS 2f ; 10 um, one unit to its switch pair
cw_bit1 bit1 VSS 3f ; 20 um, units joined in the array
cw_bit2 bit2 VSS 4f ; 25 um, units joined in the array
cw_bit3 bit3 VSS 6f ; 35 um, units joined in the array
cw_bit4 bit4 VSS 8f ; 50 um, units joined in the array
cw_ramp ramp VSS 10f ; 60 um, C1 top plate from its unit cells to the switches and the comparator
cw_ibias ibias VSS 3f ; 20 um, bias line inside the comparator
cw_tail tail VSS 2f ; 10 um with the pair well
cw_first_d first_d VSS 1f ; 5 um, local
cw_first_out first_out VSS 1.5f ; 8 um, local
cw_second second VSS 2f ; 10 um, local
cw_done_a done_a VSS 1f ; 5 um, local
cw_done_b done_b VSS 1f ; 5 um, local
.ends timer
