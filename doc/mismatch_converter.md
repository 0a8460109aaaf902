# Start-up under mismatch

`make mismatch-converter` runs the start-up bench (calibration at enable, the output precharged to 2.8 V, 1 mA of load) with the kit's mismatch libraries at tt and 2.6 V and at ss_cold and 1.8 V, on seeds 17 to 24, which CI's samples never use. The start-up rows hold every run to the band within 400 us, at most 3.15 V on the pin, at most 3.6 V at LX, at most 1 mA at a turn-on, a mean of 2.91 to 3.09 V, one rise of ramp_done a ramp and of zcd_out a detector phase, and no pulse ended on the bound.

The table below is the mismatch.md that essfot/mismatch_converter.py wrote for the run of 10f8778 (schematic, 2026-12-25, eight runs at a time on 8 cores), copied unchanged. t_band_us is read on the capacitor, vout_max on the pin. accepted, rejected and iterations are ngspice's time points and transient Newton iterations, and cpu_s is the user and system time of each ngspice process.

| corner | vdd | seed | end | t_band_us | vout_max | vcap_max | vout_mean | lx_peak_v | il_turn_on_max_ma | pulses | bound_pulses | ramp_done_rises_max | zcd_out_rises_max | accepted | rejected | iterations | cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.6 | 17 | finished at 360.1 us | 96.8676 | 3.05085 | 3.02797 | 3.00492 | 3.42038 | 0.165553 | 27 | 0 | 1 | 1 | 57262 | 22841 | 271998 | 579 |
| tt | 2.6 | 18 | finished at 371.8 us | 97.1952 | 3.06223 | 3.03915 | 3.01549 | 3.43185 | 0.15713 | 29 | 0 | 1 | 1 | 60100 | 23863 | 284641 | 594 |
| tt | 2.6 | 19 | finished at 369.3 us | 97.7321 | 3.04306 | 3.0204 | 2.99631 | 3.41304 | 0.143416 | 26 | 0 | 1 | 1 | 62126 | 24699 | 294129 | 625 |
| tt | 2.6 | 20 | finished at 332.0 us | 97.6135 | 3.05734 | 3.03401 | 3.01415 | 3.42616 | 0.165054 | 28 | 0 | 1 | 1 | 65309 | 26058 | 308781 | 639 |
| tt | 2.6 | 21 | finished at 454.0 us | 97.4159 | 3.06092 | 3.03812 | 3.00545 | 3.43059 | 0.14218 | 31 | 0 | 1 | 1 | 73319 | 29817 | 346899 | 716 |
| tt | 2.6 | 22 | finished at 339.9 us | 96.9654 | 3.07048 | 3.04652 | 3.02614 | 3.43917 | 0.17921 | 29 | 0 | 1 | 1 | 65073 | 25950 | 308958 | 650 |
| tt | 2.6 | 23 | finished at 350.4 us | 97.2573 | 3.0336 | 3.0101 | 2.98765 | 3.40233 | 0.148484 | 25 | 0 | 1 | 1 | 57517 | 22638 | 269947 | 587 |
| tt | 2.6 | 24 | finished at 429.6 us | 97.4718 | 3.05979 | 3.03597 | 3.00636 | 3.42832 | 0.147183 | 30 | 0 | 1 | 1 | 66005 | 26135 | 313387 | 660 |
| ss_cold | 1.8 | 17 | finished at 364.9 us | 135.945 | 3.01916 | 3.01284 | 2.99724 | 3.44522 | 0.647081 | 126 | 0 | 1 | 1 | 129034 | 54661 | 636480 | 1231 |
| ss_cold | 1.8 | 18 | finished at 424.4 us | 136.31 | 3.03761 | 3.03127 | 3.01122 | 3.46346 | 0.651985 | 142 | 0 | 1 | 1 | 149281 | 63994 | 733985 | 1440 |
| ss_cold | 1.8 | 19 | finished at 375.7 us | 136.415 | 3.01201 | 3.00568 | 2.98873 | 3.43821 | 0.638511 | 123 | 0 | 1 | 1 | 131446 | 55797 | 647981 | 1269 |
| ss_cold | 1.8 | 20 | finished at 368.1 us | 136.456 | 3.03117 | 3.02478 | 3.00949 | 3.45705 | 0.651403 | 132 | 0 | 1 | 1 | 139260 | 59401 | 686457 | 1321 |
| ss_cold | 1.8 | 21 | finished at 494.5 us | 137.352 | 3.0317 | 3.02561 | 2.99869 | 3.45759 | 0.638369 | 147 | 0 | 1 | 1 | 148999 | 63478 | 726746 | 1418 |
| ss_cold | 1.8 | 22 | finished at 392.5 us | 135.986 | 3.04544 | 3.03893 | 3.0222 | 3.47106 | 0.660999 | 142 | 0 | 1 | 1 | 144206 | 61755 | 713623 | 1413 |
| ss_cold | 1.8 | 23 | finished at 358.2 us | 136.931 | 3.00291 | 2.99653 | 2.98081 | 3.42841 | 0.638396 | 119 | 0 | 1 | 1 | 132120 | 56531 | 650135 | 1249 |
| ss_cold | 1.8 | 24 | finished at 466.7 us | 136.51 | 3.03165 | 3.02529 | 2.99991 | 3.45757 | 0.645558 | 143 | 0 | 1 | 1 | 147675 | 62904 | 728370 | 1413 |

Every run finished and met every start-up row. The pin peaked at 3.0705 V at most (tt, seed 22), 79 mV under the 3.15 V row, with the capacitor at 3.0465 V. The tt runs entered the band 96.9 to 97.7 us after enable and the ss_cold runs 135.9 to 137.4 us, LX reached 3.471 V at most, the largest inductor current at a turn-on was 0.661 mA, and the mean output over a cycle was 2.9808 to 3.0261 V. The runs at tt took 57,262 to 73,319 accepted time points and those at ss_cold 129,034 to 149,281. The number of points follows the run's length, which the bench's counter ends after a fixed number of regulation cycles.

Earlier runs of the same target stopped. At ngspice's default charge tolerance the start-up at tt under seed 21 stopped with 'timestep too small' as the timer decided, and at ss_cold under seed 19 the bench clock ran out before CAL_DONE. With 1 TOhm shunts on every node three runs of the first eight stopped. The board model now sets the charge tolerance to 5e-15 C and the clock runs for up to 720 cycles (Design failures, sections Whole converter and Benches).
