ESSFOT regulation at a fixed load, starting above the upper trip point

* The logic's own path delay, ramp_done or CLK to its outputs in the kit's typical cells
.model essfot_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/essfot_cosim.vvp"] delay=0.5n
.param ten=1u clk_phase=0 clk_cycles=576
.param trim_en=0 trim4=0 trim3=0 trim2=0 trim1=0 trim0=0
.include benches/board.spice
.include ip/essfot.spice

* iload comes from the row. The output starts above the upper trip, so the feedback comparator
* wakes with fb_low low, and reaches the lower trip (2.987 V at tt) once calibration is over.
* The run then holds one whole hysteretic cycle of about 27 mV of the output capacitor, drawn
* by the load and put back at up to 11 mA, and a margin.
.param vstart={max(3.02, 2.987 + iload * 75u / 4.7u)}
.ic v(voutb)={vstart} v(cout_esl)={vstart} v(cout_top)={vstart}
.tran 2n {(vstart - 2.975) * 4.7u / iload + 1.3 * 4.7u * 27m * (1 / iload + 1 / (11m - iload))} 0 200n

.control
set wr_singlescale
set wr_vecnames
run
wrdata regulation.dat v(voutb) v(lx) v(xessfot.gate) v(xessfot.fb_low) i(vil) v(cal_done) v(en) v(vinb)
rusage time
.endc
.end
