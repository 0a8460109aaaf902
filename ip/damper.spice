.subckt damper plus minus cap_side=182u damp_length=6.4u damp_width=10u

* DAMPED DECOUPLING
* Each pin sees 1 nH of bond wire. On a bare on-chip net that resonates in the GHz range
* with a Q of several hundred, so every pin net gets a cap_cmim whose series rsil is
* near sqrt(L/C) and damps the resonance.
xcap top minus cap_cmim w={cap_side} l={cap_side} ; square plate, 1.5 fF/um2
xdamp plus top minus rsil w={damp_width} l={damp_length} b=0 ; about 7 Ohm a square
.ends damper
