ESSFOT converter stress, idle gaps ended by feedback trips, trim mode

* The runner writes the header: models, vdd, vlogic, the trim code, iload, tstop, tmax,
* step_period and step_period_edge (a period of a second leaves a branch of the step control idle).
.model essfot_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/essfot_cosim.vvp"] delay=0.5n
.param ten=1u clk_phase=0 clk_cycles=8 trim_en=1
.include board.spice
.include essfot.spice

.ic v(voutb)=2.995 v(cout_esl)=2.995 v(cout_top)=2.995
.tran 2n {tstop} 0 {tmax}

.control
set wr_singlescale
set wr_vecnames
run
wrdata stress.dat v(voutb) v(lx) v(xessfot.fb_low)
rusage all
.endc
.end
