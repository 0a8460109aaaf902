power switch off-state leakage and on-resistance

* OFF STATE
vstore store 0 {vdd}
rpad store pad 0.1
lpad pad lx 1n
xsw lx 0 0 power_nmos

* ON STATE
vgate gate 0 {vdd}
vdrain drain 0 0.1
xon drain gate 0 power_nmos

.tran 10n 20u
.meas tran ileak_na avg par('-1e9*i(vstore)') from=10u to=20u
.meas tran ion avg par('-i(vdrain)') from=10u to=20u
.meas tran ron_ohm param='0.1/ion'

.end
