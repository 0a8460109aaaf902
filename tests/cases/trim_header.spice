* tt iload=0.005 vdd=2.6
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.option seed=1 method=gear
.temp 27
.param vdd=2.6
.param vlogic=1.2
.param iload=0.005
