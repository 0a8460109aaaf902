# ESSFOT

ESSFOT is a fixed-on-time PFM boost converter macro on IHP SG13G2. It lifts a 1.8 to 2.6 V store to a regulated 3.0 V rail at up to 5 mA and idles at a few microamps. Every pulse has the same on-time, t_ON = C1·V_REF/I, so the peak inductor current is V_IN·t_ON/L. At enable the on-time is calibrated against an 8 MHz clock by a 5-bit binary search of the timer DAC, which holds the peak current and the efficiency across process.

All analog blocks use sg13_hv devices and run from VIN. The control logic is SystemVerilog on the 1.2 V rail and runs inside ngspice through d_cosim with Icarus Verilog. The inductor, Schottky rectifier and output capacitor are off chip and are bench models.

```
 VIN ──┬────────────────────────────── L 22u ──┬── LX ──|>|── VOUT ──┬── 4.7u ── load
       │                                       │                    │
  decap│  bias ──> bias currents         power_nmos <── driver      feedback ── fb_low
       │   │ bias_ok                           │          ^         │
       │  iref ──> timer (DAC, C1, comparator) │          │ sw_on   zcd ─────── zcd_out
       │            │ ramp_done                │          │         │
       └──── lsdn ──┴──────> logic (VDDL) <────┴──── lsup x10 <─────┘
                             ^  EN CLK TRIM
```

## Blocks

