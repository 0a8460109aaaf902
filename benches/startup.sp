ESSFOT start-up from enable, output precharged to 2.8 V, 1 mA load

.model essfot_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/essfot_cosim.vvp"]
.param iload=1m ten=1u clk_phase=0
.param trim_en=0 trim4=0 trim3=0 trim2=0 trim1=0 trim0=0
.include benches/board.spice
.include ip/essfot.spice

.ic v(voutb)=2.8 v(cout_esl)=2.8 v(cout_top)=2.8
.tran 2n 700u 0 200n

.control
set wr_singlescale
set wr_vecnames
run
wrdata startup.dat v(voutb) v(lx) v(xessfot.gate) v(xessfot.fb_low) i(vil) v(cal_done) v(en) v(vinb)
rusage time
.endc
.end
