.subckt power_nmos LX gate PGND
* SWITCH ARRAY
xm1 LX gate PGND PGND sg13_hv_nmos w=100u l=0.45u ng=20 ; 6 x 100u, width capped by 90 nA off-state at ff_hot
xm2 LX gate PGND PGND sg13_hv_nmos w=100u l=0.45u ng=20 ; same
xm3 LX gate PGND PGND sg13_hv_nmos w=100u l=0.45u ng=20 ; same
xm4 LX gate PGND PGND sg13_hv_nmos w=100u l=0.45u ng=20 ; same
xm5 LX gate PGND PGND sg13_hv_nmos w=100u l=0.45u ng=20 ; same
xm6 LX gate PGND PGND sg13_hv_nmos w=100u l=0.45u ng=20 ; same
.ends