| block | file | function |
|---|---|---|
| bias | ip/bias.spice | subthreshold beta multiplier on rppd, start-up, bias_ok, 100 nA and 1 uA sinks |
| iref | ip/iref.spice | V_REF across about 1.2 MOhm of rppd through an NMOS follower, the DAC reference current |
| timer | ip/timer.spice | DAC I_u·(44 + code), C1 = 1 pF cap_cmim with reset, dump between ramps, ramp comparator reset with C1; ramp_done rises on a true crossing and falls once the timer is reset |
| feedback | ip/feedback.spice | rhigh divider 5:1 opened in shutdown, hysteretic comparator with a Schmitt trigger at its output; a switched divider segment sets most of the hysteresis |
| zcd | ip/zcd.spice | matched rppd dividers of LX and VOUT, comparator, powered only while zcd_en is high; a timeout of about 30 us from a trickle into 0.5 pF ends a wait in which LX never falls below VOUT |
| driver | ip/driver.spice | tapered chain, turn-on slowed by a small pull-up, turn-off slowed by a fast path that stops near the Miller plateau |
| power_nmos | ip/power_nmos.spice | 2400 um sg13_hv_nmos at L = 0.45 um, about 1 Ohm |
| lsup, lsdn | ip/lsup.spice, ip/lsdn.spice | level shifters between VDDL and VIN; lsup has a VIN-domain clear, and ramp_done or the on-time bound clears the sw_on shifter |
| ontime_limit | ip/ontime_limit.spice | maximum on-time: 2 pF of cap_cmim discharged through about 510 kOhm of rppd while sw_on is high, tripped at half of VIN and latched until ramp_run falls; clears the sw_on shifter together with ramp_done |
| damper | ip/damper.spice | cap_cmim behind rsil on VIN, VOUT, LX and the driver supply, which damps the bond-wire resonance |
| top level | ip/essfot.spice | the blocks, the d_cosim logic and estimated wire loads |
| logic | rtl/*.sv | calibrator, clock-free sequencer (no timer ramp in the detector wait), ramp flag of two toggles, top |

## Results

Every figure below comes from the schematic with estimated wire loads. Nothing is drawn or extracted yet, and the real-number model is not built. The figures come from the clean-clone CI runs of 9b69844 and e8df453 (2026-12-24, run folders build/signoff/essfot/spec/*), which ran every bench whole and gave the same converter figures, time points and iterations. The logic bench and flow figures come from the run of e8df453. The ontime_bound rows come from `signoff sim signoff/essfot.toml ontime_limit` at each corner (2026-12-25), with `--samples 16` at tt for the mismatch row. Rows dated 2026-12-25 come from `signoff sim` runs of that bench on scratch copies of this tree. The other converter rows were made before the slower switch turn-on, the Schmitt trigger of fb_low and the smaller charge tolerance, which moved the calibrated on-time at tt by 1.1 ns and the pin peak of the start-up at tt and 2.6 V from 3.124 to 3.053 V (doc/failures.md, driver).

| row | bench figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| bias_loop_gain | bias_loop.peak_gain | at most 0.8 | 0.361 | 0.364 | 0.360 |
| bias_startup | bias_startup.t_settle_us | at most 20 us | 5.83 | 6.81 | 5.07 |
| iref_phase_margin | iref_loop.phase_margin_deg | at least 60 deg | 88.3 | 88.6 | 88.1 |
| threshold_mismatch_rise / _fall | threshold, 16 fixed-seed samples at tt, 2026-12-25 | 2.91 to 3.09 V | 2.9919 to 3.0300 / 2.9620 to 3.0090 | | |
| hysteresis (project) | threshold.hysteresis_mv, at VOUT on a ramp of 0.3 mV/us, 2026-12-25 | at least 11 mV | 23.2 | 22.5 | 23.7 |
| hysteresis_mismatch (project) | the same, 16 fixed-seed samples at tt, 2026-12-25 | at least 11 mV | 18.4 to 39.8 | | |
| shutdown | shutdown.ishdn_na, whole converter with EN low | at most 150 nA at ff_hot | | | 37.3 |
| switch_leakage (project) | power_leak.ileak_na | at most 90 nA at ff_hot | | | 33.5 |
| vddl_loss_lx_peak (project) | vddl_loss.lx_peak_v, VDDL lost mid-pulse at 2.6 V, -20 C | at most 3.6 V | 3.457 | 3.466 | 3.446 |
| vddl_loss_il_peak (project) | vddl_loss.il_peak_ma, same run | at most 75 mA | 50.5 | 59.4 | 42.6 |
| ontime_bound (project) | ontime_limit.t_limit_ns, LX width of a pulse with no ramp end; 1.8 / 2.6 V | at least 540 ns | 777.1 / 752.4 | 949.4 / 911.4 | 626.0 / 608.7 |
| ontime_bound_mismatch (project) | the same, 16 fixed-seed samples at tt; 1.8 / 2.6 V | at least 540 ns | 771.3 to 781.9 / 748.2 to 755.5 | | |
| ontime_bound_uncalibrated (project) | the same at ss_cold, above the mid-scale uncalibrated pulse | at least 600 ns | | 949.4 / 911.4 | |
| ontime_bound_il_peak (project) | ontime_limit.il_peak_ma, same pulse; 1.8 / 2.6 V | at most 120 mA | 61.5 / 86.6 | 74.8 / 104.5 | 49.8 / 70.3 |
| ontime_bound_lx_peak (project) | ontime_limit.lx_peak_v, same pulse; 1.8 / 2.6 V | at most 3.6 V | 3.400 / 3.433 | 3.475 / 3.511 | 3.309 / 3.338 |
| ton_calibrated | calibration.ton_ns, farthest of 3 LX widths from 500 ns | 480 to 520 ns | 503.94 (code 14) | 499.61 (code 27) | 495.14 (code 4) |
| ton_calibrated_mismatch | the same, 16 fixed-seed samples at tt | 480 to 520 ns | 496.56 to 506.32, every sample | | |
| ton_uncalibrated (stretch) | calibration.ton_uncal_ns, mean of the uncut LX pulses at code 15, 2026-12-25, ss_cold and ff_hot before the slower switch turn-on | printed | 495.44 | 593.6 | 409.7 |
| code_margin (project) | calibration.code | 2 to 29 | 14; 12 to 15 over the samples | 27 | 4 |
| quiescent | quiescent.iq_ua, VIN pin and divider | at most 8 uA at tt | 3.90 | | |
| logic_bench, logic_reset | logic.failures, logic.unknown_outputs | 0 | 0, 0 (4936 cases) | | |
| regulates_typical | startup.vout_mean, 1 mA, one whole cycle after band entry | 2.91 to 3.09 V | 2.9999 (2.2 V) | | |
| regulates_corners | the same at 1.8 and 2.6 V at every corner, on the start-up runs; figures of the earlier lock, each corner at its own supply | 2.91 to 3.09 V | 2.9999 (2.2 V) | 2.9973 (1.8 V) | 3.0012 (2.6 V) |
| startup_time | startup.t_band_us, on the capacitor; 1.8 V / 2.6 V | at most 400 us | 127.2 / 90.6 (102.9 at 2.2 V) | 129.8 / 91.2 | 126.7 / 90.5 |
| startup_overshoot | startup.vout_max, on the pin; 1.8 V / 2.6 V | at most 3.15 V | 3.050 / 3.124 (3.084 at 2.2 V) | 3.045 / 3.115 | 3.048 / 3.119 |
| lx_peak (project) | startup.lx_peak_v; 1.8 V / 2.6 V | at most 3.6 V | 3.384 / 3.414 | 3.446 / 3.482 | 3.302 / 3.333 |
| turn_on_current (project) | startup.il_turn_on_max_ma; 1.8 V / 2.6 V | at most 1 mA | 0.69 / 0.23 | 0.72 / 0.24 | 0.60 / 0.20 |
| vout_regulated | regulation.vout_mean, trim search, one whole cycle; 1.8 V 200 uA / 2.6 V 200 uA / 1.8 V 5 mA / 2.6 V 5 mA | 2.91 to 3.09 V | 2.9990 / 3.0042 / 2.9900 / 2.9955 | 2.9994 / 3.0030 / 2.9901 / 2.9958 | 2.9983 / 3.0001 / 2.9903 / 2.9947 |
| efficiency_1ma | efficiency.efficiency_pct, trim search, four cycles with the capacitor's energy | at least 70% | 85.39 | 83.68 | 87.43 |


The hysteresis rows are read on the threshold bench's ramp of 0.3 mV/us at VOUT, so their figures include the feedback comparator's delay at both trips. On a slower ramp the hysteresis is smaller. At 200 uA the output falls at about 0.04 mV/us (200 uA into 4.7 uF), and in the regulation runs at tt and 200 uA (`signoff sim`, schematic, 2026-12-25) the lower trip on the capacitor came 4.5 mV above the bench's.

The figures that earlier findings of the design review rest on have project rows of their own. Their figures come from `signoff sim` runs of each bench at its corners on scratch copies of this tree (schematic, 2026-12-25), except the timer false ends (2026-12-23) and the detector timeout (2026-12-24), whose circuits have not changed since.

| row | bench figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| bias_ok_level (project) | bias_startup.ok_current_pct, core current at the rise of bias_ok against its final value | 50 to 150% | 106.1 | 105.7 | 107.7 |
| timer_false_ends, timer_early_resets (project) | timer_backtoback, in 25 to 30 back-to-back ramps | 0 | 0, 0 | 0, 0 | 0, 0 |
| timer_settling (project) | timer_settle.settle_us, bias_ok to every ramp within 0.2% of the last | -12 to 12 us | -1.51 | 4.32 | -0.61 |
| timer_rest_shift (project) | timer_ramp.ramp_rest_shift_pct, a ramp after a 200 us rest | -1 to 1% | 0.0001 | 0.00004 | 0.313 |
| zcd_timeout (project) | zcd_timeout.timeout_us, LX held above VOUT | 10 to 60 us | 29.96 | 28.88 | 29.87 |
| pad_ldidt (project) | driver_edges.pad_ldidt_mv, 1 nH of the LX bond wire at turn-off | 0 to 20 mV | 16.2 | 18.6 | 18.0 |
| lsup_without_vddl (project) | level_shift.lsup_off_out_max, VIN ramped with VDDL absent | 0 to 0.7 V | 0.489 | 0.543 | 0.471 |
| bias_drift_in_bursts (project) | bias_kick.drift_burst_pct, the ramp while the detector toggles | -1 to 1% | -0.00002 | not judged (signoff/pending) | -0.0005 |
| ramp_done_once, zcd_out_once (project) | startup.ramp_done_rises_max, zcd_out_rises_max; 1.8 and 2.6 V | 1 | 1, 1 | 1, 1 | 1, 1 |

The uncalibrated on-time is now read at LX on uncut pulses. After the three calibrated pulses the bench raises TRIM_EN with TRIM at the first trial's code, 15, and the pulses that follow its settling ramps run their whole ramp. At tt the calibration bench gives 495.44 ns uncalibrated against 503.06 ns calibrated (code 14), and earlier runs before the slower switch turn-on gave 593.6 against 499.7 ns at ss_cold (code 27) and 409.7 against 495.1 ns at ff_hot (code 4), a spread of 409.7 to 593.6 ns that the calibration brings to 495.1 to 503.1 ns. ton_uncalibrated_mismatch prints it over the 16 samples of ton_calibrated_mismatch. The regulation runs at tt and 200 uA (`signoff sim`, schematic, 2026-12-25) gave 2.9988 V at 1.8 V and 3.0040 V at 2.6 V, with no pulse ended on the bound.
CI runs every converter bench whole. The start-up peak on the pin was a ring at each switch turn-on, as LX fell through the Schottky's 10 pF into the capacitor's ESL (doc/failures.md, driver), before the slower turn-on; the capacitor itself peaked at 3.014 V at most at 1.8 V and 3.027 V at 2.6 V. Band entry is read on the capacitor and is the last entry, after which it stays in the band. In every start-up run ramp_done rose once a ramp and zcd_out once a detector phase (startup.ramp_done_rises_max and zcd_out_rises_max, both 1). The entry time agrees with a count of charge: at 1.8 V a pulse delivers about 12 nC, so the 517 nC from 2.8 to 2.91 V plus 1 mA of load take about 55 pulses of about 1.1 us each, about 62 us after CAL_DONE at 64.1 us. regulates_corners now runs at 1.8 and 2.6 V at every corner, the supplies of the start-up rows, so it shares their seven start-up runs. The regulation and efficiency runs are trim searches that found codes 14 (tt), 26 (ss_cold) and 3 or 4 (ff_hot), with LX on-times of 495.1 to 506.4 ns.

Whole-converter runs cost, in accepted time points and Newton iterations (the same CI run):

| run | time points | iterations |
|---|---|---|
| calibration, 3 corners and 16 samples | 21,653 to 30,532 | 103,470 to 149,309 |
| start-up, tt, 1.8 / 2.2 / 2.6 V | 91,133 / 60,758 / 45,620 | 449,193 / 293,246 / 216,273 |
| start-up, ss_cold, 1.8 / 2.6 V | 100,587 / 49,813 | 513,568 / 254,147 |
| start-up, ff_hot, 1.8 / 2.6 V | 89,285 / 48,170 | 447,105 / 228,266 |
| regulation, one cycle, 12 runs at three corners (trim, without the timer search's 5,000 to 5,600) | 11,724 to 32,714 | 55,334 to 155,755 |
| efficiency, four cycles, tt / ss_cold / ff_hot (trim) | 34,907 / 38,356 / 31,557 | 158,151 / 180,569 / 140,947 |

A pulse costs about 570 points at 1.8 V (trim-mode deck at tt, code 14, 1 mA, schematic, scratch `ngspice` runs of 2026-12-24). About 130 of them are steps under 0.1 ns at the edges of the logic, the up-shifters, the driver and LX, which come from the truncation error of the circuit's own charges and not from the step control. A start-up run holds the calibration at enable, about 20,000 points, and at 1.8 V about 120 pulses.

The trim search now times each timer ramp as the calibrator counts it. A source drives the ramp command 0.51 ns after each clock edge through the kit inverter and up-shifter, the ramp is timed from the edge to ramp_done at the down-shifter's output, and a trial is long when the calibrator's edge count over its ramps reaches 64. The search before it timed the ramp from ramp_run, which left out the command's path of 1.06 ns (ff_hot) to 1.46 ns (ss_cold), and so found 26 at ss_cold. With the search run alone (`python3 -m essfot.trim_search regulation --search-only` on the header and cells of each calibration run) and the calibration bench (`signoff sim signoff/essfot.toml calibration --corner C --samples 0`), schematic, 2026-12-25, the codes agree at every corner:

| corner | calibration code | search code | longer ramp at the search code (ns) | shorter ramp one code lower (ns) | search cost (time points, user CPU s) |
|---|---|---|---|---|---|
| tt, 2.2 V | 14 | 14 | 498.9 | 507.1 | 7,890, 33.3 |
| ss_cold, 1.8 V | 27 | 27 | 494.6 | 500.9 | 7,814, 41.9 |
| ff_hot, 2.6 V | 4 | 4 | 491.1 | 501.4 | 8,146, 38.2 |

The ramps one code lower outlast the slot's last edge in the search, so they come from scratch runs of the same deck with the command held 560 ns. At ss_cold the code-26 ramp ends 0.9 ns past 500 ns from the clock edge and 499.4 ns after the rise of ramp_run. The calibration post of these runs failed at the uncalibrated pulses (doc/failures.md), so their codes were read on the CODE pins just before TRIM_EN rose. They gave CAL_DONE 69.125, 70.25 and 68.125 us after enable and on-times of 503.97, 499.81 and 495.13 ns at tt, ss_cold and ff_hot.

Block figures that no row judges, from `signoff sim` runs of 2026-12-23 unless dated:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| timer reset time, ramp_run fall to ramp_done fall, back to back (ns) | 16.0 to 16.3 | 14.8 to 15.1 | 15.8 to 18.4 |
| zcd delay, LX below VOUT to zcd_out low (ns) | 26.1 | 18.3 | 38.9 |
| power switch on-resistance at 45 mA (Ohm) | 0.995 | 1.091 | 0.997 |
| driver gate rise / fall (ns), 2026-12-25 | 6.98 / 17.8 | 9.33 / 23.5 | 5.81 / 14.5 |
| driver LX fall at turn-on (ns), 2026-12-25 | 0.93 | 1.35 | 0.75 |
| driver turn-off minus turn-on delay (ns), 2026-12-25 | 3.57 | 2.59 | 3.64 |
| lsup rise / fall / clear (ns) | 0.46 / 1.62 / 0.48 | | |
| on-time bound, trip to LX rise (ns); 1.8 / 2.6 V, 2026-12-25 | 7.4 / 5.2 | 7.7 / 4.8 | 7.6 / 5.7 |
| on-time bound, ramp_run fall to the timing node back at 99% of VIN (ns); 1.8 / 2.6 V | 57.0 / 38.2 | 71.5 / 49.4 | 46.8 / 31.6 |
| on-time bound, its decision at a 500 ns ramp end (V); 1.8 / 2.6 V | 0.022 / 0.058 | 0.019 / 0.027 | 0.083 / 0.206 |
| sw_on / VIN current while the logic still commands a bound-ended pulse (V / uA); 1.8 V | 0.41 / 3.4 | 0.29 / 3.1 | 0.56 / 5.3 |
| the same at 2.6 V (V / uA) | 0.72 / 9.3 | 0.50 / 4.6 | 0.93 / 31.6 |

The timer's ramp at the DAC codes was last measured with 21 reference units; with the 22 units now in the netlist only the calibration runs above measure it. The lsup figures at ss_cold and ff_hot were measured with a 4 um clear device (clear 0.19 and 0.07 ns), before it became 1 um.

The ontime_limit bench drives the sw_on and ramp_run up-shifters as the logic does, with the board's inductor and Schottky and a 3.0 V output on the switch. Two pulses get no ramp end and a third ends on ramp_done at 500 ns. In a bound-ended pulse the 2 pF node falls from VIN through the rppd resistor to about 0.48 of VIN, the decision latches and clears the up-shifter, and LX rises 5 to 8 ns later. The node is then held near 0.1 V until ramp_run falls, and is back at VIN within 72 ns. The bound moves 3 to 4% between 1.8 and 2.6 V and spans 1.50:1 to 1.52:1 from ff_hot to ss_cold. The hand estimate R·C·ln(1/0.48), with 510 kOhm and 2.0 pF, gives 749 ns against the 752 to 777 ns measured at tt. While the logic still commands an ended pulse, the up-shifter's output sits at 0.29 to 0.93 V against the clear, below the driver's threshold, so the gate stays at 0 V.

Every converter post (startup, regulation, efficiency, calibration and the two enable-sequence benches) prints bound_pulses, the pulses that ended on the bound. It counts rises of the bound's decision through half of VIN at that moment, once VIN is above 1 V, and the bound_pulses rows hold it at 0 in every converter run. The calibration run at tt (`signoff sim signoff/essfot.toml calibration --corner tt --samples 0`, 2026-12-25) printed 0; its decision peaked at 0.031 V. The regulation runs at 200 uA, the trim-mode start-ups, vin_after_en and the mismatch start-ups below printed 0 too.

### Enable sequence

EN must be held low until VDDL is up and VIN is within 1.8 to 2.6 V, and raised only after both.

- EN low is the only reset of the logic. Every flip-flop is cleared while EN is low, and there is no power-on reset. With EN tied to VDDL, or high before VDDL comes up, the registers start at arbitrary values. The calibrator's three-bit state has three unused codes (5, 6 and 7), which its case statement leaves unchanged, so the converter can stay idle with CAL_DONE low, or raise CAL_DONE at once with whatever code the register holds (read in rtl/calibrator.sv).
- The code is found at the VIN present during the calibration and is held for as long as EN stays high. Nothing checks VIN, and the logic can see bias_ok at a VIN of 1.24 V (`make vin-after-en`, tt, schematic, 2026-12-25). A calibration that ends with VIN below 1.8 V sets a code that fails the ton_calibrated row once VIN is in range. This is a failing case of the macro, not one left unrun (Design failures, section logic).

Three benches outside CI start the converter in ways that the start-up bench does not. No row judges them, so `signoff run` leaves them out. `make trim-startup` runs the start-up in trim mode at every corner, and `make vin-after-en` and `make restart` run the other two at tt.

- trim_startup is the start-up bench in trim mode, with TRIM at the code that the calibrator's search finds on the timer alone (the trim search of regulation and efficiency), at each corner's own supply. The first pulse waits for bias_ok and the 24 settling ramps.
- vin_after_en holds EN high from 1 us and ramps the store from 0 V at 2 us to 2.2 V at 102 us, with the output precharged to 2.9 V and 1 mA of load. It prints the VIN and time at which the logic sees bias_ok, the highest gate voltage and inductor current before it, the code, the on-time and the start-up figures.
- restart re-enables the converter at 2.6 V and 5 mA with the output at VIN less the Schottky's drop, the state that a shutdown leaves, in trim mode at code 14. It prints the waits ended by the detector's timeout, the inductor current at each turn-on and the time to the band.

The trim-mode start-ups (`make trim-startup`, schematic, 2026-12-25):

| figure | tt (2.2 V) | ss_cold (1.8 V) | ff_hot (2.6 V) |
|---|---|---|---|
| code of the timer search | 14 | 27 | 4 |
| LX on-time, farthest from 500 ns (ns) | 503.14 | 497.90 | 494.45 |
| enable to band on the capacitor (us) | 55.3 | 80.2 | 41.9 |
| pin peak / capacitor peak (V) | 3.036 / 3.021 | 3.022 / 3.015 | 3.048 / 3.027 |
| mean output over one cycle (V) | 3.0011 | 2.9976 | 3.0043 |
| LX peak (V) | 3.405 | 3.447 | 3.339 |
| inductor current at a turn-on, largest (mA) | 0.42 | 0.65 | 0.16 |
| pulses / ended on the bound | 57 / 0 | 126 / 0 | 24 / 0 |
| accepted time points of the converter run | 54,432 | 102,790 | 32,951 |

Every run enters the band and regulates, with one rise of ramp_done a ramp and of zcd_out a detector phase. They enter the band 48 to 50 us sooner than the calibrated start-ups in the table above, which spend about 63 us calibrating where trim mode spends at least 12 us on its settling ramps.

The vin_after_en run (`make vin-after-en`, schematic, 2026-12-25) and the restart run (`make restart`, schematic, 2026-12-25):

| figure | vin_after_en (2.2 V) | restart (2.6 V) |
|---|---|---|
| logic sees bias_ok, after EN (us) / at VIN (V) | 59.1 / 1.24 | |
| highest gate voltage / inductor current before bias_ok (V / uA) | 0.12 / 0.28 | |
| CAL_DONE after EN (us), code | 122.8, 14 | trim mode, 14 |
| LX on-time, farthest from 500 ns (ns) | 503.12 | |
| pulses ended on the bound | 0 | 0 |
| waits ended by the detector timeout | | 10 of 10 |
| inductor current at a turn-on, largest (mA) | 0.53 | 5.12 |
| LX peak (V) | 3.404 | 2.796 |
| inductor peak (mA) | | 63.2 |
| output at EN (V) | 2.90 | 2.303 |
| capacitor at the end of the run (V) | in the band | 2.423 (highest 2.426) |
| enable to band on the capacitor (us) | 134.5 | never, 400 us cap |
| mean output over one cycle (V) / pin peak (V) | 2.9998 / 3.036 | |
| accepted time points / Newton iterations | 266,858 / 866,706 | 114,763 / 365,513 |

vin_after_en passes on its own ramp only, and it is not an enable sequence to follow. bias_ok is crossed into the logic as its complement, so the down-shifter that reads high without VIN now reads no bias, and the logic sees bias_ok only once the core is up at a VIN of 1.24 V. The calibration then runs while VIN still rises. Its first step runs while the store rises from about 1.55 to 1.77 V, and the store reaches 2.2 V 21.8 us before CAL_DONE, so the last two steps run at the final supply. These times are worked out from the store's ramp, the logic's cycle counts and this run's bias_ok and CAL_DONE times, not read off the waveform. It finds code 14, the code of a start-up at a steady 2.2 V, only because VIN has nearly reached its final value, and every pulse ends on its ramp. A slower ramp that ends the calibration with VIN below 1.8 V fails, as stated above. The run took 266,858 accepted time points (1,731 s of analysis time beside six other runs), most of them while the bias started at a VIN of 0.7 to 1.2 V and in the pulses while VIN still rose. That is about 2.5 start-up runs at 1.8 V, too much for CI. The run before that fix calibrated an unpowered timer to code 31 and its first pulse ended on the bound (doc/failures.md, lsdn).

restart fails. Each pulse starts from the 5 mA that the Schottky still carries, the inductor current then falls to about 0.2 mA while LX stays at VIN above the output, and every wait ends on the detector's timeout, one pulse every 37.1 us. The capacitor settles near 2.39 to 2.43 V, where a pulse's charge equals what the load draws between pulses (about 185 nC), and never reaches VIN, so the converter does not leave this state (doc/failures.md, Whole converter). The bench's first run at the board's 200 ns max step stopped 0.5 us after EN with 'timestep too small', and one at 20 ns stopped at 130.9 us. The run above used 20 ns and ngspice's own charge tolerance.

The clean-clone CI run of 9b69844 took about 81 minutes on 8 cores (74 in the spec check, 6 in the faults check) and 557 CPU minutes in the runs whose time it read (1,621,557 accepted time points, 7,712,633 Newton iterations), against a budget of 200. The 19 calibration runs took 183 of them and the nine start-up runs 224. Its longest run was the start-up at ss_cold and 1.8 V, 2,186 CPU s. Every time-out is doubled. None of its whole-converter runs stopped. The run of e8df453, with the flow bench and the logic fault added, took about 80 minutes, 32,998 CPU s in the runs whose time it read and 380 s in the flow. doc/failures.md keeps what was tried.

## Logic flow

`make flow` runs flow/run.sh, which takes the logic through the stock OpenROAD-flow-scripts flow for ihp-sg13g2, from synthesis with read_slang to a routed block with filler cells. It reads rtl/essfot_logic.sv, rtl/calibrator.sv, rtl/sequencer.sv and rtl/ramp_toggle.sv, leaves out the d_cosim wrapper, and works on one core in build/flow/orfs. The flow repairs and times the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners together, with 5% early and late derates on cell and net delays in flow/constraint.sdc. A hook after the final report (flow/corner_slack.tcl) adds the worst setup and hold slack of each corner to the flow's metrics. The script prints those four slacks and the detailed router's violation count, and fails if any of them is missing. The `flow` bench of signoff/essfot.toml runs the same script.

We time every net that clocks a register as a clock of 125 ns. These are CLK, the ports ramp_done and zcd_out, and the clock pins of the four registers clocked by gates of the logic (pulse_phase on the fall of sw_on, and the set_phase and done_phase toggles on start, settle_start and release_wait). Paths between two of these clocks, from the asynchronous inputs and to the outputs are bounded at 10 ns and have no hold check. Inside the sequencer each crossing is a handshake through the converter whose next edge comes at least one timer reset, about 15 ns, later. The calibrator's ramp flag, set by ramp_done, reaches the CLK domain only at the first stage of a two-flop synchroniser, so that path is declared false and carries no bound. The constraint file fails the flow if it cannot find that stage.

The figures below come from `signoff sim signoff/essfot.toml flow` with the synchronised calibrator (2026-12-25, run folder build/signoff/essfot.sim.flow/spec/flow/tt), whose flow took 246 CPU s on one core beside other runs. The block has 341 cells, 54 of them registers, on a die of 150 by 150 um. Before the synchroniser, the clean-clone CI run of e8df453 gave 321 cells and 49 registers, with slacks of 7.752 and 9.107 ns (setup) and 0.378 and 0.127 ns (hold).

| figure | slow | fast |
|---|---|---|
| worst setup slack (ns) | 7.625 | 9.065 |
| worst hold slack (ns) | 0.378 | 0.127 |
| detailed-route violations | 0 | |

The worst setup slack at both corners is on a 10 ns bound. The CLK paths have more than 120 ns of slack.

## Simulation settings

Every whole-converter deck includes benches/board.spice and ip/essfot.spice and runs with the following settings, each chosen from a run recorded in doc/failures.md.

- Every bridge between the analog nets and the logic has one threshold at half of VDDL, so no input reads UNKNOWN.
- `set xtrtol=7` comes from the configuration's [spice] init list and undoes ngspice's cut of trtol for XSPICE decks.
- Every block has estimated wire loads on its inner nets, net by net (cw_ capacitors with their estimate).
- The d_cosim model carries the logic's own path delay, 0.5 ns, from the kit's typical standard cells.
- The calibration clock is a behavioural source whose edges are steps in time, with a time point forced on each edge by the temporary breakpoints of an XSPICE triangle at twice its frequency, so the logic sees every edge exactly and the step does not restart small after it, as it did after each of a PULSE source's four breakpoints a cycle. It runs for at most a fixed number of cycles (720, 90 us), about 20 us more than calibration takes at any corner, and stops about 70 ns after CAL_DONE rises, after which the step can grow.
- The calibration bench ends once LX and the logic's command have both ended their third pulse after CAL_DONE (`set autostop` with one .meas on each, and `quit` so that batch mode does not start the run again); its .tran length is only a cap.
- The start-up, regulation and efficiency decks end themselves once the post has its cycles: a bench counter of fb_low edges stops the run with `stop when`, and the .tran length is only a cap. The counter takes an edge only once fb_low has passed 70% of VIN after 30%, or 30% after 70%.
- The board model sets ngspice's charge tolerance to 5e-15 C, half of its default. At 5e-14 C a pulse took about 570 time points against 680, but start-ups under unseen mismatch seeds stopped in three runs of four. At the default one start-up of sixteen in `make mismatch-converter` still stopped as the timer decided, and 1 TOhm shunts on every node made it three of eight. It sets the pivot tolerance to 1e-15 (1e-13 by default), without which the matrix at ss_cold was ordered with about seven times the fill-ins of tt and every ss_cold run cost about twice the CPU. Block benches keep the defaults.
- ngspice has one max step for a whole run, so the board model has a step control: branches that read the macro's nets and hold the step near 10 ns while the timer or the detector runs, near 0.4 ns while a logic input or the switch gate swings, and leave it free to grow to 200 ns between bursts.
- A gate flip crossed in one step of 1 ns or more fails Newton now and then, and the kit's OSDI devices never recover from it. So every slow net ahead of a flip has a 0.4 ns term too: the first and second stages of the timer comparator, the detector's second stage and its first-stage tap while it runs, the bias_ok buffer and the detector timeout. The feedback comparator's second stage has a 4 ns term across the trip region of fb_low's Schmitt trigger, since it crosses that region over up to 2 us at a lower trip at light load, and the trigger's own output has a 0.4 ns term. While the detector runs, its input taps have a 0.4 ns window of 30 mV either side of balance. C1 has a window of 0.595 to 0.625 V at every decision, which holds the on-time within 0.3 ns of a run at a 1 ns max step.

The calibration clock is the one exception to the specification's real edges. The CLK pin feeds only the logic's input bridge, which reads its level at the accepted time points, so the shape of an edge reaches no analog net and a real edge only moves the sampled edge by a fixed part of its rise. A calibration run at tt with 1 ns edges gives the same result (`signoff sim` of the calibration bench on a scratch copy of this tree whose clock is a PULSE source with 1 ns rise and fall, gated as the step clock is, schematic, 2026-12-25). It found code 14, with CAL_DONE 69.126 us after enable against 69.125 us with the step clock, calibrated on-times at LX of 502.94 to 503.09 ns against 502.96 to 503.06 ns, and the uncalibrated on-time 495.43 against 495.44 ns. The PULSE source's four breakpoints a cycle cost 58,632 time points against 42,308. An earlier try with 1 ns ramps and no time point forced at their corners let the solver step across them, and the logic then saw half periods of 0.51 to 115.5 ns and picked code 15.

`make stress` counts the runs that stop: the timer stretched to at least 150 ramps at codes 0, 15 and 31 at 1.8 and 2.6 V, at the first landing's settings and at max steps of 3 to 20 ns, and the converter in trim mode at 200 uA with idle gaps ended by feedback trips. Its results go to build/stress/*/stress.txt.

