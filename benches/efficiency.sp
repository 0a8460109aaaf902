ESSFOT efficiency at 1 mA over one hysteretic cycle

* The logic's own path delay, ramp_done or CLK to its outputs in the kit's typical cells
.model essfot_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/essfot_cosim.vvp"] delay=0.5n
.param iload=1m ten=1u clk_phase=0 clk_cycles=576
.param trim_en=0 trim4=0 trim3=0 trim2=0 trim1=0 trim0=0
.include benches/board.spice
.include ip/essfot.spice

.param vstart={max(3.02, 2.987 + iload * 75u / 4.7u)}
.ic v(voutb)={vstart} v(cout_esl)={vstart} v(cout_top)={vstart}
.tran 2n {(vstart - 2.975) * 4.7u / iload + 1.3 * 4.7u * 27m * (1 / iload + 1 / (11m - iload))} 0 200n

.control
set wr_singlescale
set wr_vecnames
run
wrdata efficiency.dat v(voutb) v(lx) v(xessfot.gate) v(xessfot.fb_low) i(vil) v(cal_done) v(en) v(vinb)
+ i(vstore) i(vddl_src) v(vddl) i(vload)
rusage time
.endc
.end
