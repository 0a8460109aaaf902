ESSFOT quiescent current, calibrated, clock stopped, output held at 3.05 V

* The logic's own path delay, ramp_done or CLK to its outputs in the kit's typical cells
.model essfot_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/essfot_cosim.vvp"] delay=0.5n
.param iload=0 ten=1u clk_phase=0 clk_cycles=720
.param trim_en=0 trim4=0 trim3=0 trim2=0 trim1=0 trim0=0
.include benches/board.spice
.include ip/essfot.spice

* OUTPUT HOLD
vhold hold 0 3.05
rhold hold voutb 50m

.tran 2n 110u 0 200n

.control
set wr_singlescale
set wr_vecnames
run
wrdata quiescent.dat v(cal_done) v(en) v(clk) v(lx) i(vsense_vin) i(vsense_vout)
wrdata bound.dat v(xessfot.xlimit.limit) v(vin)
rusage all
.endc
.end