## Logic bench and planted faults

`make logic-bench` runs benches/logic_tb.sv in Icarus around a behavioural timer and detector, and the logic_bench and logic_reset rows judge the failures and unknown outputs that it prints. It runs 5076 cases and none fails on the RTL (`signoff sim signoff/essfot.toml logic`, 2026-12-25).

The calibrator samples its ramp flag on every CLK edge into a two-flop synchroniser and counts only the second stage. The count therefore lags the ramp by two edges at its start and at its end alike, which leaves it at floor(t / 125 ns) and the threshold at 64, so the target stays 500 ns. The last ramp's final samples leave the synchroniser two cycles after its slot ends, and each step waits for them before it decides. Calibration takes 10 cycles (1.25 us) longer, and the first slot of each later step starts 875 ns after the one before. A `signoff sim` of the calibration bench at tt with this logic gave code 14 and an on-time of 503.98 ns (503.94 ns and code 14 before), with CAL_DONE 64.6 us after enable.

A step of the search decides on the sum of the edge counts of its 16 ramps, and with equal ramps that sum is always a multiple of 16. Two groups of trials give the ramps of a step different lengths:

- In the unequal-ramp trials the ramps are spread in steps of 0.8 to 1.2 ns in a seeded random order, with t13 from 490 to 510 ns.
- In the sum-of-counts trials the ramps at the boundary code lie 0.5 ns short of or past 500 ns. The first 0 to 16 are short, or the last 1 to 16, or a lone short ramp sits at each of the 16 places. Five boundary codes put this step at each stage of the search, so the sums cover 48 to 64.

