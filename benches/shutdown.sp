ESSFOT shutdown current, enable held low

* The logic's own path delay, ramp_done or CLK to its outputs in the kit's typical cells
.model essfot_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/essfot_cosim.vvp"] delay=0.5n
.param iload=0 ten=1 clk_phase=0 clk_cycles=1
.param trim_en=0 trim4=0 trim3=0 trim2=0 trim1=0 trim0=0
.include benches/board.spice
.include ip/essfot.spice

.tran 10n 60u 0 1u

.meas tran ishdn_vin avg i(vsense_vin) from=40u to=60u
.meas tran ishdn_lx avg i(vsense_lx) from=40u to=60u
.meas tran ishdn_na param='1e9 * (ishdn_vin + ishdn_lx)'
.end
