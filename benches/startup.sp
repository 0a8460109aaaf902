ESSFOT start-up from enable, output precharged to 2.8 V, 1 mA load

* The logic's own path delay, ramp_done or CLK to its outputs in the kit's typical cells
.model essfot_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/essfot_cosim.vvp"] delay=0.5n
.param iload=1m ten=1u clk_phase=0 clk_cycles=576
.param trim_en=0 trim4=0 trim3=0 trim2=0 trim1=0 trim0=0
.include benches/board.spice
.include ip/essfot.spice

* Calibration takes about 65 us and the climb from 2.8 V about 85 us at 1.8 V and 40 us at
* 2.6 V. The first idle gap and one whole hysteretic cycle follow; at 2.6 V the first burst
* overshoots the upper trip by about 15 mV, so that gap lasts about 160 us.
.ic v(voutb)=2.8 v(cout_esl)=2.8 v(cout_top)=2.8
.tran 2n 520u 0 200n

.control
set wr_singlescale
set wr_vecnames
run
wrdata startup.dat v(voutb) v(cout_top) v(lx) v(xessfot.gate) v(xessfot.fb_low) i(vil) v(cal_done) v(en) v(vinb)
wrdata edges.dat v(xessfot.ramp_run) v(xessfot.ramp_done) v(xessfot.zcd_en) v(xessfot.zcd_out)
rusage all
.endc
.end