Both groups judge every step on the crossing times that the bench's timer drove. All 16 ramps must run one trial code, and the next trial code, or the final code, must show what their sum decides.

A third group puts the boundary step's ramp ends on a clock edge to the picosecond, and 1 ps, 10 ps and 1 ns either side of it, at five boundary codes. Every ramp of the step, the last alone or the first alone ends there, or the last ramp ends at the third edge while the others run past 500 ns. A ramp that ends within 2 ps of an edge may count either way, and any other must count by its side of the edge.

Each planted fault is a patch that a [[fault]] entry in signoff/essfot.toml applies to a copy with `patch -p1`:

- bias_no_kick leaves out the start-up kick of the bias core and fails bias_startup.
- code_net_pins gives the VIN-level code nets the names of the CODE pins and fails quiescent.
- calibrator_last_edge leaves the final edge of a step's last ramp out of the sum and compares the rest against 63, so a step whose last ramp alone ends short reads as long. It fails logic_bench with 44 misses: 30 in the clock-edge trials, 10 in the sum-of-counts trials and 4 in the unequal-ramp trials (a patched copy under `signoff sim signoff/essfot.toml logic`, 2026-12-25). The bench with equal ramps only passes it.

## Commands

The main job sets up the logic and runs the typical start-up bench, from enable to regulation at 1 mA:

    make startup

