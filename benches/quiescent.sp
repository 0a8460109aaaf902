ESSFOT quiescent current, calibrated, clock stopped, output held at 3.05 V

.model essfot_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/essfot_cosim.vvp"]
.param iload=0 ten=1u clk_phase=0
.param trim_en=0 trim4=0 trim3=0 trim2=0 trim1=0 trim0=0
.include benches/board.spice
.include ip/essfot.spice

* OUTPUT HOLD
vhold hold 0 3.05
rhold hold voutb 50m

.tran 2n 200u 0 200n

* Supply pin plus the divider current that VOUT carries
.meas tran iq_vin avg i(vsense_vin) from=170u to=200u
.meas tran iq_vout avg i(vsense_vout) from=170u to=200u
.meas tran iq_ua param='1e6 * (iq_vin + iq_vout)'
.meas tran cal_done_v find v(cal_done) at=199u
.end
