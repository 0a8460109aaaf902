ESSFOT re-enable with the output at VIN less a diode drop, 5 mA load

* The logic's own path delay, ramp_done or CLK to its outputs in the kit's typical cells
.model essfot_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/essfot_cosim.vvp"] delay=0.5n
.param iload=5m ten=1u clk_phase=0 clk_cycles=1
.param trim_en=1 trim4=0 trim3=1 trim2=1 trim1=1 trim0=0
.include benches/board.spice
.include ip/essfot.spice

* After a shutdown the load is fed from the store through the inductor and the Schottky, so
* the operating point at EN low is the restart's own state (no .ic): the output sits at VIN
* less the diode's drop at 5 mA. After the first pulse the diode still carries the load, LX
* never falls below VOUT, and each wait ends on the detector's timeout until the output has
* passed VIN.
* Trim mode at code 14, the code that the trim search finds at tt, skips the 20,000 points of
* calibration, which this case does not exercise; another corner needs its own code.
* The max step is 20 ns and the charge tolerance ngspice's own. At the board's 200 ns and
* 5e-14 C the run stopped with 'timestep too small' 0.5 us after EN, while the bias started,
* and at 20 ns with 5e-14 C it stopped at 130.9 us, as the fourth pulse started (tt, 2.6 V).
.option chgtol=1e-14
.tran 2n 400u 0 20n

.control
set wr_singlescale
set wr_vecnames
stop when v(cout_top) > 2.93
run
wrdata restart.dat v(voutb) v(cout_top) v(lx) v(xessfot.gate) v(xessfot.fb_low) i(vil) v(cal_done) v(en) v(vinb)
+ v(xessfot.zcd_timeout)
wrdata bound.dat v(xessfot.xlimit.limit) v(vin)
rusage all
.endc
.end