The tests (pytest on the measurement code):

    make test

The logic through the ORFS flow, with its slack at slow and fast and its route violations:

    make flow

The enable-sequence benches at tt, outside CI:

    make vin-after-en
    make restart

The stress runs, outside CI:

    make stress

The start-up at tt and 2.6 V and at ss_cold and 1.8 V under the kit's mismatch, at seeds 17 to 24, outside CI (MISMATCH_JOBS=8 runs eight at once, 10 to 24 CPU minutes each, about 40 minutes in all on 8 cores). Its last run is recorded in doc/mismatch_converter.md: every run finished and met the start-up rows.

    make mismatch-converter

CI (`.ci/run`) installs the Python packages, builds the logic, runs the tests and then `signoff run` on each configuration in signoff/, and prints signoff/pending.

## Tools

| tool | use |
|---|---|
| ngspice 45 with d_cosim | every analog bench |
| Icarus Verilog (iverilog, vvp, ivlng) | the logic inside ngspice and its own bench |
| IHP SG13G2 kit under $PDK_ROOT | models, cells |
| signoff | sign-off of every row; only SIGNOFF PASS on its last line is signed off |
| Python 3 with numpy and pytest | measurements and their tests |
| OpenROAD-flow-scripts in $FLOW_HOME, with Yosys and OpenROAD | the logic from RTL to a routed block |
| GNU make | the build |

`signoff` is a tool that the project needs but does not contain. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.
