.subckt lsdn VIN VDDL VSS in out

* VIN STAGE
xfirst_n mid in VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; minimum logic
xfirst_p mid in VIN VIN sg13_hv_pmos w=1u l=0.4u ; minimum logic

* VDDL STAGE
* The PMOS well sits on VDDL: a VIN well would reverse-bias it by up to 1.3 V and weaken it at 1.08 V.
xsecond_n out mid VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; minimum logic
xsecond_p out mid VDDL VDDL sg13_hv_pmos w=2u l=0.4u ; sees only 1.08 V at ss, twice the usual width

* WIRE LOADS
cw_mid mid VSS 1f ; local
.ends lsdn
