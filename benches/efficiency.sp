ESSFOT efficiency at 1 mA over four hysteretic cycles

* The logic's own path delay, ramp_done or CLK to its outputs in the kit's typical cells
.model essfot_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/essfot_cosim.vvp"] delay=0.5n
.param iload=1m ten=1u clk_phase=0 clk_cycles=720
.param trim_en=0 trim4=0 trim3=0 trim2=0 trim1=0 trim0=0
.include benches/board.spice
.include ip/essfot.spice

.param cycles=4
* Pulses may start t_first from time zero: at the end of calibration, or 15 to 18 us after
* enable in trim mode, where the trim search sets t_first. The output starts a few mV above the
* lower trip (2.980 V at tt) by then, so the first burst comes soon after. The run ends at the
* start of the burst after the last cycle (benches/run_end.spice). The .tran length is only a cap:
* 1.5 cycles more than asked, a cycle taken as 50 mV of the output capacitor (the converter swung
* 49 mV at 2.6 V and 200 uA with 29 mV of hysteresis in a scratch signoff sim of an earlier
* sizing, schematic, tt, 2026-12-24), drawn by the load and put back at the most
* that pulses with no wait deliver.
.param t_first=70u
.param vstart={2.982 + iload * t_first / 4.7u}
.param ipk={vdd * 0.5u / 22u}
.param toff={22u * ipk / (3.35 - vdd)}
.param imax={0.5 * ipk * toff / (0.6u + toff)}
.include benches/run_end.spice
.ic v(voutb)={vstart} v(cout_esl)={vstart} v(cout_top)={vstart}
.tran 2n {t_first + 2u + (cycles + 1.5) * 4.7u * 50m * (1 / iload + 1 / (imax - iload))} 0 200n

.control
set wr_singlescale
set wr_vecnames
stop when v(run_done) > 0.5
run
wrdata efficiency.dat v(voutb) v(cout_top) v(lx) v(xessfot.gate) v(xessfot.fb_low) i(vil) v(cal_done) v(en) v(vinb)
+ i(vstore) i(vddl_src) v(vddl) i(vload)
wrdata bound.dat v(xessfot.xlimit.limit) v(vin)
rusage all
.endc
.end
